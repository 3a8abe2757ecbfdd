Design review
=============

The plan was reviewed twice. The first review covered ordinary operation, limits and errors, and budgets. The second collected cases read from the plan and the specification. Each row gives the case, its severity, the fix (or the reason for none) and the test or run that covers it. A row whose part is not built names that part, and its case stands in signoff/pending until the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Two configurations shared one routed block that used every cell, so a master missing from either configuration stopped its routed check.
     - high
     - One configuration, signoff/yardcells.toml, holds every cell and the block. Cells enter in the plan's order.
     - ``signoff run`` after each new cell; routed is pending until the block flow exists
   * - 2
     - Views written straight into lef/, lib/ and verilog/ could only be compared with themselves, and Verilog delays from fresh Liberty would never match as text.
     - high
     - Every stage writes under build/, and ``make update`` copies views into the tree. Verilog delays come from the committed typical Liberty.
     - rebuilt items of ``signoff run`` (lef, lib, verilog, cells); the Liberty of one worker and of eight compared equal
   * - 3
     - keeper_cut could not be caught with the clock running, because a floating 2C+K node moves by leakage only.
     - high
     - A held-state part of the upset bench: clock stopped, both C-elements floating, a second small strike, and a 50 us hold at ss 125 C.
     - not built: upset bench and keeper_cut fault (pending)
   * - 4
     - Characterisation with 4 x 4 constraint tables did not fit CI.
     - high
     - 3 x 3 constraint tables, seeded bisection to 1 ps, a fixed step cap, side states by probe and one ngspice process per table.
     - ``yardcells budget`` in ``make check`` (run count per cell and corner); constraint tables wait for the flip-flops (pending)
   * - 5
     - Only the middle track was left for routing, and the contacted gate pitch of 0.51 um is off the 0.48 um site grid.
     - high
     - Tracks over the device regions are used, with contacts only where no other net's metal comes near. Pins cover grid points of their own, and widths are whole sites.
     - tests/test_route.py (every routable case on poly and Metal1 alone), tests/test_layout.py (two neighbouring grid points per pin, whole sites), ``signoff run`` drc and lvs of ya_cinv2_x1
   * - 6
     - Double-height cells could not join their halves across the middle VDD rail and tie.
     - high
     - Inputs cross on gate poly through a break in the tie, and other nets on Metal2 under OBS.
     - not built: double-height template (pending)
   * - 7
     - A folded ya_nand4_x4 has more fingers than the exact search takes.
     - medium
     - The search runs on unfolded devices and folding repeats the chain.
     - tests/test_stick.py (NAND4 at four fingers)
   * - 8
     - The kit's .spiceinit builds its paths from $PDK, which is sky130A here, so ngspice finds no models.
     - medium
     - Each run gets the project's own init with resolved paths and PDK=ihp-sg13g2.
     - tests/test_char.py (a deck run with PDK=nokit and an empty HOME; a missing OSDI file)
   * - 9
     - A planted patch was lost on one netlist path, and a broad fault build rewrote the Verilog.
     - medium
     - Cell patches edit cells/NAME.py and cells/NAME.spice alike, the hdl21 path writes only build/netlist, and fault builds are ``make layout CELLS=...``.
     - tests/test_netlist.py (both paths give one model, committed netlist equals the rebuilt one); rule_shift fault built with ``make layout``
   * - 10
     - The upset bench and its fault exceeded the sign-off budget.
     - medium
     - One strike per node, state and phase in the binding rows, and a separate critical-charge row seeded from tt.
     - not built: upset bench (pending)
   * - 11
     - Followpins on ya_dh rows were expected to put VDD over VSS rails.
     - not reproduced
     - None. On this machine's OpenROAD, pdngen drew each followpin at its own row.
     - routed lvs of the block in ``signoff run`` (single-height cells only so far)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - Both flip-flops use the raw single-phase clock, so a slow falling CK edge opens master and slave together and D can race through to Q. No row measured it.
     - high
     - A binding row with D opposite to Q and CK falling at the slowest table slew, for both data values at every corner: Q must hold. The CK pin's max_transition is the slowest slew proven.
     - not built: flip-flops and characterisation (pending: plan:review:slow-clock)
   * - 13
     - The ratioed master write was never run with slow PMOS and fast NMOS, where the pass device is weakest against the latch.
     - high
     - The write bench and ac_sweep also run at the kit's mos_sf and mos_fs sections, 1.08 V, -40 C and 125 C, both data values, with the write result binding.
     - not built: write bench and ac_sweep (pending: plan:review:skewed-write)
   * - 14
     - Setup and hold bisected on the captured value alone find the edge of metastability, where clock-to-Q grows without bound.
     - high
     - A setup or hold point passes only if the right value is captured and clock-to-Q is within 10 % of its value with relaxed data timing.
     - not built: constraint search of the flip-flops (pending: plan:review:setup-pushout)
   * - 15
     - The Verilog function was derived from the transistors it is meant to check, so a swapped cell source would rewrite its own reference.
     - high
     - Each cell source declares its function and three-state condition by hand. The netlister carries them into the schematic, and the Verilog is written from them.
     - tests/test_views.py (Verilog from the declared function); ``signoff run`` logic of ya_cinv2_x1
   * - 16
     - Only the slowest side state is characterised, so a short path sees too much gate delay and a hold violation goes unreported.
     - medium
     - The fastest side state is characterised on the full grid too, and both are written as state-dependent arcs with ``when``.
     - not built: the characteriser probes for the slowest side state only; ya_cinv2_x1 has one side state per arc (pending: plan:review:fastest-side-state)

Review of the router
--------------------

The grid router replaced the track assigner, which gave each net one horizontal Metal1 track and failed on five of eight ordinary gates. One reviewer read the routing plan against the kit's rules, the built ya_cinv2_x1 and the platform's power grid.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - With column positions fixed before routing, ya_cinv2_x1 cannot be routed: A and B sit on uncontacted diffusion 0.31 um apart, so their poly pads are 0.01 um apart (Gat.b 0.18), and Y's strap comes 0.095 um from B's pad (M1.b 0.18).
     - high
     - The graph is topological in x. Each gate has a pad node on either side, and columns are placed after routing at the smallest x that the rules allow.
     - tests/test_layout.py (poly of A and B in the C-element clear by Gat.b, gates closer than two contacted pitches); ``signoff run`` drc and lvs of ya_cinv2_x1
   * - 18
     - Via1 edges from stick columns to Metal2 on the 0.48 um grid never meet the grid, a one-track Metal2 hop is below M2.d, and a pad with only a via landing is below M1.d.
     - high
     - Vias sit in free columns placed on the 0.48 um grid, drawn with the kit's Via1 footprint, and every metal piece is grown to its minimum area.
     - tests/test_route.py (a net cut on Metal1 joins on Metal2: vias on the grid, Metal1 enclosure, Metal2 area, OBS in the LEF); ya_acff_x1 through ``signoff run`` is not built (pending)
   * - 19
     - In the block, Metal2 that crosses a double-height cell's middle VDD rail meets the via stacks that the platform's grid puts under each TopMetal1 stripe of its own net, and is shorted to VDD.
     - high
     - The block's block/pdn.tcl ties the rails to the core ring only, and doc/block.rst gives the rail drop. Metal2 nodes lie on the tracks from 0.84 to 2.94 um, so in a single-height cell they keep more than M2.b from the rails' via landings.
     - the routed block through ``signoff run`` routed (drc and lvs); the probe block with a double-height cell waits for the double-height template (pending)
   * - 20
     - A pin was counted by the grid points it covers, not by where a Via1 fits: both Via1 orientations at pin A of the old ya_cinv2_x1 came within M1.b of the VSS strap.
     - medium
     - Each port holds a run of Metal1 on one track whose first slot is placed on the 0.48 um grid and whose last slot lies at least one site further. The Via1 landing at both points is kept clear of other nets during placement.
     - tests/test_layout.py (two neighbouring grid points on one track per pin, each holding a Via1 footprint clear of other nets by M1.b); ``signoff run`` lef and routed
   * - 21
     - Router run time had no budget, and a failing candidate runs to its cap.
     - medium
     - PathFinder rounds, pin trials and ranked sticks are capped by counts. A stick with a clash of fixed terminals, a net that cannot route alone, or a channel density over the track count is dropped before routing.
     - tests/test_route.py (iteration cap just inside and just past, pin search cap), tests/test_layout.py (a stick over the track count dropped); ``make bench`` prints rounds, trials and CPU seconds per cell and case

Review of a trial: Metal2 along the tracks
------------------------------------------

ya_acff_x1 does not route with Metal2 only along the free slots. A trial let Metal2 also run along a track from one free slot to the next, in cells that declare a flip-flop. With it both routing cases of the cell routed, and the kit's KLayout deck found no violation in them. One reviewer read the trial against the kit's rules, the routed block and rows 17 to 21. The trial was not kept: Metal2 stays along the free slots as the plan has it, and the fixes that also hold for that Metal2 were kept.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 22
     - The access points of D and CK lay under another net's Metal2, and Q's Metal2 landing came 0.175 um from mb (M2.b 0.21). Rerouting one net kept other nets on the Metal2 reserved over a pin, and placement did not check a landing within its own slot. Vertical Metal2 in a free slot inside a pin run can do the same.
     - high
     - The Metal2 and vias on a pin's track and the tracks beside it, from the free slot before the run to the one after it, are kept for no net. A run whose kept nodes another net uses is refused, and a run grown from a net's tree is checked for them.
     - tests/test_route.py (a net whose only Metal2 path lies beside a pin fails; with the pin elsewhere, no Metal2 or via on the kept nodes and every access point's Metal2 landing M2.b clear of the cell's Metal2)
   * - 23
     - Metal2 along a track took two or three of the block's vertical Metal2 tracks for each hop, 30 of 40 over the flat ACFF and 27 of 32 with its master and slave as sub-blocks. The kit's sg13g2_dfrbpq_1 uses no Metal2.
     - medium
     - Not kept. Metal2 runs along the free slots only.
     - the routing cases acff and acff_blocks stand as misses (pending)
   * - 24
     - Gap filling and metal growth ran after a stick was accepted, so a failure stopped the cell instead of trying the next stick.
     - medium
     - The router draws each stick that routes before accepting it, and a stick whose drawing fails is dropped with the reason. Gaps and notches below the spacing rule between shapes of one net are filled, and a Via1 landing that no Metal1 along its track joins is widened to M1.d before placement.
     - tests/test_layout.py and tests/test_route.py (every routed case drawn); the kit's deck on every routed case
   * - 25
     - The shared-node test counted a node that no net used when two nets claimed it through their conflict sets, and conflict sets were not checked to be symmetric.
     - low
     - A node counts as shared only when a net uses it while another net uses or claims it, and the graph refuses a conflict set that is not returned.
     - tests/test_route.py (claims checked on every routed case)

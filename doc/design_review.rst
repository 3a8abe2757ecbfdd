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
     - tests/test_tracks.py (AOI21 on Metal1 alone), tests/test_layout.py (two grid points per pin, whole sites), ``signoff run`` drc and lvs of ya_cinv2_x1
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
     - routed lvs of the block, when it exists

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

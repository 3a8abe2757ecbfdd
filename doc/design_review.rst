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
     - ``yardcells budget`` in ``make check`` (run count per cell and corner): ya_acff_x1 takes 199 runs at tt and 198 at ss, seeded from the committed Liberty, and 508 and 499 without seeds (pending: plan:budget:flop-unseeded)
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
     - tests/test_netlist.py (both paths give one model, committed netlist equals the rebuilt one); rule_shift and acff_no_ac faults built with ``make layout``, acff_no_ac editing cells/ya_acff.py and cells/ya_acff_x1.spice alike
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
     - spec rows slow_clock_tt and slow_clock of ``signoff run`` (benches/slow_clock.sp at tt, and at ss, sf and fs at -40 C and 125 C); the characteriser sets CK's max_transition from the same case (yardcells.clocked); tests/test_benches.py (a race through a weakened slave, a master that keeps its value), tests/test_clocked.py (the larger move of both values, a clock that never holds)
   * - 13
     - The ratioed master write was never run with slow PMOS and fast NMOS, where the pass device is weakest against the latch.
     - high
     - The write bench and ac_sweep also run at the kit's mos_sf and mos_fs sections, 1.08 V, -40 C and 125 C, both data values, with the write result binding.
     - ``signoff run`` spec rows write_rise and write_fall at the corners sf and fs; ``make sweep`` at sf and fs (doc/cells.rst)
   * - 14
     - Setup and hold bisected on the captured value alone find the edge of metastability, where clock-to-Q grows without bound.
     - high
     - A setup or hold point passes only if the right value is captured and clock-to-Q is within 10 % of its value with relaxed data timing.
     - tests/test_clocked.py (a push-out just past 10 %, a capture that is right but more than 10 % late, a search that hits its cap); tests/test_char_second.py (one setup point against a separately written deck); arcs of ``signoff run`` (the cell works at each setup, hold and pulse width)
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
     - tests/test_route.py (a net cut on Metal1 joins on Metal2: vias on the grid, Metal1 enclosure, Metal2 area, OBS in the LEF; the flat ACFF's vias on the grid and its Metal2 under OBS); ``signoff run`` drc, lvs and lef of ya_acff_x1
   * - 19
     - In the block, Metal2 that crosses a double-height cell's middle VDD rail meets the via stacks that the platform's grid puts under each TopMetal1 stripe of its own net, and is shorted to VDD.
     - high
     - The block's block/pdn.tcl ties the rails to the core ring only, and doc/block.rst gives the rail drop. Metal2 nodes lie on the tracks from 0.84 to 2.94 um, so in a single-height cell they keep more than M2.b from the rails' via landings.
     - the routed block through ``signoff run`` routed (drc and lvs); the probe block with a double-height cell waits for the double-height template (pending)
   * - 20
     - A pin was counted by the grid points it covers, not by where a Via1 fits: both Via1 orientations at pin A of the old ya_cinv2_x1 came within M1.b of the VSS strap.
     - medium
     - Each port holds a run of Metal1 on one track whose first slot is placed on the 0.48 um grid and whose last slot lies at least one site further. The Via1 landing at both points is kept clear of other nets during placement. Row 39 replaced the second point: a pin may now hold a single one.
     - tests/test_layout.py (every access point holding a Via1 footprint clear of other nets by M1.b); ``signoff run`` lef and routed
   * - 21
     - Router run time had no budget, and a failing candidate runs to its cap.
     - medium
     - PathFinder rounds, pin trials and ranked sticks are capped by counts: 60 rounds, at most four exact sticks and the eight sticks of the local search (row 26). A stick with a clash of fixed terminals, a net that cannot route alone, or a channel density over the track count is dropped before routing.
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
     - Not kept. Metal2 runs along the free slots only. With the local search (row 26), ya_acff_x1 holds eight vertical Metal2 pieces, each on one of the 39 Metal2 tracks of the block over the cell.
     - lef/ya_acff_x1.lef (its Metal2 under OBS); tests/test_route.py (the routing cases acff and acff_blocks route with Metal2 along the free slots only)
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

Review of the local search for sticks
-------------------------------------

No exact stick of ya_acff_x1 routes: in both, more nets pass the middle of the master than the six tracks carry. The local search of ``yardcells.relax`` gives wider sticks in which fewer nets pass each column, and ``yardcells.layout.route_ranked`` routes them when every exact stick has failed. One reviewer read the change against the architecture, the routed cases and the kit's cells, and ran probes on the four cases that need it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - The moves ignored sub-blocks. In acff_blocks the slave and master columns interleaved, and a column labelled master held the top-level data inverter, which ``stick.check`` did not see.
     - medium
     - Exchange, shift, reversal and pairing stay inside one sub-block's run, and a whole sub-block may change places with its neighbour. ``stick.check`` refuses a finger in a column of another block and a block whose gate columns are not side by side.
     - tests/test_relax.py (every move on acff_blocks and split_blocks passes the check at the real lower bound; a block split in two runs fails), tests/test_stick.py (a column of the wrong block fails)
   * - 27
     - A stick of the local search below the lower bound raised StickError out of the layout and lost the reasons of the exact sticks.
     - medium
     - ``route_ranked`` takes a failure of the local search as one more reason and raises RoutingError with every reason.
     - tests/test_relax.py (a local search that fails keeps the exact reasons, rounds and trials)
   * - 28
     - The report and ``make bench`` counted only the rounds of the stick that routed, 14 for ya_acff_x1 after two exact sticks had run 60 each.
     - medium
     - A failed PathFinder run reports its rounds. ``route_cell`` and ``route_ranked`` count the rounds and pin trials of every stick tried.
     - tests/test_route.py (the flat ACFF's rounds exceed 60 for each exact stick)
   * - 29
     - The weights were set on acff alone, and the reason given for them (density 4 routes, density 5 does not) failed: a density-5 stick of acff routed at 15 columns.
     - medium
     - The weights were set again by routing all four cases that need the search. The width weight went from 3 to 20, which drew acff_blocks, crossing7 and oai22_x2 narrower and acff as wide. The code and doc/template.rst say that no case stands apart from that setting.
     - tests/test_route.py (the columns and width of each of the four cases are pinned)
   * - 30
     - The four cases add about 40 CPU-s to unit tests that were already over their 3-minute line.
     - medium
     - Not fixed. After the review every stick of the local search is routed and the narrowest drawing kept, which draws ya_acff_x1 at 18.72 um instead of 19.68 um and costs more CPU time. The sticks are routed in parallel workers to hold the wall time.
     - pending: plan:budget:unit-tests, with the time of the run; tests/test_relax.py (one and two workers give the same routing)
   * - 31
     - A cell that the committed Liberty lacked got a Verilog model without delays, with no warning, where the build used to stop.
     - medium
     - Only a flip-flop that was not characterised yet was written without delays, with a line saying so. Since ya_acff_x1 has its Liberty, every cell that the committed typical Liberty lacks stops the build.
     - tests/test_views.py (a flip-flop and a combinational cell missing from the Liberty both fail)
   * - 32
     - The tests of the four cases did not pin their sticks, and the seeded search was compared with itself in one process only.
     - low
     - Columns and width are pinned. A run of ya_acff_x1 under two values of PYTHONHASHSEED gave the same stick, routes and width; no test repeats it.
     - tests/test_route.py; the hash-seed run was a probe of the review
   * - 33
     - The report's candidate number ran across both lists and did not say that the stick came from the local search, and those sticks kept the exact stick's slots.
     - low
     - The routed cell records its list, and the report says "candidate N of the local search sticks, after every exact stick failed". Sticks of the local search carry no slots. A routed stick that was not kept is listed with its width.
     - tests/test_relax.py (an exact stick that routes reports the exact list; the narrower of two drawings is kept in both orders, the first on a tie), tests/test_route.py (the four cases report the local search)
   * - 34
     - A seed that never improved gave back the failed exact stick, which would be routed to the round cap again.
     - low
     - A stick that the exact search gave, as it is or mirrored, is left out of the local search's list.
     - tests/test_relax.py (no moves give no stick; the list holds no exact stick)
   * - 35
     - The local search ranks its sticks without the node-separation cost, which ya_acff_x1's critical pairs will need.
     - low
     - The cost ranks the sticks after width. It is zero until the central cells are signed off.
     - not tested while the cost is zero (pending: plan:synth:separation-cost)
   * - 36
     - The flip-flop's Verilog accepted an output as its clock and had no tests. A clock that goes through X loads D as if it rose.
     - low
     - The clock must be an input. The model still loads D on every edge that Verilog counts as rising, X to 1 among them.
     - tests/test_views.py (the model's register and clock, an output as clock fails, a Liberty path fails, Icarus run of the model), tests/test_kit.py (the kit's flip-flop for the report)
   * - 37
     - The review table, the pending rows and doc/template.rst did not follow the change: rows 18, 21 and 23 named misses that route now, the pending row gave 14 columns where the exact sticks have 13, and the temperature left out a factor of 10.
     - low
     - Rows 18, 21 and 23 name their new coverage, the pending row is corrected, and the temperature is given as it is used.
     - this table; ``signoff run`` reads the pending rows

Review of the router's density
------------------------------

The plan's Routing section was revised when the synthesised cells came out wider than the kit's: ya_acff_x1 by 5.76 um, and NOR2, AOI21, OAI21 and AOI22 by one or two sites. One reviewer read the revision against the kit's rules, its LEF and the built flip-flop, and rows 38 to 41 are that review's. Row 39 was built first, with the drawing of extra diffusion contacts where they cost no width, which the same work found necessary. Rows 40 and 41 are built in part: the gate contacts, the jumpers and the counted pass are, the pricing of each step by the placer's own check is not. Row 38 belongs to the second part of the router's revision, which built it. What is not built stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 38
     - The router could not fit its time line: ya_acff_x1 took 658 PathFinder rounds and 29 to 40 CPU-s on one core, and a round on the graph of the double-height BCDMR-ACFF is larger again.
     - high
     - Caps set from a round time measured on the largest graph, and a route hint committed for each cell and tried first, with the full search for a changed netlist, a fault's build and ``make bench``. Built: the hints, which also hold each net's steps, so that a hinted build checks and draws the full search's routing without routing, and a cap of 1,000 rounds on each cell's full search, set from a round timed on the largest graph.
     - tests/test_hint.py (a hint draws the full search's shapes; a netlist with one device renamed falls back to the full search and the report says why; a pin outside the graph or not held, a step to a node the graph lacks or that it does not join, a node of another net, a net in two pieces and a garbled or truncated hint are refused; the local search draws the same shapes with one worker and with two); ``make check`` (``yardcells hints --check``: the full search writes every committed hint again; ``yardcells budget router``: each cell's rounds and the library's against their counts, row 59); tests/test_route.py (the rounds never pass the cap, just at and just under the rounds a cell needs)
   * - 39
     - Pins of two grid points were taken as free of width, but every input pin of the kit's simple gates covers one point of the block's grid, and a second point can push a neighbouring column out by a site.
     - medium
     - A pin holds one via-clear grid point or two neighbouring ones on one track. Each stick is routed once with pins of two points and once with pins that may hold one, and the narrower drawing is kept, the two-point one on a tie. A single point's pin is a bar along its slot, drawn to M1.d, with the tracks beside it kept free. Two points on one column are not built.
     - tests/test_layout.py (one grid point or two per pin, each access point holding a Via1 clear of other nets and its Metal2 landing clear of the cell's Metal2; the NOR2 at 1.92 um with a single-point pin, the NAND2 with two-point pins at the same width), tests/test_route.py (the lower right edge and, at one edge, two points winning in both orders); the kit's decks on the redrawn cases
   * - 40
     - Poly outside Activ was priced as free, although a poly line past the end of a neighbour's Activ must keep Gat.d, and a supply strap can leave a single-region gate no legal contact row.
     - medium
     - Gate contacts on every legal row outside Activ, poly jumpers between gate columns, and every step priced by the placer's own check against the neighbouring shapes. Built: a gate takes a contact on its own poly on each track that keeps Cnt.e from its own fingers, the placer keeps the pad clear of the neighbours' Activ and straps, and neighbouring gate columns of one net get a poly jumper on the rows that both reach. Not built: the steps are priced by fixed costs, not by the placer's check.
     - tests/test_route.py (the contact rows just inside and just past Cnt.e from the finger; a single-region gate whose middle track is taken, contacted in the empty region beside a VDD strap at the end of the PMOS chain in both mirrors, with Cnt.e, Cnt.d, Gat.d, Cnt.b, Gat.b and M1.b measured on the drawing and its width the placer's; a folded inverter's two gates joined by one jumper, and none between gates of two nets); the kit's decks on the redrawn cases (doc/template.rst). The pricing: not built (signoff/pending, plan:route:width-prices)
   * - 41
     - Prices taken from the current iteration's usage made the width depend on the net order: two nets whose vertical pieces could share one free column opened one each.
     - low
     - Once no node is shared, a counted pass reroutes each net against the others' final routes and is kept only where the placed width falls. Built, with a fixed price on opening a free slot in place of the placer's check.
     - tests/test_route.py (the two-net case in both net orders settles into one column; a route is kept when the width falls and not on a tie, a wider drawing or one that cannot be placed)

Review of the flip-flop characterisation
----------------------------------------

The characterisation of flip-flops (yardcells.clocked) departs from the plan's Characterisation section in its search, its seeds, the way its runs are counted and its pin capacitance. One reviewer, given issue 11 and the plan, read the change at 79d4f6a, ran the build, the unit tests and ``signoff run`` on it, and probed the search, the pins and the leakage with ngspice, reproducing rows 42, 44, 45, 46 and 48 by runs and row 47 from the committed Liberty. Row 43 came from the separately written decks of tests/test_char_second.py, written at the same time. Rows 38 to 41 are those of the plan's review of the router's density, so these rows start at 42.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 42
     - ``signoff run`` failed on the pending rows of ya_acff_x1's liberty, arcs and routed use, under which nothing failed any more, and two block tests still expected the block without the flip-flop.
     - high
     - The rows went, and the block tests take every cell's views and the ring once the stages after it hold bits of the loop (f069aa5).
     - ``signoff run`` with no row to remove; tests/test_block.py
   * - 43
     - At the 5 ps step cap of every deck, the published hold of D rising at 0.3294 ns and CK at 0.0186 ns, and the high pulse at 0.3294 ns, failed a simulation at a 1 ps and a 2 ps cap, by 0.02 and 0.21 ps of clock-to-Q over the 10 % limit.
     - medium
     - A table holds the boundary plus 1 ps. A run of four points at a 0.7 ps cap moved three boundaries later by up to 1 ps, and a 2 ps cap stopped ngspice with a timestep too small at a corner of the clock's ramp, so the searches keep the 5 ps cap.
     - tests/test_char_second.py (the hold and the high pulse at the published value and 2 ps short of it, at a 1 ps and a 2 ps cap)
   * - 44
     - On a plateau of the push-out (0.392, rising by 8.7e-6 a ps, with a slow clock) the growing bracket moved 1 ps a run, and a longer plateau ran the search to its cap, which stops the whole characterisation.
     - medium
     - The bracket grows by at least its doubling width, and a guess that has moved the same end twice is halved.
     - tests/test_clocked.py (the plateau closes within 20 runs; a push-out far from exponential closes within 10)
   * - 45
     - The run count met the plan's 350 only with seeds from the committed Liberty, which every CI build has, so a characterisation from scratch was never counted. The clock-to-Q table counted 49 runs for 98 captures, the projection was printed but never enforced, and the pulse seeds grown by the clock's ramps overshot by a factor of 2.
     - medium
     - ``make update`` characterises without seeds, so the budget after it gives the count from scratch. Clock-to-Q counts two runs a point, ``yardcells budget`` fails when the projection passes its line, and the pulse seeds come from their neighbours.
     - tests/test_budget.py (a projection just past its line); pending: plan:budget:flop-unseeded
   * - 46
     - The D capacitance is taken at the fastest slew, so it understates the load of a slow edge (an sg13g2_inv_1 with a 1.263 ns input edge drives D in 399.3 ps, and 15.93 fF in 317.3 ps), and the library has two definitions, since ya_cinv2_x1 keeps the middle slew.
     - medium
     - Not changed. The middle slew gives 28.47 fF, which ``signoff run`` refuses against the 17.14 fF that it measures at 50 ps. doc/characterisation.rst states the understatement, which goes with the fight between D and the master.
     - arcs of ``signoff run`` (capacitance of D); pending: plan:char:d-pin-fight
   * - 47
     - The Verilog's ``$setuphold`` took the constraint axis point nearest the delay slew (0.0186 ns), where the delays are at 0.0966 ns: 0.328 and 0.050 ns where the tables give 0.366 and 0.111 ns there.
     - low
     - Each check interpolates its tables at the delay slew on every axis and takes the larger of rise and fall.
     - tests/test_liberty.py (interpolation, the larger setup and hold in either order)
   * - 48
     - The committed Liberty depended on the one before it: a characterisation from scratch differed from it by up to 0.5 ps at six points.
     - low
     - ``make update`` characterises without seeds, and a seeded build finds its values again exactly.
     - rebuilt of ``signoff run``
   * - 49
     - Leakage rests on ``.nodeset`` alone. Without it ngspice put one state's slave on its metastable point (24.5 uW), and the only guard was Q within 10 % of its rail, which a point 11 mV further would pass.
     - low
     - Every net that the transient left within 10 % of a rail must still be there at the operating point.
     - tests/test_clocked.py (a net on either side of 10 %)
   * - 50
     - README still named the Liberty as combinational only, the budget paragraph gave the plan's flip-flop figures, and the manual claimed that 32 runs reach any boundary 4 ns away.
     - low
     - Rewritten.
     - this manual and README

Review of the route hints
-------------------------

The route hints depart from the plan's Routing section: a hint also holds every net's steps, and a hinted build checks and draws them instead of routing the hint's stick again. One reviewer read the change against the plan, the router and the drawer before it was committed, and showed five of rows 51 to 56 by probes that edited hint texts and called the router. Each row's fix was made before the commit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 51
     - A hint went stale unseen. Its digest covered only the ports and the sorted devices, so a changed rule (mux2i drew 8.16 um from its hint against 7.68 um from the search with Cnt.e raised), router cost or device order (nand13, 12.00 against 12.48 um) kept the hint, and ``make update`` wrote the old hint back because its build took it.
     - high
     - The digest covers the devices in their order, the rule values, the row template and the router's costs and caps. ``make update`` lays the cells out by the full search.
     - tests/test_hint.py (a changed rule, router cost or device order changes the digest); ``make check`` (``yardcells hints --check``)
   * - 52
     - The hint's stick was not checked against the netlist: an AOI22 hint with one PMOS finger at half its width was drawn with 30 % less gate area, and false stick figures were taken as given.
     - medium
     - The stick is checked as any stick is, and the stick line must match its columns.
     - tests/test_hint.py (a halved finger, a stick line that does not match)
   * - 53
     - ``hints --check`` compared texts only, so a hint that every build refused (and paid for with the full search) passed.
     - medium
     - The check also builds from the hint and requires it to be used and to draw the full search's shapes.
     - ``make check``
   * - 54
     - The router placed a pin run on the Metal1 beside another port's single-point pin, where the block's via lands (chain_p_star_n: a 55 nm Metal1 gap, M1.b 180 nm). This was in the router before the hints.
     - medium
     - The pin search leaves out a run on another port's via landing or with its own landing on another port's run, and the router checks its own routing as it checks a hint before drawing. AOI22 and AOI32 came out a site wider, inverters12, inverters13 and split_blocks narrower.
     - tests/test_route.py (every routed case keeps every via landing free); tests/test_hint.py
   * - 55
     - The check accepted routings that the router cannot make: a net on its own pin's via landing, and steps that lead nowhere (three of them widened AOI22 by a site).
     - low
     - Every net is kept off every via landing, and every loose end must be a terminal or on its pin run.
     - tests/test_hint.py (a loose step, a net on its own pin's landing)
   * - 56
     - The hint's net order was read and checked but used nowhere, and the router had a parameter for it that nothing called.
     - low
     - The order stays in the hint as a record of the routing that wrote it; the unused parameter is gone.
     - none

Review of the double-height parts
---------------------------------

Before the double-height template, the redundant flip-flop's layout and the upset bench were built, one reviewer worked cases through the plan, with its new double-height paragraph, at their limits and against the budgets. Its rows are numbered 57 to 62. Row 59 is built. Rows 57, 58 and 60 to 62 belong to the double-height template, the layout of ya_bcdmr_acff_x1 and the upset bench, and they enter this table with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 59
     - The budget gates of ``make check`` took CPU time during the run. The router's timed one PathFinder round on the graph of ya_acff_x1, and on a busy machine that round took more than twice as long and failed .ci/run with every test passed. The round also left out the stick search, the pin trials and the drawing. The characterisation projection took its CPU seconds a run from the run.
     - high
     - ``yardcells hints --check`` counts each library cell's full-search rounds, and ``yardcells budget router`` compares them with a cell's allowance and the library's rounds. The characterisation projection takes counted runs at recorded costs. ``make bench`` measures the costs on whole full searches and whole runs, and the drift is printed without gating. Time points and count rows for held-state and fault runs are not built (pending: plan:budget:time-points).
     - tests/test_budget.py (a cell and the library at and just past their rounds, a projection just past its line, the cell over in either order, missing or garbled counts, the counts that the hints check writes); .ci/run pinned to two cores with the other cores loaded (README)

Omissions of the manual
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 63
     - The manual did not say that neither shipped library bounds ya_acff_x1's hold at -40 C, nor that ya_cinv2_x1 switches later than its enable tables when its inputs arrive apart.
     - medium
     - The manual states both.
     - doc/characterisation.rst

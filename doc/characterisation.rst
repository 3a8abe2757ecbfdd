Characterisation
================

Every row cell is simulated on the netlist that ``signoff extract`` writes from its layout (build/extracted/CELL.spice), with the kit's sg13_lv models from cornerMOSlv.lib. ``make`` runs the characteriser after the layout and the extraction and writes one Liberty library per corner under build/lib. ``make update`` copies them to lib/, and the Verilog delays are then taken from the committed typical library.

Corners
-------

The corners are read from the locked limits file.

======  =============  ======  ===========  ===========================
corner  model section  VDD     temperature  library
======  =============  ======  ===========  ===========================
tt      mos_tt         1.20 V  27 C         yardcells_tt_1p20V_27C
ss      mos_ss         1.08 V  125 C        yardcells_ss_1p08V_125C
======  =============  ======  ===========  ===========================

The corners ss_cold and ss_hot of the plan are not characterised yet (signoff/pending). At 1.08 V the flip-flop's hold time is longer at -40 C than at 125 C, so neither shipped library covers a hold check at -40 C.

Simulation
----------

Each table is one ngspice batch process, which loops over its points in the ``.control`` block so that the models load once. Every process runs in its own folder, build/char/CELL/CORNER/TABLE, with a .spiceinit of its own. That file sets one thread and loads the kit's OSDI files (psp103, psp103_nqs, r3_cmc and mosvar) by their resolved paths, and the process gets PDK=ihp-sg13g2 and OMP_NUM_THREADS=1 in its environment. The kit's own .spiceinit builds its paths from $PDK, which names sky130A on this machine. The processes run on ``YARDCELLS_JOBS`` workers (default: every core), and no result depends on their number. The Liberty that the characteriser wrote at 462cae7 with one worker and with eight compared equal byte for byte.

The simulator settings are fixed for every deck: gear integration, reltol 1e-4 and a maximum step of 5 ps. The precision of every table rests on that step. A run that prints an error, misses a measurement, stops early or exits with a non-zero status stops the build, and so does a value that is not a number or a point that is missing or printed twice.

Thresholds and the two table axes are read from the header of the kit's typical library, sg13g2_stdcell_typ_1p20V_25C.lib: delays from 50 % to 50 %, slews from 20 % to 80 %, slew derate 1, and the axes of its TIMING_DELAY_7x7ds1 template. The input slews are 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns. The loads are 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF for a drive of one, and every load but the first is multiplied by the drive of an _xN cell. The input is a straight ramp from rail to rail whose 20 to 80 % time is the table slew, so its full time is the slew divided by 0.6. A slew outside the axis is refused.

The input edge starts at 100 ps, and the window runs for the ramp plus 1 ns plus 30 ns per pF of load divided by the drive. An output that floats before the edge is held at the other rail by a 100 ohm switch, which opens 50 ps before the edge. An input edge that floats the output kicks it past its rail, so a C-element whose inputs arrive apart switches later than its enable tables give, most at the smallest load and the slowest input slew.

Arcs
----

The arcs are found from the function and three-state condition declared in the cell source, by taking every input edge in every state of the other inputs. An output that goes from one rail to the other gives a combinational arc, one that leaves the floating state gives a three-state enable arc, and one that starts to float gives a three-state disable arc. Where several side states show the same arc, a one-point probe of each (middle slew, middle load) picks the slowest, and only that state gets the full grid.

OpenSTA reads the sense of a three-state arc as the edge of the related pin that enables or disables the output. Each such arc is therefore written as a group of its own, positive_unate for a rising input and negative_unate for a falling one.

============  ===================  ===================  =========================
input edge    side state           Y                    Liberty group
============  ===================  ===================  =========================
A rises       B high               floating to low      three_state_enable, positive_unate, cell_fall
A falls       B low                floating to high     three_state_enable, negative_unate, cell_rise
A rises       B low                high to floating     three_state_disable, positive_unate, cell_fall
A falls       B high               low to floating      three_state_disable, negative_unate, cell_rise
============  ===================  ===================  =========================

The arcs of B are the same with A and B exchanged. Each arc of ya_cinv2_x1 has exactly one side state, so no probe runs.

Measurements
------------

==========================  ==================================================================================
figure                      measurement
==========================  ==================================================================================
delay, slew                 7 x 7 over input slew and load; output slew divided by the derate
disable delay               7 points of input slew at the smallest load, with 100 kohm to the other rail; from the input's 50 % to the output's moving 10 % of VDD from its held level
output energy               VDD times the supply charge from the edge to the end of the window, less the final state's leakage over the window; for a rising output, less VDD times the load's charge from its starting level to VDD
input energy                the same for input edges that leave no output moving between rails, at the middle slew (0.3294 ns), one value per side state
input capacitance           charge from the input's source over the swing divided by VDD, at the middle slew, the output loaded by the smallest load, for both edges in every side state; rise and fall take the largest of their edge, and the capacitance the larger of the two
three-state output          the same with a ramp on the floating output, in every input state that floats it
leakage                     operating point in every input state, power from every source; the cell's figure is the largest state
==========================  ==================================================================================

A slow output is not quite at its rail when the window ends. Its remaining supply charge is taken as the last supply current times the time constant of its last 50 ps of approach, and the load's charge is counted from the level at which the output started. The tables committed at 0b1f5b6, which took C V^2 off a window that the output had not finished, gave 1.06 fJ for ya_cinv2_x1 rising into 0.3 pF at ss (0.174 ns), where a 60 ns window gives 3.66 fJ. The tables now give 3.69 fJ at that point.

A floating output keeps its level, so the transition tables of a disable arc hold the fastest slew of the axis. OpenSTA requires the tables, and the disable delay itself turns negative at the slowest input slews.

A Verilog path delay takes the entry at the second slew and second load (0.0966 ns, 0.0234 pF times the drive). A three-state output gets the six delays (01, 10, 0z, z1, 1z, z0), where 01 and 10 take the enable arcs.

Results
-------

The figures below come from the Liberty that ``make update`` committed at 462cae7.

=============================================  ===========  ===========
ya_cinv2_x1                                    tt           ss
=============================================  ===========  ===========
area (um2)                                     7.2576       7.2576
A to Y enable, Y rising (ps) [1]               187.2        279.9
A to Y enable, Y falling (ps) [1]              146.5        221.8
B to Y enable, Y rising (ps) [1]               194.6        287.0
B to Y enable, Y falling (ps) [1]              152.0        227.1
A to Y disable, from low / from high (ps) [2]  58.7 / 70.7  52.6 / 67.2
A capacitance (fF)                             2.53         2.41
B capacitance (fF)                             3.20         3.07
Y capacitance, floating (fF)                   2.99         3.06
leakage, largest state A & B (pW)              64.3         248.7
leakage, smallest state (pW)                   37.2         42.0
=============================================  ===========  ===========

[1] at 0.0966 ns and 23.4 fF, the Verilog point. [2] at 0.0966 ns.

Checks
------

``signoff run`` simulates the delay and slew tables, the input capacitance and three leakage states again, and passes liberty, logic and arcs for ya_cinv2_x1 at both corners. It does not simulate the disable arcs or the energy, and it does not compare the capacitance of an output. Each of these, and one point of each kind that it does simulate, is compared in tests/test_char_second.py with a deck written apart from the characteriser (tests/cases/char). These decks set up their states by the input sequence that leads to them, where the characteriser holds the output with a switch.

===============================  ======================================  ===========  ================================
figure                           point                                   tolerance    second simulation
===============================  ======================================  ===========  ================================
enable delay and slew            tt, A falls, 0.174 ns, 39 fF             3 %          delay_rise.sp
output energy, Y falling         tt, A rises, 0.174 ns, 39 fF             10 %         energy_fall.sp
output energy, Y rising          ss, A falls, 0.174 ns, 300 fF            15 %         energy_rise_heavy.sp, 60 ns window
disable delay                    tt, A rises, 0.174 ns                    5 %          disable_fall.sp
leakage                          ss, A and B high                        2 %          leakage.sp
A capacitance                    tt                                      factor 1.35  capacitance_ac.sp, small signal
Y capacitance, floating          tt                                      factor 1.35  capacitance_y_ac.sp, small signal
===============================  ======================================  ===========  ================================

The small-signal capacitance is averaged over the pin's bias from rail to rail. It leaves out the Miller charge that a switching output adds, so it can differ from charge over swing by more than a few per cent, and the tolerance is a factor of 1.35, well inside a factor of 2.

For ya_acff_x1, ``signoff run`` also simulates the clock-to-Q tables, the pin capacitance, the energy of each pin and three leakage states, and runs each kind of constraint at one grid point, where the cell must work at the published value and be disturbed 30 % short of it. It passes liberty, logic and arcs for the flip-flop at both corners. The decks below, written apart from yardcells.char.clocked, set the state by a loading clock pulse and judge a constraint by the criterion of the characteriser: Q takes the right value within 10 % of the clock-to-Q of a copy with relaxed data. A constraint deck must pass at the published value and fail 2 ps short of it. The hold and pulse decks step at 1 and 2 ps, finer than the characteriser's 5 ps, and the setup deck at 5 ps with reltol 1e-5.

===============================  ======================================  ================  ===================
figure                           point                                   tolerance         second simulation
===============================  ======================================  ================  ===================
clock-to-Q delay and slew        tt, CK rises at 0.174 ns, 39 fF         3 %               acff_clock_to_q.sp
setup, D rising                  tt, D and CK at 0.3294 ns               2 ps, 5 ps step   acff_setup_rise.sp
hold, D rising                   tt, D at 0.3294 ns, CK at 0.0186 ns     2 ps, 1 ps step   acff_hold_rise.sp
high pulse, both stored values   tt, CK at 0.3294 ns                     2 ps, 2 ps step   acff_pulse_high.sp
clock-to-Q energy, Q rising      tt, CK at 0.0186 ns, 64.8 fF            1 %               acff_energy_rise.sp
===============================  ======================================  ================  ===================

The fall entry of the energy table at that point lies 4.5 % from the rise entry, so the 1 % catches a swap of the two tables as well as a factor of 2. The deck agreed with the table within 0.41 % at a7b9f12. At the point used before (0.174 ns, 39 fF) the two entries came within 0.05 % of each other once the flip-flop was repaired, so the point was moved.

Budget
------

The characterisation line of the budget is 20 minutes on 2 cores for 11 cells at 2 corners. The plan allows a flip-flop 350 runs a corner, and the 9 gates 7 minutes at its 0.15 CPU-s a run, which gives each gate 311 runs a corner. ``yardcells budget``, run by ``make check``, compares counts alone. It fails when a cell at a corner counts more runs than its kind is allowed, or when the projection for the whole library passes the line. The projection takes the counted runs of each cell, and each cell not characterised yet at its allowance, at the recorded CPU seconds of a run of its kind. A transient that holds two captures (the clock-to-Q table of a flip-flop) counts as two runs, and a search counts every transient that it makes. The counts do not depend on the machine. Time points are not counted. The characterisation's windows are a few nanoseconds long, but the retention bench that ``signoff run`` makes holds 201 us at a step cap of 5 ns, about 40,000 points, and no count row gates it yet (signoff/pending).

``taskset -c 0,1 env YARDCELLS_JOBS=2 make bench`` at 306082f counted these runs and CPU seconds, and its means, 1.005 CPU-s a flip-flop run and 0.191 a gate run, are the recorded costs. The budget prints the CPU seconds of every run beside them as a drift, which gates nothing.

===========  ======  =====  =======  ======  =========
cell         corner  runs   allowed  CPU-s   CPU-s/run
===========  ======  =====  =======  ======  =========
ya_cinv2_x1  tt      240    311      46.4    0.193
ya_cinv2_x1  ss      240    311      45.3    0.189
ya_acff_x1   tt      271    350      263.0   0.970
ya_acff_x1   ss      271    350      281.6   1.039
===========  ======  =====  =======  ======  =========

ya_cinv2_x1 has at each corner four 7 x 7 tables of 49 runs, four disable tables of 7, 8 input edges, 4 edges of the floating output and 4 leakage states. ya_acff_x1 has 98 runs of clock to Q, 48 input edges, 9 runs for leakage, 2 of the slow clock, and 21 runs in each setup and hold table and 15 in each pulse table, where two runs a point find the committed value again and the rest measure the relaxed references. The projection takes every gate not yet built at its 311 runs and ya_bcdmr_acff_x1 at 350; in that run it came to 19.1 minutes on 2 cores, inside the line of 20. With every cell at its allowance it would come to 20.6 minutes, so the plan's allowances do not fit the line at the recorded costs.

``make update`` characterises without seeds from the committed Liberty. After it, ``yardcells budget`` counted 599 runs at tt and 586 at ss for ya_acff_x1 at 76e60c6, over the 350 of the plan, and that count stands in signoff/pending. The searches then take many more runs a table, because near many boundaries in the slow columns the capture fails with no push-out before it and neighbouring points lie up to 2 ns apart.

Flip-flops
----------

A cell that declares a flip-flop (ya_acff_x1) is characterised by yardcells.char.clocked from the same extracted netlist, corners, thresholds and simulator settings. Its state is set by its own operation: every run starts from zero node voltages (``uic``), because the operating point of a latch alone is bistable and ngspice can settle on its metastable point, and a clock pulse at the fastest slew then loads the old value. Data that is relaxed has settled 2 ns before the measured clock edge starts to move. The output carries the table load, and the constraint runs carry the smallest load (1 fF).

=============  ======================================================================  ==========================================
table          runs                                                                    Liberty
=============  ======================================================================  ==========================================
clock to Q     7 x 7 over CK slew and load; each run captures 1 and then 0, and each   rising_edge arc of Q, cell_rise, cell_fall,
               capture is measured over its own window                                 transitions and internal_power on CK
setup          3 x 3 over D slew and CK slew, D rising and D falling                   setup_rising on D
hold           3 x 3, D moving away from the captured value after the edge             hold_rising on D
pulse width    3 CK slews, high and low pulses, both stored values, the wider kept     min_pulse_width on CK
inputs         every edge of D and CK in every state of the other input and of the     capacitance, internal_power over the slew
               stored value, at the three slews of the constraint axis
leakage        the eight states of CK, D and the stored value                          leakage_power with when on CK, D and Q
slow clock     CK falling with D against the stored value, from the slowest slew down  max_transition of CK
=============  ======================================================================  ==========================================

The constraint axis is the first, middle and last slew of the delay axis: 0.0186, 0.3294 and 2.5074 ns.

Constraints
~~~~~~~~~~~

A setup, hold or pulse-width point passes only if Q takes the value it should and its clock-to-Q delay is within 10 % of the value with relaxed data timing, which each search measures in its own deck at the same CK slew and load. Bisecting on the captured value alone would publish the edge of metastability, where clock-to-Q grows without limit. The setup time runs from D's 50 % crossing to CK's, the hold time from CK's crossing to D's, and a pulse width between the two 50 % crossings of CK. A pulse narrower than its ramps is a triangle whose ramps meet where their lines cross.

Each table is one ngspice process in pipe mode (yardcells.ngspice.Session), which takes its commands batch by batch, so that every run is chosen from the result of the last while the models load once. A search brackets the boundary and closes it to 1 ps. The bracket grows from a seed by a width that doubles with every run until one run passes and one fails, and it is then split where the push-out, taken as exponential between its two ends, meets 10 %. It is halved instead where one end took the wrong value, or where the guess has moved the same end twice in a row. Near most boundaries in the slow columns the capture fails with no push-out before it, so those points are closed by halving alone. A search stops with an error once it has made 32 runs at one point. Points with several stored values (the pulse widths) take the widest: the value that was worst at the last point is searched, and every other value is run once at its result and searched only where it fails there.

Every run steps at the 5 ps cap of the other tables. A run of four points at a 0.7 ps cap moved three boundaries later by up to 1 ps and left the fourth where it was, and a 2 ps cap stopped ngspice with a timestep too small at a corner of the clock's ramp, while a 0.7 ps cap costs 7.6 times the CPU. A table therefore holds the boundary found plus 1 ps, so that a finer simulation passes at the published value.

``make update``, which writes the Liberty that is committed, seeds each point from the points already found: the sum of the changes along both axes where three neighbours are known, or else the nearest neighbour, with a first step of 16 ps. Every other build seeds each point from its value in the committed Liberty of the same corner less that 1 ps, with a first step of 1 ps, so that it runs two trials a point and finds the committed value again exactly, and the committed Liberty does not depend on the one before it. Every trial lies on a 10 fs grid, which the Liberty prints without rounding.

Pins, energy and leakage
~~~~~~~~~~~~~~~~~~~~~~~~

The capacitance of a flip-flop's inputs is the charge over swing at the middle slew of the table (0.3294 ns), as for ya_cinv2_x1. D drives the gates of one inverter, so its charge hardly moves with the slew: 2.78 and 2.79 fF over the swing at the fastest and the slowest slew of the constraint axis (tt, the characteriser's own runs at 76e60c6), and CK 4.95 and 5.14 fF for its rising and falling edges at every slew. The energy of an input edge that leaves Q still is written as a table over the slew (template passive_3), and an edge of CK that moves Q has its energy in the clock-to-Q arc.

Leakage is the power from every source at the operating point of each state. A transient reaches the state, and its last node voltages set the operating point of one copy of the cell per state through ``.nodeset``, all eight in one ``op``. Every net of the schematic must be in the extracted netlist by name, and every net that the transient left within 10 % of a rail must still be there at the operating point. Without node sets, ngspice put the slave of one state on its metastable point, 0.569 V, with Q at 1.069 V and 24.5 uW drawn. A node that floats in a state (xmb with CK and D low) settles only by leakage, so a transient a few nanoseconds long gave 758 pW for that state where the operating point gives 282 pW.

Slow falling clock
~~~~~~~~~~~~~~~~~~

Both flip-flops take the raw single-phase clock, and master and slave conduct together while CK passes between the two thresholds. The characteriser lets CK fall at each slew from the slowest down, with D turned against the stored value while CK was high, for both values, and the CK pin's max_transition is the slowest slew at which Q moved by no more than 10 % of VDD. The binding rows slow_clock_tt and slow_clock of signoff/yardcells.toml run the same case in benches/slow_clock.sp at the slowest slew, with D from an sg13g2_buf_1 and Q into an sg13g2_inv_1, at tt and at ss, sf and fs at -40 C and 125 C.

Constraint tables
~~~~~~~~~~~~~~~~~

The constraints below come from lib/yardcells_tt_1p20V_27C.lib and lib/yardcells_ss_1p08V_125C.lib as ``make update`` committed them at a7b9f12. Every value is in ps.

=========================  ==========  ===============  ===============  ===============
constraint, corner         D slew, ns  CK 0.0186 ns     CK 0.3294 ns     CK 2.5074 ns
=========================  ==========  ===============  ===============  ===============
setup, D rising, tt        0.0186      291.1            347.1            783.1
setup, D rising, tt        0.3294      449.3            504.3            909.3
setup, D rising, tt        2.5074      1357.4           1403.4           1472.4
setup, D falling, tt       0.0186      281.4            341.4            818.4
setup, D falling, tt       0.3294      399.6            459.6            932.6
setup, D falling, tt       2.5074      830.6            859.1            1308.1
hold, D rising, tt         0.0186      38.6             191.7            1071.7
hold, D rising, tt         0.3294      -38.7            121.5            1001.5
hold, D rising, tt         2.5074      -347.7           -29.7            898.0
hold, D falling, tt        0.0186      5.3              156.1            1079.1
hold, D falling, tt        0.3294      -86.1            63.7             985.7
hold, D falling, tt        2.5074      -232.2           -85.8            826.2
pulse high, tt                         102.2            415.3            2057.1
pulse low, tt                          222.5            375.4            936.4
pulse high, ss                         158.5            494.5            2294.5
pulse low, ss                          362.4            508.1            1287.0
=========================  ==========  ===============  ===============  ===============

With a slow clock the window in which D must be still grows from 0.33 ns at the fastest CK slew to 1.90 ns at 2.5074 ns (D at the fastest slew, tt, in the Liberty committed at a7b9f12), because master and slave conduct together for much of a slow rising edge. In the slow falling clock Q held at the slowest slew at both corners (it moved by 1.2 mV at tt at 76e60c6), so max_transition of CK is 2.5074 ns. doc/cells.rst sets the flip-flop beside the kit's.

Side states
-----------

For an arc with several side states, the slowest state is characterised on the full grid for setup analysis and the fastest state for hold analysis. Both are written as state-dependent arcs with ``when`` conditions. The characteriser picks the slowest state only so far, and the fastest state stands in signoff/pending.

Write bench and AC sweep
------------------------

The master is written through PMOS pass transistors against the latch's own NMOS, so the write is weakest with slow PMOS and fast NMOS. Besides tt and ss, the write bench and the AC width sweep run at the kit's mos_sf and mos_fs sections, at 1.08 V, -40 C and 125 C, for both data values. The write result is binding at every one of these points.

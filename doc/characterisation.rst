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

The corners ss_cold and ss_hot of the plan are not characterised yet (signoff/pending).

Simulation
----------

Each table is one ngspice batch process, which loops over its points in the ``.control`` block so that the models load once. Every process runs in its own folder, build/char/CELL/CORNER/TABLE, with a .spiceinit of its own. That file sets one thread and loads the kit's OSDI files (psp103, psp103_nqs, r3_cmc and mosvar) by their resolved paths, and the process gets PDK=ihp-sg13g2 and OMP_NUM_THREADS=1 in its environment. The kit's own .spiceinit builds its paths from $PDK, which names sky130A on this machine. The processes run on ``YARDCELLS_JOBS`` workers (default: every core), and no result depends on their number. The Liberty that the characteriser wrote at 462cae7 with one worker and with eight compared equal byte for byte.

The simulator settings are fixed for every deck: gear integration, reltol 1e-4 and a maximum step of 5 ps. The precision of every table rests on that step. A run that prints an error, misses a measurement, stops early or exits with a non-zero status stops the build, and so does a value that is not a number or a point that is missing or printed twice.

Thresholds and the two table axes are read from the header of the kit's typical library, sg13g2_stdcell_typ_1p20V_25C.lib: delays from 50 % to 50 %, slews from 20 % to 80 %, slew derate 1, and the axes of its TIMING_DELAY_7x7ds1 template. The input slews are 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns. The loads are 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF for a drive of one, and every load but the first is multiplied by the drive of an _xN cell. The input is a straight ramp from rail to rail whose 20 to 80 % time is the table slew, so its full time is the slew divided by 0.6. A slew outside the axis is refused.

The input edge starts at 100 ps, and the window runs for the ramp plus 1 ns plus 30 ns per pF of load divided by the drive. An output that floats before the edge is held at the other rail by a 100 ohm switch, which opens 50 ps before the edge.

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

Budget
------

The characterisation line of the budget is 20 minutes on 2 cores for 11 cells at 2 corners. The plan takes 350 runs a corner for a flip-flop at 1.2 CPU-s a run, and 7 minutes for the 9 gates at 0.15 CPU-s a run. This gives each gate 311 runs a corner, and ``yardcells budget``, run by ``make check``, fails when a cell at a corner counts more. The counts do not depend on the machine.

``YARDCELLS_JOBS=2 make bench`` at 462cae7 counted these runs and CPU seconds for ya_cinv2_x1.

======  =====  =======  ======  =========
corner  runs   allowed  CPU-s   CPU-s/run
======  =====  =======  ======  =========
tt      240    311      37.4    0.156
ss      240    311      41.9    0.175
======  =====  =======  ======  =========

Each corner has four 7 x 7 tables of 49 runs, four disable tables of 7, 8 input edges, 4 edges of the floating output and 4 leakage states. The projection for the whole library takes every other gate at its full 311 runs and the measured 0.165 CPU-s a run, and the flip-flops at the plan's figures. It comes to 21.5 minutes on 2 cores, over the 20 of the budget, and stands in signoff/pending. The plan's flip-flop figures alone give 14 minutes, where the plan states about 9.

Flip-flop constraints
---------------------

A setup or hold point passes only if the flip-flop captures the right value and its clock-to-Q delay is within 10 % of the delay measured with relaxed data timing. Bisecting on the captured value alone would publish the edge of metastability, where clock-to-Q grows without limit.

Both flip-flops take the raw single-phase clock, and master and slave conduct together while CK passes between the two thresholds. A binding row therefore starts with D opposite to Q and lets CK fall at the slowest slew of the tables, for both data values at every corner. Q must hold. The CK pin's max_transition is set to the slowest slew at which that row was met.

Side states
-----------

For an arc with several side states, the slowest state is characterised on the full grid for setup analysis and the fastest state for hold analysis. Both are written as state-dependent arcs with ``when`` conditions. The characteriser picks the slowest state only so far, and the fastest state stands in signoff/pending.

Write bench and AC sweep
------------------------

The master is written through PMOS pass transistors against the latch's own NMOS, so the write is weakest with slow PMOS and fast NMOS. Besides tt and ss, the write bench and the AC width sweep run at the kit's mos_sf and mos_fs sections, at 1.08 V, -40 C and 125 C, for both data values. The write result is binding at every one of these points.

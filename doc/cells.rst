Cells
=====

ya_acff_x1
----------

ya_acff_x1 is a rising-edge D flip-flop after the adaptive-coupling flip-flop (ACFF) of Teh, Fujita, Hara and Hamada, "A 77% energy-saving 22-transistor single-phase-clocking D-flip-flop with adaptive-coupling configuration in 40nm CMOS" (ISSCC 2011), on which the BCDMR-ACFF of the reference paper is built. It takes the raw clock with no local clock buffer. The master is written through PMOS pass transistors while CK is low, and the slave through NMOS pass transistors while CK is high. Each pull-down of the master's loop runs through an adaptive-coupling (AC) transistor that the new data turns off, so the PMOS pass transistor only has to charge the node that the loop no longer holds down.

=======  ============================================================
port     function
=======  ============================================================
D        data, loaded on the rising edge of CK
CK       clock
Q        output, the state loaded at the last rising edge
=======  ============================================================

The cell source is cells/ya_acff.py, and its schematic, written from it by ``yardcells netlist ya_acff_x1 --update``, is cells/ya_acff_x1.spice. The FUNCTION and FLIP_FLOP declarations (Q = IQ, IQ loaded from D on CK) are written by hand.

Reconstruction
~~~~~~~~~~~~~~

The reference paper shows the ACFF only as a figure and describes it in words: single-phase clocking through pass transistors, no local clock buffer, PMOS pass transistors into the master, and two AC transistors that weaken the master's cross-coupled loop so that it can be overwritten. The following is reconstructed from that description and is not copied from a schematic:

* the inverter that gives the master its complementary data (pdi, ndi);
* the placement of the AC transistors in series with the master's NMOS pull-downs, each gated by the data that the other side must take;
* the two hold transistors (nhm, nhmb), which are added here and are not in the original. Each lies in parallel with an AC transistor and conducts while CK is high, so that the master's pull-down stays driven when the data turns the AC transistor off. They were added because a node held only by charge while CK was high leaked over within a microsecond at 125 C in a scratch simulation of a 22-device reconstruction with NMOS-only AC devices. In this circuit they turn out not to be needed for that: with both taken out, the retention bench on the schematic at ss 125 C still finds no move above 0.001 % of the supply, because while CK is high the slave's NMOS pass transistor is open and the slave's pull-down holds the low master node (tests/test_benches.py). They stay in the cell, and whether to take them out is open;
* the slave (NMOS pass transistors into a cross-coupled pair) and the output inverter.

The cell has 20 transistors where the original has 22.

Transistors
~~~~~~~~~~~

All devices are sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um.

======  ====  ======  ==========================  ==============================================
device  type  W (um)  drain, gate, source         role
======  ====  ======  ==========================  ==============================================
pdi     P     0.60    dn, D, VDD                  data inverter
ndi     N     0.40    dn, D, VSS                  data inverter
ppm     P     0.45    m, CK, D                    master pass, true side
ppmb    P     0.45    mb, CK, dn                  master pass, complement side
plm     P     1.00    m, mb, VDD                  master loop pull-up
nlm     N     0.80    m, mb, xm                   master loop pull-down
nacm    N     0.80    xm, dn, VSS                 AC transistor of m
nhm     N     0.30    xm, CK, VSS                 hold of m while CK is high
plmb    P     1.00    mb, m, VDD                  master loop pull-up
nlmb    N     0.80    mb, m, xmb                  master loop pull-down
nacmb   N     0.80    xmb, D, VSS                 AC transistor of mb
nhmb    N     0.30    xmb, CK, VSS                hold of mb while CK is high
nps     N     0.50    s, CK, m                    slave pass, true side
npsb    N     0.50    sb, CK, mb                  slave pass, complement side
pls     P     0.30    s, sb, VDD                  slave loop pull-up
nls     N     0.40    s, sb, VSS                  slave loop pull-down
plsb    P     0.30    sb, s, VDD                  slave loop pull-up
nlsb    N     0.40    sb, s, VSS                  slave loop pull-down
pq      P     1.12    Q, sb, VDD                  output
nq      N     0.74    Q, sb, VSS                  output
======  ====  ======  ==========================  ==============================================

The sizes follow from three demands on the master. The PMOS pass transistors write the node that rises, because a PMOS pass transistor pulls a node high well and low only to a threshold above VSS. With the AC transistor of that node off, nothing opposes it, and 0.45 um is enough for a write within 500 ps at every corner. The loop's pull-downs (0.80 um, with AC transistors of the same width) are then strong enough that, with an AC transistor taken out, the pass transistor cannot overcome the pull-down at ss −40 C, which is what the acff_no_ac fault plants. The loop's pull-ups (1.00 um) hold the other node high against its pass transistor, which pulls low only weakly, so that the master cannot be written from that side either. The hold transistors only have to outrun leakage and are 0.30 um.

The slave is written through its NMOS pass transistors against its own pull-ups, so the slave pull-ups are narrow (0.30 um) and the pass transistors wider (0.50 um). The output inverter has the drive of ya_cinv2_x1.

Sizing runs
~~~~~~~~~~~

``yardcells sizing ya_acff_x1`` runs the schematic, with the kit's model sections, in ngspice. The write run holds CK low, steps D up and then down, and measures the delay from D to the master node m at half the supply. A master node that never crosses is a failed write. The retention run stops CK high or low for 50 us at 125 C with D opposite to the stored value, and reports how far each storage node moves from its stored level: with CK high the master (m, mb), the slave (s, sb) and Q, with CK low the slave and Q, since the master then follows D.

The write results below come from ``PYTHONPATH=src .venv/bin/python -m yardcells sizing ya_acff_x1`` at commit 843dff5, and the retention results from the same command at commit 9ea0e4f, after the retention runs moved to gear integration. Every row is met.

==================  =========  =========
condition           D rise ps  D fall ps
==================  =========  =========
tt 1.20 V 27 C      71         190
ss 1.08 V −40 C     100        307
ss 1.08 V 125 C     106        299
sf 1.08 V −40 C     72         214
sf 1.08 V 125 C     77         208
fs 1.08 V −40 C     91         264
fs 1.08 V 125 C     96         256
==================  =========  =========

The falling write is the slower one: the master node m falls only after the complement side has risen and turned its pull-down on. In the retention runs below, the limit is 10 % of the supply, 108 mV. ngspice prints the levels of nodes near the supply to 10 uV, so their moves are read to that step.

==================  ====  ======  ==========  ========
condition           CK    stored  worst node  moved uV
==================  ====  ======  ==========  ========
ss 1.08 V 125 C     high  0       m           2.0
ss 1.08 V 125 C     high  1       mb          1.9
ss 1.08 V 125 C     low   0       Q           0.7
ss 1.08 V 125 C     low   1       sb          0.5
sf 1.08 V 125 C     high  0       m           23.7
sf 1.08 V 125 C     high  1       mb          23.5
sf 1.08 V 125 C     low   0       Q           8.8
sf 1.08 V 125 C     low   1       sb          5.8
fs 1.08 V 125 C     high  0       sb          10.0
fs 1.08 V 125 C     high  1       s           10.0
fs 1.08 V 125 C     low   0       sb          20.0
fs 1.08 V 125 C     low   1       s           20.0
==================  ====  ======  ==========  ========

The write time at tt is also measured by ngspice's own measure statement on a separately written deck (tests/cases/sizing/write_tt.sp) and agrees within 5 % in tests/test_sizing.py. The retention move of m at fs 125 C with CK high is taken again from the samples of a separately written deck with a finer step (tests/cases/sizing/hold_fs_high.sp) and agrees within 10 %. That comparison found the first retention runs, with trapezoidal integration at a 5 ns step cap, ringing by about 1 mV; they now integrate with gear.

These are first runs on the schematic. The binding write and retention rows run on the extracted netlist in the benches below.

Layout
~~~~~~

The cell is drawn by the synthesiser from its schematic. Neither exact stick routes, so the stick comes from the local search of the router (doc/template.rst). Its diffusion rows read as follows, with gates between bars and a diffusion break marked by a slash:

.. code-block:: text

   P: VDD |D| dn   .  D   |CK| m    .   .    .  VDD |m| mb   .   dn |CK| mb  / m  |mb| VDD  .   VDD |s| sb  .   .   .  s   |sb| VDD |sb| Q  .   .
   N: dn  |D| VSS |D| xmb  .   VSS |CK| xmb |m| mb   .  VSS |dn| xm |CK| VSS / xm |mb| m   |CK| s    .  mb |CK| sb |s| VSS |sb| s    .   Q |sb| VSS

The data inverter sits at the left, then the two master halves, the slave and the output stage. A net that must cross the Metal1 of others climbs to Metal2 in a free column, and the cell holds eight such vertical pieces, under OBS in the LEF. The figures below come from ``make bench`` at commit 84c9b42 (the build's report, build/reports/ya_acff_x1.txt), and the area from ``signoff run signoff/yardcells.toml`` after it.

======================  ===========================================
width                   18.72 um (39 sites)
area                    70.76 um2
stick                   17 columns with one break, against 13 from the Euler paths
Metal2                  eight vertical pieces
pins                    D at x = 0.96 and 1.44 um, CK at 9.60 and 10.08 um, Q at 16.32 and 16.80 um
kit's flip-flop         sg13g2_dfrbpq_1, 12.96 um, with a reset
======================  ===========================================

The cell is 44 % wider than the kit's flip-flop, and that figure stands in signoff/pending. Both exact sticks, of 13 columns, leave more nets to pass the middle of the master than the six Metal1 tracks carry. The two sticks of the local search with 16 columns did not route either. Three of those with 17 columns did, at 18.72, 19.68 and 21.60 um, and the narrowest is drawn.

In the same ``signoff run``, ya_acff_x1 passed drc, lvs, lef, pex, abutment, original and logic.

Liberty
~~~~~~~

The flip-flop is characterised on its extracted netlist at tt and ss as doc/characterisation.rst describes, with an ``ff`` group (IQ loaded from D on the rising edge of CK) and Q = IQ. Its Verilog model is a register loaded on the rising edge of CK, with a specify block that takes the clock-to-Q delays at the second slew and load of the typical Liberty. At the same slew, interpolated on every axis, it takes the larger of the rise and fall setup and hold in a ``$setuphold`` and the two pulse widths in ``$width``. The routed block registers its voted bit in a ya_acff_x1 (doc/block.rst).

The table below sets it beside the kit's sg13g2_dfrbpq_1, the narrowest flip-flop of the kit, which also has a reset. It is printed by ``PYTHONPATH=src .venv/bin/python -m yardcells compare ya_acff_x1`` from the Liberty that ``make update`` committed at cbb2b38 and from the kit's own Liberty files. The kit's typical library is at 25 C, and ours at 27 C.

===========================  ==================  ==================  ==================  ==================
figure                       ya_acff_x1 tt       sg13g2_dfrbpq_1 tt  ya_acff_x1 ss       sg13g2_dfrbpq_1 ss
===========================  ==================  ==================  ==================  ==================
area (um2)                   70.76               48.99               70.76               48.99
clock to Q rising (ps) [1]   216.1               259.6               322.0               387.9
clock to Q falling (ps) [1]  260.7               246.8               401.9               374.9
setup, D rising (ps) [2]     216.2               112.5               349.6               190.7
setup, D falling (ps) [2]    329.4               112.5               537.9               178.5
hold, D rising (ps) [2]      -15.2               -58.7               -15.0               -97.8
hold, D falling (ps) [2]     50.9                -34.2               83.1                -48.9
clock pin capacitance (fF)   7.88                2.77                7.76                2.59
D capacitance (fF)           15.93               1.42                15.94               1.35
leakage, largest state (pW)  402.0               593.7               1831.6              2900.6
===========================  ==================  ==================  ==================  ==================

[1] at a CK slew of 0.0966 ns and 23.4 fF. [2] at a D slew of 0.0186 ns and a CK slew of 0.0186 ns.

The sources are yardcells_tt_1p20V_27C.lib, sg13g2_stdcell_typ_1p20V_25C.lib, yardcells_ss_1p08V_125C.lib, sg13g2_stdcell_slow_1p08V_125C.lib.

ya_acff_x1 is faster than the kit's flip-flop from CK to Q rising and slightly slower falling. Its setup time is two to three times the kit's, and the falling write of the master, the slower one, sets the setup of D falling. Its hold time for D falling is positive, where the kit's is negative. The CK pin is 2.8 times the kit's, because CK drives six gates directly (see Power below). The D pin is eleven times the kit's, because D drives the source of the pass transistor ppm and overwrites the master's loop while CK is low. Its largest leakage state is lower than the kit's.

The constraints grow fast with a slow clock (doc/characterisation.rst, Constraint tables). With D at the fastest slew, the window in which D must be still (the larger setup plus the larger hold) is 0.38 ns at the fastest CK slew and 1.98 ns at a CK slew of 2.5074 ns, against 0.08 and 0.18 ns for the kit's flip-flop, which buffers its clock inside. A block must keep the slews on CK fast.

Write and retention on the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The binding rows of signoff/yardcells.toml run two decks on the netlist of ``signoff extract``. benches/write.sp holds CK low, steps D up at 2 ns and down at 6 ns, and gives the delay from D to the master node m at half the supply. A master that never follows gives no figure, and the row fails. benches/retention.sp stops CK high and then low for 50 us each with D opposite to the stored value, for 0 and then 1 stored, and gives the largest move of the master, the slave and Q while CK is high, and of the slave and Q while it is low, in percent of the supply. The sf and fs sections at 1.08 V are corners of the project's configuration. The figures below come from ``signoff run signoff/yardcells.toml`` at commit d97330b, and every row is met.

================  =============  =============  ==================  ==================
condition         D rise ps      D fall ps      CK high, % of VDD   CK low, % of VDD
================  =============  =============  ==================  ==================
tt 1.20 V 27 C    103            280
ss 1.08 V −40 C   150            470
ss 1.08 V 125 C   161            454            0.0002              0.0001
sf 1.08 V −40 C   105            320
sf 1.08 V 125 C   114            310            0.0022              0.0008
fs 1.08 V −40 C   132            391
fs 1.08 V 125 C   141            379            0.0008              0.0018
================  =============  =============  ==================  ==================

With mismatch (30 samples with fixed seeds) at ss −40 C the falling write ranges from 446 to 487 ps.

The falling write at ss −40 C takes most of the 500 ps limit on the extracted cell, against 307 ps on the schematic, and with mismatch its worst sample comes within 13 ps of the limit. The moves in the retention rows are a few thousandths of a percent of the supply.

The write time at tt on the extracted cell is also taken from the samples of a separately written deck (tests/cases/benches/write_samples_tt.sp) and agrees with the bench within 5 % in tests/test_benches.py. There, the write deck run on the schematic agrees with the sizing run within 5 %, and it gives no figure when the AC transistor of m is taken out. The retention deck gives a move of the whole supply when either pull-down of the slave is taken out.

The acff_no_ac fault (tests/faults/acff_no_ac.patch) takes nacm out of cells/ya_acff.py and cells/ya_acff_x1.spice alike and ties its drain to VSS. It is built with ``make layout CELLS=ya_acff_x1``, and the write_rise row catches it: at ss −40 C the master never follows D rising, so the run gives no figure.

AC transistor width
~~~~~~~~~~~~~~~~~~~

``make sweep`` (``yardcells sizing ya_acff_x1 --sweep``) runs the schematic with both AC transistors at six widths, from the kit's smallest NMOS up, at 1.08 V in the ss, sf and fs sections at −40 C and 125 C. At each point it measures the write times as the sizing runs do, and the margin of the master: with CK high and 0 stored, the smallest DC current into m that flips it, found by bisection to 0.5 uA, with D opposite to the stored value and with D equal to it. The table below comes from ``make sweep`` at commit 7c07d86. The margin of the search at ss 125 C with D equal to the stored value agrees within 3 % with the fold of a DC sweep of the same current in a separately written deck (tests/cases/sizing/margin_dc_ss125.sp, tests/test_sizing.py).

=================  ======  =======  =======  ============  ========
condition          AC um   D rise   D fall   opposite uA   same uA
=================  ======  =======  =======  ============  ========
ss 1.08 V −40 C    0.15    84       291      85.5          107.8
ss 1.08 V −40 C    0.30    88       296      85.5          112.1
ss 1.08 V −40 C    0.45    91       296      85.5          121.9
ss 1.08 V −40 C    0.60    95       300      85.5          130.5
ss 1.08 V −40 C    0.80    100      307      85.5          139.8
ss 1.08 V −40 C    1.00    105      316      85.5          147.3
ss 1.08 V 125 C    0.15    87       283      80.5          100.4
ss 1.08 V 125 C    0.30    91       287      80.5          104.7
ss 1.08 V 125 C    0.45    96       287      80.5          113.3
ss 1.08 V 125 C    0.60    100      291      80.5          120.7
ss 1.08 V 125 C    0.80    106      299      80.5          128.5
ss 1.08 V 125 C    1.00    112      308      80.5          134.8
sf 1.08 V −40 C    0.15    60       205      96.1          121.5
sf 1.08 V −40 C    0.30    62       208      96.1          125.8
sf 1.08 V −40 C    0.45    65       207      96.1          135.9
sf 1.08 V −40 C    0.60    68       209      96.1          145.3
sf 1.08 V −40 C    0.80    72       214      96.1          155.5
sf 1.08 V −40 C    1.00    76       219      96.1          163.7
sf 1.08 V 125 C    0.15    62       200      90.2          112.5
sf 1.08 V 125 C    0.30    65       202      90.2          116.8
sf 1.08 V 125 C    0.45    68       201      90.2          126.2
sf 1.08 V 125 C    0.60    72       203      90.2          134.0
sf 1.08 V 125 C    0.80    77       208      90.2          143.0
sf 1.08 V 125 C    1.00    82       213      89.8          149.6
fs 1.08 V −40 C    0.15    77       243      118.0         148.4
fs 1.08 V −40 C    0.30    80       250      118.0         152.7
fs 1.08 V −40 C    0.45    83       252      118.0         164.5
fs 1.08 V −40 C    0.60    87       256      118.0         175.0
fs 1.08 V −40 C    0.80    91       264      118.0         186.3
fs 1.08 V −40 C    1.00    95       272      118.0         195.3
fs 1.08 V 125 C    0.15    80       238      105.5         130.9
fs 1.08 V 125 C    0.30    83       243      105.5         135.2
fs 1.08 V 125 C    0.45    87       245      105.5         144.9
fs 1.08 V 125 C    0.60    91       249      105.1         153.5
fs 1.08 V 125 C    0.80    96       256      105.1         163.3
fs 1.08 V 125 C    1.00    101      264      105.1         170.7
=================  ======  =======  =======  ============  ========

The write times are in ps. With D opposite to the stored value the AC transistor of the low node is off, and the margin does not depend on its width: the node is held through the hold transistor and through the slave. With D equal to the stored value the AC transistor conducts, and the margin grows with its width, by 37 % from 0.15 to 1.00 um at ss −40 C. The write times grow only slowly with the width, because the AC transistor of the rising node is off during its write and adds only the capacitance of its drain. Every width writes well within 500 ps on the schematic, and the acff_no_ac fault, where the AC transistor of m is replaced by a short, does not write at all.

The chosen 0.80 um gives 30 % more margin than the smallest width at ss −40 C, for 16 ps more on the falling write. Beyond it the margin gains 5 % for another 9 ps. On the extracted cell the margin to the write limit is much smaller than on the schematic: at ss −40 C the write bench gives 150 ps rising and 470 ps falling, against 100 and 307 ps here, because the drawn master nodes carry the wiring of the 18.72 um cell, so a wider AC transistor would cost write time where it is scarce.

Power
~~~~~

benches/power.sp clocks eight ya_acff_x1 through one sg13g2_buf_2 and, in the same run, eight sg13g2_dfrbpq_1 with their reset held off through another, both extracted, at tt 1.20 V 27 C and 500 MHz. Each group and its clock buffer have supplies of their own, and the power is averaged over 20 cycles. At 10 % activity each D toggles once in ten cycles, staggered across the eight, and at 100 % in every cycle. The figures below come from ``signoff run signoff/yardcells.toml`` at commit d97330b. The reference paper's Table I compares the ACFF with a transmission-gate flip-flop. The kit's flip-flop has a reset and its own clock inverters, so its ratios are given beside the paper's for comparison only.

=========  ========  ===================  =====  ====================
activity   ACFF uW   kit's flip-flop uW   ratio  Table I of the paper
=========  ========  ===================  =====  ====================
10 %       68.5      127.1                0.54   0.51
100 %      214.3     231.4                0.93   1.21
=========  ========  ===================  =====  ====================

The ACFF has no clock inverter of its own, so the clock buffer drives six gates in each flip-flop, and its CK pin is 7.31 fF against 3.30 fF for the kit's CLK. Its clock power therefore sits in the shared buffer, 52.4 uW against 29.1 uW for the kit's group. At 10 % activity the kit's flip-flops draw 97.9 uW from their own supply against 16.1 uW for the ACFFs, since the kit's flip-flop inverts the clock inside and the ACFF does not. As a hand calculation, eight CK pins at 7.31 fF switched at 500 MHz from 1.20 V take 8 x 7.31 fF x (1.20 V)^2 x 500 MHz = 42.1 uW. The buffer's supply delivers 52.4 uW, 1.25 times as much, the rest being the buffer's own switching and short-circuit current.

Row template
============

Every single-height cell sits on the kit's CoreSite (0.48 x 3.78 um) and abuts sg13g2_stdcell, so its rails, ties, NWell and pSD repeat the kit's row exactly and merge with a neighbour's into single shapes. The values below are drawn by ``yardcells.layout`` and printed by ``make template``.

Fixed shapes
------------

=================  ==========================================  ====================================
shape              y (um)                                      x
=================  ==========================================  ====================================
VSS rail           -0.22 to 0.22 (Metal1, 0.44 wide)           0 to cell width
VDD rail           3.56 to 4.00 (Metal1, 0.44 wide)            0 to cell width
VSS tie            Activ -0.15 to 0.15, contacted              0 to cell width
VDD tie            Activ 3.63 to 3.93 in NWell, contacted      0 to cell width
tie contacts       centred on each rail                        0.24 + k x 0.48
NWell              1.75 to 4.17                                0.24 past each side
pSD over VSS tie   -0.18 to 0.18                               0.07 past each side
pSD over PMOS      1.76 to 3.60                                0.07 past each side
boundary           0 to 3.78 (prBoundary)                      0 to cell width
=================  ==========================================  ====================================

Tie contacts sit on the 0.48 um site grid, so abutted cells keep one contact pitch along the row.

Device regions
--------------

The regions follow from the rule table and the fixed shapes.

=============  ================  ============================================================
region         y (um)            limits
=============  ================  ============================================================
NMOS           0.48 to 1.44      pSD edge over the VSS tie + pSD.j below; NWell - NW.d above
PMOS           2.06 to 3.30      NWell + NW.c below; pSD edge - pSD.i above
=============  ================  ============================================================

A finger is gate over its whole height, so the gate rules of pSD bind it: pSD must enclose a PMOS gate by pSD.i (0.30 um) and keep pSD.j (0.30 um) from an NMOS gate. These are tighter than the tie spacing (Act.b) and the pSD rules for plain diffusion (pSD.c, pSD.d). NMOS fingers are drawn down from 1.44 um and PMOS fingers up from 2.06 um, so gate poly between the regions stays short. The largest fingers are 0.96 um (NMOS) and 1.24 um (PMOS), and wider devices are folded.

Metal1 tracks
-------------

Metal1 is horizontal on a 0.42 um pitch from y = 0. The tracks at 0.42 and 3.36 um are too close to the 0.44 um rails for M1.b, which leaves six tracks:

=========  ======================
region     tracks (um)
=========  ======================
NMOS       0.84, 1.26
middle     1.68
PMOS       2.10, 2.52, 2.94
=========  ======================

A gate can be contacted on the middle track, on the gate or on a pad beside it, and on its own poly on any other track where the contact keeps Cnt.e (0.14 um) from the column's own fingers: in a gate column with a device in one region only, on every track of the other region, and beyond a short finger in its own region. The neighbours' Activ, straps and contacts are left to the placer, which keeps the pad and its contact clear of them by Gat.d, Cnt.e and Cnt.b. A diffusion contact sits on the part of its finger nearest a track, and one that lies more than 0.03 um off its track claims the next track too, because its Metal1 would come within M1.b of a wire there.

Edges and pins
--------------

Activ stays max(Act.b / 2, pSD.c - 0.07) = 0.11 um from a cell side, so two cells abut cleanly and the pSD overhang still encloses P+Activ by pSD.c. Metal1 and poly stay half their spacing from a side. Cell widths are rounded up to whole sites.

Each signal pin is a run of Metal1 on one track that reaches one point of the block's routing grid (x = k x 0.48 um), or two neighbouring ones. The Metal1 landing of the kit's Via1 (0.29 x 0.21 um) fits at each point clear of every other net by M1.b, and no cell Metal2 lies under them. A pin of a single point is a bar of Metal1 along its slot, 0.16 x 0.57 um so that it meets M1.d, and the tracks beside it in that slot carry no other net.

Router
------

``yardcells.route`` routes a stick on a graph whose x is topological and whose y is exact. The slots in x are the stick's columns with a free slot between each pair and at both ends. The rows are the six tracks above.

=========  ======================================================  =====================================
layer      nodes                                                   edges
=========  ======================================================  =====================================
GatPoly    each gate, a pad in the free slot on either side, and   gate to pad, pad or gate to Metal1 on
           a jumper on each row that two neighbouring gate         the middle track, gate to Metal1 on
           columns of one net both reach outside Activ             each contact track, gate to jumper
Cont       each contact position of a diffusion that needs one     diffusion to position to Metal1
Metal1     every slot on every track, and the two rails            along a track, along a slot, to a rail
Metal2     free slots on every track, only for the joins of a      Via1 to Metal1, along the slot
           double-height cell (not built); a single-height
           cell routes on GatPoly and Metal1 alone
=========  ======================================================  =====================================

A diffusion needs a contact when its net is a port or a supply, or reaches another diffusion or a gate. Gates, diffusions and rails are terminals, fixed to their nets. A node's conflict set lists the nodes that may not carry another net while it is used. An off-track contact claims the Metal1 of the next track, and a Via1, which is a node of its own, claims the Metal2 of the tracks beside it in its slot, because its 0.29 um landing would come within M2.b of a wire there. A node counts as shared when a net uses it while another net uses it or claims it.

Each net grows as a tree from its first terminal, joining the nearest unreached terminal by a cheapest path, inside its terminals' slots plus two columns on either side, and over the whole cell when that fails. PathFinder then rips up and reroutes every net in a fixed order (supplies, then signals by span) with a rising cost on nodes that two nets share and a history cost on nodes shared before, until no node is shared or 60 rounds have passed. A step along a track costs 10, into a free slot 12, along a slot 25, a contact 10, a poly jog 15, a gate contact off the middle track 10 plus 20 for each track of poly to it, a jumper 30 plus the same 20 a track at each end, a via 60 and a Metal2 step 30, and ties go to fewer bends, then to the lower node number, so a cell routes the same way on every run.

A jumper joins two neighbouring gate columns of one net with poly along a row: the middle row, which lies at least 0.175 um from the Activ of either region (Gat.d is 0.07 um), and a row of the other region where neither gate has a finger and the diffusion column between them has none either. The strip is drawn from one gate line to the other once the slots are placed; the only poly along its way is the two gates' own, and no Activ or diffusion contact comes within Gat.d or Cnt.f of it, so the placer needs no shape of it between the gate columns.

Once no node is shared, a counted pass settles the routing. Each signal net in the fixed order is routed once more against the final routes of all the others, with 40 added to each step along a free slot that no other net runs along yet, and the new route is kept only when the placed width falls (whole sites, then the exact right edge); a tie keeps the old route. Supply nets are left as they are. The pass runs on the routing without pins, before the pins are chosen, and again on the routing with its pins. The price for opening a free slot is a fixed stand-in: the architecture prices each step by the gap that the placer's own check finds, and that is not built (signoff/pending, plan:route:width-prices).

Pins are chosen after a first routing without them, in two passes. In the first, each port's candidate runs join the grid point pair k, k + 1 on one track to slots that can be pushed onto them. In the second, a run may also hold the single point k in one slot. A run that would leave another net's terminal without a free Metal1 node is left out, and so is a run that lies on the nodes kept free for the block's via at a port already given its run, or whose own such nodes hold that port's run. The ports are taken in order of x. Each takes the run whose right edge lies furthest left when only its own net is routed again, a run of two points winning at the same edge, and when no run fits that way, every net is routed again around the run. For a cell with up to six ports a depth-first search then tries each narrower width in whole sites, with at most 1,200 trials at each width. The narrower drawing of the two passes is kept, and the first on a tie.

Columns are placed left to right after routing, each at the smallest x that keeps its shapes clear of those already placed by the rules (poly and contacts, Activ, Metal1 and Metal2 spacing, Cnt.f, Cnt.e and Gat.d). Shapes of one net, one gate or one diffusion chain may touch, but a gap between poly pieces of one gate is a full Gat.b. The first slot of each pin run is put on the 0.48 um grid, and the last slot of a two-point run at least one site further. Every slot that holds a Via1 is put on the grid too. A free slot that holds nothing takes the x of the slot before it. Metal1 or Metal2 of one net on neighbouring nodes is always joined, a gap or notch narrower than the spacing rule between shapes of one net is filled, and every Metal1 and Metal2 piece is grown to M1.d and M2.d. A Via1 landing that no Metal1 along its track joins is widened to M1.d before placement, where the room for it is still free. Free tracks beside a used diffusion contact take further contacts, unless the cell then grows wider: the NOR2 came out a site wider with them.

The full search of one cell may spend 1,000 PathFinder rounds, counted over every stick, every routing with or without pins and every pin trial. The exact sticks may use all of them, and the sticks of the local search share what is left equally. A routing gets no more rounds than its share has left, a pin trial that finds none left is not run, and a stick that starts with none left is dropped with that reason, so the count never passes the cap. ``make check`` gates the router on counts alone. ``yardcells hints --check`` writes the rounds of each library cell's full search to build/reports/router_rounds.json, and ``yardcells budget router`` compares them with their allowances. The layout line of 2 minutes on 2 cores holds 240 CPU-s, which at the recorded cost of 53.1 ms a round is 4,519 rounds for the library. A flip-flop may spend the whole cap, and each of the 9 gates an equal share of what the two flip-flops leave, 279 rounds. A cell not counted yet is taken at its allowance, and the check fails when a cell or the library passes its count. The recorded cost is the CPU seconds of the library cells' full searches over their rounds, with the stick search, the local search, the pin trials and the drawing included: ``taskset -c 0,1 env YARDCELLS_JOBS=2 make bench`` at 306082f took 26.04 CPU-s over 490 rounds, 25.84 of them and 489 rounds for ya_acff_x1. ``make bench`` prints that cost again beside the recorded one, with its drift, and gates nothing. Rounds price a search only roughly: in the same run inverters12 spent 9.6 CPU-s on one round, and mux2i 4.5 CPU-s on 710. The full searches of the cells and cases in the widths table below stay under the cap: ya_acff_x1 took 489 rounds, and the most was 749, for acff_blocks. Six cases of gates took more than a gate's 279 rounds in the same run, mux2i the most with 710 (signoff/pending).

Each library cell commits a route hint, cells/NAME.route, which the build writes (build/route/NAME.route) and ``make update`` copies. It is generated, says so on its first line, and holds the stick, the pin runs, the net order of the routing that wrote it and every net's steps on the graph, with a digest of what the full search reads: the netlist's ports and devices in their order, the rule values, the row template and the router's costs and caps. A build reads the hint first. A hint whose digest differs (a changed or patched netlist, as in a fault's build, or a changed rule, template or router) is stale. A hint is refused when its stick does not check against the netlist (stick.check) or its stick line does not match its columns, when its pins or steps name a node that the graph of its stick does not have, a step that the graph does not join or a node fixed to another net, and when its routing fails the check that the router applies to its own result before drawing: no node used or claimed by two nets, each net joined in one piece with every loose end a terminal or on its pin run, and each pin run held by its net with no net on the nodes where the block's via lands. A hint whose drawing cannot close its gaps or grow its metal is refused too. Then the full search below runs, and the cell's report gives the reason on its ``route hint`` line. A hint that holds is drawn as it is, so a hinted build draws the shapes of the full search that wrote it. ``make update`` lays the library cells out by the full search and commits their hints, and ``make hints`` writes the hints of the routing cases again. ``make check`` routes every library cell and every case that commits a hint by the full search, and fails unless the hint it writes is the committed one and the build, given that hint, uses it and draws the same shapes (``yardcells hints --check``). The unit tests of the cases that commit a hint draw it.

The sticks come ranked by width, channel density and wire length: every arrangement of the chains, each also mirrored. A stick in which more signal nets pass one column (spanning it with neither a diffusion nor a gate there) than there are tracks, whose fixed terminals clash, or which has a net that cannot route even alone is dropped, and so is a stick whose drawing cannot close its gaps or grow its metal. The first stick that routes and draws is kept. Each cell's report in build/reports gives its width, the minimum from the Euler paths, and the kit's cell of the same function where one exists.

When none of these sticks routes, ``yardcells.relax`` trades width for room. Starting from the first ranked stick, it moves the gate columns: it exchanges two, shifts one, reverses a run, turns one finger, parts a P and N finger pair that share a gate into two columns, pairs two parted fingers again, or lets a sub-block change places with its neighbour. Every move but the last stays inside one sub-block. Simulated annealing keeps each move that lowers a weighted sum, and one that raises it by d with probability exp(-d / T), where T falls in equal steps from 20 to 0.1 over the 6,000 moves of a search.

=============================================================  ======
term                                                           weight
=============================================================  ======
most signal nets passing one column                            100
density                                                        50
width, in gate columns and breaks                              20
wire length, in columns                                        0.1
sum over the columns of the square of the nets passing each    0.5
=============================================================  ======

The weights were set by routing the four cases that need the search (acff, acff_blocks, crossing7 and oai22_x2), so no case stands apart from that setting. Eight searches run with the seeds 1 to 8. Their sticks, less any that the exact search gave as they are or mirrored, are ranked by width, separation cost, passing nets and density. Every one is routed and drawn, each in a worker of its own (as many as the characteriser uses, ``YARDCELLS_JOBS``), because sticks of one width draw up to 3 um apart once pins and vias are put on the grid. The narrowest drawing is kept, the first in rank winning a tie, and the report names it as a stick of the local search. The seeds and counts are fixed, so a cell gets the same stick on every run. The flip-flop ya_acff_x1 routes this way.

Widths
------

The table was made by the bench step of ``make bench`` (``PYTHONPATH=src .venv/bin/python -m yardcells bench ya_cinv2_x1 ya_acff_x1``) at commit 9ce1999, by the full search; every case that commits a hint drew the same width from it. Columns are the stick's gate columns plus diffusion breaks, and the minimum is the fewest that any Euler cover of the cell's diffusion graphs allows. The kit's cell is the narrowest of the same function under any renaming of the inputs, taken from the kit's typical Liberty and its LEF, and for a flip-flop the kit's narrowest D flip-flop.

=================  =========  =======  =======  ============================  =========
cell or case       width um   columns  minimum  kit cell                       width um
=================  =========  =======  =======  ============================  =========
ya_cinv2_x1        1.92       2        2        none
ya_acff_x1         14.40      17       12       sg13g2_dfrbpq_1 (with reset)  12.96
nand2              1.92       2        2        sg13g2_nand2_1                1.92
nor2               1.92       2        2        sg13g2_nor2_1                 1.92
aoi21              2.40       3        3        sg13g2_a21oi_1                2.40
oai21              2.40       3        3        sg13g2_o21ai_1                2.40
aoi22              3.84       4        4        sg13g2_a22oi_1                2.88
aoi211             3.36       4        4        none
oai211             3.36       4        4        none
aoi31              2.88       4        4        none
aoi32              4.80       5        5        none
mux2i              7.68       7        5        none
keeper_cinv        3.36       4        4        none
transmission       1.92       2        2        none
single_region      1.92       2        2        none
inv_x2             1.92       2        2        none
crossing7          13.92      17       15       none
oai22_x2           5.76       9        8        none
acff               -          -        -        none; does not route          -
acff_blocks        15.84      17       14       sg13g2_dfrbpq_1 (with reset)  12.96
nand2_wide         4.80       8        8        none
=================  =========  =======  =======  ============================  =========

The same run laid each cell and each case out three times by the full search and, where a hint is committed, three times from the hint. CPU seconds are per layout, with the workers of the local search counted, and both ways gave the same width.

=================  ============  ======  ============  ======
cell or case       full CPU-s    rounds  hint CPU-s    rounds
=================  ============  ======  ============  ======
ya_cinv2_x1        0.09          1       0.01          0
ya_acff_x1         9.18          489     0.11          0
acff_blocks        9.62          749     0.11          0
crossing7          28.84         846     0.26          0
oai22_x2           15.68         611     0.11          0
split_blocks       13.81         2       0.20          0
oai211             7.01          476     0.03          0
=================  ============  ======  ============  ======

Both exact sticks of ya_acff_x1 have 14 columns, against 12 from the Euler paths, and put the output stage in the middle, where CK, dn, dt, m, mb, s and sb pass the column of its supply diffusion: seven nets over six Metal1 tracks, so neither is routed. Of the eight sticks of the local search, one routed on GatPoly and Metal1. It holds the output stage at the right end and draws the P and N fingers of the two CK pairs, of dn and of the two slave inverters in columns of their own, which makes five more gate columns and two fewer breaks: 17 columns and 14.40 um, against 12.96 um for sg13g2_dfrbpq_1 (signoff/pending, plan:width:ya_acff_x1).

Every gate routes at its minimum column count except mux2i, whose select inverter adds two breaks. NAND2, NOR2, AOI21 and OAI21 reach the width of the kit's cell. AOI22 stays two sites wider, with its cause in signoff/pending: its routing without pins already takes nearly all of the kit's width, and it lost a site when the pin search began to keep the block's via landings clear of the other ports' runs. inv_x2 carries no function line, so the table names no kit cell for it; the kit's sg13g2_inv_2, the inverter of the same drive, is 1.92 um wide in its LEF. crossing7, oai22_x2, nand2_wide, ya_acff_x1 and acff_blocks (the flip-flop with its master and slave as sub-blocks) route only with a stick of the local search, and acff (the flat flip-flop before its repair) does not route on GatPoly and Metal1 at all (signoff/pending, plan:route:acff-metal1); with Metal2 it drew at 15.84 um at a311375, and acff_blocks at 14.88 um. The routing cases that changed since a7b9f12 were drawn at 9ce1999 and run through the kit's run_drc.py (flat, without density), which runs ihp-sg13g2.drc and sg13g2_maximal.drc: nand2, nor2, aoi21, oai21, aoi22, aoi211, oai211, aoi31, aoi32, mux2i, keeper_cinv, transmission, single_region, inv_x2, chain_p_star_n, star_p_chain_n, cinv2, nand13, inverters12, inverters13, split_blocks, crossing7, oai22_x2 and acff_blocks. None had a violation. ya_acff_x1 itself is checked by ``signoff run`` drc.

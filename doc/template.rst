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
NMOS           0.36 to 1.44      VSS tie + Act.b and pSD edge + pSD.d below; NWell - NW.d above
PMOS           2.06 to 3.42      NWell + NW.c below; VDD tie - Act.b and pSD edge - pSD.c above
=============  ================  ============================================================

NMOS fingers are drawn down from 1.44 um and PMOS fingers up from 2.06 um, so gate poly between the regions stays short. The largest fingers are 1.08 um (NMOS) and 1.36 um (PMOS); wider devices are folded.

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

Gate contacts sit on the middle track, centred on their gate. Two gates with contacts on shared, uncontacted diffusion are therefore 0.48 um apart (pad plus Gat.b), and a diffusion column whose strap crosses the middle is placed M1.b from the neighbouring gate pads. A diffusion contact is placed only where no other net's Metal1 comes within M1.b, and the contacts of each column lean towards the rail or track that its strap reaches.

Edges and pins
--------------

Activ stays max(Act.b / 2, pSD.c - 0.07) = 0.11 um from a cell side, so two cells abut cleanly and the pSD overhang still encloses P+Activ by pSD.c. Metal1 and poly stay half their spacing from a side. Cell widths are rounded up to whole sites.

Each signal pin covers at least two points of the routing grid, which is x = k x 0.48 um on the Metal1 tracks. A gate pad is moved to cover a grid line, then pins grow along a track or over their own gate column. A supply strap can give up contacts to make room for a pin, and where that is impossible a neighbouring contact column moves out by M1.b.

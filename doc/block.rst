Routed block
============

The routed block places every cell of the library in a real design, so that its DRC and LVS are judged after OpenROAD has abutted, flipped and connected it. The design is the shift register of Fig. 9 of "Low-Power Highly-Reliable Redundant Flip-Flop BCDMR-ACFF", ended by a 2C+K voter stage.

Design
------

=========  =========  ==================================================================
port       direction  function
=========  =========  ==================================================================
CLK        input      clock of every register
SI         input      shift input of the first register
LOOP       input      low: all registers in series; high: the last eight form a ring
SO         output     the voted copy of the last register, registered in a ya_acff_x1
=========  =========  ==================================================================

Sixteen register places form the chain. With LOOP high the ninth register takes the sixteenth's output instead of the eighth's, so the last eight hold their pattern while the first eight keep shifting. Two more registers take the sixteenth bit. One ya_cinv2_x1 sees their outputs and drives vote_n, and a second sees their complements and drives vote. The two voter nodes are complementary, and ya_keep_x1 will sit between them once it is drawn. A ya_acff_x1 registers vote and not vote_n as SO, which gives vote_n a load so that synthesis keeps its C-element. The unit tests run the RTL in Icarus Verilog with the kit's flip-flop models and the library's own Verilog, and check that SO follows SI seventeen clock edges later and that the ring repeats its eight bits with LOOP high.

The register places are the module block_reg. Until ya_bcdmr_acff_x1 is drawn, block/block_reg_kit.v fills them with the kit's sg13g2_dfrbpq_1 with its reset tied off, and BLOCK_REG in block/config.mk selects that file. Each cell of the library is instantiated by name in block/yardcells_block.v, because the routed check builds the block's schematic from every master in it and a cell that synthesis had dropped would not be judged.

Flow
----

``make`` ends with ``yardcells block``, which copies the ihp-sg13g2 platform of OpenROAD-flow-scripts from $FLOW_HOME to build/block/platform and runs the flow there to the final GDS. The copy leaves out the SRAM macros and the pad ring and adds:

* the built LEF, GDS and Liberty (tt as the typical library, ss as the slow one) of every cell in [library] of signoff/yardcells.toml, with lef/yardcells_sites.lef so that ``ADDITIONAL_SITES = ya_dh`` has its site before the first double-height cell;
* routing tracks on Metal1 to Metal5 at 0.48 um in x and 0.42 um in y from the origin, on which every yardcells pin has its access points;
* the block's own power grid (block/pdn.tcl), in which the Metal1 rails join the TopMetal1 and TopMetal2 core ring and nothing else.

A missing LEF, GDS or Liberty, or a file without the cell, stops the block with the path. Fill is sg13g2_fill_1 and sg13g2_fill_2 alone, without the kit's decap cells. The die is 90.72 x 88.2 um and the core 50.4 x 45.36 um, both on the track grid, with the core's lower edge on a multiple of 7.56 um, where OpenROAD starts the ya_dh rows. The flow's ``make lvs`` fails as installed and is not run. The final odb and GDS are copied to build/block/, where [routed] of the sign-off configuration reads them.

The platform's grid also draws TopMetal stripes across the rows and stacks vias from Metal1 to TopMetal1 wherever a stripe crosses a rail of its own net. Such a stack would short the Metal2 with which a double-height cell crosses its middle VDD rail, so the block draws no stripes. A user who keeps the platform's stripes must put placement blockages under them.

Results
-------

The figures below are the flow's own, from its metrics. ``yardcells block`` counts each of the first four again from the final DEF (instances, LEF areas, CoreSite rows and the centre lines of the routed wires) and stops when a count differs from the flow's figure by more than 0.1 % of area, 0.005 of utilisation or 2 % of wire length.

=====================  ==========================================================
figure                 value
=====================  ==========================================================
cells                  54 (18 sg13g2_dfrbpq_1, 18 sg13g2_tiehi, 2 ya_cinv2_x1, 1 ya_acff_x1, 15 other kit cells), 297 fill
core area              2286.1 um2
utilisation            54.3 %
wire length            742 um
worst rail drop        3.32 mV on VDD, 2.04 mV on VSS (the flow's estimate)
flow run time          57.6 s wall on 2 cores, pinned to two CPUs with taskset
largest process        579 MB resident
=====================  ==========================================================

All figures come from ``taskset -c 0,1 env PYTHONPATH=src .venv/bin/python -m yardcells block --jobs 2`` at commit 674cc23, the block step of ``make bench``. The run time is inside the 8 minutes that the plan gives the routed block on 2 cores. In ``signoff run signoff/yardcells.toml`` on the same block (commit f069aa5), routed passed all four of its items: both yardcells cells used as now drawn, KLayout DRC with no violation, and LVS.

The rail drop has no second calculation yet. At 84c9b42 a hand estimate with the whole current of that run (0.51 mW) spread evenly over the six VDD rails (0.135 ohm per square of Metal1 over about 64 um of 0.44 um rail, and a 12-cut stack of 20 ohm vias at each end) gave about 0.4 mV, nine times below the flow's 3.78 mV of the same run. The difference is not explained, and the item is open in signoff/pending.

# yardcells

yardcells is a standard-cell library for the IHP SG13G2 process and the Python synthesiser that draws it. Each cell is written once as an Hdl21 module in cells/. The synthesiser folds and orders its transistors into shared-diffusion chains, routes the ranked chains on a grid of poly and Metal1 with PathFinder (Metal2 is kept for the joins of double-height cells, which are not built yet), places the columns after routing and draws the layout with KLayout's database, using rule values read from the kit's KLayout DRC deck and LEF files. The cells are sized for the 1.2 V sg13_lv devices and abut the kit's sg13g2_stdcell rows.

## Commands

| command | what it does |
|---|---|
| `make` | sets up .venv and builds under build/ the netlist, layout and LEF of every cell, its extracted netlist (`signoff extract`), its Liberty at the tt and ss corners and its Verilog, then places and routes the block of block/ with OpenROAD-flow-scripts |
| `make check` | builds, runs the unit tests, routes every cell and every hinted routing case by the full search and requires the committed route hints to be what it writes (`yardcells hints --check`), checks the characterisation's run counts against the budget (`yardcells budget`) and the full searches' PathFinder rounds against the router's (`yardcells budget router`), both by count alone, and runs `signoff run signoff/yardcells.toml`; this is the test command |

Each build lays a cell out from its committed route hint, cells/NAME.route, when the hint still fits the netlist and passes the router's checks, and runs the full search otherwise; the cell's report says which (doc/template.rst). Other targets: `make update` rebuilds every view and copies the built LEF, Liberty, schematics, route hints and Verilog over the committed ones in lef/, lib/, cells/ and verilog/ (run it by hand before a commit that changes them; the Verilog delays are taken from the Liberty it has just copied). Its constraint searches start from their neighbours, where every other build starts them from the committed Liberty and finds it again in two runs a point, so `yardcells budget` after it prints the run counts of a characterisation from scratch. `PYTHONPATH=src .venv/bin/python -m yardcells compare ya_acff_x1` prints a flip-flop beside the kit's narrowest one from both Liberty files (doc/cells.rst). `make layout CELLS=NAME` rebuilds only the netlist and GDS of the named cells, `make block` runs only the routed block (doc/block.rst), `make sizing` runs the master write, retention and critical-charge runs of ya_acff_x1 on its schematic, and the write, retention, keeper and strike runs of ya_bcdmr_acff_x1 on its own (`yardcells sizing ya_bcdmr_acff_x1 --keeper-sweep` adds its keeper width study), `make schematic-compare` sets ya_bcdmr_acff_x1 beside ya_acff_x1 and the kit's sg13g2_dfrbpq_1 on schematics and `make sweep` its studies of the AC transistor width and the master loop width (doc/cells.rst), `make rules` and `make template` print the pitches and the row template derived from the kit, `make hints` writes again the route hints of the cases of tests/cases/stick that commit one, on which their unit tests draw, and `make bench` prints the layout time of each cell and of each case in tests/cases/stick (three layouts each, CPU seconds), by the full search and, where a hint is committed, on the hint, with the router's rounds and pin trials, the width, the Euler minimum and the kit's cell of the same function, the CPU seconds per round of the library cells' full searches beside the recorded cost, and the characterisation's runs and CPU seconds per table with the projection for the whole library and the CPU seconds per run beside the recorded costs; these costs are reported and gate nothing. It also runs the routed block on two cores, pinned with taskset, and prints its wall time and largest process. The characteriser runs one ngspice process per table on every core, in pipe mode for the constraint searches of a flip-flop; `YARDCELLS_JOBS=N` sets the number of workers, which does not change any result. A bad input (a missing kit, an unknown cell, a garbled cell source, a bare width read as metres, an unknown device model) stops a command with one line, `yardcells: FILE:LINE: message`, and a non-zero exit; `--debug` prints the traceback too.

## Continuous integration

.ci/run installs what it needs and runs `make check`. On a fresh clone at efe8186 with an empty HOME, `taskset -c 0,1 env YARDCELLS_JOBS=2 CI=true bash .ci/run` took 15 min 46 s of wall time on an otherwise quiet machine, against the budget of 60 minutes on two cores. At 50d903e the same command took 17 min 31 s with the other cores idle. The unit tests (761) took 5 min 29 s of it, over their own line of 3 minutes (signoff/pending), and the full searches of the route hints' check (`yardcells hints --check`) took 136 CPU-s by its own count. At 35cfe7c, with the budgets gated by count alone, the same command on a fresh clone took 29 min 22 s and passed while a second `.ci/run`, on another fresh clone pinned to the other six cores (`taskset -c 2-7`), loaded the machine and passed in 22 min 41 s; the unit tests (777) took 9 min 25 s of the first.

## Requirements

The machine must provide the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11, KLayout, Magic, Netgen, ngspice, OpenROAD, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` and `signoff`. The Makefile installs the Python packages of requirements.txt (hdl21 and ihp-hdl21 7.0.0, klayout, numpy, pytest) into .venv. hdl21 pins an older pydantic than the system Python carries, so every project command runs in that environment. Without hdl21 the netlist stage reads the committed cells/NAME.spice instead of elaborating the sources, and every report names the path that ran. Each ngspice run of the characteriser gets its own .spiceinit with the kit's resolved OSDI and model paths and PDK=ihp-sg13g2 in its environment, so a PDK variable that names another kit does no harm.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which also holds every cell, bench, corner and fault of the plan that is not built yet. CI prints that list after every run.

## Layout

| path | contents |
|---|---|
| cells/ | Hdl21 cell sources (NAME.py, one per family), generated schematics (NAME_xN.spice) and generated route hints (NAME_xN.route) |
| src/yardcells/ | rule table, netlist, stick, the local search for wider sticks (relax), router (route/: graph, search, pins, route hints and the routing of a cell over its ranked sticks), column placement (place), layout, kit cell lookup, views, corners and worker count (conditions), characterisation (char/: the shared extracted cell, decks and jobs, the combinational and the clocked characterisers and the whole run; ngspice, logic), Liberty, the run budget and the block's platform copy and report |
| lef/, verilog/ | committed views, written by yardcells.views |
| lib/ | committed Liberty at tt and ss, written by yardcells.liberty from yardcells.char |
| block/ | the routed block: RTL, SDC, OpenROAD-flow-scripts design configuration and power grid |
| benches/ | ngspice decks of the write, retention, slow-clock and power benches and the CK pin script, which `signoff run` runs on the extracted cells |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest suites; cases/ holds inputs written here |
| doc/ | reference manual |

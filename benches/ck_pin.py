"""CK pin capacitance of ya_acff_x1, extracted and as drawn in its schematic, side by side in one deck."""

import os
import re
import sys
from pathlib import Path

from yardcells import bench, ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL = "ya_acff_x1"
NAMES = ("extracted_ff", "schematic_ff")


def renamed(netlist, name):
    """The schematic's subcircuit under NAME, so that it can sit beside the extracted one."""
    netlist, count = re.subn(rf"(?im)^\.subckt\s+{CELL}\b", f".subckt {name}", netlist)
    if count != 1:
        raise bench.BenchError(f"{CELL}: expected one .subckt in the schematic, found {count}")
    return netlist


def deck(header, extracted, schematic, kit_cells):
    lines = [
        f"* {CELL} CK pin capacitance, extracted and schematic",
        f".include '{header}'",
        f".include '{extracted}'",
        f".include '{kit_cells}'",
        renamed(Path(schematic).read_text(), f"{CELL}_schematic"),
        "vss vss 0 0",
        "vdd vdd 0 {vdd}",
        "vclock clock 0 pulse(0 {vdd} 0.95n 50p 50p 0.95n 2n)",
        "xdata d vss vdd vss sg13g2_buf_1",
    ]

    # each CK pin from its own sg13g2_buf_2 through a 0 V source, whose current is the pin's charge
    for view, cell in (("extracted", CELL), ("schematic", f"{CELL}_schematic")):
        lines += [
            f"xclock_{view} clock_{view} clock vdd vss sg13g2_buf_2",
            f"vmeter_{view} clock_{view} ck_{view} 0",
            f"xdut_{view} d ck_{view} q_{view} vdd vss {cell}",
            f"cq_{view} q_{view} vss 5f",
            f".ic v(xdut_{view}.m)=0 v(xdut_{view}.mb)={{vdd}} v(xdut_{view}.s)=0 v(xdut_{view}.sb)={{vdd}}",
        ]

    lines += [
        ".tran 10p 12n",
        ".control",
        "run",
        "meas tran supply find v(vdd) at=1n",
        "meas tran charge_extracted integ i(vmeter_extracted) from=8.9n to=9.9n",
        "meas tran charge_schematic integ i(vmeter_schematic) from=8.9n to=9.9n",
        "let extracted_ff = 1e15 * charge_extracted / supply",
        "let schematic_ff = 1e15 * charge_schematic / supply",
        "echo extracted_ff = $&extracted_ff",
        "echo schematic_ff = $&schematic_ff",
        f"echo {bench.END}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(folder):
    found = bench.figures((Path(folder) / "stdout.txt").read_text(), NAMES, str(folder))
    for name in NAMES:
        if found[name] is None:
            raise bench.BenchError(f"{folder}: no number for {name}")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "ck_pin"
    found_kit = ngspice.kit()
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT / "cells" / f"{CELL}.spice",
                bench.kit_cells(found_kit))
    ngspice.run(text, folder, found_kit)
    found = read(folder)
    for name in NAMES:
        print(f"{name} = {found[name]:.4g}")
    print(bench.END)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, KeyError, OSError) as error:
        print(f"ck_pin: {error}", file=sys.stderr)
        sys.exit(1)

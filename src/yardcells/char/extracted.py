"""What both characterisers share: the kit's table axes, the extracted cell beside its schematic, decks and
jobs."""

import re
from dataclasses import dataclass
from pathlib import Path

from .. import liberty, netlist, ngspice
from ..conditions import Corner

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"

# fixed simulator settings; every table's precision rests on the step cap
OPTIONS = "method=gear reltol=1e-4"
STEP_CAP = 5e-12
EDGE_START = 100e-12
RELEASE = 50e-12
SETTLE = 1e-9
SETTLE_PER_FARAD = 30e-9 / 1e-12
TAIL_STEP = 50e-12


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    source: str
    delay_in: dict      # rise/fall: share of VDD
    delay_out: dict
    slew_lower: dict
    slew_upper: dict
    derate: float
    slews: tuple        # ns
    loads: tuple        # pF, for a drive of one


def _share(header, key):
    value = liberty.floats(header.attribute(key), key)
    if len(value) != 1 or not 0 < value[0] < 100:
        raise CharError(f"kit Liberty: {key} is not a percentage")
    return value[0] / 100


def setup(pdk_root=None):
    found = ngspice.kit(pdk_root)
    path = found.root / KIT_LIBERTY
    if not path.is_file():
        raise CharError(f"{path}: kit Liberty not found")
    header = liberty.read_header(path)
    template = header.one("lu_table_template", DELAY_TEMPLATE)
    slews = tuple(liberty.floats(template.complex["index_1"][0][0], DELAY_TEMPLATE))
    loads = tuple(liberty.floats(template.complex["index_2"][0][0], DELAY_TEMPLATE))
    if len(slews) != 7 or len(loads) != 7:
        raise CharError(f"{path}: {DELAY_TEMPLATE} is not 7 x 7")
    derate = liberty.floats(header.attribute("slew_derate_from_library"), "slew_derate_from_library")[0]
    result = Setup(
        source=str(path),
        delay_in={e: _share(header, f"input_threshold_pct_{e}") for e in ("rise", "fall")},
        delay_out={e: _share(header, f"output_threshold_pct_{e}") for e in ("rise", "fall")},
        slew_lower={e: _share(header, f"slew_lower_threshold_pct_{e}") for e in ("rise", "fall")},
        slew_upper={e: _share(header, f"slew_upper_threshold_pct_{e}") for e in ("rise", "fall")},
        derate=derate,
        slews=slews,
        loads=loads,
    )
    for edge in ("rise", "fall"):
        if result.slew_upper[edge] <= result.slew_lower[edge]:
            raise CharError(f"{path}: slew thresholds of {edge} are not ordered")
    return result


def ramp(slew_ns, edge, found):
    """Full-swing time (s) of a straight ramp whose table slew is SLEW_NS."""
    if not found.slews[0] <= slew_ns <= found.slews[-1]:
        raise CharError(f"slew {slew_ns} ns is outside the table axis "
                        f"{found.slews[0]} to {found.slews[-1]} ns")
    measured = slew_ns * found.derate
    return measured / (found.slew_upper[edge] - found.slew_lower[edge]) * 1e-9


def loads_for(cell_name, found):
    """The load axis (pF), scaled to the drive except for its first point."""
    _, drive = netlist.split_name(cell_name)
    return tuple([found.loads[0]] + [load * drive for load in found.loads[1:]])


# picks

def slowest(probes):
    """The side state whose probe delay is greatest; ties keep the first."""
    if not probes:
        raise CharError("no side state to choose from")
    return max(probes, key=lambda item: item[1])[0]


def largest(values):
    if not values:
        raise CharError("no value to choose from")
    return max(values)


# decks

@dataclass
class Job:
    name: str
    cell: str
    corner: Corner
    kind: str
    deck: str
    points: int         # runs of a table run as it stands; a steered table counts its own
    meta: dict
    steer: object = None   # a search that chooses each run in an ngspice session: function(session) -> rows
    captures: int = 1      # budget runs a point counts for, where one transient holds several captures


def spice_node(name):
    return name.lower()


def pwl(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def _level(value, corner):
    return corner.vdd if value else 0.0


def edge_points(edge, corner, full):
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    return [(0, start), (EDGE_START, start), (EDGE_START + full, end), (1, end)]


def steady(value, corner):
    level = _level(value, corner)
    return [(0, level), (1, level)]


def settle_time(load_pf, drive):
    return SETTLE + SETTLE_PER_FARAD * load_pf * 1e-12 / drive


class Deck:
    def __init__(self, title, cell, ports, corner, found_kit, extracted):
        self.lines = [
            f"* {title}",
            f".lib '{found_kit.mos_library()}' {corner.section}",
            f".include '{extracted}'",
            f".temp {corner.temp:g}",
            f".options {OPTIONS}",
            f"xdut {' '.join(spice_node(p) for p in ports)} {cell}",
        ]
        self.control = []

    def add(self, *lines):
        self.lines.extend(lines)

    def do(self, *lines):
        self.control.extend(lines)

    def netlist(self):
        return "\n".join(self.lines + [".end", ""])

    def text(self):
        return "\n".join(self.lines + [".control"] + self.control + [f"echo \"{ngspice.TAG} done\"",
                                                                      ".endc", ".end", ""])


def _ports(extracted, cell):
    text = Path(extracted).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharError(f"{extracted}: no subcircuit {cell}")
    return match.group(1).split()


def supplies(model):
    return model.supply("power"), model.supply("ground")


def add_sources(deck, model, corner, precharge):
    power, ground = supplies(model)
    deck.add(f"vvdd {spice_node(power)} 0 {corner.vdd:g}", f"vvss {spice_node(ground)} 0 0")
    for port in model.ports:
        if port.use == "signal" and port.direction == "input":
            deck.add(f"v{spice_node(port.name)} {spice_node(port.name)} 0 pwl(0 0 1 0)")
    if precharge:
        # holds the output at a chosen level until just before the edge
        deck.add(".model yc_hold sw vt=0.5 vh=0.1 ron=100 roff=1e15",
                 f"vhold hold 0 pwl(0 1 {RELEASE:.6g} 1 {RELEASE + 10e-12:.6g} 0 1 0)")
        for output in precharge:
            deck.add(f"vpre_{spice_node(output)} pre_{spice_node(output)} 0 pwl(0 0 1 0)",
                     f"shold_{spice_node(output)} {spice_node(output)} pre_{spice_node(output)} hold 0 yc_hold")


def apply_sources(deck, sources):
    for pin, points in sources.items():
        deck.do(f"alter @v{spice_node(pin)}[pwl] = {pwl(points)}")



class Extracted:
    """A cell as `signoff extract` wrote it, beside its schematic's model."""

    def __init__(self, name, root, found, found_kit, model=None):
        self.name = name
        self.root = Path(root).resolve()
        self.setup = found
        self.kit = found_kit
        self.model = model or netlist.load(name, self.root)
        self.extracted = self.root / "build" / "extracted" / f"{name}.spice"
        if not self.extracted.is_file():
            raise CharError(f"{self.extracted}: not extracted; run signoff extract first")
        self.ports = _ports(self.extracted, name)
        if sorted(self.ports) != sorted(self.model.port_names):
            raise CharError(f"{self.extracted}: ports {self.ports} differ from the schematic's")
        self.loads = loads_for(name, found)
        _, self.drive = netlist.split_name(name)


def tail(current, level, slope, target):
    """Supply charge still to come after the window, taking the output's last approach as exponential.

    A slow output is short of its rail when the window ends; the rest of its
    charge is the last supply current times the time constant of that approach."""
    gap = target - level
    if abs(gap) < 1e-3:
        return 0.0
    if slope == 0 or (gap > 0) != (slope > 0):
        raise CharError(f"the output at {level} V is not approaching {target} V at the end of the window")
    return current * gap / slope


def area(root, name):
    path = Path(root) / "build" / "lef" / f"{name}.lef"
    if not path.is_file():
        raise CharError(f"{path}: no LEF to take the area from")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharError(f"{path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)

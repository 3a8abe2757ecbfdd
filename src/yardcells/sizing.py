"""Sizing runs of a flip-flop on its schematic: master write time and state retention."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import conditions, ngspice

WRITE_LIMIT_PS = 500
RETENTION_FRACTION = 0.10
HOLD_US = 50

# where each flip-flop keeps its state: the master pair, the slave pair, and the output
STORAGE = {
    "ya_acff": {"master": ("m", "mb"), "slave": ("s", "sb"), "output": "Q"},
}


class SizingError(RuntimeError):
    pass


def condition(process, vdd, temp):
    """A sizing condition as a corner, named by its process, supply and temperature."""
    return conditions.Corner(f"{process} {vdd:.2f} V {temp:g} C", process, vdd, temp)


WRITE_CONDITIONS = [
    condition("tt", 1.20, 27),
    condition("ss", 1.08, -40), condition("ss", 1.08, 125),
    condition("sf", 1.08, -40), condition("sf", 1.08, 125),
    condition("fs", 1.08, -40), condition("fs", 1.08, 125),
]
RETENTION_CONDITIONS = [condition("ss", 1.08, 125), condition("sf", 1.08, 125), condition("fs", 1.08, 125)]

# the AC width study: widths from the kit's smallest NMOS, at 1.08 V in the slow and skewed sections
AC_DEVICES = ("xnacm", "xnacmb")
AC_WIDTHS_UM = (0.15, 0.30, 0.45, 0.60, 0.80, 1.00)
SWEEP_CONDITIONS = [condition(process, 1.08, temp) for process in ("ss", "sf", "fs") for temp in (-40, 125)]
MARGIN_MAX_UA = 400.0      # the search's upper end
MARGIN_STEP_UA = 0.5       # it stops once the bracket is this narrow
MARGIN_RUNS = 12           # and fails past this many runs
MARGIN_STOP_NS = 10

# D steps up at RISE_AT and down at FALL_AT, with CK low throughout
RISE_AT_NS = 2.0
FALL_AT_NS = 6.0
EDGE_PS = 20
WRITE_STOP_NS = 10.0
WRITE_STEP_PS = 1
HOLD_STEP_NS = 5


def storage(cell_name):
    family = cell_name.rsplit("_x", 1)[0]
    if family not in STORAGE:
        raise SizingError(f"{cell_name}: no storage nodes are known for sizing runs")
    return STORAGE[family]


def schematic(cell_name, root="."):
    path = Path(root) / "cells" / f"{cell_name}.spice"
    if not path.is_file():
        raise SizingError(f"{path}: no schematic; run yardcells netlist {cell_name} --update")
    return path.read_text()


def _header(title, condition, found_kit, netlist):
    return [
        f"* {title}",
        f".lib '{found_kit.mos_library()}' {condition.section}",
        f".temp {condition.temp:g}",
        netlist,
        f"vdd vdd 0 {condition.vdd:g}",
        "vss vss 0 0",
    ]


def write_deck(cell_name, netlist, condition, found_kit):
    nodes = storage(cell_name)
    master, other = nodes["master"]
    vdd = condition.vdd
    rise, fall, edge = RISE_AT_NS, FALL_AT_NS, EDGE_PS / 1000
    lines = _header(f"{cell_name} master write at {condition.name}", condition, found_kit, netlist)
    lines += [
        "vck ck 0 0",
        f"vd d 0 pwl(0 0 {rise}n 0 {rise + edge:g}n {vdd:g} {fall}n {vdd:g} {fall + edge:g}n 0)",
        f"xdut d ck q vdd vss {cell_name}",
        "cq q 0 2f",
        f".ic v(xdut.{master})=0 v(xdut.{other})={vdd:g}",
        f".tran {WRITE_STEP_PS}p {WRITE_STOP_NS}n",
        ".control",
        "run",
        f"wrdata write.txt v(d) v(xdut.{master})",
        "echo yc done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_samples(path):
    """Time and the two written vectors from an ngspice wrdata file; a row that is not four numbers fails."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: ngspice wrote no samples")
    times, first, second = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SizingError(f"{path}:{number}: unreadable sample '{line.strip()}'") from None
        if len(values) != 4 or values[0] != values[2]:
            raise SizingError(f"{path}:{number}: expected time, value, time, value")
        times.append(values[0])
        first.append(values[1])
        second.append(values[3])
    if len(times) < 2:
        raise SizingError(f"{path}: fewer than two samples")
    return times, first, second


def crossing(times, values, level, rising, after):
    """First time after AFTER at which VALUES passes LEVEL in the given sense, or None."""
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            fraction = (level - before) / (now - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def write_times(times, data, master, vdd):
    """Delays in ps from D to the master node, rising and falling, at half the supply; None where the
    master node never follows."""
    half = vdd / 2
    found = []
    for rising, start in ((True, RISE_AT_NS * 1e-9), (False, FALL_AT_NS * 1e-9)):
        cause = crossing(times, data, half, rising, start)
        if cause is None:
            raise SizingError(f"D never crosses {half:g} V after {start * 1e9:g} ns")
        effect = crossing(times, master, half, rising, cause)
        found.append(None if effect is None else (effect - cause) * 1e12)
    return tuple(found)


def hold_deck(cell_name, netlist, condition, found_kit, clock_high, stored):
    """CK stopped high or low with D opposite to the stored value for HOLD_US."""
    nodes = storage(cell_name)
    vdd = condition.vdd
    level = vdd if stored else 0.0
    master, master_bar = nodes["master"]
    slave, slave_bar = nodes["slave"]
    watched = watched_nodes(cell_name, clock_high)
    lines = _header(f"{cell_name} retention, CK {'high' if clock_high else 'low'}, {int(stored)} stored, "
                    f"at {condition.name}", condition, found_kit, netlist)
    lines += [
        f"vck ck 0 {vdd if clock_high else 0:g}",
        f"vd d 0 pwl(0 {level:g} 1n {level:g} 1.02n {vdd - level:g})",
        f"xdut d ck q vdd vss {cell_name}",
        "cq q 0 2f",
        f".ic v(xdut.{master})={level:g} v(xdut.{master_bar})={vdd - level:g} "
        f"v(xdut.{slave})={level:g} v(xdut.{slave_bar})={vdd - level:g} v(q)={level:g}",
        # gear integration: the trapezoidal rule rings by about a millivolt at this step cap
        ".options method=gear",
        f".tran 1n {HOLD_US}u 0 {HOLD_STEP_NS}n",
        ".control",
        "run",
    ]
    for index, node in enumerate(watched):
        vector = "v(q)" if node == nodes["output"] else f"v(xdut.{node})"
        lines += [f"meas tran low{index} min {vector} from=5n", f"meas tran high{index} max {vector} from=5n",
                  f"echo yc node {node} $&low{index} $&high{index}"]
    lines += ["echo yc done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def watched_nodes(cell_name, clock_high):
    """Nodes that hold state: with CK high the master and the slave, with CK low the slave (the master
    then follows D)."""
    nodes = storage(cell_name)
    found = list(nodes["slave"]) + [nodes["output"]]
    return (list(nodes["master"]) + found) if clock_high else found


def drifts(lines, cell_name, clock_high, stored, vdd):
    """Largest move of each watched node from its stored level, in V."""
    nodes = storage(cell_name)
    expected = {}
    for node in watched_nodes(cell_name, clock_high):
        true_side = node in (nodes["master"][0], nodes["slave"][0], nodes["output"])
        expected[node] = vdd if stored == true_side else 0.0
    found = {}
    for fields in lines:
        if len(fields) != 4 or fields[0] != "node":
            raise SizingError(f"unexpected output line {' '.join(fields)}")
        node = fields[1]
        if node not in expected:
            raise SizingError(f"output names node {node}, which is not watched")
        low, high = ngspice.number(fields[2], node), ngspice.number(fields[3], node)
        found[node] = max(abs(low - expected[node]), abs(high - expected[node]))
    missing = sorted(set(expected) - set(found))
    if missing:
        raise SizingError(f"no result for nodes {missing}")
    return found


@dataclass
class WriteResult:
    condition: conditions.Corner
    rise_ps: float | None
    fall_ps: float | None

    @property
    def met(self):
        return all(value is not None and value <= WRITE_LIMIT_PS for value in (self.rise_ps, self.fall_ps))


@dataclass
class HoldResult:
    condition: conditions.Corner
    clock_high: bool
    stored: bool
    drift: dict

    @property
    def worst(self):
        return max(self.drift.items(), key=lambda item: (item[1], item[0]))

    @property
    def met(self):
        return self.worst[1] <= RETENTION_FRACTION * self.condition.vdd


def run_write(cell_name, netlist, condition, found_kit, folder):
    run = ngspice.run(write_deck(cell_name, netlist, condition, found_kit), folder, found_kit)
    if run.lines:
        raise SizingError(f"{folder}: unexpected output {run.lines[0]}")
    times, data, master = read_samples(Path(folder) / "write.txt")
    return WriteResult(condition, *write_times(times, data, master, condition.vdd))


def run_hold(cell_name, netlist, condition, found_kit, folder, clock_high, stored):
    run = ngspice.run(hold_deck(cell_name, netlist, condition, found_kit, clock_high, stored), folder, found_kit)
    return HoldResult(condition, clock_high, stored,
                      drifts(run.lines, cell_name, clock_high, stored, condition.vdd))


def with_ac_width(netlist, width_um):
    """The schematic with both AC transistors at the given width."""
    for device in AC_DEVICES:
        pattern = re.compile(rf"(\n{device}\n(?:\+[^\n]*\n)*?\+ w=')[^']*(')")
        netlist, count = pattern.subn(rf"\g<1>{width_um:g}u\g<2>", netlist)
        if count != 1:
            raise SizingError(f"the schematic has no width of {device} to change")
    return netlist


def margin_deck(cell_name, netlist, condition, found_kit, current_ua, same):
    """CK high, 0 stored, D at the stored value (same) or opposite to it, and a DC current into the
    master's low node from 1 ns on; the run reports where that node ends."""
    master, master_bar = storage(cell_name)["master"]
    vdd = condition.vdd
    injected = netlist.replace(".ENDS", f"iinj VSS {master} dc 0 pwl(0 0 1n 0 1.2n {current_ua:g}u)\n.ENDS", 1)
    lines = _header(f"{cell_name} master margin, {current_ua:g} uA into {master}, at {condition.name}",
                    condition, found_kit, injected)
    lines += [
        f"vck ck 0 {vdd:g}",
        f"vd d 0 {0 if same else vdd:g}",
        f"xdut d ck q vdd vss {cell_name}",
        "cq q 0 2f",
        f".ic v(xdut.{master})=0 v(xdut.{master_bar})={vdd:g} v(q)=0",
        f".tran 10p {MARGIN_STOP_NS}n",
        ".control",
        "run",
        f"meas tran end find v(xdut.{master}) at={MARGIN_STOP_NS - 0.01:g}n",
        "echo yc end $&end",
        "echo yc done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def end_level(lines):
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0] != "end":
        raise SizingError(f"unexpected margin output {lines}")
    return ngspice.number(lines[0][1], "end")


def smallest_flip(flips, top=MARGIN_MAX_UA, step=MARGIN_STEP_UA, runs=MARGIN_RUNS):
    """The smallest current in uA that flips the node, to within step, by bisection; None when even the
    top current does not flip it. A node that flips with no current, or a search past its run count,
    fails."""
    if flips(0.0):
        raise SizingError("the master flips with no current injected")
    if not flips(top):
        return None
    low, high, used = 0.0, top, 2
    while high - low > step:
        if used >= runs:
            raise SizingError(f"the margin search stopped after {runs} runs at {low:g} to {high:g} uA")
        middle = (low + high) / 2
        used += 1
        if flips(middle):
            high = middle
        else:
            low = middle
    return high


def run_margin(cell_name, netlist, condition, found_kit, folder, same):
    count = 0

    def flips(current_ua):
        nonlocal count
        count += 1
        deck = margin_deck(cell_name, netlist, condition, found_kit, current_ua, same)
        run = ngspice.run(deck, Path(folder) / f"run{count}", found_kit)
        return end_level(run.lines) > condition.vdd / 2

    return smallest_flip(flips)


@dataclass
class SweepPoint:
    width_um: float
    write: WriteResult
    margin_opposite_ua: float | None
    margin_same_ua: float | None


def sweep(cell_name, root=".", jobs=None):
    """Write times and master margins of the schematic at each AC width and sweep condition."""
    root = Path(root)
    netlist = schematic(cell_name, root)
    found_kit = ngspice.kit()
    folder = root / "build" / "sizing" / f"{cell_name}_ac"
    jobs = jobs or conditions.workers()

    def point(width, condition):
        changed = with_ac_width(netlist, width)
        where = folder / f"{width:g}_{condition.process}_{condition.temp:g}"
        write = run_write(cell_name, changed, condition, found_kit, where / "write")
        opposite = run_margin(cell_name, changed, condition, found_kit, where / "opposite", False)
        same = run_margin(cell_name, changed, condition, found_kit, where / "same", True)
        return SweepPoint(width, write, opposite, same)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(point, width, condition) for condition in SWEEP_CONDITIONS
                   for width in AC_WIDTHS_UM]
        return [future.result() for future in futures]


def _ua(value):
    return f">{MARGIN_MAX_UA:g}" if value is None else f"{value:.1f}"


def sweep_table(points):
    lines = [f"AC transistor width against master write (ps) and the DC current into m that flips it (uA), CK high",
             f"{'condition':<22} {'AC um':>6} {'D rise':>7} {'D fall':>7} {'D opposite':>11} {'D same':>7}"]
    for found in points:
        lines.append(f"{found.write.condition.name:<22} {found.width_um:>6.2f} {_ps(found.write.rise_ps):>7} "
                     f"{_ps(found.write.fall_ps):>7} {_ua(found.margin_opposite_ua):>11} "
                     f"{_ua(found.margin_same_ua):>7}")
    return "\n".join(lines) + "\n"


def study(cell_name, root=".", jobs=None):
    root = Path(root)
    netlist = schematic(cell_name, root)
    found_kit = ngspice.kit()
    folder = root / "build" / "sizing" / cell_name
    jobs = jobs or conditions.workers()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        writes = [pool.submit(run_write, cell_name, netlist, condition, found_kit,
                              folder / f"write_{condition.process}_{condition.temp:g}")
                  for condition in WRITE_CONDITIONS]
        holds = [pool.submit(run_hold, cell_name, netlist, condition, found_kit,
                             folder / f"hold_{condition.process}_{condition.temp:g}_{int(high)}{int(stored)}",
                             high, stored)
                 for condition in RETENTION_CONDITIONS for high in (True, False) for stored in (False, True)]
        return [future.result() for future in writes], [future.result() for future in holds]


def _ps(value):
    return "never" if value is None else f"{value:.0f}"


def table(writes, holds):
    lines = [f"master write, D to the master node at half supply (limit {WRITE_LIMIT_PS} ps)",
             f"{'condition':<22} {'D rise ps':>10} {'D fall ps':>10}  result"]
    for result in writes:
        lines.append(f"{result.condition.name:<22} {_ps(result.rise_ps):>10} {_ps(result.fall_ps):>10}  "
                     f"{'met' if result.met else 'NOT MET'}")
    lines += ["", f"retention over {HOLD_US} us, D opposite to the stored value "
                  f"(limit {RETENTION_FRACTION:.0%} of the supply)",
              f"{'condition':<22} {'CK':>4} {'stored':>6} {'worst node':>10} {'moved uV':>9}  result"]
    for result in holds:
        node, drift = result.worst
        lines.append(f"{result.condition.name:<22} {'high' if result.clock_high else 'low':>4} "
                     f"{int(result.stored):>6} {node:>10} {drift * 1e6:>9.1f}  {'met' if result.met else 'NOT MET'}")
    return "\n".join(lines) + "\n"


def main(argv):
    names = [arg for arg in argv if not arg.startswith("-")]
    cell_name = names[0] if names else "ya_acff_x1"
    if "--sweep" in argv:
        text = sweep_table(sweep(cell_name))
        print(text, end="")
        report = Path("build") / "reports" / f"{cell_name}_ac_sweep.txt"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(text)
        return 0
    writes, holds = study(cell_name)
    text = table(writes, holds)
    print(text, end="")
    report = Path("build") / "reports" / f"{cell_name}_sizing.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    failed = [r for r in writes + holds if not r.met]
    if failed:
        print(f"yardcells: {cell_name}: {len(failed)} sizing rows not met", file=sys.stderr)
        return 1
    return 0

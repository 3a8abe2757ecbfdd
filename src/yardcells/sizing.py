"""Sizing runs of a flip-flop on its schematic: master write time, state retention and the critical charge of
the master nodes."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bench, conditions, ngspice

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
# capture: CK rises with D opposite to the slave, so the master must overwrite the slave's loop through the
# slave's pass transistors; it must still do so with its own loop at a share of its width
CAPTURE_LOOP_SHARE = 2 / 3
CAPTURE_STOP_NS = 10.0

# the loop study: both master inverters at one width, written at ss -40 C and struck at tt
LOOP_DEVICES = ("xplm", "xnlm", "xplmb", "xnlmb")
LOOP_WIDTHS_UM = (0.40, 0.50, 0.60, 0.80, 1.00)
LOOP_WRITE_CONDITION = condition("ss", 1.08, -40)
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
DRIVER = "sg13g2_buf_1"

# strikes: double-exponential current pulses with the default time constants of ngspice's seegen code model
STRIKE_CONDITION = condition("tt", 1.20, 27)
STRIKE_RISE_PS = 20
STRIKE_FALL_PS = 500
STRIKE_AT_NS = 1.0
STRIKE_STOP_NS = 6.0
STRIKE_MAX_FC = 200.0
STRIKE_STEP_FC = 0.1
STRIKE_RUNS = 13
CHARGE_TOLERANCE = 0.01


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


def _buffered_data(vdd, points, found_kit):
    """D from a kit buffer on its own supply, whose input follows the PWL POINTS."""
    return [f".include '{bench.kit_cells(found_kit)}'", f"vdrive vdrive 0 {vdd:g}", f"vdin din 0 pwl({points})",
            f"xdrive d din vdrive vss {DRIVER}"]


def write_deck(cell_name, netlist, condition, found_kit):
    """CK low, D from a kit buffer stepping up and then down; the samples of D at the pin and of both
    master nodes."""
    nodes = storage(cell_name)
    master, other = nodes["master"]
    vdd = condition.vdd
    rise, fall, edge = RISE_AT_NS, FALL_AT_NS, EDGE_PS / 1000
    lines = _header(f"{cell_name} master write at {condition.name}", condition, found_kit, netlist)
    lines += _buffered_data(vdd, f"0 0 {rise}n 0 {rise + edge:g}n {vdd:g} {fall}n {vdd:g} {fall + edge:g}n 0",
                            found_kit) + [
        "vck ck 0 0",
        f"xdut d ck q vdd vss {cell_name}",
        "cq q 0 2f",
        f".ic v(xdut.{master})=0 v(xdut.{other})={vdd:g}",
        f".tran {WRITE_STEP_PS}p {WRITE_STOP_NS}n",
        ".control",
        "run",
        f"wrdata write.txt v(d) v(xdut.{master}) v(xdut.{other})",
        "echo yc done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_times(times, data, master, master_bar, vdd):
    """Delays in ps from D to the later of the two master nodes, for D rising and falling, at half the
    supply; None where either node never follows."""
    found = []
    for rising, start in ((True, RISE_AT_NS * 1e-9), (False, FALL_AT_NS * 1e-9)):
        delay = bench.write_time(times, data, master, master_bar, vdd / 2, rising, start)
        found.append(None if delay is None else delay * 1e12)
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
    times, (data, master, master_bar) = bench.samples(Path(folder) / "write.txt", 3)
    return WriteResult(condition, *write_times(times, data, master, master_bar, condition.vdd))


def run_hold(cell_name, netlist, condition, found_kit, folder, clock_high, stored):
    run = ngspice.run(hold_deck(cell_name, netlist, condition, found_kit, clock_high, stored), folder, found_kit)
    return HoldResult(condition, clock_high, stored,
                      drifts(run.lines, cell_name, clock_high, stored, condition.vdd))


def with_widths(netlist, devices, width):
    """The schematic with each of DEVICES at the width (um) that width(its own width) gives."""
    for device in devices:
        pattern = re.compile(rf"(\n{device}\n(?:\+[^\n]*\n)*?\+ w=')([0-9.]+)u(')")
        match = pattern.search(netlist)
        if not match:
            raise SizingError(f"the schematic has no width of {device} to change")
        netlist = netlist[:match.start(2)] + f"{width(float(match.group(2))):.4g}" + netlist[match.end(2):]
    return netlist


def with_ac_width(netlist, width_um, devices=AC_DEVICES):
    """The schematic with the given devices (both AC transistors unless named) at the given width."""
    return with_widths(netlist, devices, lambda _: width_um)


def capture_deck(cell_name, netlist, condition, found_kit):
    """D from a kit buffer rises at 1 ns and falls at 5 ns, CK rises at 3 and 7 ns with the slave holding
    the other value, and the run reports Q before each falling edge of CK."""
    nodes = storage(cell_name)
    master, master_bar = nodes["master"]
    slave, slave_bar = nodes["slave"]
    vdd = condition.vdd
    lines = _header(f"{cell_name} capture at {condition.name}", condition, found_kit, netlist)
    lines += _buffered_data(vdd, f"0 0 1n 0 1.02n {vdd:g} 5n {vdd:g} 5.02n 0", found_kit) + [
        f"vck ck 0 pwl(0 0 3n 0 3.05n {vdd:g} 4n {vdd:g} 4.05n 0 7n 0 7.05n {vdd:g} 8n {vdd:g} 8.05n 0)",
        f"xdut d ck q vdd vss {cell_name}",
        "cq q 0 5f",
        f".ic v(xdut.{master})=0 v(xdut.{master_bar})={vdd:g} v(xdut.{slave})=0 v(xdut.{slave_bar})={vdd:g} v(q)=0",
        f".tran 1p {CAPTURE_STOP_NS:g}n",
        ".control",
        "run",
        "meas tran first find v(q) at=3.95n",
        "meas tran second find v(q) at=7.95n",
        "echo yc capture $&first $&second",
        "echo yc done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def captured(lines, vdd):
    """Whether Q took 1 at the first edge and 0 at the second, each past half the supply."""
    if len(lines) != 1 or len(lines[0]) != 3 or lines[0][0] != "capture":
        raise SizingError(f"unexpected capture output {lines}")
    first, second = (ngspice.number(value, "capture") for value in lines[0][1:])
    return first > vdd / 2 and second < vdd / 2


def with_loop_share(netlist, share):
    """The schematic with every master loop device at SHARE of its own width."""
    return with_widths(netlist, LOOP_DEVICES, lambda width: width * share)


@dataclass
class CaptureResult:
    condition: conditions.Corner
    taken: bool
    taken_weakened: bool

    @property
    def met(self):
        return self.taken and self.taken_weakened


def capture_taken(cell_name, netlist, condition, found_kit, folder):
    run = ngspice.run(capture_deck(cell_name, netlist, condition, found_kit), folder, found_kit)
    return captured(run.lines, condition.vdd)


def run_capture(cell_name, netlist, condition, found_kit, folder):
    weakened = with_loop_share(netlist, CAPTURE_LOOP_SHARE)
    return CaptureResult(condition, capture_taken(cell_name, netlist, condition, found_kit, Path(folder) / "full"),
                         capture_taken(cell_name, weakened, condition, found_kit, Path(folder) / "weakened"))


def _clock_high(cell_name, vdd, data, initial):
    """The cell with CK held high, D held at DATA, Q loaded, and the INITIAL node voltages."""
    return [f"vck ck 0 {vdd:g}", f"vd d 0 {data:g}", f"xdut d ck q vdd vss {cell_name}", "cq q 0 2f", initial]


def margin_deck(cell_name, netlist, condition, found_kit, current_ua, same):
    """CK high, 0 stored, D at the stored value (same) or opposite to it, and a DC current into the
    master's low node from 1 ns on; the run reports where that node ends."""
    master, master_bar = storage(cell_name)["master"]
    vdd = condition.vdd
    injected = netlist.replace(".ENDS", f"iinj VSS {master} dc 0 pwl(0 0 1n 0 1.2n {current_ua:g}u)\n.ENDS", 1)
    lines = _header(f"{cell_name} master margin, {current_ua:g} uA into {master}, at {condition.name}",
                    condition, found_kit, injected)
    lines += _clock_high(cell_name, vdd, 0 if same else vdd,
                         f".ic v(xdut.{master})=0 v(xdut.{master_bar})={vdd:g} v(q)=0") + [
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


def smallest_flip(flips, top=MARGIN_MAX_UA, step=MARGIN_STEP_UA, runs=MARGIN_RUNS, unit="uA"):
    """The smallest amount (a current or a charge) that flips the node, to within step, by bisection; None
    when even the top amount does not flip it. A node that flips with nothing injected, or a search past its
    run count, fails."""
    if flips(0.0):
        raise SizingError("the master flips with nothing injected")
    if not flips(top):
        return None
    low, high, used = 0.0, top, 2
    while high - low > step:
        if used >= runs:
            raise SizingError(f"the search stopped after {runs} runs at {low:g} to {high:g} {unit}")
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


def strike_deck(cell_name, netlist, condition, found_kit, node, stored, charge_fc):
    """CK high with the master holding STORED and D opposite to it; a double-exponential current pulse of
    CHARGE_FC pushes NODE towards the other rail. The run reports where the node ends and the charge that
    the pulse delivered."""
    nodes = storage(cell_name)
    master, master_bar = nodes["master"]
    slave, slave_bar = nodes["slave"]
    if node not in (master, master_bar):
        raise SizingError(f"{node} is not a master node of {cell_name}")
    vdd = condition.vdd
    level = vdd if stored else 0.0
    held = level if node == master else vdd - level
    rise, fall = STRIKE_RISE_PS * 1e-12, STRIKE_FALL_PS * 1e-12
    peak = charge_fc * 1e-15 / (fall - rise)
    # into a node that holds 0, out of one that holds 1
    source, sink = ("VSS", node) if held == 0 else (node, "VSS")
    pulse = f"istrike {source} {sink} exp(0 {peak:.6g} {STRIKE_AT_NS:g}n {rise:.6g} {STRIKE_AT_NS:g}n {fall:.6g})"
    if netlist.count(".ENDS") != 1:
        raise SizingError(f"{cell_name}: the schematic does not hold exactly one subcircuit")
    struck = netlist.replace(".ENDS", f"{pulse}\n.ENDS")
    lines = _header(f"{cell_name} strike of {charge_fc:g} fC on {node}, {int(stored)} stored, at {condition.name}",
                    condition, found_kit, struck)
    lines += _clock_high(cell_name, vdd, vdd - level,
                         f".ic v(xdut.{master})={level:g} v(xdut.{master_bar})={vdd - level:g} "
                         f"v(xdut.{slave})={level:g} v(xdut.{slave_bar})={vdd - level:g} v(q)={level:g}") + [
        f".tran 1p {STRIKE_STOP_NS:g}n 0 5p",
        ".control",
        "save all @i.xdut.istrike[current]",
        "run",
        f"meas tran end find v(xdut.{node}) at={STRIKE_STOP_NS - 0.01:g}n",
        f"meas tran delivered integ @i.xdut.istrike[current] from=0 to={STRIKE_STOP_NS:g}n",
        "echo yc end $&end $&delivered",
        "echo yc done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def strike_outcome(lines, charge_fc, held_high, vdd):
    """Whether the node ended on the other side of half the supply; a pulse that delivered other than its
    stated charge fails."""
    if len(lines) != 1 or len(lines[0]) != 3 or lines[0][0] != "end":
        raise SizingError(f"unexpected strike output {lines}")
    end = ngspice.number(lines[0][1], "end")
    delivered = abs(ngspice.number(lines[0][2], "delivered")) * 1e15
    if abs(delivered - charge_fc) > CHARGE_TOLERANCE * max(charge_fc, STRIKE_STEP_FC):
        raise SizingError(f"the pulse delivered {delivered:.4g} fC of its stated {charge_fc:g} fC")
    return end < vdd / 2 if held_high else end > vdd / 2


def critical_charge(cell_name, netlist, condition, found_kit, folder, node, stored):
    """The smallest charge in fC that flips NODE with STORED held, to within STRIKE_STEP_FC."""
    master = storage(cell_name)["master"][0]
    held_high = bool(stored) == (node == master)
    count = 0

    def flips(charge_fc):
        nonlocal count
        count += 1
        deck = strike_deck(cell_name, netlist, condition, found_kit, node, stored, charge_fc)
        run = ngspice.run(deck, Path(folder) / f"run{count}", found_kit)
        return strike_outcome(run.lines, charge_fc, held_high, condition.vdd)

    return smallest_flip(flips, STRIKE_MAX_FC, STRIKE_STEP_FC, STRIKE_RUNS, "fC")


@dataclass
class StrikeResult:
    node: str
    stored: bool
    held_high: bool
    charge_fc: float | None


@dataclass
class SweepPoint:
    width_um: float
    write: WriteResult
    margin_opposite_ua: float | None
    margin_same_ua: float | None


def _inputs(cell_name, root, jobs, folder_name):
    """The schematic, the kit, the run folder and the worker count of a study."""
    root = Path(root)
    jobs = jobs or conditions.workers()
    return schematic(cell_name, root), ngspice.kit(), root / "build" / "sizing" / folder_name, jobs


def sweep(cell_name, root=".", jobs=None):
    """Write times and master margins of the schematic at each AC width and sweep condition."""
    netlist, found_kit, folder, jobs = _inputs(cell_name, root, jobs, f"{cell_name}_ac")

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


@dataclass
class LoopPoint:
    width_um: float
    write: WriteResult
    strikes: list
    lost: list          # the write conditions at which the capture fails


def loop_sweep(cell_name, root=".", jobs=None):
    """Write time at ss -40 C and critical charge of the master nodes at tt for each master loop width."""
    netlist, found_kit, folder, jobs = _inputs(cell_name, root, jobs, f"{cell_name}_loop")
    master = storage(cell_name)["master"][0]
    cases = [(node, stored) for node in storage(cell_name)["master"] for stored in (False, True)]

    def write(width):
        changed = with_ac_width(netlist, width, LOOP_DEVICES)
        return run_write(cell_name, changed, LOOP_WRITE_CONDITION, found_kit, folder / f"{width:g}" / "write")

    def strike(width, node, stored):
        changed = with_ac_width(netlist, width, LOOP_DEVICES)
        charge = critical_charge(cell_name, changed, STRIKE_CONDITION, found_kit,
                                 folder / f"{width:g}" / f"strike_{node}_{int(stored)}", node, stored)
        return StrikeResult(node, stored, stored == (node == master), charge)

    def capture(width, condition):
        changed = with_ac_width(netlist, width, LOOP_DEVICES)
        where = folder / f"{width:g}" / f"capture_{condition.process}_{condition.temp:g}"
        return capture_taken(cell_name, changed, condition, found_kit, where)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        writes = {width: pool.submit(write, width) for width in LOOP_WIDTHS_UM}
        strikes = {width: [pool.submit(strike, width, node, stored) for node, stored in cases]
                   for width in LOOP_WIDTHS_UM}
        captures = {width: [(condition, pool.submit(capture, width, condition)) for condition in WRITE_CONDITIONS]
                    for width in LOOP_WIDTHS_UM}
        return [LoopPoint(width, writes[width].result(), [future.result() for future in strikes[width]],
                          [condition.name for condition, future in captures[width] if not future.result()])
                for width in LOOP_WIDTHS_UM]


def loop_table(points):
    lines = [f"master loop width against write at {LOOP_WRITE_CONDITION.name} (ps) and the smallest critical "
             f"charge of m and mb at {STRIKE_CONDITION.name} (fC)",
             f"{'loop um':>7} {'D rise':>7} {'D fall':>7} {'charge fC':>10}  {'node, stored':<12}  capture lost at"]
    for found in points:
        weakest = min(found.strikes, key=lambda result: (STRIKE_MAX_FC + 1 if result.charge_fc is None
                                                         else result.charge_fc, result.node, result.stored))
        lines.append(f"{found.width_um:>7.2f} {_ps(found.write.rise_ps):>7} {_ps(found.write.fall_ps):>7} "
                     f"{_fc(weakest.charge_fc):>10}  {f'{weakest.node}, {int(weakest.stored)}':<12}  "
                     f"{', '.join(found.lost) or 'none'}")
    return "\n".join(lines) + "\n"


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
    netlist, found_kit, folder, jobs = _inputs(cell_name, root, jobs, cell_name)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        writes = [pool.submit(run_write, cell_name, netlist, condition, found_kit,
                              folder / f"write_{condition.process}_{condition.temp:g}")
                  for condition in WRITE_CONDITIONS]
        holds = [pool.submit(run_hold, cell_name, netlist, condition, found_kit,
                             folder / f"hold_{condition.process}_{condition.temp:g}_{int(high)}{int(stored)}",
                             high, stored)
                 for condition in RETENTION_CONDITIONS for high in (True, False) for stored in (False, True)]
        captures = [pool.submit(run_capture, cell_name, netlist, condition, found_kit,
                                folder / f"capture_{condition.process}_{condition.temp:g}")
                    for condition in WRITE_CONDITIONS]
        master = storage(cell_name)["master"][0]
        strikes = [(node, stored, pool.submit(critical_charge, cell_name, netlist, STRIKE_CONDITION, found_kit,
                                              folder / f"strike_{node}_{int(stored)}", node, stored))
                   for node in storage(cell_name)["master"] for stored in (False, True)]
        return ([future.result() for future in writes], [future.result() for future in holds],
                [future.result() for future in captures],
                [StrikeResult(node, stored, stored == (node == master), future.result())
                 for node, stored, future in strikes])


def _ps(value):
    return "never" if value is None else f"{value:.0f}"


def _taken(value):
    return "taken" if value else "lost"


def _fc(value):
    return f">{STRIKE_MAX_FC:g}" if value is None else f"{value:.1f}"


def table(writes, holds, captures=(), strikes=()):
    lines = [f"master write, D at the pin to the later master node at half supply (limit {WRITE_LIMIT_PS} ps)",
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
    if captures:
        lines += ["", f"capture, CK rising with the slave holding the other value, Q takes both values",
                  f"{'condition':<22} {'full loop':>10} {f'loop x {CAPTURE_LOOP_SHARE:.2f}':>12}  result"]
        for result in captures:
            lines.append(f"{result.condition.name:<22} {_taken(result.taken):>10} {_taken(result.taken_weakened):>12}  "
                         f"{'met' if result.met else 'NOT MET'}")
    if strikes:
        lines += ["", f"critical charge at {STRIKE_CONDITION.name}, CK high, D opposite to the stored value, "
                      f"double-exponential pulse of {STRIKE_RISE_PS} and {STRIKE_FALL_PS} ps (no limit)",
                  f"{'node':<6} {'stored':>6} {'node at':>7} {'charge fC':>10}"]
        for result in strikes:
            lines.append(f"{result.node:<6} {int(result.stored):>6} {int(result.held_high):>7} "
                         f"{_fc(result.charge_fc):>10}")
    return "\n".join(lines) + "\n"


def main(argv):
    names = [arg for arg in argv if not arg.startswith("-")]
    cell_name = names[0] if names else "ya_acff_x1"
    if "--sweep" in argv:
        text = sweep_table(sweep(cell_name)) + "\n" + loop_table(loop_sweep(cell_name))
        print(text, end="")
        report = Path("build") / "reports" / f"{cell_name}_ac_sweep.txt"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(text)
        return 0
    writes, holds, captures, strikes = study(cell_name)
    text = table(writes, holds, captures, strikes)
    print(text, end="")
    report = Path("build") / "reports" / f"{cell_name}_sizing.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    failed = [r for r in writes + holds + captures if not r.met]
    if failed:
        print(f"yardcells: {cell_name}: {len(failed)} sizing rows not met", file=sys.stderr)
        return 1
    return 0

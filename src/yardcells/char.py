"""Characterisation of row cells on the netlist that `signoff extract` writes."""

import json
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import liberty, logic, netlist, ngspice

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
LIMITS = "signoff/yardcells.limits.toml"
PROCESS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

# fixed simulator settings; every table's precision rests on the step cap
OPTIONS = "method=gear reltol=1e-4"
STEP_CAP = 5e-12
EDGE_START = 100e-12
RELEASE = 50e-12
SETTLE = 1e-9
SETTLE_PER_FARAD = 30e-9 / 1e-12
PULL_RESISTANCE = 100e3
DISABLE_SHARE = 0.1
TAIL_STEP = 50e-12


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        if self.process not in PROCESS_SECTIONS:
            raise CharError(f"corner {self.name}: no model section for process {self.process}")
        return PROCESS_SECTIONS[self.process]

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"yardcells_{self.name}_{volts}V_{temp}C"


def corners(root="."):
    path = Path(root) / LIMITS
    if not path.is_file():
        raise CharError(f"{path}: no limits file")
    found = []
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise CharError(f"{path}: a corner has no {missing}") from None
    if not found:
        raise CharError(f"{path}: no corners")
    return found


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


def _net(name):
    return name.lower()


def _pwl(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def _level(value, corner):
    return corner.vdd if value else 0.0


def _edge_points(edge, corner, full):
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    return [(0, start), (EDGE_START, start), (EDGE_START + full, end), (1, end)]


def _steady(value, corner):
    level = _level(value, corner)
    return [(0, level), (1, level)]


def _settle(load_pf, drive):
    return SETTLE + SETTLE_PER_FARAD * load_pf * 1e-12 / drive


class Deck:
    def __init__(self, title, cell, ports, corner, found_kit, extracted):
        self.lines = [
            f"* {title}",
            f".lib '{found_kit.mos_library()}' {corner.section}",
            f".include '{extracted}'",
            f".temp {corner.temp:g}",
            f".options {OPTIONS}",
            f"xdut {' '.join(_net(p) for p in ports)} {cell}",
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


def _supplies(model):
    return model.supply("power"), model.supply("ground")


def _sources(deck, model, corner, precharge):
    power, ground = _supplies(model)
    deck.add(f"vvdd {_net(power)} 0 {corner.vdd:g}", f"vvss {_net(ground)} 0 0")
    for port in model.ports:
        if port.use == "signal" and port.direction == "input":
            deck.add(f"v{_net(port.name)} {_net(port.name)} 0 pwl(0 0 1 0)")
    if precharge:
        # holds the output at a chosen level until just before the edge
        deck.add(".model yc_hold sw vt=0.5 vh=0.1 ron=100 roff=1e15",
                 f"vhold hold 0 pwl(0 1 {RELEASE:.6g} 1 {RELEASE + 10e-12:.6g} 0 1 0)")
        for output in precharge:
            deck.add(f"vpre_{_net(output)} pre_{_net(output)} 0 pwl(0 0 1 0)",
                     f"shold_{_net(output)} {_net(output)} pre_{_net(output)} hold 0 yc_hold")


def _apply(deck, sources):
    for pin, points in sources.items():
        deck.do(f"alter @v{_net(pin)}[pwl] = {_pwl(points)}")


def _start(before, after):
    """The output's level before an edge: the other rail where it floats."""
    if before != "z":
        return int(before)
    if after != "z":
        return 1 - int(after)
    return 0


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


class Cell(Extracted):
    def __init__(self, name, root, found, found_kit, model=None):
        super().__init__(name, root, found, found_kit, model)
        self.inputs = [p.name for p in self.model.ports if p.use == "signal" and p.direction == "input"]
        self.outputs = [p.name for p in self.model.ports if p.use == "signal" and p.direction == "output"]
        if any(p.use == "signal" and p.direction == "inout" for p in self.model.ports):
            raise CharError(f"{name}: bidirectional signal pins are not characterised")
        missing = [pin for pin in self.outputs if pin not in self.model.function]
        if missing:
            raise CharError(f"{name}: no declared function for {missing}")
        self.evaluate = {pin: logic.Output(self.model.function[pin], self.model.three_state.get(pin))
                         for pin in self.outputs}
        self.arcs = logic.arcs(self.inputs, self.evaluate)

    def deck(self, title, corner, precharge=()):
        deck = Deck(f"{self.name} {corner.name}: {title}", self.name, self.ports, corner, self.kit,
                    self.extracted)
        _sources(deck, self.model, corner, precharge)
        return deck

    def _edge_sources(self, pin, edge, side, corner, full):
        sources = {pin: _edge_points(edge, corner, full)}
        for other, value in side:
            sources[other] = _steady(value, corner)
        return sources

    # delay, slew and supply charge of one arc at (side, slew, load) points
    def timing(self, arc, points, corner, table_name):
        deck = self.deck(f"{arc.kind} {arc.pin} {arc.edge} to {arc.output} {arc.before}{arc.after}", corner,
                         precharge=[arc.output])
        output = _net(arc.output)
        deck.add(f"cl_{output} {output} 0 1f")
        deck.do(f"alter @vpre_{output}[pwl] = {_pwl(_steady(_start(arc.before, arc.after), corner))}")
        out_edge = arc.out_edge
        in_level = self.setup.delay_in[arc.edge] * corner.vdd
        out_level = self.setup.delay_out[out_edge] * corner.vdd
        lower = self.setup.slew_lower[out_edge] * corner.vdd
        upper = self.setup.slew_upper[out_edge] * corner.vdd
        first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
        windows = []
        for number, (side, slew, load) in enumerate(points):
            full = ramp(slew, arc.edge, self.setup)
            stop = EDGE_START + full + _settle(load, self.drive)
            windows.append(stop - EDGE_START)
            _apply(deck, self._edge_sources(arc.pin, arc.edge, side, corner, full))
            deck.do(
                f"alter cl_{output} = {load * 1e-12:.6g}",
                f"tran 1p {stop:.6g} 0 {STEP_CAP:.6g}",
                f"meas tran delay trig v({_net(arc.pin)}) val={in_level:.6g} {arc.edge}=1 "
                f"targ v({output}) val={out_level:.6g} {out_edge}=1",
                f"meas tran first when v({output})={first:.6g} {out_edge}=1",
                f"meas tran second when v({output})={second:.6g} {out_edge}=1",
                f"meas tran charge integ i(vvdd) from={EDGE_START:.6g} to={stop:.6g}",
                f"meas tran before find v({output}) at={EDGE_START:.6g}",
                f"meas tran after find v({output}) at={stop - 1e-12:.6g}",
                f"meas tran current find i(vvdd) at={stop - 1e-12:.6g}",
                f"meas tran earlier find v({output}) at={stop - 1e-12 - TAIL_STEP:.6g}",
                f"let slope = (after - earlier) / {TAIL_STEP:.6g}",
                f"echo \"{ngspice.TAG} point {number} $&delay $&first $&second $&charge $&before $&after "
                f"$&current $&slope\"",
                "destroy all",
            )
        return Job(table_name, self.name, corner, "timing", deck.text(), len(points),
                   {"arc": arc, "side": points[0][0], "points": points, "windows": windows})

    # time for an output to let go, with a weak pull towards the other rail
    def disable(self, arc, side, corner, table_name):
        deck = self.deck(f"disable {arc.pin} {arc.edge} to {arc.output} {arc.before}z", corner)
        output = _net(arc.output)
        held = int(arc.before)
        deck.add(f"cl_{output} {output} 0 {self.loads[0] * 1e-12:.6g}")
        deck.add(f"rpull_{output} {output} {_net(_supplies(self.model)[1 if held else 0])} {PULL_RESISTANCE:g}")
        in_level = self.setup.delay_in[arc.edge] * corner.vdd
        direction = "fall" if held else "rise"
        shift = -DISABLE_SHARE * corner.vdd if held else DISABLE_SHARE * corner.vdd
        points = [(slew, self.loads[0]) for slew in self.setup.slews]
        for number, (slew, _) in enumerate(points):
            full = ramp(slew, arc.edge, self.setup)
            stop = EDGE_START + full + _settle(self.loads[0], self.drive)
            _apply(deck, self._edge_sources(arc.pin, arc.edge, side, corner, full))
            deck.do(
                f"tran 1p {stop:.6g} 0 {STEP_CAP:.6g}",
                f"meas tran held find v({output}) at={EDGE_START:.6g}",
                f"let mark = held + ({shift:.6g})",
                f"meas tran delay trig v({_net(arc.pin)}) val={in_level:.6g} {arc.edge}=1 "
                f"targ v({output}) val=$&mark {direction}=1",
                f"echo \"{ngspice.TAG} point {number} $&delay $&held\"",
                "destroy all",
            )
        return Job(table_name, self.name, corner, "disable", deck.text(), len(points),
                   {"arc": arc.key, "side": side, "points": points})

    # charge drawn by each input edge in every side state, at the middle slew
    def inputs_job(self, corner, table_name):
        deck = self.deck("input capacitance and energy", corner, precharge=self.outputs)
        for output in self.outputs:
            deck.add(f"cl_{_net(output)} {_net(output)} 0 {self.loads[0] * 1e-12:.6g}")
        slew = self.setup.slews[len(self.setup.slews) // 2]
        events = []
        for pin in self.inputs:
            others = [p for p in self.inputs if p != pin]
            for values in _binary(len(others)):
                side = tuple(zip(others, values))
                for edge in ("rise", "fall"):
                    events.append((pin, edge, side))
        for number, (pin, edge, side) in enumerate(events):
            full = ramp(slew, edge, self.setup)
            stop = EDGE_START + full + _settle(self.loads[0], self.drive)
            start = {pin: 0 if edge == "rise" else 1, **dict(side)}
            end = {pin: 1 if edge == "rise" else 0, **dict(side)}
            for output in self.outputs:
                level = _start(self.evaluate[output](start), self.evaluate[output](end))
                deck.do(f"alter @vpre_{_net(output)}[pwl] = {_pwl(_steady(level, corner))}")
            _apply(deck, self._edge_sources(pin, edge, side, corner, full))
            deck.do(
                f"tran 1p {stop:.6g} 0 {STEP_CAP:.6g}",
                f"meas tran pin integ i(v{_net(pin)}) from={EDGE_START:.6g} to={stop:.6g}",
                f"meas tran charge integ i(vvdd) from={EDGE_START:.6g} to={stop:.6g}",
                f"echo \"{ngspice.TAG} point {number} $&pin $&charge\"",
                "destroy all",
            )
        return Job(table_name, self.name, corner, "inputs", deck.text(), len(events),
                   {"events": events, "slew": slew, "settle": _settle(self.loads[0], self.drive)})

    # charge into a floating output, in every state that floats it
    def output_job(self, corner, table_name):
        states = []
        for output in self.outputs:
            for values in _binary(len(self.inputs)):
                state = tuple(zip(self.inputs, values))
                if self.evaluate[output](dict(state)) == "z":
                    states.append((output, state))
        if not states:
            return None
        deck = self.deck("capacitance of floating outputs", corner)
        slew = self.setup.slews[len(self.setup.slews) // 2]
        outputs = sorted({output for output, _ in states})
        for output in outputs:
            deck.add(f"vout_{_net(output)} {_net(output)} 0 pwl(0 0 1 0)")
        events = [(output, state, edge) for output, state in states for edge in ("rise", "fall")]
        for number, (output, state, edge) in enumerate(events):
            full = ramp(slew, edge, self.setup)
            stop = EDGE_START + full + SETTLE
            _apply(deck, {pin: _steady(value, corner) for pin, value in state})
            for other in outputs:
                points = _edge_points(edge, corner, full) if other == output else _steady(0, corner)
                deck.do(f"alter @vout_{_net(other)}[pwl] = {_pwl(points)}")
            deck.do(
                f"tran 1p {stop:.6g} 0 {STEP_CAP:.6g}",
                f"meas tran pin integ i(vout_{_net(output)}) from={EDGE_START:.6g} to={stop:.6g}",
                f"echo \"{ngspice.TAG} point {number} $&pin\"",
                "destroy all",
            )
        return Job(table_name, self.name, corner, "outputs", deck.text(), len(events), {"events": events})

    # power from every source with the inputs held
    def leakage_job(self, corner, table_name):
        deck = self.deck("leakage", corner)
        power, _ = _supplies(self.model)
        states = [tuple(zip(self.inputs, values)) for values in _binary(len(self.inputs))]
        for number, state in enumerate(states):
            _apply(deck, {pin: _steady(value, corner) for pin, value in state})
            terms = [f"v({_net(power)})*i(vvdd)"] + [f"v({_net(pin)})*i(v{_net(pin)})" for pin in self.inputs]
            deck.do("op", f"let drawn = -({' + '.join(terms)})", f"let supply = -v({_net(power)})*i(vvdd)",
                    f"echo \"{ngspice.TAG} point {number} $&drawn $&supply\"", "destroy all")
        return Job(table_name, self.name, corner, "leakage", deck.text(), len(states), {"states": states})

    def probe_job(self, arc, corner, table_name):
        slew = self.setup.slews[len(self.setup.slews) // 2]
        load = self.loads[len(self.loads) // 2]
        return self.timing(arc, [(side, slew, load) for side in arc.sides], corner, table_name)


def _binary(count):
    for number in range(2 ** count):
        yield tuple((number >> (count - 1 - bit)) & 1 for bit in range(count))


# running

def _collect(run, job):
    where = f"{job.cell} {job.corner.name} {job.name}"
    rows = {}
    for fields in run.lines:
        if not fields or fields[0] != "point" or len(fields) < 2:
            raise CharError(f"{where}: unexpected output line '{' '.join(fields)}'")
        number = int(ngspice.number(fields[1], where))
        if number in rows:
            raise CharError(f"{where}: point {number} printed twice")
        rows[number] = [ngspice.number(value, where) for value in fields[2:]]
    missing = [n for n in range(job.points) if n not in rows]
    if missing or len(rows) != job.points:
        raise CharError(f"{where}: {len(missing)} of {job.points} points have no result (first {missing[:1]})")
    widths = {len(values) for values in rows.values()}
    if len(widths) != 1:
        raise CharError(f"{where}: points print different numbers of values")
    return [rows[n] for n in range(job.points)]


def execute(jobs, folder, found_kit, workers):
    """Run every job, each in its own folder; return {(cell, corner, table): (rows, cpu_seconds, runs)}."""

    def one(job):
        where = Path(folder) / job.cell / job.corner.name / job.name
        if job.steer is not None:
            with ngspice.Session(job.deck, where, found_kit) as session:
                rows = job.steer(session)
            return (job.cell, job.corner.name, job.name), rows, session.cpu_seconds, session.runs
        run = ngspice.run(job.deck, where, found_kit)
        return (job.cell, job.corner.name, job.name), _collect(run, job), run.cpu_seconds, job.points * job.captures

    results = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for key, rows, seconds, runs in pool.map(one, jobs):
            results[key] = (rows, seconds, runs)
    return results


def workers_default():
    text = os.environ.get("YARDCELLS_JOBS")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise CharError(f"YARDCELLS_JOBS={text} is not a positive count")
        return int(text)
    return os.cpu_count() or 1


# one cell at one corner

def _disable_side(arc):
    if len(arc.sides) != 1:
        raise CharError(f"{arc.key}: a disable arc with several side states is not characterised yet")
    return arc.sides[0]


def first_jobs(cell, corner):
    jobs = [cell.inputs_job(corner, "inputs"), cell.leakage_job(corner, "leakage")]
    floating = cell.output_job(corner, "outputs")
    if floating is not None:
        jobs.append(floating)
    for arc in cell.arcs:
        if arc.kind == "disable":
            _disable_side(arc)
        elif len(arc.sides) > 1:
            jobs.append(cell.probe_job(arc, corner, f"probe_{arc.key}"))
    return jobs


def chosen_sides(cell, corner, results):
    chosen = {}
    for arc in cell.arcs:
        if arc.kind == "disable":
            chosen[arc.key] = _disable_side(arc)
        elif len(arc.sides) == 1:
            chosen[arc.key] = arc.sides[0]
        else:
            rows = results[f"probe_{arc.key}"][0]
            chosen[arc.key] = slowest([(side, row[0]) for side, row in zip(arc.sides, rows)])
    return chosen


def second_jobs(cell, corner, chosen):
    jobs = []
    for arc in cell.arcs:
        side = chosen[arc.key]
        if arc.kind == "disable":
            jobs.append(cell.disable(arc, side, corner, f"disable_{arc.key}"))
        else:
            points = [(side, slew, load) for slew in cell.setup.slews for load in cell.loads]
            jobs.append(cell.timing(arc, points, corner, f"timing_{arc.key}"))
    return jobs


def _state_key(state):
    return tuple(sorted(state))


def assemble(cell, corner, jobs, results):
    vdd = corner.vdd
    setup_ = cell.setup
    by_name = {job.name: job for job in jobs}
    where = f"{cell.name} {corner.name}"

    # leakage
    leakage_job = by_name["leakage"]
    rows = results["leakage"][0]
    leakage = []
    supply_leakage = {}
    for state, (drawn, supply) in zip(leakage_job.meta["states"], rows):
        if drawn <= 0:
            raise CharError(f"{where}: leakage in {logic.condition(state)} is {drawn} W, not above zero")
        leakage.append({"when": logic.condition(state), "value": drawn * 1e12})
        supply_leakage[_state_key(state)] = supply

    def leak_after(pin, edge, side):
        state = dict(side)
        state[pin] = 1 if edge == "rise" else 0
        return supply_leakage[_state_key(state.items())]

    # input pins
    pins = {}
    inputs_job = by_name["inputs"]
    rows = results["inputs"][0]
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    energy = {pin: [] for pin in cell.inputs}
    quiet = set(logic.quiet_events(cell.inputs, cell.evaluate))
    for (pin, edge, side), (charge, supply) in zip(inputs_job.meta["events"], rows):
        value = (-charge if edge == "rise" else charge) / vdd
        if value <= 0:
            raise CharError(f"{where}: {pin} {edge} with {logic.condition(side)} draws no charge ({value} F)")
        capacitance[pin][edge].append(value * 1e12)
        if (pin, edge, side) in quiet:
            full = ramp(inputs_job.meta["slew"], edge, setup_)
            spent = -vdd * supply - leak_after(pin, edge, side) * (inputs_job.meta["settle"] + full)
            energy[pin].append({"edge": edge, "when": logic.condition(side), "value": spent * 1e12})
    for pin in cell.inputs:
        rise = largest(capacitance[pin]["rise"])
        fall = largest(capacitance[pin]["fall"])
        pins[pin] = {"direction": "input", "capacitance": largest([rise, fall]), "rise_capacitance": rise,
                     "fall_capacitance": fall, "max_transition": setup_.slews[-1], "energy": energy[pin]}

    # output pins
    floating = {}
    if "outputs" in by_name:
        rows = results["outputs"][0]
        for (output, state, edge), (charge,) in zip(by_name["outputs"].meta["events"], rows):
            value = (-charge if edge == "rise" else charge) / vdd
            if value <= 0:
                raise CharError(f"{where}: floating {output} draws no charge ({value} F)")
            floating.setdefault(output, []).append(value * 1e12)
    for output in cell.outputs:
        entry = {"direction": "output", "function": cell.model.function[output], "arcs": [], "disable": [],
                 "max_capacitance": cell.loads[-1]}
        if output in cell.model.three_state:
            entry["three_state"] = cell.model.three_state[output]
            if output not in floating:
                raise CharError(f"{where}: {output} is three-state but never floats")
            entry["capacitance"] = largest(floating[output])
        pins[output] = entry

    # arcs
    for arc in cell.arcs:
        job = by_name.get(f"timing_{arc.key}") or by_name[f"disable_{arc.key}"]
        rows = results[job.name][0]
        side = job.meta["side"]
        record = {"kind": arc.kind, "pin": arc.pin, "edge": arc.edge, "out_edge": arc.out_edge,
                  "when": logic.condition(side)}
        if arc.kind == "disable":
            record["delay"] = [row[0] * 1e9 for row in rows]
            pins[arc.output]["disable"].append(record)
            continue
        delay, slew, spent = [], [], []
        for (_, _, load), window, values in zip(job.meta["points"], job.meta["windows"], rows):
            time, first, second, charge, before, after, current, slope = values
            transition = (second - first) * 1e9 / setup_.derate
            if transition <= 0:
                raise CharError(f"{where}: {arc.key} has a slew of {transition} ns")
            delay.append(time * 1e9)
            slew.append(transition)
            joules = -vdd * (charge + tail(current, after, slope, vdd if arc.out_edge == "rise" else 0.0))
            joules -= leak_after(arc.pin, arc.edge, side) * window
            if arc.out_edge == "rise":
                joules -= load * 1e-12 * vdd * (vdd - before)
            spent.append(joules * 1e12)
        size = len(cell.loads)
        record["delay"] = [delay[i:i + size] for i in range(0, len(delay), size)]
        record["slew"] = [slew[i:i + size] for i in range(0, len(slew), size)]
        record["energy"] = [spent[i:i + size] for i in range(0, len(spent), size)]
        pins[arc.output]["arcs"].append(record)

    return {
        "cell": cell.name,
        "area": area(cell.root, cell.name),
        "slews": list(setup_.slews),
        "loads": list(cell.loads),
        "pins": pins,
        "leakage": leakage,
        "cell_leakage_power": largest([entry["value"] for entry in leakage]),
    }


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


# whole runs

def characterise(names, root=".", workers=None, pdk_root=None, models=None, seeded=True):
    """Liberty records of NAMES at every corner. SEEDED lets the searches of a flip-flop start from the
    committed Liberty."""
    from . import clocked

    root = Path(root)
    found_kit = ngspice.kit(pdk_root)
    found = setup(pdk_root)
    workers = workers or workers_default()
    folder = root / "build" / "char"
    chosen_corners = corners(root)
    models = models or {}
    cells, stages = {}, {}
    for name in names:
        model = models.get(name) or netlist.load(name, root)
        if model.flip_flop:
            cells[name] = clocked.Flop(name, root, found, found_kit, model)
            # every table of a flip-flop runs in the first stage, since its searches take their own references
            stages[name] = (lambda cell, corner: clocked.first_jobs(cell, corner, seeded),
                            lambda cell, corner, results: [], clocked.assemble)
        else:
            cells[name] = Cell(name, root, found, found_kit, model)
            stages[name] = (first_jobs, lambda cell, corner, results: second_jobs(
                cell, corner, chosen_sides(cell, corner, results)), assemble)

    first = [job for name in names for corner in chosen_corners for job in stages[name][0](cells[name], corner)]
    done = _run_keyed(first, folder, found_kit, workers)
    second = []
    for name in names:
        for corner in chosen_corners:
            second += stages[name][1](cells[name], corner, done[(name, corner.name)])
    more = _run_keyed(second, folder, found_kit, workers)

    counts = []
    results = {}
    for name in names:
        for corner in chosen_corners:
            key = (name, corner.name)
            merged = {**done[key], **more.get(key, {})}
            jobs = [job for job in first + second if (job.cell, job.corner.name) == key]
            results[key] = stages[name][2](cells[name], corner, jobs, merged)
            for job in jobs:
                counts.append({"cell": name, "corner": corner.name, "table": job.name, "kind": job.kind,
                               "runs": merged[job.name][2], "cpu_seconds": round(merged[job.name][1], 3)})
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / f"{corner.name}.json").write_text(json.dumps(results[key], indent=1) + "\n")
    (folder / "runs.json").write_text(json.dumps({"workers": workers, "tables": counts}, indent=1) + "\n")
    return found, chosen_corners, results


def _run_keyed(jobs, folder, found_kit, workers):
    finished = execute(jobs, folder, found_kit, workers) if jobs else {}
    keyed = {}
    for job in jobs:
        keyed.setdefault((job.cell, job.corner.name), {})[job.name] = finished[(job.cell, job.corner.name, job.name)]
    return keyed

"""Characterisation of combinational and three-state cells: timing, disable, pin and leakage tables."""

from .. import logic, ngspice
from .extracted import (EDGE_START, SETTLE, STEP_CAP, TAIL_STEP, CharError, Deck, Extracted, Job, add_sources,
                        apply_sources, area, edge_points, largest, pwl, ramp, settle_time, slowest, spice_node,
                        steady, supplies, tail)

PULL_RESISTANCE = 100e3
DISABLE_SHARE = 0.1


def _start(before, after):
    """The output's level before an edge: the other rail where it floats."""
    if before != "z":
        return int(before)
    if after != "z":
        return 1 - int(after)
    return 0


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
        add_sources(deck, self.model, corner, precharge)
        return deck

    def _edge_sources(self, pin, edge, side, corner, full):
        sources = {pin: edge_points(edge, corner, full)}
        for other, value in side:
            sources[other] = steady(value, corner)
        return sources

    # delay, slew and supply charge of one arc at (side, slew, load) points
    def timing(self, arc, points, corner, table_name):
        deck = self.deck(f"{arc.kind} {arc.pin} {arc.edge} to {arc.output} {arc.before}{arc.after}", corner,
                         precharge=[arc.output])
        output = spice_node(arc.output)
        deck.add(f"cl_{output} {output} 0 1f")
        deck.do(f"alter @vpre_{output}[pwl] = {pwl(steady(_start(arc.before, arc.after), corner))}")
        out_edge = arc.out_edge
        in_level = self.setup.delay_in[arc.edge] * corner.vdd
        out_level = self.setup.delay_out[out_edge] * corner.vdd
        lower = self.setup.slew_lower[out_edge] * corner.vdd
        upper = self.setup.slew_upper[out_edge] * corner.vdd
        first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
        windows = []
        for number, (side, slew, load) in enumerate(points):
            full = ramp(slew, arc.edge, self.setup)
            stop = EDGE_START + full + settle_time(load, self.drive)
            windows.append(stop - EDGE_START)
            apply_sources(deck, self._edge_sources(arc.pin, arc.edge, side, corner, full))
            deck.do(
                f"alter cl_{output} = {load * 1e-12:.6g}",
                f"tran 1p {stop:.6g} 0 {STEP_CAP:.6g}",
                f"meas tran delay trig v({spice_node(arc.pin)}) val={in_level:.6g} {arc.edge}=1 "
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
        output = spice_node(arc.output)
        held = int(arc.before)
        deck.add(f"cl_{output} {output} 0 {self.loads[0] * 1e-12:.6g}")
        deck.add(f"rpull_{output} {output} {spice_node(supplies(self.model)[1 if held else 0])} {PULL_RESISTANCE:g}")
        in_level = self.setup.delay_in[arc.edge] * corner.vdd
        direction = "fall" if held else "rise"
        shift = -DISABLE_SHARE * corner.vdd if held else DISABLE_SHARE * corner.vdd
        points = [(slew, self.loads[0]) for slew in self.setup.slews]
        for number, (slew, _) in enumerate(points):
            full = ramp(slew, arc.edge, self.setup)
            stop = EDGE_START + full + settle_time(self.loads[0], self.drive)
            apply_sources(deck, self._edge_sources(arc.pin, arc.edge, side, corner, full))
            deck.do(
                f"tran 1p {stop:.6g} 0 {STEP_CAP:.6g}",
                f"meas tran held find v({output}) at={EDGE_START:.6g}",
                f"let mark = held + ({shift:.6g})",
                f"meas tran delay trig v({spice_node(arc.pin)}) val={in_level:.6g} {arc.edge}=1 "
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
            deck.add(f"cl_{spice_node(output)} {spice_node(output)} 0 {self.loads[0] * 1e-12:.6g}")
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
            stop = EDGE_START + full + settle_time(self.loads[0], self.drive)
            start = {pin: 0 if edge == "rise" else 1, **dict(side)}
            end = {pin: 1 if edge == "rise" else 0, **dict(side)}
            for output in self.outputs:
                level = _start(self.evaluate[output](start), self.evaluate[output](end))
                deck.do(f"alter @vpre_{spice_node(output)}[pwl] = {pwl(steady(level, corner))}")
            apply_sources(deck, self._edge_sources(pin, edge, side, corner, full))
            deck.do(
                f"tran 1p {stop:.6g} 0 {STEP_CAP:.6g}",
                f"meas tran pin integ i(v{spice_node(pin)}) from={EDGE_START:.6g} to={stop:.6g}",
                f"meas tran charge integ i(vvdd) from={EDGE_START:.6g} to={stop:.6g}",
                f"echo \"{ngspice.TAG} point {number} $&pin $&charge\"",
                "destroy all",
            )
        return Job(table_name, self.name, corner, "inputs", deck.text(), len(events),
                   {"events": events, "slew": slew, "settle": settle_time(self.loads[0], self.drive)})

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
            deck.add(f"vout_{spice_node(output)} {spice_node(output)} 0 pwl(0 0 1 0)")
        events = [(output, state, edge) for output, state in states for edge in ("rise", "fall")]
        for number, (output, state, edge) in enumerate(events):
            full = ramp(slew, edge, self.setup)
            stop = EDGE_START + full + SETTLE
            apply_sources(deck, {pin: steady(value, corner) for pin, value in state})
            for other in outputs:
                points = edge_points(edge, corner, full) if other == output else steady(0, corner)
                deck.do(f"alter @vout_{spice_node(other)}[pwl] = {pwl(points)}")
            deck.do(
                f"tran 1p {stop:.6g} 0 {STEP_CAP:.6g}",
                f"meas tran pin integ i(vout_{spice_node(output)}) from={EDGE_START:.6g} to={stop:.6g}",
                f"echo \"{ngspice.TAG} point {number} $&pin\"",
                "destroy all",
            )
        return Job(table_name, self.name, corner, "outputs", deck.text(), len(events), {"events": events})

    # power from every source with the inputs held
    def leakage_job(self, corner, table_name):
        deck = self.deck("leakage", corner)
        power, _ = supplies(self.model)
        states = [tuple(zip(self.inputs, values)) for values in _binary(len(self.inputs))]
        for number, state in enumerate(states):
            apply_sources(deck, {pin: steady(value, corner) for pin, value in state})
            terms = [f"v({spice_node(power)})*i(vvdd)"] + [f"v({spice_node(pin)})*i(v{spice_node(pin)})" for pin in self.inputs]
            deck.do("op", f"let drawn = -({' + '.join(terms)})", f"let supply = -v({spice_node(power)})*i(vvdd)",
                    f"echo \"{ngspice.TAG} point {number} $&drawn $&supply\"", "destroy all")
        return Job(table_name, self.name, corner, "leakage", deck.text(), len(states), {"states": states})

    def probe_job(self, arc, corner, table_name):
        slew = self.setup.slews[len(self.setup.slews) // 2]
        load = self.loads[len(self.loads) // 2]
        return self.timing(arc, [(side, slew, load) for side in arc.sides], corner, table_name)


def _binary(count):
    for number in range(2 ** count):
        yield tuple((number >> (count - 1 - bit)) & 1 for bit in range(count))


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


def quiet_energy(vdd, charge, leakage, window):
    """Energy (J) of an input edge that leaves every output still: VDD times the charge that the supply
    delivered over the window (negative into the cell), less the final state's leakage over the window."""
    return -vdd * charge - leakage * window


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
            spent = quiet_energy(vdd, supply, leak_after(pin, edge, side), inputs_job.meta["settle"] + full)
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

"""Flip-flops on the netlist that `signoff extract` writes: clock-to-Q, constraints, pins and leakage."""

import math
import re
from dataclasses import dataclass

from .. import liberty, logic, ngspice
from .extracted import (OPTIONS, SETTLE, STEP_CAP, TAIL_STEP, CharError, Deck, Extracted, Job, add_sources, area,
                        largest, pwl, ramp, settle_time, spice_node, supplies, tail)

# every run starts from zero node voltages (uic), because the operating point of a latch is bistable; a
# clock pulse at the fastest slew then loads the old state, and data moves well before the measured edge
LOAD_RISE = 0.4e-9
LOAD_FALL = 1.0e-9
DATA_CHANGE = 1.2e-9
RELAXED = 2e-9
GAP = 0.2e-9

# constraint searches. A table holds the boundary found at the 5 ps step cap plus one resolution step, since
# a 0.7 ps cap moved three boundaries of four later by up to 1 ps; finer caps cost 7.6 times the CPU and a
# 2 ps cap stopped ngspice with a timestep too small at a PWL corner.
PUSHOUT = 0.10
RESOLUTION = 1e-12
GUARD = RESOLUTION
GRID = 1e-14
FIRST_STEP = 16e-12
SEARCH_CAP = 32
CONSTRAINT_POINTS = (0, 3, 6)

# leakage, slow clock
LEAKAGE_SETTLE = 1e-9
HOLD_SHARE = 0.10
SLOW_CLOCK_SETTLE = 2e-9
# (clock, data, stored) of each leakage state, in the order of the Liberty's leakage groups
STATES = tuple((clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1))


class SearchError(CharError):
    pass


# searches

@dataclass(frozen=True)
class Outcome:
    """One run of a constraint search: whether Q took the value it should, and its clock-to-Q push-out
    over the relaxed value as a share of it."""
    taken: bool
    pushout: float = None

    @property
    def passed(self):
        return self.taken and self.pushout is not None and self.pushout <= PUSHOUT


def _log_root(first, second, results):
    """Where the push-out, taken as exponential between two runs, meets the limit; None where it cannot.
    A push-out below a hundredth of the limit is left out, because its logarithm is mostly noise."""
    a, b = results[first].pushout, results[second].pushout
    if a is None or b is None or min(a, b) < PUSHOUT / 100 or a == b:
        return None
    return first + (second - first) * (math.log(a) - math.log(PUSHOUT)) / (math.log(a) - math.log(b))


def boundary(trial, seed, step=FIRST_STEP, resolution=RESOLUTION, cap=SEARCH_CAP, floor=None, known=None):
    """(smallest passing value, runs) of a constraint that passes above some boundary, found to within
    RESOLUTION by a bracketing search that starts at SEED and never tries a value below FLOOR. KNOWN holds
    outcomes of earlier runs, by value, which are not run again.

    The bracket grows from the seed until one run passes and one fails, then closes on the point where
    the push-out meets its limit, interpolated on its logarithm where both ends took the right value and
    halved otherwise. The search fails once it has made CAP runs."""
    results = dict(known or {})
    before = len(results)

    def run(value):
        # on a grid that the Liberty prints exactly, so that a seed from the committed Liberty runs as found
        value = on_grid(value)
        if value not in results:
            if len(results) - before >= cap:
                raise SearchError(f"the search made its {cap} runs without closing on a boundary "
                                  f"(last at {value * 1e12:.1f} ps)")
            results[value] = trial(value)
        return value, results[value].passed

    low = high = previous = None
    value = seed if floor is None else max(seed, floor)
    width = step
    while True:
        value, passed = run(value)
        if passed:
            high = value
        else:
            low = value
        if low is not None and high is not None:
            break
        if floor is not None and high is not None and high <= floor:
            return high, len(results) - before
        guess = _log_root(previous, value, results) if previous is not None else None
        previous = value
        # at least the growing width, since two push-outs on a plateau put the guess just behind the value
        if low is None:
            target = value - width if guess is None else min(guess - resolution, value - width)
            target = max(target, value - 4 * width)
            if floor is not None:
                target = max(target, floor)
        else:
            target = value + width if guess is None else max(guess + resolution, value + width)
            target = min(target, value + 4 * width)
        width = max(2 * width, abs(target - value))
        value = target

    below, streak = True, 0
    while round((high - low) / GRID) > round(resolution / GRID):
        guess = _log_root(low, high, results)
        # a guess that has moved the same end twice is halved instead, since the push-out is not exponential
        if guess is None or streak >= 2:
            value = (low + high) / 2
        else:
            # half a step either side of the guess, so that a good guess closes in two runs
            value = guess - resolution / 2 if below else guess + resolution / 2
            value = min(max(value, low + resolution / 4), high - resolution / 4)
        value, passed = run(value)
        streak = streak + 1 if passed == below else 1
        below = passed
        if below:
            high = value
        else:
            low = value
    return high, len(results) - before


def on_grid(value):
    return round(value / GRID) * GRID


def seed_for(found, row, column):
    """The seed of table point (ROW, COLUMN) from the points found so far (FOUND, keyed by index): the sum
    of the changes along both axes where three neighbours are known, else the nearest neighbour, else
    None."""
    if (row - 1, column) in found and (row, column - 1) in found and (row - 1, column - 1) in found:
        return found[(row - 1, column)] + found[(row, column - 1)] - found[(row - 1, column - 1)]
    if (row, column - 1) in found:
        return found[(row, column - 1)]
    if (row - 1, column) in found:
        return found[(row - 1, column)]
    return None


# waveforms

def wave(start, edges, vdd):
    """PWL points of a rail-to-rail signal that starts at level START (0 or 1) and flips at each of EDGES
    ((50 % time, full ramp time), in order); two ramps that overlap meet where their lines cross."""
    points = [(0.0, start * vdd)]
    level = start
    for middle, full in edges:
        begin, end = middle - full / 2, middle + full / 2
        new = 1 - level
        if begin < points[-1][0]:
            if len(points) < 3 or begin <= points[-2][0]:
                raise CharError(f"an edge at {middle * 1e9:.4g} ns overlaps more than the ramp before it")
            (t0, v0), (t1, v1) = points[-2], points[-1]
            slope_before = (v1 - v0) / (t1 - t0)
            slope_after = (new - level) * vdd / full
            crossing = (level * vdd - v0 + slope_before * t0 - slope_after * begin) / (slope_before - slope_after)
            points[-1] = (crossing, v0 + slope_before * (crossing - t0))
        elif begin > points[-1][0]:
            points.append((begin, level * vdd))
        points.append((end, new * vdd))
        level = new
    if points[-1][0] >= 1:
        raise CharError("a waveform runs past its last point")
    points.append((1.0, level * vdd))
    return points


@dataclass
class Stimulus:
    data: list          # PWL points, in volts
    clock: list
    stop: float
    edge: float         # 50 % time of the measured rising clock edge
    clock_full: float
    old: int            # the stored value before the measured edge
    new: int            # the value that the edge must store

    def start(self):
        """Where the measured clock edge starts to move."""
        return self.edge - self.clock_full / 2


def join(first, second, fall):
    """FIRST and then SECOND shifted to start once the clock has fallen, in FALL, after FIRST's end."""
    shift = first.stop + fall
    moved = lambda points: [(time + shift, level) for time, level in points[1:]]
    return (first.data[:-1] + moved(second.data),
            first.clock[:-1] + [(first.stop, first.clock[-1][1]), (shift, 0.0)] + moved(second.clock),
            shift)


class Flop(Extracted):
    """A flip-flop that loads one data pin on the rising edge of one clock pin and has one output."""

    def __init__(self, name, root, found, found_kit, model=None):
        super().__init__(name, root, found, found_kit, model)
        if len(self.model.flip_flop) != 1:
            raise CharError(f"{name}: only a flip-flop with one state is characterised")
        (self.state, entry), = self.model.flip_flop.items()
        self.clock, self.data = entry["clocked_on"], entry["next_state"]
        inputs = [p.name for p in self.model.ports if p.use == "signal" and p.direction == "input"]
        outputs = [p.name for p in self.model.ports if p.use == "signal" and p.direction == "output"]
        if sorted(inputs) != sorted({self.clock, self.data}) or self.clock == self.data:
            raise CharError(f"{name}: only a flip-flop whose inputs are its clock and one data pin is "
                                 f"characterised (inputs {inputs}, next_state {self.data})")
        if len(outputs) != 1:
            raise CharError(f"{name}: only a flip-flop with one output is characterised")
        self.output = outputs[0]
        function = "".join(self.model.function.get(self.output, "").split())
        if function not in (self.state, f"!{self.state}"):
            raise CharError(f"{name}: {self.output} = {function or 'nothing'} is neither {self.state} "
                                 f"nor its complement")
        self.inverted = function.startswith("!")
        self.inputs = [self.clock, self.data]
        self.constraint_slews = tuple(found.slews[i] for i in CONSTRAINT_POINTS)
        self.fast = self.full(found.slews[0])

    def full(self, slew):
        return ramp(slew, "rise", self.setup)

    def level(self, stored):
        """Q's logic level for a stored value."""
        return 1 - stored if self.inverted else stored

    def out_edge(self, new):
        return "rise" if self.level(new) else "fall"

    def deck(self, title, corner, load):
        deck = Deck(f"{self.name} {corner.name}: {title}", self.name, self.ports, corner, self.kit,
                         self.extracted)
        add_sources(deck, self.model, corner, ())
        deck.add(f"cl_out {spice_node(self.output)} 0 {load * 1e-12:.6g}")
        return deck

    # sequences

    def capture(self, new, clock_slew, load, corner, data_slew=None, setup=None, hold=None, high=None,
                low=None):
        """One capture of NEW on a rising clock edge. SETUP puts the data edge that brings NEW that long
        before the clock edge, HOLD a data edge away from NEW that long after it, HIGH ends the clock pulse
        that long after the edge and LOW starts it that long before. Without them the data is relaxed."""
        fast = self.fast
        data_full = self.full(data_slew) if data_slew is not None else fast
        clock_full = self.full(clock_slew)
        old = 1 - new
        opened = LOAD_FALL + fast / 2 + GAP
        changed = DATA_CHANGE + fast / 2 + GAP
        relaxed = changed + RELAXED + clock_full / 2
        data_edges = []
        clock_edges = [(LOAD_RISE, fast)]
        if low is not None:
            # the clock stays high after the loading pulse, so data changes while the master is shut
            edge = max(relaxed, changed + low + clock_full)
            data_edges.append((DATA_CHANGE, fast))
            clock_edges += [(edge - low, clock_full), (edge, clock_full)]
        elif setup is not None:
            edge = max(opened + clock_full / 2, opened + setup + data_full / 2)
            data_edges.append((edge - setup, data_full))
            clock_edges += [(LOAD_FALL, fast), (edge, clock_full)]
        else:
            # the other value is loaded first, so that Q moves at the measured edge
            edge = relaxed if hold is None else max(relaxed, changed + data_full / 2 - hold)
            data_edges.append((DATA_CHANGE, fast))
            clock_edges += [(LOAD_FALL, fast), (edge, clock_full)]
        stop = edge + clock_full / 2 + settle_time(load, self.drive)
        if hold is not None:
            data_edges.append((edge + hold, data_full))
            stop = max(stop, edge + hold + data_full / 2 + SETTLE)
        if high is not None:
            clock_edges.append((edge + high, clock_full))
            stop = max(stop, edge + high + clock_full / 2 + SETTLE)
        return Stimulus(wave(old, data_edges, corner.vdd), wave(0, clock_edges, corner.vdd), stop, edge,
                        clock_full, old, new)

    def state_stimulus(self, clock, data, stored, corner, settle):
        """Inputs that leave CLOCK and DATA at the given levels with STORED in the flip-flop, SETTLE after
        every input has settled, which is the stimulus's edge."""
        fast = self.fast
        clock_edges = [(LOAD_RISE, fast)] + ([] if clock else [(LOAD_FALL, fast)])
        data_edges = [] if data == stored else [(DATA_CHANGE, fast)]
        # a data change with the master open is a write, which takes up to half a nanosecond at ss
        quiet = DATA_CHANGE + fast / 2 + SETTLE
        stop = quiet + settle
        return Stimulus(wave(stored, data_edges, corner.vdd), wave(0, clock_edges, corner.vdd), stop, quiet,
                        0.0, stored, stored)

    def _alter(self, data, clock):
        return [f"alter @v{spice_node(self.data)}[pwl] = {pwl(data)}",
                f"alter @v{spice_node(self.clock)}[pwl] = {pwl(clock)}"]

    def _tran(self, stop):
        return f"tran 1p {stop:.6g} 0 {STEP_CAP:.6g} uic"

    # searches: one capture judged at a time

    def delay(self, session, stimulus, corner):
        """Run one capture: its clock-to-Q (s), or None where Q does not end at the new value. Q must start
        at the old value."""
        output = spice_node(self.output)
        fields = session.ask(
            "destroy all", *self._alter(stimulus.data, stimulus.clock), self._tran(stimulus.stop),
            f"meas tran before find v({output}) at={stimulus.start():.6g}",
            f"meas tran after find v({output}) at={stimulus.stop - 1e-12:.6g}",
            'echo "yc levels $&before $&after"')
        before, after = _numbers(fields, "levels", 2, session)
        share = HOLD_SHARE * corner.vdd
        if abs(before - self.level(stimulus.old) * corner.vdd) > share:
            raise CharError(f"{session.folder}: Q is at {before:.3g} V before the measured edge, so the "
                                 f"loading pulse did not store {stimulus.old}")
        if abs(after - self.level(stimulus.new) * corner.vdd) > share:
            return None
        out_edge = self.out_edge(stimulus.new)
        start = stimulus.start() - 1e-12
        fields = session.ask(self._clock_to_q_measure("cq", start, out_edge, corner, "last"),
                             'echo "yc cq $&cq"')
        delay, = _numbers(fields, "cq", 1, session)
        return delay

    def outcome(self, session, stimulus, corner, reference):
        """One capture judged: Q must take the new value with its clock-to-Q within PUSHOUT of REFERENCE."""
        delay = self.delay(session, stimulus, corner)
        return Outcome(False) if delay is None else Outcome(True, delay / reference - 1)

    def relaxed(self, session, corner, new, clock_slew):
        """Clock-to-Q (s) of a capture of NEW with relaxed data, the reference of a search's push-out."""
        delay = self.delay(session, self.capture(new, clock_slew, self.loads[0], corner), corner)
        if delay is None:
            raise CharError(f"{session.folder}: Q does not take {new} with relaxed data at a clock slew of "
                                 f"{clock_slew} ns")
        return delay

    def search(self, session, corner, kind, values, table_name, committed=None):
        """Every point of one constraint table, in the order that lets each point seed the next; returns rows
        of (boundary plus GUARD in s, runs) in the table's order, the runs of the relaxed references included.
        With several stored VALUES the point takes the largest: the value that was worst at the last point is
        searched and every other one is run once at its result, and searched upwards only where it fails
        there. COMMITTED holds the values of the committed Liberty, which seed each point within one
        resolution step."""
        slews = self.constraint_slews
        pulse = kind.startswith("pulse")
        if pulse:
            points = [(0, column) for column in range(len(slews))]
        else:
            points = [(row, column) for row in range(len(slews)) for column in range(len(slews))]
        order = list(values)
        found, rows, references = {}, [], {}
        for index, (row, column) in enumerate(points):
            clock_slew = slews[column]
            runs = 0
            for new in values:
                if (new, column) not in references:
                    references[(new, column)] = self.relaxed(session, corner, new, clock_slew)
                    runs += 1
            references_here = {new: references[(new, column)] for new in values}

            def judge(new):
                def trial(value):
                    stimulus = self.capture(new, clock_slew, self.loads[0], corner,
                                            data_slew=None if pulse else slews[row], **{KEYWORDS[kind]: value})
                    return self.outcome(session, stimulus, corner, references_here[new])
                return trial

            trials = {new: judge(new) for new in values}
            known = {new: {} for new in values}
            if committed is not None:
                seed, step = committed[index] - GUARD, RESOLUTION
                if len(order) > 1:
                    # the value that fails just below the committed point is the one that sets it
                    probe = on_grid(seed - RESOLUTION)
                    for new in order:
                        known[new][probe] = trials[new](probe)
                        runs += 1
                    failing = [new for new in order if not known[new][probe].passed]
                    if failing:
                        order.remove(failing[0])
                        order.insert(0, failing[0])
            else:
                seed, step = seed_for(found, row, column), FIRST_STEP
            if seed is None:
                seed = 0.0 if kind == "hold" else references_here[order[0]]
            worst = None
            for new in list(order):
                if worst is not None:
                    if any(outcome.passed and value <= worst for value, outcome in known[new].items()):
                        continue
                    if worst not in known[new]:
                        known[new][worst] = trials[new](worst)
                        runs += 1
                    if known[new][worst].passed:
                        continue
                    order.remove(new)
                    order.insert(0, new)
                try:
                    worst, used = boundary(trials[new], seed if worst is None else worst, step=step,
                                           floor=RESOLUTION if pulse else None, known=known[new])
                except SearchError as problem:
                    raise SearchError(f"{self.name} {corner.name} {table_name} at data slew {slews[row]} ns, "
                                      f"clock slew {clock_slew} ns, {new} stored: {problem}") from None
                runs += used
            found[(row, column)] = worst
            rows.append([worst + GUARD, runs])
        return rows

    def search_job(self, corner, kind, values, table_name, committed=None):
        deck = self.deck(table_name, corner, self.loads[0])
        count = len(self.constraint_slews) if kind.startswith("pulse") else len(self.constraint_slews) ** 2
        return Job(table_name, self.name, corner, "search", deck.netlist(), count, {},
                        steer=lambda session: self.search(session, corner, kind, values, table_name, committed))

    def slow_clock_job(self, corner, table_name):
        deck = self.deck("slow falling clock", corner, self.loads[0])
        return Job(table_name, self.name, corner, "slow_clock", deck.netlist(), None, {},
                        steer=lambda session: self.slow_clock(session, corner))

    def slow_fall(self, session, corner, slew, stored):
        """Q's largest move (V) while the clock falls at SLEW with the data against the STORED value."""
        output = spice_node(self.output)
        full = self.full(slew)
        fast = self.fast
        edge = DATA_CHANGE + fast / 2 + GAP + full / 2
        stop = edge + full / 2 + SLOW_CLOCK_SETTLE
        data = wave(stored, [(DATA_CHANGE, fast)], corner.vdd)
        clock = wave(0, [(LOAD_RISE, fast), (edge, full)], corner.vdd)
        fields = session.ask(
            "destroy all", *self._alter(data, clock), self._tran(stop),
            f"meas tran top max v({output}) from={DATA_CHANGE:.6g} to={stop - 1e-12:.6g}",
            f"meas tran bottom min v({output}) from={DATA_CHANGE:.6g} to={stop - 1e-12:.6g}",
            'echo "yc range $&top $&bottom"')
        top, bottom = _numbers(fields, "range", 2, session)
        held = self.level(stored) * corner.vdd
        return max(abs(top - held), abs(bottom - held))

    def slow_clock(self, session, corner):
        """From the slowest slew down, the first at which Q holds for both stored values while the clock
        falls with the data against them; rows of (slew in ns, larger move in V) for each slew tried, the
        last of them met."""
        tried = []
        for slew in reversed(self.setup.slews):
            move = max(self.slow_fall(session, corner, slew, stored) for stored in (0, 1))
            tried.append([slew, move])
            if move <= HOLD_SHARE * corner.vdd:
                return tried
        raise CharError(f"{self.name} {corner.name}: Q moves by {tried[-1][1]:.3g} V as the clock falls "
                             f"even at the fastest slew")

    # tables run as they stand

    def clock_to_q(self, corner, table_name):
        """Both arcs at every (clock slew, load): each run captures 1 and then 0, and each capture is measured
        over its own window."""
        deck = self.deck("clock to Q", corner, self.loads[0])
        points = [(slew, load) for slew in self.setup.slews for load in self.loads]
        windows = []
        for number, (slew, load) in enumerate(points):
            first = self.capture(1, slew, load, corner)
            second = self.capture(0, slew, load, corner)
            data, clock, shift = join(first, second, self.fast)
            deck.do("destroy all", f"alter cl_out = {load * 1e-12:.6g}", *self._alter(data, clock),
                    self._tran(shift + second.stop))
            values = []
            for part, stimulus, offset in (("a", first, 0.0), ("b", second, shift)):
                deck.do(*self._arc_measures(part, stimulus, offset, corner))
                values += [f"$&{part}{name}" for name in ARC_FIELDS]
                windows.append(stimulus.stop - stimulus.start())
            deck.do(f'echo "yc point {number} {" ".join(values)}"')
        return Job(table_name, self.name, corner, "clock", deck.text(), len(points),
                        {"points": points, "windows": windows}, captures=2)

    def _clock_to_q_measure(self, name, start, out_edge, corner, which):
        """A measure NAME from the clock's rising delay threshold after START to Q's WHICH crossing
        (1 or last) of its threshold on OUT_EDGE."""
        return (f"meas tran {name} trig v({spice_node(self.clock)}) "
                f"val={self.setup.delay_in['rise'] * corner.vdd:.6g} td={start:.6g} rise=1 "
                f"targ v({spice_node(self.output)}) val={self.setup.delay_out[out_edge] * corner.vdd:.6g} "
                f"td={start:.6g} {out_edge}={which}")

    def _arc_measures(self, part, stimulus, offset, corner):
        output = spice_node(self.output)
        out_edge = self.out_edge(stimulus.new)
        start = stimulus.start() + offset
        stop = stimulus.stop + offset
        lower = self.setup.slew_lower[out_edge] * corner.vdd
        upper = self.setup.slew_upper[out_edge] * corner.vdd
        first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
        return [
            self._clock_to_q_measure(f"{part}delay", start, out_edge, corner, "1"),
            f"meas tran {part}first when v({output})={first:.6g} td={start:.6g} {out_edge}=1",
            f"meas tran {part}second when v({output})={second:.6g} td={start:.6g} {out_edge}=1",
            f"meas tran {part}charge integ i(vvdd) from={start:.6g} to={stop:.6g}",
            f"meas tran {part}before find v({output}) at={start:.6g}",
            f"meas tran {part}after find v({output}) at={stop - 1e-12:.6g}",
            f"meas tran {part}current find i(vvdd) at={stop - 1e-12:.6g}",
            f"meas tran {part}earlier find v({output}) at={stop - 1e-12 - TAIL_STEP:.6g}",
            f"let {part}slope = ({part}after - {part}earlier) / {TAIL_STEP:.6g}",
        ]

    def inputs_job(self, corner, table_name):
        """Charge drawn by each input edge in every state of the other input and the stored value, at each
        slew of the constraint axis, with the smallest load on the output."""
        deck = self.deck("input capacitance and energy", corner, self.loads[0])
        events = []
        for pin in self.inputs:
            other = self.data if pin == self.clock else self.clock
            for value in (0, 1):
                for stored in (0, 1):
                    for edge in ("rise", "fall"):
                        for slew in self.constraint_slews:
                            events.append((pin, edge, ((other, value), (self.state, stored)), slew))
        windows = []
        for number, (pin, edge, side, slew) in enumerate(events):
            (other, value), (_, stored) = side
            full = self.full(slew)
            start_level = 0 if edge == "rise" else 1
            clock, data = (value, start_level) if pin == self.data else (start_level, value)
            settled = self.state_stimulus(clock, data, stored, corner, 0.0)
            middle = settled.edge + full / 2
            stop = middle + full / 2 + settle_time(self.loads[0], self.drive)
            data_points, clock_points = settled.data, settled.clock
            if pin == self.data:
                data_points = self._extend(settled.data, middle, full, corner)
            else:
                clock_points = self._extend(settled.clock, middle, full, corner)
            begin = middle - full / 2
            windows.append(stop - begin)
            deck.do(
                "destroy all", *self._alter(data_points, clock_points), self._tran(stop),
                f"meas tran pin integ i(v{spice_node(pin)}) from={begin:.6g} to={stop:.6g}",
                f"meas tran charge integ i(vvdd) from={begin:.6g} to={stop:.6g}",
                f'echo "yc point {number} $&pin $&charge"')
        return Job(table_name, self.name, corner, "inputs", deck.text(), len(events),
                        {"events": events, "windows": windows})

    def _extend(self, points, middle, full, corner):
        """POINTS, whose last level is held, with one more ramp to the other rail centred on MIDDLE."""
        level = points[-1][1]
        other = corner.vdd - level
        return points[:-1] + [(middle - full / 2, level), (middle + full / 2, other), (1.0, other)]

    def internal_nets(self):
        """The schematic's nets inside the cell, each of which the extracted netlist must hold."""
        ports = set(self.model.port_names)
        nets = sorted(net for net in self.model.nets() if net not in ports)
        text = self.extracted.read_text()
        missing = [net for net in nets if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", text)]
        if missing:
            raise CharError(f"{self.extracted}: no net {', '.join(missing)} of the schematic")
        return nets

    def leakage(self, session, corner):
        """Power from every source in every state of clock, data and stored value, at the operating point.
        A transient reaches each state, and its last node voltages set the operating point of one copy of
        the cell per state, since the operating point of a latch alone is bistable."""
        nets = [spice_node(net) for net in self.internal_nets()] + [spice_node(self.output)]
        reached = []
        for clock, data, stored in STATES:
            stimulus = self.state_stimulus(clock, data, stored, corner, LEAKAGE_SETTLE)
            probes = [f"v(xdut.{net})" if net != spice_node(self.output) else f"v({net})" for net in nets]
            fields = session.ask(
                "destroy all", *self._alter(stimulus.data, stimulus.clock), self._tran(stimulus.stop),
                *[f"meas tran n{number} find {probe} at={stimulus.stop - 1e-12:.6g}"
                  for number, probe in enumerate(probes)],
                'echo "yc nodes ' + " ".join(f"$&n{number}" for number in range(len(probes))) + '"')
            reached.append(_numbers(fields, "nodes", len(probes), session))
        power, ground = supplies(self.model)
        lines = [f"* {self.name} {corner.name}: leakage operating points",
                 f".lib '{self.kit.mos_library()}' {corner.section}", f".include '{self.extracted}'",
                 f".temp {corner.temp:g}", f".options {OPTIONS}"]
        for copy, ((clock, data, stored), levels) in enumerate(zip(STATES, reached)):
            ports = {port: f"{spice_node(port)}{copy}" for port in self.ports}
            lines += [f"xdut{copy} {' '.join(ports[port] for port in self.ports)} {self.name}",
                      f"vvdd{copy} {ports[power]} 0 {corner.vdd:g}", f"vvss{copy} {ports[ground]} 0 0",
                      f"v{ports[self.clock]} {ports[self.clock]} 0 {clock * corner.vdd:g}",
                      f"v{ports[self.data]} {ports[self.data]} 0 {data * corner.vdd:g}"]
            sets = [f"v(xdut{copy}.{net})={level:.6g}" for net, level in zip(nets[:-1], levels[:-1])]
            sets.append(f"v({ports[self.output]})={levels[-1]:.6g}")
            lines.append(".nodeset " + " ".join(sets))
        (session.folder / "operating.sp").write_text("\n".join(lines + [".end", ""]))
        commands = ["source operating.sp", "op"]
        for copy in range(len(STATES)):
            supply = f"v({spice_node(power)}{copy})*i(vvdd{copy})"
            inputs = [f"v({spice_node(pin)}{copy})*i(v{spice_node(pin)}{copy})" for pin in self.inputs]
            probes = [f"v(xdut{copy}.{net})" for net in nets[:-1]] + [f"v({spice_node(self.output)}{copy})"]
            commands += [f"let drawn{copy} = -({' + '.join([supply] + inputs)})", f"let supply{copy} = -{supply}"]
            commands += [f"let n{copy}_{number} = {probe}" for number, probe in enumerate(probes)]
            commands.append(f'echo "yc state {copy} $&drawn{copy} $&supply{copy} '
                            + " ".join(f"$&n{copy}_{number}" for number in range(len(probes))) + '"')
        rows = {}
        for fields in session.ask(*commands):
            if fields[:1] != ["state"] or len(fields) != 4 + len(nets):
                raise CharError(f"{session.folder}: unexpected line '{' '.join(fields)}'")
            rows[int(fields[1])] = [ngspice.number(value, str(session.folder)) for value in fields[2:]]
        if sorted(rows) != list(range(len(STATES))):
            raise CharError(f"{session.folder}: {len(rows)} of {len(STATES)} operating points printed")

        for copy, levels in enumerate(reached):
            kept(nets, levels, rows[copy][2:], corner.vdd, f"{session.folder}: state {copy}")
        return [rows[copy][:2] + rows[copy][-1:] for copy in range(len(STATES))]

    def leakage_job(self, corner, table_name):
        deck = self.deck("states for leakage", corner, self.loads[0])
        return Job(table_name, self.name, corner, "leakage", deck.netlist(), len(STATES),
                        {"states": list(STATES)},
                        steer=lambda session: self.leakage(session, corner))


def kept(nets, before, after, vdd, where):
    """Every net that a transient left within HOLD_SHARE of a rail is still there at the operating point,
    which a latch that settled on its metastable point is not."""
    share = HOLD_SHARE * vdd
    for net, start, end in zip(nets, before, after):
        for rail in (0.0, vdd):
            if abs(start - rail) <= share and abs(end - rail) > share:
                raise CharError(f"{where}: {net} is at {end:.3g} V at the operating point, where the "
                                     f"transient left it at {start:.3g} V")


KEYWORDS = {"setup": "setup", "hold": "hold", "pulse_high": "high", "pulse_low": "low"}
ARC_FIELDS = ("delay", "first", "second", "charge", "before", "after", "current", "slope")


def _numbers(fields, name, count, session):
    rows = [row for row in fields if row[:1] == [name]]
    if len(rows) != 1 or len(rows[0]) != count + 1:
        raise CharError(f"{session.folder}: no '{name}' line of {count} values in the output")
    return [ngspice.number(value, str(session.folder)) for value in rows[0][1:]]


# one flip-flop at one corner

TABLES = (
    ("setup_rise", "setup", (1,)),
    ("setup_fall", "setup", (0,)),
    ("hold_rise", "hold", (0,)),
    ("hold_fall", "hold", (1,)),
    ("pulse_high", "pulse_high", (0, 1)),
    ("pulse_low", "pulse_low", (0, 1)),
)


def first_jobs(flop, corner, seeded=True):
    seeds = committed(flop, corner) if seeded else {}
    return [flop.clock_to_q(corner, "clock_to_q"), flop.inputs_job(corner, "inputs"),
            flop.leakage_job(corner, "leakage"), flop.slow_clock_job(corner, "slow_clock")] + [
        flop.search_job(corner, kind, values, name, seeds.get(name)) for name, kind, values in TABLES]


def _parts(values):
    size = len(ARC_FIELDS)
    if len(values) != 2 * size:
        raise CharError(f"a clock-to-Q point has {len(values)} values, not {2 * size}")
    return values[:size], values[size:]


def committed(flop, corner):
    """The constraint values (s) of the committed Liberty of CORNER, by table in the order of its search,
    for each table that it holds for FLOP on the same axes."""
    path = flop.root / "lib" / f"{corner.library}.lib"
    if not path.is_file():
        return {}
    cells = liberty.parse(path.read_text()).find("cell", flop.name)
    if not cells:
        return {}
    axis = [round(slew, 6) for slew in flop.constraint_slews]
    found = {}
    for pin, timing_type, names in ((flop.data, "setup_rising", ("setup_rise", "setup_fall")),
                                    (flop.data, "hold_rising", ("hold_rise", "hold_fall")),
                                    (flop.clock, "min_pulse_width", ("pulse_high", "pulse_low"))):
        pins = cells[0].find("pin", pin)
        groups = [group for entry in pins for group in entry.timings(timing_type)]
        if len(groups) != 1:
            continue
        for name, kind in zip(names, ("rise_constraint", "fall_constraint")):
            tables = groups[0].find(kind)
            if len(tables) != 1:
                continue
            where = f"{path}: {flop.name} {timing_type} {kind}"
            first, second, rows = liberty.table(tables[0], where)
            if [round(x, 6) for x in first] != axis or (second and [round(x, 6) for x in second] != axis):
                continue
            found[name] = [value * 1e-9 for row in rows for value in row]
    return found


def _square(values, size, where):
    if len(values) != size * size:
        raise CharError(f"{where}: {len(values)} points where the table has {size * size}")
    return [[value * 1e9 for value in values[row * size:(row + 1) * size]] for row in range(size)]


def assemble(flop, corner, jobs, results):
    vdd = corner.vdd
    where = f"{flop.name} {corner.name}"
    by_name = {job.name: job for job in jobs}
    setup_ = flop.setup

    # leakage, and the supply's share of it for the energies
    leakage, supply = [], {}
    for (clock, data, stored), (drawn, supplied, level) in zip(by_name["leakage"].meta["states"],
                                                               results["leakage"][0]):
        state = ((flop.clock, clock), (flop.data, data), (flop.output, flop.level(stored)))
        if abs(level - flop.level(stored) * vdd) > HOLD_SHARE * vdd:
            raise CharError(f"{where}: Q is at {level:.3g} V in {logic.condition(state)}")
        if drawn <= 0:
            raise CharError(f"{where}: leakage in {logic.condition(state)} is {drawn} W, not above zero")
        leakage.append({"when": logic.condition(state), "value": drawn * 1e12})
        supply[(clock, data, stored)] = supplied

    # input pins: capacitance at the middle slew, energy of the edges that leave Q still, over the slew
    pins = {}
    capacitance = {pin: {"rise": [], "fall": []} for pin in flop.inputs}
    energy = {}
    job = by_name["inputs"]
    slews = list(flop.constraint_slews)
    for (pin, edge, side, slew), window, (drawn, charge) in zip(job.meta["events"], job.meta["windows"],
                                                                results["inputs"][0]):
        (other, value), (_, stored) = side
        farads = (-drawn if edge == "rise" else drawn) / vdd
        condition = logic.condition(((other, value), (flop.output, flop.level(stored))))
        if farads <= 0:
            raise CharError(f"{where}: {pin} {edge} with {condition} at {slew} ns draws no charge "
                                 f"({farads} F)")
        if slew == slews[len(slews) // 2]:
            capacitance[pin][edge].append(farads * 1e12)
        after = {pin: 1 if edge == "rise" else 0, other: value}
        held = after[flop.data] if pin == flop.clock and edge == "rise" else stored
        if held == stored:
            spent = -vdd * charge - supply[(after[flop.clock], after[flop.data], stored)] * window
            energy.setdefault((pin, edge, condition), {})[slew] = spent * 1e12
    for pin in flop.inputs:
        rise = largest(capacitance[pin]["rise"])
        fall = largest(capacitance[pin]["fall"])
        tables = [{"edge": edge, "when": condition, "slews": slews, "value": [values[slew] for slew in slews]}
                  for (owner, edge, condition), values in energy.items() if owner == pin]
        pins[pin] = {"direction": "input", "capacitance": largest([rise, fall]), "rise_capacitance": rise,
                     "fall_capacitance": fall, "max_transition": setup_.slews[-1], "energy": tables}

    # the clock: the slowest slew at which Q held, and the pulse widths
    slow = results["slow_clock"][0]
    clock = pins[flop.clock]
    clock["clock"] = True
    clock["max_transition"] = slow[-1][0]
    size = len(flop.constraint_slews)
    pulse = {}
    for name, edge in (("pulse_high", "rise"), ("pulse_low", "fall")):
        rows = [row[0] for row in results[name][0]]
        if len(rows) != size:
            raise CharError(f"{where}: {name} has {len(rows)} points where it needs {size}")
        pulse[edge] = [value * 1e9 for value in rows]
    clock["pulse"] = pulse

    # setup and hold of the data pin, against the clock
    constraints = []
    for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
        entry = {"type": timing_type, "related": flop.clock}
        for edge in ("rise", "fall"):
            name = f"{kind}_{edge}"
            entry[edge] = _square([row[0] for row in results[name][0]], size, f"{where} {name}")
        constraints.append(entry)
    pins[flop.data]["constraints"] = constraints

    # the output's arcs from the clock
    job = by_name["clock_to_q"]
    parts = {1: {"delay": [], "slew": [], "energy": []}, 0: {"delay": [], "slew": [], "energy": []}}
    for index, ((slew, load), values) in enumerate(zip(job.meta["points"], results["clock_to_q"][0])):
        for number, (new, part) in enumerate(zip((1, 0), _parts(values))):
            delay, first, second, charge, before, after, current, slope = part
            out_edge = flop.out_edge(new)
            transition = (second - first) * 1e9 / setup_.derate
            if transition <= 0:
                raise CharError(f"{where}: clock to {flop.output} {out_edge} has a slew of {transition} ns")
            window = job.meta["windows"][2 * index + number]
            joules = -vdd * (charge + tail(current, after, slope, vdd if out_edge == "rise" else 0.0))
            joules -= supply[(1, new, new)] * window
            if out_edge == "rise":
                joules -= load * 1e-12 * vdd * (vdd - before)
            parts[new]["delay"].append(delay * 1e9)
            parts[new]["slew"].append(transition)
            parts[new]["energy"].append(joules * 1e12)
    width = len(flop.loads)
    arcs = []
    for new in (1, 0):
        record = {"kind": "rising_edge", "pin": flop.clock, "edge": "rise", "out_edge": flop.out_edge(new),
                  "when": "1"}
        for key in ("delay", "slew", "energy"):
            values = parts[new][key]
            record[key] = [values[i:i + width] for i in range(0, len(values), width)]
        arcs.append(record)
    pins[flop.output] = {"direction": "output", "function": flop.model.function[flop.output], "arcs": arcs,
                         "disable": [], "max_capacitance": flop.loads[-1]}

    return {
        "cell": flop.name,
        "area": area(flop.root, flop.name),
        "slews": list(setup_.slews),
        "loads": list(flop.loads),
        "constraint_slews": list(flop.constraint_slews),
        "pins": pins,
        "leakage": leakage,
        "cell_leakage_power": largest([entry["value"] for entry in leakage]),
        "ff": {"state": flop.state, "clocked_on": flop.clock, "next_state": flop.data},
        "slow_clock": [{"slew": slew, "move": move} for slew, move in slow],
    }

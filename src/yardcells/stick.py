"""Folding and ordering of transistors into shared-diffusion chains."""

import re
from dataclasses import dataclass, field
from functools import reduce
from itertools import permutations
from math import gcd

from .model import Cell

EXACT_DEVICES = 12
SEARCH_BUDGET = 100_000
ORDER_BUDGET = 20_000
ARRANGE_ITEMS = 6

ROWS = (("P", "pmos"), ("N", "nmos"))
NO_CHOICE = (-1, "", "")


def _natural(name):
    return [(0, int(part), "") if part.isdigit() else (1, 0, part) for part in re.split(r"(\d+)", name)]


class StickError(ValueError):
    pass


class _OutOfBudget(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int
    block: str = ""


@dataclass(frozen=True)
class Column:
    kind: str
    p: str | None
    n: str | None
    p_device: str | None = None
    n_device: str | None = None
    p_width: int = 0
    n_width: int = 0
    block: str = ""


@dataclass
class Stick:
    cell: Cell
    columns: list
    breaks: int
    lower_bound: int
    width: int
    density: int
    slots: list = field(default_factory=list)
    exhaustive: bool = True


@dataclass(frozen=True)
class _Place:
    gate: str
    block: str
    p: tuple | None
    n: tuple | None


# folding

def _limit(cell, label, value):
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise StickError(f"{cell.name}: {label} must be a positive whole number of nm, got {value!r}")
    return value


def fold(cell, max_p_nm, max_n_nm):
    limits = {"pmos": _limit(cell, "max_p_nm", max_p_nm), "nmos": _limit(cell, "max_n_nm", max_n_nm)}
    fingers = []
    names = set()
    for device in cell.devices:
        where = f"{cell.name}: device {device.name}"
        if device.name in names:
            raise StickError(f"{where} appears twice")
        names.add(device.name)
        if device.kind not in limits:
            raise StickError(f"{where} has kind {device.kind!r}, not nmos or pmos")
        for label in ("drain", "gate", "source"):
            net = getattr(device, label)
            if not isinstance(net, str) or not net:
                raise StickError(f"{where} has no {label} net")
        if (not isinstance(device.w, int) or device.w <= 0
                or not isinstance(device.fingers, int) or device.fingers < 1):
            raise StickError(f"{where} has width {device.w!r} and {device.fingers!r} fingers")
        # w is the total over all fingers, as in the kit's netlists
        count = max(device.fingers, -(-device.w // limits[device.kind]))
        if device.w % count:
            raise StickError(f"{where}: {device.w} nm does not split into {count} equal fingers of whole nm")
        for index in range(count):
            fingers.append(Finger(
                name=device.name if count == 1 else f"{device.name}.f{index + 1}",
                device=device.name, kind=device.kind, drain=device.drain, gate=device.gate,
                source=device.source, width=device.w // count, block=device.block))
    return fingers


# diffusion graphs

def diffusion_graphs(fingers):
    graphs = {}
    for finger in fingers:
        graphs.setdefault((finger.block, finger.kind), []).append(finger)
    return graphs


def _cover(edges):
    parent = {}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    degree = {}
    for a, b, count in edges:
        for net in (a, b):
            parent.setdefault(net, net)
            degree[net] = degree.get(net, 0) + count
        parent[root(a)] = root(b)
    odd = {}
    for net, value in degree.items():
        top = root(net)
        odd[top] = odd.get(top, 0) + value % 2
    trails = sum(max(1, count // 2) for count in odd.values())
    return trails, degree, odd, root


def trails_needed(edges):
    return _cover([(a, b, 1) for a, b in edges])[0]


def _restarts(edges, end):
    trails, degree, odd, root = _cover(edges)
    if trails == 0:
        return 0
    if end is None:
        return trails - 1
    if end in degree and (degree[end] % 2 or odd[root(end)] == 0):
        return trails - 1
    return trails


def lower_bound(cell, fingers):
    total = 0
    blocks = sorted({finger.block for finger in fingers})
    graphs = diffusion_graphs(fingers)
    for block in blocks:
        rows = [graphs.get((block, kind), []) for _, kind in ROWS]
        per_gate = {}
        for row, members in enumerate(rows):
            for finger in members:
                per_gate.setdefault(finger.gate, [0, 0])[row] += 1
        bound = sum(max(counts) for counts in per_gate.values())
        for members in rows:
            if members:
                trails = trails_needed([(finger.drain, finger.source) for finger in members])
                bound = max(bound, len(members) + trails - 1)
        total += bound
    return total


# measures

def _supplies(cell):
    return {port.name for port in cell.ports if port.use in ("power", "ground")}


def _breaks(columns):
    return sum(1 for left, right in zip(columns, columns[1:]) if left.kind == right.kind == "diff")


def _density(columns, supplies):
    return _net_density([(column.p, column.n) for column in columns], supplies)


def _net_density(columns, supplies):
    first, last = {}, {}
    for index, nets in enumerate(columns):
        for net in nets:
            if net is None or net in supplies:
                continue
            first.setdefault(net, index)
            last[net] = index
    steps = [0] * (len(columns) + 1)
    for net, start in first.items():
        steps[start] += 1
        steps[last[net] + 1] -= 1
    best = running = 0
    for step in steps:
        running += step
        best = max(best, running)
    return best


def crossing(columns, supplies):
    """The most signal nets that must pass one column on a track: nets whose span covers the column and
    that have neither a diffusion nor a gate there."""
    return max(passing(columns, supplies))


def passing(columns, supplies):
    """For each column, the signal nets whose span covers it and that have neither a diffusion nor a gate
    there."""
    first, last = {}, {}
    for index, column in enumerate(columns):
        for net in (column.p, column.n):
            if net is not None and net not in supplies:
                first.setdefault(net, index)
                last[net] = index
    counts = []
    for index, column in enumerate(columns):
        here = (column.p, column.n)
        counts.append(sum(1 for net, start in first.items() if start < index < last[net] and net not in here))
    return counts


def separation_cost(cell, columns):
    return 0.0


def rank_key(cell, columns):
    return (_breaks(columns), _density(columns, _supplies(cell)), separation_cost(cell, columns))


def _best_index(cell, candidates):
    best = None
    for index, columns in enumerate(candidates):
        key = rank_key(cell, columns)
        if best is None or key < best[0]:
            best = (key, index)
    if best is None:
        raise StickError(f"{cell.name}: no candidate orders to rank")
    return best[1]


def pick(cell, candidates):
    candidates = list(candidates)
    return candidates[_best_index(cell, candidates)]


# column list

def _clash(left, right):
    return left is not None and right is not None and left != right


def _gate_column(place):
    p_finger = place.p[0] if place.p else None
    n_finger = place.n[0] if place.n else None
    return Column(
        "gate", place.gate if place.p else None, place.gate if place.n else None,
        p_device=p_finger.name if p_finger else None, n_device=n_finger.name if n_finger else None,
        p_width=p_finger.width if p_finger else 0, n_width=n_finger.width if n_finger else 0,
        block=place.block)


def _starts(place):
    return tuple(row[1] if row else None for row in (place.p, place.n))


def _ends(place):
    return tuple(row[2] if row else None for row in (place.p, place.n))


def _junction(left, right):
    return any(_clash(a, b) for a, b in zip(_ends(left), _starts(right)))


def _column_nets(places):
    """(kind, place, (P net, N net)) of each column that an order of places builds, where place is the
    gate's own or the one whose diffusion the column holds."""
    columns = [("diff", places[0], _starts(places[0]))]
    for index, place in enumerate(places):
        columns.append(("gate", place, (place.gate if place.p else None, place.gate if place.n else None)))
        ends = _ends(place)
        if index + 1 == len(places):
            columns.append(("diff", place, ends))
            continue
        following = places[index + 1]
        starts = _starts(following)
        if any(_clash(a, b) for a, b in zip(ends, starts)):
            columns += [("diff", place, ends), ("diff", following, starts)]
        else:
            columns.append(("diff", place, tuple(a if a is not None else b for a, b in zip(ends, starts))))
    return columns


def _build(places):
    return [_gate_column(place) if kind == "gate" else Column("diff", *nets, block=place.block)
            for kind, place, nets in _column_nets(places)]


def _mirror(places):
    flipped = []
    for place in reversed(places):
        rows = [None if row is None else (row[0], row[2], row[1]) for row in (place.p, place.n)]
        flipped.append(_Place(place.gate, place.block, *rows))
    return flipped


# ordering search

class _Search:
    def __init__(self, keys, counts):
        self.keys = keys
        self.start = (tuple(counts[0]), tuple(counts[1]), None, None)
        self.gates = sorted({key[0] for row in keys for key in row}, key=_natural)
        self.by_gate = [
            {gate: [index for index, key in enumerate(row) if key[0] == gate] for gate in self.gates}
            for row in keys]
        rank = {gate: index for index, gate in enumerate(self.gates)}
        self.gate_of = [[rank[key[0]] for key in row] for row in keys]
        self.expansions = 0
        self.feasible_at = {}
        self.infeasible_at = {}
        self.bounds = {}
        self.restarts = {}

    def _per_gate(self, remaining):
        totals = [[0] * len(self.gates), [0] * len(self.gates)]
        for row in (0, 1):
            for index, count in enumerate(remaining[row]):
                totals[row][self.gate_of[row][index]] += count
        return totals

    def _options(self, row, gate, remaining):
        options = []
        for index in self.by_gate[row][gate]:
            if remaining[index]:
                _, a, b = self.keys[row][index]
                options.append((index, a, b))
                if a != b:
                    options.append((index, b, a))
        return options

    def moves(self, state):
        remaining, ends = state[:2], state[2:]
        found = []
        totals = self._per_gate(remaining)
        for rank, gate in enumerate(self.gates):
            left = [totals[0][rank], totals[1][rank]]
            if not any(left):
                continue
            options = [self._options(row, gate, remaining[row]) for row in (0, 1)]
            pairs = []
            if left[0] and left[1]:
                pairs += [(p, n) for p in options[0] for n in options[1]]
            if left[0] > left[1]:
                pairs += [(p, None) for p in options[0]]
            if left[1] > left[0]:
                pairs += [(None, n) for n in options[1]]
            for pair in pairs:
                cost = 0
                rows, new_ends = list(remaining), list(ends)
                for row, choice in enumerate(pair):
                    if choice is None:
                        new_ends[row] = None
                        continue
                    index, start, end = choice
                    if ends[row] is not None and start != ends[row]:
                        cost = 1
                    counts = list(remaining[row])
                    counts[index] -= 1
                    rows[row] = tuple(counts)
                    new_ends[row] = end
                order = (cost, 0 if None not in pair else 1, rank, pair[0] or NO_CHOICE, pair[1] or NO_CHOICE)
                found.append((order, cost, gate, pair, (rows[0], rows[1], new_ends[0], new_ends[1])))
        found.sort(key=lambda move: move[0])
        return [move[1:] for move in found]

    def bound(self, state):
        if state in self.bounds:
            return self.bounds[state]
        remaining, ends = state[:2], state[2:]
        # a row restarts for free after a column with no finger of its own
        free = [0, 0]
        for p_left, n_left in zip(*self._per_gate(remaining)):
            free[0] += max(0, n_left - p_left)
            free[1] += max(0, p_left - n_left)
        worst = 0
        for row in (0, 1):
            worst = max(worst, self._row_restarts(row, remaining[row], ends[row]) - free[row])
        self.bounds[state] = worst
        return worst

    def _row_restarts(self, row, remaining, end):
        memo = (row, remaining, end)
        if memo not in self.restarts:
            edges = [(key[1], key[2], count) for key, count in zip(self.keys[row], remaining) if count]
            self.restarts[memo] = _restarts(edges, end)
        return self.restarts[memo]

    @staticmethod
    def finished(state):
        return not any(state[0]) and not any(state[1])

    def feasible(self, state, budget):
        if budget < 0:
            return False
        if self.finished(state):
            return True
        if self.feasible_at.get(state, budget + 1) <= budget:
            return True
        if self.infeasible_at.get(state, -1) >= budget:
            return False
        bound = self.bound(state)
        if bound > budget:
            self.infeasible_at[state] = max(self.infeasible_at.get(state, -1), bound - 1)
            return False
        moves = self.moves(state)
        self.expansions += len(moves)
        if self.expansions > SEARCH_BUDGET:
            raise _OutOfBudget
        for cost, _, _, following in moves:
            if cost <= budget and self.feasible(following, budget - cost):
                self.feasible_at[state] = budget
                return True
        self.infeasible_at[state] = budget
        return False

    def fewest_breaks(self):
        budget = self.bound(self.start)
        while not self.feasible(self.start, budget):
            budget += 1
        return budget

    def best_order(self, breaks, density):
        # the first order found wins a density tie, and the separation cost ranks whole arrangements only
        best = []
        visits = 0

        def walk(state, budget, prefix):
            nonlocal visits
            if self.finished(state):
                found = density(prefix)
                if not best or found < best[0]:
                    best[:] = [found, list(prefix)]
                return
            if best and prefix and density(prefix) >= best[0]:
                return
            moves = self.moves(state)
            visits += len(moves)
            if visits > ORDER_BUDGET:
                raise _OutOfBudget
            for cost, gate, pair, following in moves:
                if cost <= budget and self.feasible(following, budget - cost):
                    prefix.append((gate, pair))
                    walk(following, budget - cost, prefix)
                    prefix.pop()

        try:
            walk(self.start, breaks, [])
        except _OutOfBudget:
            return (best[1] if best else None), False
        return best[1], True

    def greedy(self):
        state, sequence = self.start, []
        while not self.finished(state):
            _, gate, pair, state = min(self.moves(state), key=lambda move: move[0] + self.bound(move[3]))
            sequence.append((gate, pair))
        return sequence


def _sequence_nets(sequence):
    columns, ends = [], None
    for gate, pair in sequence:
        starts = tuple(choice[1] if choice else None for choice in pair)
        if ends is None:
            columns.append(starts)
        elif any(_clash(end, start) for end, start in zip(ends, starts)):
            columns += [ends, starts]
        else:
            columns.append(tuple(end if end is not None else start for end, start in zip(ends, starts)))
        columns.append(tuple(gate if choice else None for choice in pair))
        ends = tuple(choice[2] if choice else None for choice in pair)
    if ends is not None:
        columns.append(ends)
    return columns


def _solve(devices, fingers_of, supplies):
    repeats = reduce(gcd, (len(fingers_of[device.name]) for device in devices))
    block = devices[0].block
    keys, counts, queues = [[], []], [[], []], [{}, {}]
    for device in devices:
        row = 0 if device.kind == "pmos" else 1
        key = (device.gate, *sorted((device.drain, device.source)))
        fingers = fingers_of[device.name]
        if key not in queues[row]:
            queues[row][key] = []
            keys[row].append(key)
        queues[row][key].extend(fingers)
    for row in (0, 1):
        keys[row].sort()
        counts[row] = [len(queues[row][key]) // repeats for key in keys[row]]

    search = _Search(keys, counts)

    def density(prefix):
        return _net_density(_sequence_nets(prefix), supplies)

    complete = True
    try:
        breaks = search.fewest_breaks()
        sequence, complete = search.best_order(breaks, density)
    except _OutOfBudget:
        sequence, complete = None, False
    if sequence is None:
        sequence = search.greedy()

    # fold by repeating the chain, mirrored on every second copy
    repeated = []
    for copy in range(repeats):
        if copy % 2 == 0:
            repeated.extend(sequence)
            continue
        for gate, pair in reversed(sequence):
            repeated.append((gate, tuple(None if choice is None else (choice[0], choice[2], choice[1])
                                         for choice in pair)))
    taken = [{key: 0 for key in keys[row]} for row in (0, 1)]
    places = []
    for gate, pair in repeated:
        rows = []
        for row, choice in enumerate(pair):
            if choice is None:
                rows.append(None)
                continue
            key = keys[row][choice[0]]
            finger = queues[row][key][taken[row][key]]
            taken[row][key] += 1
            rows.append((finger, choice[1], choice[2]))
        places.append(_Place(gate, block, *rows))
    return places, complete


# slots and arrangement

def _units(devices, fingers_of):
    repeats = reduce(gcd, (len(fingers_of[device.name]) for device in devices))
    units = {"pmos": 0, "nmos": 0}
    for device in devices:
        units[device.kind] += len(fingers_of[device.name]) // repeats
    return max(units.values())


def _split(devices, fingers_of, supplies):
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # devices sharing a diffusion net other than a supply stay in one slot where they fit
    holders = {}
    for index, device in enumerate(devices):
        for net in (device.drain, device.source):
            if net not in supplies:
                holders.setdefault(net, []).append(index)
    for members in holders.values():
        for index in members[1:]:
            parent[root(index)] = root(members[0])
    groups = {}
    for index, device in enumerate(devices):
        groups.setdefault(root(index), []).append(device)

    def fits(members):
        return _units(members, fingers_of) <= EXACT_DEVICES

    slots, current = [], []
    for group in groups.values():
        if fits(current + group):
            current = current + group
            continue
        if current:
            slots.append(current)
            current = []
        if fits(group):
            current = list(group)
            continue
        # an oversized group is cut in order of its gate nets to keep the P and N fingers of a gate together
        first_use = {}
        for device in group:
            first_use.setdefault(device.gate, len(first_use))
        for device in sorted(group, key=lambda member: first_use[member.gate]):
            if current and not fits(current + [device]):
                slots.append(current)
                current = []
            current.append(device)
    if current:
        slots.append(current)
    return slots


def _orient(items):
    forms = [(item, _mirror(item)) for item in items]
    best = [(0, [0]), (0, [1])]
    for index in range(1, len(forms)):
        step = []
        for side in (0, 1):
            options = []
            for before in (0, 1):
                cost = best[before][0] + _junction(forms[index - 1][before][-1], forms[index][side][0])
                options.append((cost, best[before][1] + [side]))
            step.append(min(options, key=lambda option: option[0]))
        best = step
    sides = min(best, key=lambda option: option[0])[1]
    return [place for form, side in zip(forms, sides) for place in form[side]]


def _arrangements(blocks):
    # a block's slots stay side by side, which the lower bound per block relies on
    if len(blocks) <= ARRANGE_ITEMS:
        orders = list(permutations(range(len(blocks))))
    else:
        orders = [tuple(range(len(blocks)))]
    return orders, [_build(_orient([slot for index in order for slot in blocks[index]])) for order in orders]


def _arrange(cell, blocks):
    orders, candidates = _arrangements(blocks)
    chosen = _best_index(cell, candidates)
    return orders[chosen], candidates[chosen]


def wire_length(columns, supplies):
    """Sum over signal nets of the columns that each spans."""
    first, last = {}, {}
    for index, column in enumerate(columns):
        for net in (column.p, column.n):
            if net is None or net in supplies:
                continue
            first.setdefault(net, index)
            last[net] = index
    return sum(last[net] - first[net] for net in first)


def _reversed(columns):
    return list(reversed(columns))


def candidates(cell, max_p_nm, max_n_nm, count=4):
    """Sticks in rank order of width, channel density and wire length: the arrangements of the chosen
    chains, each also mirrored."""
    if not cell.devices:
        raise StickError(f"{cell.name}: no devices to place")
    solved = _blocks(cell, max_p_nm, max_n_nm)
    best = _stick(cell, *solved)
    supplies = _supplies(cell)
    _, arranged = _arrangements(solved[0])
    found, seen = [], set()
    for columns in arranged + [best.columns]:
        for form in (columns, _reversed(columns)):
            key = tuple(form)
            if key in seen:
                continue
            seen.add(key)
            breaks = _breaks(form)
            gates = sum(1 for column in form if column.kind == "gate")
            found.append(((gates + breaks, _density(form, supplies), wire_length(form, supplies),
                           separation_cost(cell, form), len(found)), form))
    found.sort(key=lambda item: item[0])
    sticks = []
    for _, columns in found[:count]:
        stick = Stick(cell=cell, columns=columns, breaks=_breaks(columns), lower_bound=best.lower_bound,
                      width=sum(1 for c in columns if c.kind == "gate") + _breaks(columns),
                      density=_density(columns, supplies), slots=best.slots, exhaustive=best.exhaustive)
        check(stick)
        sticks.append(stick)
    return sticks


def _blocks(cell, max_p_nm, max_n_nm):
    fingers = fold(cell, max_p_nm, max_n_nm)
    supplies = _supplies(cell)
    fingers_of = {}
    for finger in fingers:
        fingers_of.setdefault(finger.device, []).append(finger)
    blocks = []
    for device in cell.devices:
        if device.block not in blocks:
            blocks.append(device.block)
    items, slots, exhaustive = [], [], True
    for block in blocks:
        members = [device for device in cell.devices if device.block == block]
        items.append([])
        slots.append([])
        for group in _split(members, fingers_of, supplies):
            places, complete = _solve(group, fingers_of, supplies)
            items[-1].append(places)
            slots[-1].append(tuple(device.name for device in group))
            exhaustive = exhaustive and complete
    return items, slots, exhaustive, fingers


def synthesise(cell, max_p_nm, max_n_nm):
    if not cell.devices:
        raise StickError(f"{cell.name}: no devices to place")
    return _stick(cell, *_blocks(cell, max_p_nm, max_n_nm))


def _stick(cell, items, slots, exhaustive, fingers):
    supplies = _supplies(cell)
    order, columns = _arrange(cell, items)
    breaks = _breaks(columns)
    gates = sum(1 for column in columns if column.kind == "gate")
    stick = Stick(
        cell=cell, columns=columns, breaks=breaks, lower_bound=lower_bound(cell, fingers),
        width=gates + breaks, density=_density(columns, supplies),
        slots=[slot for index in order for slot in slots[index]], exhaustive=exhaustive)
    check(stick)
    return stick


# consistency

def _device_of(devices, name):
    if name in devices:
        return devices[name]
    base, marker, number = name.rpartition(".f")
    if marker and number.isdigit() and base in devices:
        return devices[base]
    return None


def _row_net(column, row):
    return column.p if row == "P" else column.n


def check(stick):
    cell, columns = stick.cell, stick.columns

    def fail(message):
        raise StickError(f"{cell.name}: {message}")

    if not columns:
        fail("stick has no columns")
    for index, column in enumerate(columns):
        if column.kind not in ("diff", "gate"):
            fail(f"column {index} has kind {column.kind!r}")
    if columns[0].kind != "diff" or columns[-1].kind != "diff":
        fail("columns must start and end with a diffusion column")
    for index in range(1, len(columns)):
        if columns[index - 1].kind == columns[index].kind == "gate":
            fail(f"gate columns {index - 1} and {index} have no diffusion between them")
        if index >= 2 and all(columns[i].kind == "diff" for i in (index - 2, index - 1, index)):
            fail(f"three diffusion columns in a row end at column {index}")

    devices = {device.name: device for device in cell.devices}
    placed = {}
    for index, column in enumerate(columns):
        if column.kind == "diff":
            for row, _ in ROWS:
                net = _row_net(column, row)
                beside = [columns[i] for i in (index - 1, index + 1)
                          if 0 <= i < len(columns) and columns[i].kind == "gate"
                          and _row_net(columns[i], row) is not None]
                if net is not None and not beside:
                    fail(f"diffusion column {index} has {row} net {net} beside no {row} finger")
            continue
        if column.p is None and column.n is None:
            fail(f"gate column {index} has no finger")
        if column.p is not None and column.n is not None and column.p != column.n:
            fail(f"gate column {index} carries two gate nets, {column.p} and {column.n}")
        for (row, kind), name, width in zip(ROWS, (column.p_device, column.n_device),
                                            (column.p_width, column.n_width)):
            net = _row_net(column, row)
            if net is None:
                if name is not None:
                    fail(f"gate column {index} names {row} finger {name} without a gate net")
                continue
            device = _device_of(devices, name) if isinstance(name, str) else None
            if device is None or device.kind != kind:
                fail(f"gate column {index} names unknown {row} finger {name!r}")
            if device.gate != net:
                fail(f"gate column {index}: {name} has gate {device.gate}, not {net}")
            sides = [_row_net(columns[index - 1], row), _row_net(columns[index + 1], row)]
            if None in sides or sorted(sides) != sorted((device.drain, device.source)):
                fail(f"gate column {index}: {name} joins {device.drain} and {device.source}, "
                     f"but its diffusion columns hold {sides[0]} and {sides[1]}")
            if name in placed:
                fail(f"finger {name} is placed twice")
            placed[name] = (device.name, width)

    # sub-blocks: each gate column holds fingers of its own block, and a block's gate columns are one run
    runs = []
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        for name in (column.p_device, column.n_device):
            if name is not None and _device_of(devices, name).block != column.block:
                fail(f"gate column {index} of block {column.block!r} holds {name} of another block")
        if not runs or runs[-1] != column.block:
            runs.append(column.block)
    for block in set(runs):
        if runs.count(block) > 1:
            fail(f"the gate columns of block {block!r} are not side by side")

    for device in cell.devices:
        own = {name: width for name, (owner, width) in placed.items() if owner == device.name}
        count = len(own)
        expected = {device.name} if count == 1 else {f"{device.name}.f{i + 1}" for i in range(count)}
        if not count or set(own) != expected:
            fail(f"device {device.name} is placed as {sorted(own) or 'nothing'}")
        if len(set(own.values())) != 1 or count * next(iter(own.values())) != device.w:
            fail(f"device {device.name} fingers {sorted(own.items())} do not add up to {device.w} nm")

    breaks = _breaks(columns)
    gates = sum(1 for column in columns if column.kind == "gate")
    density = _density(columns, _supplies(cell))
    for label, stated, found in (("breaks", stick.breaks, breaks), ("width", stick.width, gates + breaks),
                                 ("density", stick.density, density)):
        if stated != found:
            fail(f"stick states {label} {stated}, its columns give {found}")
    if stick.lower_bound > stick.width:
        fail(f"width {stick.width} is below the lower bound {stick.lower_bound}")


def describe(stick):
    lines = {"P": [], "N": []}
    for index, column in enumerate(stick.columns):
        if index and column.kind == stick.columns[index - 1].kind == "diff":
            for row in lines:
                lines[row].append("/")
        tokens = {}
        for row in lines:
            net = _row_net(column, row)
            if column.kind == "gate":
                tokens[row] = f"|{net}|" if net is not None else " . "
            else:
                tokens[row] = net if net is not None else "."
        size = max(len(token) for token in tokens.values())
        for row, token in tokens.items():
            lines[row].append(token.ljust(size))
    rows = [f"{row}: {' '.join(tokens)}".rstrip() for row, tokens in lines.items()]
    rows.append(f"width {stick.width} (minimum {stick.lower_bound}), breaks {stick.breaks}, "
                f"density {stick.density}")
    return "\n".join(rows)

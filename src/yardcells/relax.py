"""Sticks with fewer nets passing each column, from a seeded local search started at the exact stick."""

import math
import random

from . import stick as sticks

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)     # one search for each
MOVES = 6000                         # tried in each search
START = 20.0                         # temperature of the first move, falling in equal steps to END
END = 0.1
# weights of the most nets passing one column, the density, the width (gate columns and breaks), the wire
# length and the sum over the columns of the square of the nets passing each; they were set by routing the
# four cases of tests/cases/stick that need this search, so no case stands apart from them
WEIGHTS = (100.0, 50.0, 20.0, 0.1, 0.5)


def places(cell, columns):
    """The gate columns of a stick as places: gate net, and for each row the finger with its left and
    right diffusion nets."""
    devices = {device.name: device for device in cell.devices}
    found = []
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        rows = []
        for row, name in (("p", column.p_device), ("n", column.n_device)):
            if name is None:
                rows.append(None)
                continue
            device = sticks._device_of(devices, name)
            if device is None:
                raise sticks.StickError(f"{cell.name}: gate column {index} names finger {name}, which is not "
                                        f"a device of the cell")
            width = column.p_width if row == "p" else column.n_width
            finger = sticks.Finger(name=name, device=device.name, kind=device.kind, drain=device.drain,
                                   gate=device.gate, source=device.source, width=width, block=column.block)
            left, right = getattr(columns[index - 1], row), getattr(columns[index + 1], row)
            rows.append((finger, left, right))
        found.append(sticks._Place(column.p or column.n, column.block, *rows))
    return found


def measure(cell, order):
    """(most nets passing a column, density, width, wire length, sum of squares of the passing nets) of the
    stick that an order of places builds; the same figures as yardcells.stick gives for those columns."""
    supplies = sticks._supplies(cell)
    nets, breaks = _nets(order)
    first, last = {}, {}
    for index, column in enumerate(nets):
        for net in column:
            if net is not None and net not in supplies:
                first.setdefault(net, index)
                last[net] = index
    size = len(nets)
    spanning = [0] * (size + 1)
    inside = [0] * (size + 1)
    for net, start in first.items():
        end = last[net]
        spanning[start] += 1
        spanning[end + 1] -= 1
        if end > start + 1:
            inside[start + 1] += 1
            inside[end] -= 1
    density = worst = squares = 0
    span = within = 0
    for index, column in enumerate(nets):
        span += spanning[index]
        within += inside[index]
        density = max(density, span)
        here = {net for net in column if net is not None and net in first}
        count = within - sum(1 for net in here if first[net] < index < last[net])
        worst = max(worst, count)
        squares += count * count
    length = sum(last[net] - first[net] for net in first)
    return worst, density, len(order) + breaks, length, squares


def _nets(order):
    """The (P net, N net) of each column that an order builds, and its breaks."""
    built = sticks._column_nets(order)
    breaks = sum(1 for left, right in zip(built, built[1:]) if left[0] == right[0] == "diff")
    return [nets for _, _, nets in built], breaks


def _score(key):
    return sum(weight * value for weight, value in zip(WEIGHTS, key))


def _turn(row):
    return None if row is None else (row[0], row[2], row[1])


def _runs(order):
    """First and last index of each block's run of places."""
    runs = {}
    for index, place in enumerate(order):
        first, _ = runs.get(place.block, (index, index))
        runs[place.block] = (first, index)
    return runs


def _move(order, rng):
    """One changed copy of the order, or None when the drawn move does not apply. Every move keeps each
    sub-block's places side by side, and a whole sub-block may change places with its neighbour."""
    new = list(order)
    runs = _runs(new)
    kind = rng.randrange(7)
    i = rng.randrange(len(new))
    low, high = runs[new[i].block]
    j = rng.randint(low, high)
    if kind == 0:
        if i == j:
            return None
        new[i], new[j] = new[j], new[i]
    elif kind == 1:
        if i == j:
            return None
        new.insert(j, new.pop(i))
    elif kind == 2:
        place = new[i]
        if rng.randrange(2) == 0:
            if place.p is None:
                return None
            new[i] = sticks._Place(place.gate, place.block, _turn(place.p), place.n)
        else:
            if place.n is None:
                return None
            new[i] = sticks._Place(place.gate, place.block, place.p, _turn(place.n))
    elif kind == 3:
        first, last = min(i, j), max(i, j)
        if first == last:
            return None
        new[first:last + 1] = [sticks._Place(place.gate, place.block, _turn(place.p), _turn(place.n))
                               for place in reversed(new[first:last + 1])]
    elif kind == 4:
        place = new[i]
        if place.p is None or place.n is None:
            return None
        new[i:i + 1] = [sticks._Place(place.gate, place.block, place.p, None),
                        sticks._Place(place.gate, place.block, None, place.n)]
    elif kind == 5:
        first, second = new[i], new[j]
        if i == j or first.gate != second.gate:
            return None
        if first.n is None and second.p is None and first.p is not None and second.n is not None:
            new[i] = sticks._Place(first.gate, first.block, first.p, second.n)
        elif first.p is None and second.n is None and first.n is not None and second.p is not None:
            new[i] = sticks._Place(first.gate, first.block, second.p, first.n)
        else:
            return None
        del new[j]
    else:
        # the block to the right changes places with this one
        following = high + 1
        if following >= len(new):
            return None
        _, end = runs[new[following].block]
        new[low:end + 1] = new[following:end + 1] + new[low:following]
    return new


def search(cell, start, seed, moves=MOVES):
    """The best order that one seeded search reaches from the start order, and its measures."""
    rng = random.Random(seed)
    current, current_key = list(start), measure(cell, start)
    best, best_key = current, current_key
    for step in range(moves):
        temperature = START + (END - START) * step / moves
        trial = _move(current, rng)
        if trial is None:
            continue
        key = measure(cell, trial)
        worse = _score(key) - _score(current_key)
        if worse <= 0 or rng.random() < math.exp(-worse / temperature):
            current, current_key = trial, key
            if _score(key) < _score(best_key):
                best, best_key = trial, key
    return best, best_key


def candidates(cell, exact, seeds=SEEDS, moves=MOVES):
    """Sticks from a search for each seed, started from the first exact stick, narrowest first and then by
    separation cost, fewest passing nets and density. A stick that an exact one or an earlier seed gave,
    as it is or mirrored, is left out."""
    start = places(cell, exact[0].columns)
    supplies = sticks._supplies(cell)
    seen = set()
    for made in exact:
        seen.update({tuple(made.columns), tuple(sticks._reversed(made.columns))})
    found = []
    for seed in seeds:
        order, key = search(cell, start, seed, moves)
        columns = sticks._build(order)
        if tuple(columns) in seen:
            continue
        seen.update({tuple(columns), tuple(sticks._reversed(columns))})
        found.append(((key[2], sticks.separation_cost(cell, columns), key[0], key[1], key[3], seed), columns))
    found.sort(key=lambda item: item[0])
    result = []
    for key, columns in found:
        made = sticks.Stick(cell=cell, columns=columns, breaks=sticks._breaks(columns),
                            lower_bound=exact[0].lower_bound, width=key[0],
                            density=sticks._density(columns, supplies), exhaustive=False)
        sticks.check(made)
        result.append(made)
    return result

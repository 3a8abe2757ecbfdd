"""Columns placed after routing: each slot at the smallest x that the rules allow."""

import math
from dataclasses import dataclass


class PlaceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shape:
    layer: str          # Activ, GatPoly, Cont, PolyCont, Metal1, Via1, Metal2, or Access and Access2:
                        # the Metal1 and Metal2 landings of the block's via at a pin, kept clear, not drawn
    net: str | None
    tags: frozenset     # ("gate", column), ("chain", row, number), ("finger", row, gate column)
    left: int           # relative to the slot's x
    bottom: int
    right: int
    top: int

    def shifted(self, x):
        return (self.left + x, self.bottom, self.right + x, self.top)


def spacing_table(rules):
    """Spacing between layer pairs, and whether shapes of one group or net may touch."""
    return {
        ("Metal1", "Metal1"): (rules["M1.b"], "net"),
        ("Access", "Metal1"): (rules["M1.b"], "net"),
        ("Access", "Access"): (rules["M1.b"], "net"),
        ("Access2", "Metal2"): (rules["M2.b"], None),
        ("Metal2", "Metal2"): (rules["M2.b"], "net"),
        ("Via1", "Via1"): (rules["V1.b"], None),
        ("GatPoly", "GatPoly"): (rules["Gat.b"], "gate"),
        ("Cont", "Cont"): (rules["Cnt.b"], None),
        ("PolyCont", "PolyCont"): (rules["Cnt.b"], None),
        ("Cont", "PolyCont"): (rules["Cnt.b"], None),
        ("Cont", "GatPoly"): (rules["Cnt.f"], None),
        ("PolyCont", "Activ"): (rules["Cnt.e"], None),
        ("GatPoly", "Activ"): (rules["Gat.d"], "finger"),
        ("Activ", "Activ"): (rules["Act.b"], "chain"),
    }


def margins(rules, active_margin, grid):
    def half(space):
        return -(-math.ceil(space / 2) // grid) * grid
    return {
        "Metal1": half(rules["M1.b"]), "Access": half(rules["M1.b"]),
        "Metal2": half(rules["M2.b"]), "Access2": half(rules["M2.b"]), "Via1": half(rules["V1.b"]),
        "GatPoly": half(rules["Gat.b"]), "Cont": half(rules["Cnt.b"]), "PolyCont": half(rules["Cnt.b"]),
        "Activ": active_margin,
    }


def _rule(table, a, b):
    if (a, b) in table:
        return table[(a, b)]
    if (b, a) in table:
        return table[(b, a)]
    return None


def _exempt(kind, new, old):
    if kind == "net":
        return new.net is not None and new.net == old[1]
    if kind is None:
        return False
    return any(tag[0] == kind and tag in old[2] for tag in new.tags)


# poly of one gate may merge, but a gap between its pieces must still be a full space
TOUCH_ONLY = {"gate"}


def forbidden(shapes, placed, table):
    """Open intervals of x at which a slot's shapes come too close to placed ones."""
    intervals = []
    for shape in shapes:
        for old in placed:
            found = _rule(table, shape.layer, old[0])
            if found is None:
                continue
            space, kind = found
            left, bottom, right, top = old[3]
            dy = max(shape.bottom - top, bottom - shape.top, 0)
            if dy >= space:
                continue
            reach = space if dy == 0 else math.ceil(math.sqrt(space * space - dy * dy))
            if _exempt(kind, shape, old):
                if kind not in TOUCH_ONLY:
                    continue
                if shape.bottom < top and bottom < shape.top:
                    # touching or overlapping is allowed, a narrow gap is not
                    intervals.append((left - shape.right - reach, left - shape.right))
                    intervals.append((right - shape.left, right - shape.left + reach))
                    continue
            intervals.append((left - shape.right - reach, right - shape.left + reach))
    return intervals


def smallest(lower, intervals, grid):
    x = lower
    moved = True
    while moved:
        moved = False
        for low, high in intervals:
            if low < x < high:
                x = high
                moved = True
        x = -(-x // grid) * grid
    return x


def place(slots, table, edge, grid, site, on_grid=(), after=None, ahead=None):
    """x of every slot; slots is a list of shape lists, on_grid a set of slots to put on the site grid,
    after maps a slot to the (earlier slot, distance) pairs that it must keep at least, and ahead maps a
    slot to shapes that stand at a fixed distance right of it (a pin's second access point), placed
    with the slot and kept clear by every later one."""
    after = after or {}
    ahead = ahead or {}
    placed = []
    reach = [0]          # greatest right edge among the first k placed shapes
    widest = max((space for space, _ in table.values()), default=0)
    xs = []
    for index, shapes in enumerate(slots):
        lower = xs[-1] if xs else 0
        for shape in shapes:
            lower = max(lower, edge[shape.layer] - shape.left)
        for earlier, distance in after.get(index, ()):
            lower = max(lower, xs[earlier] + distance)
        # shapes that end far left of anything this slot can reach need no check
        nearest = lower + min((shape.left for shape in shapes), default=0) - widest
        skip = 0
        while skip < len(placed) and reach[skip + 1] < nearest:
            skip += 1
        intervals = forbidden(shapes, placed[skip:], table)
        x = smallest(lower, intervals, grid)
        if index in on_grid:
            for _ in range(64):
                snapped = max(site, -(-x // site) * site)
                x = smallest(snapped, intervals, grid)
                if x == snapped:
                    break
            else:
                raise PlaceError(f"slot {index} finds no place on the {site} nm grid")
        xs.append(x)
        for shape in shapes + ahead.get(index, []):
            placed.append((shape.layer, shape.net, shape.tags, shape.shifted(x)))
            reach.append(max(reach[-1], placed[-1][3][2]))
    right = 0
    for layer, _, _, box in placed:
        right = max(right, box[2] + edge[layer])
    return xs, right

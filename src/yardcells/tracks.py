"""Metal1 track assignment on the column sequence of a stick (left-edge with vertical constraints)."""

from dataclasses import dataclass, field


class RoutingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Terminal:
    net: str
    column: int
    row: str       # "n", "p" for diffusion; "gate" for a gate pad on the middle track


@dataclass
class Plan:
    terminals: dict = field(default_factory=dict)     # net -> [Terminal]
    contacted: set = field(default_factory=set)       # (column, row) of diffusion that needs contacts
    segments: dict = field(default_factory=dict)      # net -> (track y, first column, last column)
    metal2: list = field(default_factory=list)
    supplies: dict = field(default_factory=dict)      # net -> "n" rail side or "p"

    def track_of(self, net):
        return self.segments[net][0] if net in self.segments else None


def terminals(stick):
    cell = stick.cell
    power, ground = cell.supply("power"), cell.supply("ground")
    ports = set(cell.port_names)
    found = {}
    for index, column in enumerate(stick.columns):
        for row in ("p", "n"):
            net = getattr(column, row)
            if net is None:
                continue
            kind = row if column.kind == "diff" else "gate"
            terminal = Terminal(net, index, kind)
            if terminal not in found.setdefault(net, []):
                found[net].append(terminal)
    plan = Plan()
    plan.supplies = {power: "p", ground: "n"}
    for net, items in found.items():
        diffs = [t for t in items if t.row in ("n", "p")]
        gates = [t for t in items if t.row == "gate"]
        needs_contact = net in ports or len(diffs) > 1 or bool(gates)
        if needs_contact:
            plan.contacted.update((t.column, t.row) for t in diffs)
        kept = [t for t in items if t.row == "gate" or (t.column, t.row) in plan.contacted]
        if kept:
            plan.terminals[net] = kept
    return plan


def _span(items):
    columns = [t.column for t in items]
    return min(columns), max(columns)


def _anchor(terminal, template):
    if terminal.row == "gate":
        return template.middle
    if terminal.row == "n":
        return (template.nmos_bottom + template.nmos_top) // 2
    return (template.pmos_bottom + template.pmos_top) // 2


def _crosses(low, high, y):
    return min(low, high) < y < max(low, high)


def _fits(net, y, span, items, plan, stick, template):
    first, last = span
    middle = template.middle
    for other, (other_y, other_first, other_last) in plan.segments.items():
        if other_y == y and not (other_last <= first - 2 or other_first >= last + 2):
            return False
        # vertical stubs of either net must not cross the other's segment
        for terminal in items:
            if other_first <= terminal.column <= other_last and _crosses(_anchor(terminal, template), y, other_y):
                return False
        for terminal in plan.terminals.get(other, []):
            if first <= terminal.column <= last and _crosses(_anchor(terminal, template), other_y, y):
                return False
    for terminal in items:
        if terminal.row in ("n", "p") and not _contact_room(terminal, y, plan, template):
            return False
    for supply in plan.supplies:
        for terminal in plan.terminals.get(supply, []):
            if first <= terminal.column <= last and not _supply_room(terminal, y, template):
                return False
    if y == middle:
        for index in range(max(first - 1, 0), min(last + 1, len(stick.columns) - 1) + 1):
            column = stick.columns[index]
            if column.kind == "gate" and net not in (column.p, column.n):
                return False
    return True


def _contact_room(terminal, y, plan, template):
    # other segments crossing this column inside the finger leave room for one contact
    low, high = _finger(terminal.row, template)
    blocked = [other_y for net, (other_y, first, last) in plan.segments.items()
               if net != terminal.net and first <= terminal.column <= last and low <= other_y <= high]
    return len(blocked) == 0 or (len(blocked) == 1 and not _crosses(_anchor(terminal, template), y, blocked[0]))


def _supply_room(terminal, y, template):
    # a supply strap runs to its rail, so a crossing must lie on the far side of its contacts
    low, high = _finger(terminal.row, template)
    if terminal.row == "n":
        return y >= low + (high - low) // 2
    return y <= low + (high - low) // 2


def _finger(row, template):
    if row == "n":
        return template.nmos_bottom, template.nmos_top
    return template.pmos_bottom, template.pmos_top


def _preference(items, template):
    rows = {t.row for t in items}
    n_tracks = sorted(template.tracks["n"], reverse=True)
    p_tracks = sorted(template.tracks["p"])
    middle = template.tracks["mid"]
    if rows <= {"n"}:
        return n_tracks + middle + p_tracks
    if rows <= {"p"}:
        return p_tracks + middle + n_tracks
    if rows <= {"gate"}:
        return middle + p_tracks + n_tracks
    if "n" in rows and "p" not in rows:
        return middle + n_tracks + p_tracks
    return middle + p_tracks + n_tracks


def assign(stick, template):
    plan = terminals(stick)
    signals = []
    for net, items in plan.terminals.items():
        if net in plan.supplies:
            continue
        if len({t.column for t in items}) > 1:
            signals.append(net)
    signals.sort(key=lambda net: (_span(plan.terminals[net]), net))
    for net in signals:
        items = plan.terminals[net]
        span = _span(items)
        for y in _preference(items, template):
            if _fits(net, y, span, items, plan, stick, template):
                plan.segments[net] = (y, span[0], span[1])
                break
        else:
            plan.metal2.append(net)
    return plan


def route(stick, template, metal2_allowed=False):
    plan = assign(stick, template)
    if plan.metal2 and not metal2_allowed:
        raise RoutingError(f"{stick.cell.name}: no Metal1 track for {', '.join(plan.metal2)}")
    return plan

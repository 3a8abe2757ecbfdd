"""Stick to layout: columns placed by the rule table, drawn with klayout.db."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import template as rows
from .tracks import RoutingError


class LayoutError(RuntimeError):
    pass


@dataclass
class Drawing:
    cell: object
    width: int
    boxes: dict = field(default_factory=dict)      # net -> [db.Box] on Metal1
    pins: dict = field(default_factory=dict)       # port -> [(x, y)] access points
    contacts: dict = field(default_factory=dict)   # (column, row) -> count
    columns: list = field(default_factory=list)    # x of each column
    shapes: int = 0


class Geometry:
    def __init__(self, rules):
        self.cont = rules["Cnt.a"]
        self.cont_space = rules["Cnt.b"]
        self.active_enclosure = rules["Cnt.c"]
        self.poly_enclosure = rules["Cnt.d"]
        self.cont_gate = rules["Cnt.f"]
        self.poly_space = rules["Gat.b"]
        self.endcap = rules["Gat.c"]
        self.active_space = rules["Act.b"]
        self.metal_width = rules["M1.a"]
        self.metal_space = rules["M1.b"]
        self.metal_side = rules["M1.c"]
        self.metal_end = rules["M1.c1"]
        self.metal_area = rules["M1.d"]
        self.grid = rules.grid
        self.pad = self.cont // 2 + self.poly_enclosure
        self.metal_half = max(self.cont // 2 + self.metal_side, self.metal_width // 2)
        self.contact_column = self.cont // 2 + self.active_enclosure
        # abutting neighbours see half the Activ space; the pSD overhang must still enclose P+Activ
        self.active_margin = max(self.edge(self.active_space), rules["pSD.c"] - rows.PSD_OVERHANG)

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def edge(self, space):
        return self.up(math.ceil(space / 2))


def _contacted(plan, index):
    return (index, "n") in plan.contacted or (index, "p") in plan.contacted


def _crosses_middle(stick, plan, template, index):
    column = stick.columns[index]
    for row in ("n", "p"):
        net = getattr(column, row)
        if net is None or (index, row) not in plan.contacted or net in plan.supplies:
            continue
        other = "p" if row == "n" else "n"
        if getattr(column, other) == net and (index, other) in plan.contacted:
            return True
        track = plan.track_of(net)
        if track is None:
            continue
        if row == "n" and track >= template.middle or row == "p" and track <= template.middle:
            return True
    return False


def place_columns(stick, plan, template, geometry, pin_nets):
    columns = stick.columns
    g = geometry
    clear_pitch = 2 * g.metal_half + g.metal_space
    room = _pin_room(stick, plan, pin_nets)
    xs = []
    for index, column in enumerate(columns):
        if index == 0:
            if column.kind == "diff":
                x = g.active_margin + g.contact_column
            else:
                x = g.edge(g.poly_space) + g.pad
            xs.append(x)
            continue
        previous = columns[index - 1]
        x_previous = xs[-1]
        if column.kind == "gate" and previous.kind == "diff":
            if _contacted(plan, index - 1):
                x = x_previous + _gate_to_diff(stick, plan, template, g, index - 1, column)
                if index in room:
                    x = max(x, x_previous + clear_pitch)
                    room.discard(index)
            else:
                gate_before = xs[-2] if index >= 2 else x_previous
                step = _gate_length(stick.cell, column) + g.poly_space
                step = max(step, 2 * g.pad + g.poly_space)
                x = max(gate_before + step, x_previous)
                xs[-1] = (gate_before + x) // 2
                xs[-1] -= xs[-1] % g.grid
        elif column.kind == "diff" and previous.kind == "gate":
            if _contacted(plan, index):
                x = x_previous + _gate_to_diff(stick, plan, template, g, index, previous)
                if index - 1 in room:
                    x = max(x, x_previous + clear_pitch)
            else:
                x = x_previous
        elif column.kind == "diff" and previous.kind == "diff":
            breaks = any(getattr(column, row) is not None and getattr(previous, row) is not None
                         and getattr(column, row) != getattr(previous, row) for row in ("n", "p"))
            if breaks:
                x = x_previous + 2 * g.contact_column + g.active_space
            else:
                x = x_previous + max(g.cont + g.cont_space, clear_pitch)
        else:
            x = x_previous + 2 * g.pad + g.poly_space
        if column.kind == "gate" and _gate_net(column) in pin_nets:
            x = _align(x, template.site_width, g.metal_half - g.metal_half // 2)
        xs.append(x)
    return xs


def _pin_room(stick, plan, pin_nets):
    # an input pin reached only at its gate pad grows over its own gate column, so one
    # neighbouring contact column moves out of Metal1 reach unless a supply strap can shrink
    columns = stick.columns
    room = set()
    for index, column in enumerate(columns):
        net = _gate_net(column) if column.kind == "gate" else None
        if net not in pin_nets or net in plan.segments:
            continue
        neighbours = [i for i in (index - 1, index + 1) if 0 <= i < len(columns) and _contacted(plan, i)]
        if any(_supply_only(columns[i], plan, i) for i in neighbours) or len(neighbours) < 2:
            continue
        room.add(index)
    return room


def _supply_only(column, plan, index):
    nets = [getattr(column, row) for row in ("n", "p") if (index, row) in plan.contacted]
    return bool(nets) and all(net in plan.supplies for net in nets)


def _gate_net(column):
    return column.p if column.p is not None else column.n


def _gate_to_diff(stick, plan, template, g, diff_index, gate_column):
    base = _gate_length(stick.cell, gate_column) // 2 + g.cont_gate + g.cont // 2
    if _crosses_middle(stick, plan, template, diff_index):
        base = max(base, 2 * g.metal_half + g.metal_space)
    return base


def _align(x, pitch, reach):
    # move right until the pad covers a routing grid line with room for a via
    offset = x % pitch
    if offset <= reach or pitch - offset <= reach:
        return x
    return x + (pitch - offset) - reach


def _box(left, bottom, right, top):
    return db.Box(int(left), int(bottom), int(right), int(top))


class Metal:
    def __init__(self, geometry, width):
        self.g = geometry
        self.width = width
        self.boxes = {}

    def add(self, net, box):
        self.boxes.setdefault(net, []).append(box)

    def region(self, net=None, exclude=None):
        region = db.Region()
        for name, boxes in self.boxes.items():
            if (net is None or name == net) and name != exclude:
                for box in boxes:
                    region.insert(box)
        return region.merged()

    def clear(self, net, box):
        if box.left < self.g.edge(self.g.metal_space) or box.right > self.width - self.g.edge(self.g.metal_space):
            return False
        others = self.region(exclude=net)
        probe = db.Region(box)
        checks = probe.separation_check(others, self.g.metal_space, False, db.Metrics.Euclidian)
        return checks.is_empty() and (probe & others).is_empty()


def draw(stick, plan, rules, template, layout=None):
    g = Geometry(rules)
    cell_model = stick.cell
    pin_nets = {p.name for p in cell_model.ports if p.use == "signal"}
    xs = place_columns(stick, plan, template, g, pin_nets)
    columns = stick.columns

    # cell width from the rightmost shapes
    right = 0
    for index, column in enumerate(columns):
        reach = g.contact_column if column.kind == "diff" else g.pad
        right = max(right, xs[index] + reach + g.active_margin)
    site = template.site_width
    width = -(-right // site) * site

    layout = layout or db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_model.name)

    def layer(name, purpose="drawing"):
        number, datatype = rules.layer(name, purpose)
        return layout.layer(number, datatype)

    active, poly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
    metal1, metal1_pin, metal1_label = layer("Metal1"), layer("Metal1", "pin"), layer("Metal1", "label")
    psd, nwell, boundary = layer("pSD"), layer("NWell"), layer("prBoundary", "boundary")
    height = template.height
    middle = template.middle
    metal = Metal(g, width)
    power, ground = cell_model.supply("power"), cell_model.supply("ground")

    # rails, ties, wells and implants
    half_rail = rows.RAIL_WIDTH // 2
    half_tie = rows.TIE_HEIGHT // 2
    metal.add(ground, _box(0, -half_rail, width, half_rail))
    metal.add(power, _box(0, height - half_rail, width, height + half_rail))
    for y in (0, height):
        top.shapes(active).insert(_box(0, y - half_tie, width, y + half_tie))
        x = rows.TIE_CONTACT_OFFSET
        while x + g.cont // 2 <= width:
            top.shapes(cont).insert(_box(x - g.cont // 2, y - g.cont // 2, x + g.cont // 2, y + g.cont // 2))
            x += site
    top.shapes(nwell).insert(_box(-rows.NWELL_OVERHANG, rows.NWELL_BOTTOM,
                                  width + rows.NWELL_OVERHANG, height + rows.NWELL_ABOVE_VDD))
    top.shapes(psd).insert(_box(-rows.PSD_OVERHANG, -rows.PSD_TIE_HALF, width + rows.PSD_OVERHANG, rows.PSD_TIE_HALF))
    top.shapes(psd).insert(_box(-rows.PSD_OVERHANG, rows.PSD_P_BOTTOM, width + rows.PSD_OVERHANG, rows.PSD_P_TOP))
    top.shapes(boundary).insert(_box(0, 0, width, height))

    # fingers: active and gate poly
    def finger_span(row, finger_width):
        if row == "n":
            return template.nmos_top - finger_width, template.nmos_top
        return template.pmos_bottom, template.pmos_bottom + finger_width

    active_at = {}
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        x = xs[index]
        length = _gate_length(cell_model, column)
        spans = {}
        for row in ("n", "p"):
            if getattr(column, row) is None:
                continue
            finger_width = column.n_width if row == "n" else column.p_width
            low, high = finger_span(row, finger_width)
            spans[row] = (low, high)
            left = _active_reach(xs, columns, plan, index - 1, row, g, side=-1)
            right_edge = _active_reach(xs, columns, plan, index + 1, row, g, side=1)
            top.shapes(active).insert(_box(left, low, right_edge, high))
            for neighbour in (index - 1, index + 1):
                previous = active_at.get((neighbour, row), (high, low))
                active_at[(neighbour, row)] = (min(previous[0], low), max(previous[1], high))
        bottom = spans["n"][0] - g.endcap if "n" in spans else middle - g.pad
        upper = spans["p"][1] + g.endcap if "p" in spans else middle + g.pad
        top.shapes(poly).insert(_box(x - length // 2, bottom, x + length // 2, upper))
        top.shapes(poly).insert(_box(x - g.pad, middle - g.pad, x + g.pad, middle + g.pad))
        top.shapes(cont).insert(_box(x - g.cont // 2, middle - g.cont // 2, x + g.cont // 2, middle + g.cont // 2))
        net = _gate_net(column)
        metal.add(net, _box(x - g.metal_half, middle - g.cont // 2 - g.metal_end,
                            x + g.metal_half, middle + g.cont // 2 + g.metal_end))

    # horizontal segments and gate stubs
    for net, (y, first, last) in plan.segments.items():
        metal.add(net, _box(xs[first] - g.metal_half, y - g.metal_width // 2,
                            xs[last] + g.metal_half, y + g.metal_width // 2))
        if y == middle:
            continue
        for terminal in plan.terminals[net]:
            if terminal.row == "gate":
                x = xs[terminal.column]
                metal.add(net, _box(x - g.metal_half, min(middle, y) - g.metal_width // 2,
                                    x + g.metal_half, max(middle, y) + g.metal_width // 2))

    # diffusion contacts: first the one nearest each destination, then pins, then the rest
    straps = []
    for (index, row) in sorted(plan.contacted):
        net = getattr(columns[index], row)
        low, high = active_at[(index, row)]
        destination = _destination(net, index, row, plan, columns, template, height)
        candidates = []
        y = low + g.active_enclosure
        while y + g.cont <= high - g.active_enclosure:
            candidates.append(y)
            y += g.cont + g.cont_space
        if not candidates:
            raise LayoutError(f"{cell_model.name}: no room for a contact at column {index} row {row}")
        # the stack leans towards the strap's destination
        if destination > (low + high) // 2:
            spare = high - g.active_enclosure - (candidates[-1] + g.cont)
            candidates = [y + spare for y in candidates]
        candidates.sort(key=lambda y: abs(y + g.cont // 2 - destination))
        straps.append([net, index, row, destination, candidates, []])

    def strap_box(x, destination, contact_ys):
        lows = [y - g.metal_end for y in contact_ys] + [destination - g.metal_width // 2]
        highs = [y + g.cont + g.metal_end for y in contact_ys] + [destination + g.metal_width // 2]
        return _box(x - g.metal_half, min(lows), x + g.metal_half, max(highs))

    strap_boxes = {}
    for strap in straps:
        net, index, row, destination, candidates, chosen = strap
        x = xs[index]
        for y in candidates:
            box = strap_box(x, destination, [y])
            if metal.clear(net, box):
                chosen.append(y)
                break
        if not chosen:
            raise LayoutError(f"{cell_model.name}: contact at column {index} row {row} ({net}) is blocked")
        strap_boxes[(index, row)] = strap_box(x, destination, chosen)
        metal.add(net, strap_boxes[(index, row)])

    pins = _pin_access(cell_model, metal, xs, template, width, g)

    for strap in straps:
        net, index, row, destination, candidates, chosen = strap
        x = xs[index]
        metal.boxes[net].remove(strap_boxes[(index, row)])
        for y in candidates:
            if y in chosen:
                continue
            box = strap_box(x, destination, chosen + [y])
            if metal.clear(net, box):
                chosen.append(y)
        strap_boxes[(index, row)] = strap_box(x, destination, chosen)
        metal.add(net, strap_boxes[(index, row)])
        for y in chosen:
            top.shapes(cont).insert(_box(x - g.cont // 2, y, x + g.cont // 2, y + g.cont))

    _minimum_area(metal, g)

    # metal, pins and labels
    for net, boxes in metal.boxes.items():
        for box in boxes:
            top.shapes(metal1).insert(box)
    for port in cell_model.ports:
        if port.use == "signal":
            shapes = metal.region(port.name)
            for polygon in shapes.each():
                top.shapes(metal1_pin).insert(polygon)
            x, y = pins[port.name][0]
        else:
            y = 0 if port.use == "ground" else height
            top.shapes(metal1_pin).insert(_box(0, y - half_rail, width, y + half_rail))
            x = width // 2
        top.shapes(metal1_label).insert(db.Text(port.name, db.Trans(db.Point(x, y))))

    drawing = Drawing(cell=top, width=width, boxes=metal.boxes, pins=pins, columns=xs)
    drawing.contacts = {(s[1], s[2]): len(s[5]) for s in straps}
    drawing.shapes = sum(top.shapes(index).size() for index in layout.layer_indexes())
    return layout, drawing


def _gate_length(cell_model, column):
    names = {column.p_device, column.n_device} - {None}
    lengths = {d.l for d in cell_model.devices if d.name in names or d.name.split(".")[0] in names}
    for name in names:
        base = name.split(".f")[0]
        lengths.update(d.l for d in cell_model.devices if d.name == base)
    if len(lengths) != 1:
        raise LayoutError(f"{cell_model.name}: gate column of {sorted(names)} has lengths {sorted(lengths)}")
    return lengths.pop()


def _active_reach(xs, columns, plan, index, row, g, side):
    x = xs[index]
    if (index, row) in plan.contacted:
        return x + side * g.contact_column
    # uncontacted shared diffusion: each finger reaches the middle of it, so widths stay apart
    neighbour = index + side
    if 0 <= neighbour < len(columns) and columns[neighbour].kind == "gate" and getattr(columns[neighbour], row):
        return x
    return x + side * g.contact_column


def _destination(net, index, row, plan, columns, template, height):
    if net in plan.supplies:
        return 0 if plan.supplies[net] == "n" else height
    track = plan.track_of(net)
    if track is not None:
        return track
    other = "p" if row == "n" else "n"
    if getattr(columns[index], other) == net and (index, other) in plan.contacted:
        return template.middle
    return (template.nmos_top + template.nmos_bottom) // 2 if row == "n" else (template.pmos_bottom + template.pmos_top) // 2


def _pin_access(cell_model, metal, xs, template, width, g):
    tracks = sorted(template.tracks["n"] + template.tracks["mid"] + template.tracks["p"])
    grid_xs = list(range(template.site_width, width, template.site_width))
    pins = {}
    for port in cell_model.ports:
        if port.use != "signal":
            continue
        net = port.name
        if net not in metal.boxes:
            raise LayoutError(f"{cell_model.name}: port {net} has no metal")

        def covered():
            own = metal.region(net)
            points = []
            for y in tracks:
                for x in grid_xs:
                    probe = db.Region(_box(x - 1, y - 1, x + 1, y + 1))
                    if not (probe - own).is_empty():
                        continue
                    points.append((x, y))
            return points

        for _ in range(4):
            points = covered()
            if len(points) >= 2:
                break
            best = None
            for box in list(metal.boxes[net]):
                for y in tracks:
                    for x in grid_xs:
                        if (x, y) in points:
                            continue
                        options = []
                        half = g.metal_width // 2
                        if box.bottom <= y <= box.top:
                            low, high = (y - half, y + half) if box.bottom <= y - half and box.top >= y + half \
                                else (box.bottom, box.top)
                            options.append(_box(min(box.left, x - g.metal_half), low,
                                                max(box.right, x + g.metal_half), high))
                        if box.left <= x <= box.right:
                            options.append(_box(box.left, min(box.bottom, y - half),
                                                box.right, max(box.top, y + half)))
                        for option in options:
                            if metal.clear(net, option):
                                cost = option.area() - (option & box).area()
                                if best is None or cost < best[0]:
                                    best = (cost, option)
            if best is None:
                break
            metal.add(net, best[1])
        points = covered()
        if len(points) < 2:
            raise LayoutError(f"{cell_model.name}: pin {net} reaches {len(points)} routing grid points, "
                              "two are needed")
        pins[net] = points
    return pins


def _minimum_area(metal, g):
    for net in list(metal.boxes):
        for polygon in metal.region(net).each():
            area = polygon.area()
            if area >= g.metal_area:
                continue
            box = polygon.bbox()
            grow_y = g.up(-(-(g.metal_area - area) // box.width()))
            grow_x = g.up(-(-(g.metal_area - area) // box.height()))
            options = [
                _box(box.left, box.bottom - grow_y, box.right, box.top),
                _box(box.left, box.bottom, box.right, box.top + grow_y),
                _box(box.left - grow_x, box.bottom, box.right, box.top),
                _box(box.left, box.bottom, box.right + grow_x, box.top),
            ]
            for option in options:
                if metal.clear(net, option):
                    metal.add(net, option)
                    break
            else:
                raise LayoutError(f"Metal1 of {net} at {box} is below M1.d and cannot grow")

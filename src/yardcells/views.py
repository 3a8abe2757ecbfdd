"""LEF abstracts and Verilog models of drawn cells."""

import re

import klayout.db as db

from . import liberty

GENERATOR = "yardcells.views"


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rects(region):
    rects = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        rects.append((box.left, box.bottom, box.right, box.top))
    return sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2]))


def _area(nm2):
    text = f"{nm2 / 1e6:.6f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def lef(cell_model, drawing, template):
    name = cell_model.name
    lines = [
        f"# {name}: written by {GENERATOR} from the drawn layout; do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(drawing.width)} BY {_um(template.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site} ;",
    ]
    port_nets = set()
    for port in cell_model.ports:
        port_nets.add(port.name)
        direction = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}[port.direction]
        if port.use == "signal" and port.name in cell_model.three_state:
            direction = "OUTPUT TRISTATE"
        lines += [f"  PIN {port.name}", f"    DIRECTION {direction} ;", f"    USE {port.use.upper()} ;"]
        if port.use == "signal" and port.direction == "input" and port.name in drawing.gate_area:
            lines.append(f"    ANTENNAGATEAREA {_area(drawing.gate_area[port.name])} ;")
        if port.use == "signal" and port.direction == "output" and port.name in drawing.drain_area:
            lines.append(f"    ANTENNADIFFAREA {_area(drawing.drain_area[port.name])} ;")
        if port.use != "signal":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        region = db.Region()
        for box in drawing.boxes.get(port.name, []):
            region.insert(box)
        for left, bottom, right, top in _rects(region):
            lines.append(f"        RECT {_um(left)} {_um(bottom)} {_um(right)} {_um(top)} ;")
        lines += ["    END", f"  END {port.name}"]
    obstruction = db.Region()
    for net, boxes in drawing.boxes.items():
        if net not in port_nets:
            for box in boxes:
                obstruction.insert(box)
    # every Metal2 shape is an obstruction, a port's too: the block's router lands on Metal1 only
    second = db.Region()
    for boxes in drawing.metal2.values():
        for box in boxes:
            second.insert(box)
    if not obstruction.is_empty() or not second.is_empty():
        lines.append("  OBS")
        for layer, region in (("Metal1", obstruction), ("Metal2", second)):
            if region.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            for left, bottom, right, top in _rects(region):
                lines.append(f"      RECT {_um(left)} {_um(bottom)} {_um(right)} {_um(top)} ;")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_lef(template):
    return "\n".join([
        f"# written by {GENERATOR}; do not edit",
        "VERSION 5.7 ;",
        "",
        "SITE ya_dh",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {_um(template.site_width)} BY {_um(2 * template.height)} ;",
        "END ya_dh",
        "",
        "END LIBRARY",
        "",
    ])


_OPERATORS = [("!", "~"), ("&", " & "), ("|", " | "), ("^", " ^ ")]


def verilog_expression(expression):
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() \t']+", expression):
        raise ValueError(f"cannot translate function '{expression}'")
    text = expression.replace("'", "")
    text = re.sub(r"\s+", "", text)
    for liberty, verilog in _OPERATORS:
        text = text.replace(liberty, verilog)
    return re.sub(r"\s+", " ", text).strip()


# the table entry that a Verilog delay takes: second slew, second load
SPECIFY_POINT = (1, 1)


def _entry(group, where):
    _, second, rows = liberty.table(group, where)
    slew, load = SPECIFY_POINT
    return rows[slew][load] if second else rows[0][slew]


def path_delays(cell_model, library_path):
    """(input, output, delays in ns) from the cell's timing groups in a Liberty file."""
    text = library_path.read_text()
    top = liberty.parse(text)
    cell = top.one("cell", cell_model.name)
    paths = []
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        found = {}
        for timing in pin.find("timing"):
            related = timing.attribute("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            for edge in ("rise", "fall"):
                tables = timing.find(f"cell_{edge}")
                if not tables:
                    continue
                where = f"{library_path}: {cell_model.name} {related} to {pin.name} {kind} cell_{edge}"
                key = {"combinational": {"rise": "01", "fall": "10"}, "rising_edge": {"rise": "01", "fall": "10"},
                       "three_state_enable": {"rise": "z1", "fall": "z0"},
                       "three_state_disable": {"rise": "0z", "fall": "1z"}}.get(kind, {}).get(edge)
                if key is None:
                    raise ValueError(f"{where}: timing type {kind} has no Verilog delay")
                if key in found.setdefault(related, {}):
                    raise ValueError(f"{where}: a second table for the {key} delay")
                found[related][key] = _entry(tables[0], where)
        for related, delays in sorted(found.items()):
            delays.setdefault("01", delays.get("z1"))
            delays.setdefault("10", delays.get("z0"))
            if pin.name in cell_model.three_state:
                order = ("01", "10", "0z", "z1", "1z", "z0")
            else:
                order = ("01", "10")
            missing = [key for key in order if delays.get(key) is None]
            if missing:
                raise ValueError(f"{library_path}: {cell_model.name} {related} to {pin.name} "
                                 f"has no delay for {', '.join(missing)}")
            paths.append((related, pin.name, [delays[key] for key in order]))
    if not paths:
        raise ValueError(f"{library_path}: {cell_model.name} has no timing arcs")
    return paths


def _clocking(cell_model, pin):
    for entry in cell_model.flip_flop.values():
        if entry["clocked_on"] == pin:
            return entry
    return None


def _between(axis, target, where):
    """(index, weight) of the axis interval that holds TARGET, for a linear interpolation."""
    if not axis[0] <= target <= axis[-1]:
        raise ValueError(f"{where}: {target} ns lies outside the axis {axis[0]} to {axis[-1]} ns")
    index = max(0, min(len(axis) - 2, next(i for i in range(len(axis)) if axis[i + 1] >= target)))
    return index, (target - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(first, second, rows, target, where):
    """A table's value with every one of its axes at TARGET."""
    row, row_share = _between(first, target, where)
    if not second:
        values = rows[0]
        return values[row] + row_share * (values[row + 1] - values[row])
    column, column_share = _between(second, target, where)
    upper = rows[row][column] + column_share * (rows[row][column + 1] - rows[row][column])
    lower = rows[row + 1][column] + column_share * (rows[row + 1][column + 1] - rows[row + 1][column])
    return upper + row_share * (lower - upper)


def timing_checks(cell_model, library_path):
    """$setuphold and $width lines of a flip-flop from its constraint tables, each the larger of its rise
    and fall tables interpolated at the slew of the path delays on every axis."""
    if not cell_model.flip_flop:
        return []
    cell = liberty.parse(library_path.read_text()).one("cell", cell_model.name)
    checks = []
    for entry in cell_model.flip_flop.values():
        clock, data = entry["clocked_on"], entry["next_state"]
        where = f"{library_path}: {cell_model.name}"
        delay = [group for pin in cell.find("pin") for group in pin.timings("rising_edge")]
        if not delay or not delay[0].find("cell_rise"):
            raise ValueError(f"{where}: no clock-to-output table")
        slews, _, _ = liberty.table(delay[0].find("cell_rise")[0], where)
        target = slews[SPECIFY_POINT[0]]
        found = {}
        for pin, kinds in ((data, ("setup_rising", "hold_rising")), (clock, ("min_pulse_width",))):
            for kind in kinds:
                for group in cell.one("pin", pin).timings(kind):
                    values = {}
                    for edge in ("rise", "fall"):
                        tables = group.find(f"{edge}_constraint")
                        if len(tables) != 1:
                            raise ValueError(f"{where}: {kind} has no {edge}_constraint")
                        first, second, rows = liberty.table(tables[0], f"{where} {kind}")
                        values[edge] = interpolate(first, second, rows, target, f"{where} {kind}")
                    found[kind] = values
        missing = [kind for kind in ("setup_rising", "hold_rising", "min_pulse_width") if kind not in found]
        if missing:
            raise ValueError(f"{where}: no {', '.join(missing)} tables")
        setup = max(found["setup_rising"].values())
        hold = max(found["hold_rising"].values())
        checks += [f"$setuphold(posedge {clock}, {data}, {setup:.3f}, {hold:.3f});",
                   f"$width(posedge {clock}, {found['min_pulse_width']['rise']:.3f});",
                   f"$width(negedge {clock}, {found['min_pulse_width']['fall']:.3f});"]
    return checks


def verilog(cell_model, library_path=None):
    """The functional model of a cell; with a Liberty file, a specify block of its delays. A flip-flop's
    state is a register loaded on the rising edge of its clock, as its source declares."""
    name = cell_model.name
    signals = [p for p in cell_model.ports if p.use == "signal"]
    outputs = [p.name for p in signals if p.direction == "output"]
    missing = [pin for pin in outputs if pin not in cell_model.function]
    if missing:
        raise ValueError(f"{name}: no declared function for {missing}")
    source = (f" and the delays of {library_path.name}" if library_path is not None
              else "; it has no delays, because no committed Liberty holds the cell yet")
    lines = [
        f"// {name}: written by {GENERATOR} from the function declared in its source{source}; do not edit",
        "`timescale 1ns/1ps",
        "",
        f"module {name} ({', '.join(p.name for p in signals)});",
    ]
    for port in signals:
        lines.append(f"  {port.direction} {port.name};")
    lines.append("")
    pins = {port.name for port in signals}
    for state, entry in sorted(cell_model.flip_flop.items()):
        if state in pins or not re.fullmatch(r"[A-Za-z_]\w*", state):
            raise ValueError(f"{name}: flip-flop state {state!r} is not a name of its own")
        clock = entry["clocked_on"]
        inputs = {port.name for port in signals if port.direction == "input"}
        if clock not in inputs:
            raise ValueError(f"{name}: flip-flop {state} is clocked on {clock}, which is not an input")
        lines.append(f"  reg {state};")
        lines.append(f"  always @(posedge {clock}) {state} <= {verilog_expression(entry['next_state'])};")
        lines.append("")
    for pin in outputs:
        function = verilog_expression(cell_model.function[pin])
        if pin in cell_model.three_state:
            off = verilog_expression(cell_model.three_state[pin])
            lines.append(f"  assign {pin} = ({off}) ? 1'bz : {function};")
        else:
            lines.append(f"  assign {pin} = {function};")
    if library_path is not None:
        lines += ["", "  specify"]
        for related, output, delays in path_delays(cell_model, library_path):
            values = ", ".join(f"{value:.3f}" for value in delays)
            entry = _clocking(cell_model, related)
            if entry is None:
                lines.append(f"    ({related} => {output}) = ({values});")
            else:
                polarity = "-" if cell_model.function[output].strip().startswith("!") else "+"
                lines.append(f"    (posedge {related} => ({output} {polarity}: {entry['next_state']})) = ({values});")
        lines += [f"    {check}" for check in timing_checks(cell_model, library_path)]
        lines.append("  endspecify")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)

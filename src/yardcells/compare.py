"""A flip-flop of the library beside the kit's narrowest one, each from its own Liberty files."""

import sys
from pathlib import Path

from . import conditions, kit, liberty

KIT_LIBRARIES = {
    "tt": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
# clock-to-output at the second slew and load of the delay axes, constraints at the first point of theirs
DELAY_POINT = (1, 1)
CONSTRAINT_POINT = (0, 0)


class CompareError(RuntimeError):
    pass


def _table(group, kind, point, where):
    tables = group.find(kind)
    if len(tables) != 1:
        raise CompareError(f"{where}: {len(tables)} {kind} tables")
    first, second, rows = liberty.table(tables[0], f"{where} {kind}")
    row, column = point
    if row >= len(first) or column >= len(second):
        raise CompareError(f"{where}: {kind} has no point {point}")
    return (first[row], second[column]), rows[row][column]


def _timing(cell, pin, timing_type, where):
    groups = cell.one("pin", pin).timings(timing_type)
    if len(groups) != 1:
        raise CompareError(f"{where}: {len(groups)} {timing_type} groups on {pin}")
    return groups[0]


def figures(cell, where):
    """The figures of one flip-flop's Liberty group, in ps, fF, pW and um2, with the table points they come
    from (ns, pF)."""
    state = cell.find("ff")
    if len(state) != 1:
        raise CompareError(f"{where}: {cell.name} has {len(state)} ff groups")
    clock = state[0].attribute("clocked_on").strip()
    data = state[0].attribute("next_state").strip()
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    edge = [group for pin in outputs for group in pin.timings("rising_edge")
            if group.attributes.get("related_pin") == clock]
    if len(edge) != 1:
        raise CompareError(f"{where}: {len(edge)} clock-to-output arcs from {clock}")
    found = {"area": float(cell.attribute("area"))}
    points = {}
    for kind in ("cell_rise", "cell_fall"):
        points["delay"], value = _table(edge[0], kind, DELAY_POINT, where)
        found[kind] = value * 1e3
    for timing_type in ("setup_rising", "hold_rising"):
        group = _timing(cell, data, timing_type, where)
        for kind in ("rise_constraint", "fall_constraint"):
            points["constraint"], value = _table(group, kind, CONSTRAINT_POINT, where)
            found[f"{timing_type}_{kind}"] = value * 1e3
    for role, pin in (("clock", clock), ("data", data)):
        found[f"{role}_capacitance"] = float(cell.one("pin", pin).attribute("capacitance")) * 1e3
    states = [float(group.attribute("value")) for group in cell.find("leakage_power")]
    if not states:
        raise CompareError(f"{where}: {cell.name} has no leakage_power groups")
    found["leakage"] = max(states)
    return found, points


ROWS = [
    ("area", "area (um2)", "{:.2f}"),
    ("cell_rise", "clock to Q rising (ps) [1]", "{:.1f}"),
    ("cell_fall", "clock to Q falling (ps) [1]", "{:.1f}"),
    ("setup_rising_rise_constraint", "setup, D rising (ps) [2]", "{:.1f}"),
    ("setup_rising_fall_constraint", "setup, D falling (ps) [2]", "{:.1f}"),
    ("hold_rising_rise_constraint", "hold, D rising (ps) [2]", "{:.1f}"),
    ("hold_rising_fall_constraint", "hold, D falling (ps) [2]", "{:.1f}"),
    ("clock_capacitance", "clock pin capacitance (fF)", "{:.2f}"),
    ("data_capacitance", "D capacitance (fF)", "{:.2f}"),
    ("leakage", "leakage, largest state (pW)", "{:.1f}"),
]


def compare(name, root=".", pdk_root=None):
    """reStructuredText of the flip-flop NAME beside the kit's, at tt and ss."""
    root = Path(root)
    kit_root = Path(pdk_root) if pdk_root else kit._kit_root().parent
    kit_cell = kit.flip_flop(kit_root / "ihp-sg13g2")
    if kit_cell is None:
        raise CompareError("the kit has no flip-flop to compare with")
    corners = {corner.name: corner for corner in conditions.corners(root)}
    columns, sources, points = [], [], {}
    for corner_name, kit_library in KIT_LIBRARIES.items():
        if corner_name not in corners:
            raise CompareError(f"{conditions.LIMITS}: no corner {corner_name}")
        ours = root / "lib" / f"{corners[corner_name].library}.lib"
        theirs = kit_root / "ihp-sg13g2" / kit_library
        for path, cell_name in ((ours, name), (theirs, kit_cell[0])):
            if not path.is_file():
                raise CompareError(f"{path}: no Liberty")
            cells = liberty.parse(path.read_text()).find("cell", cell_name)
            if len(cells) != 1:
                raise CompareError(f"{path}: no cell {cell_name}")
            values, where = figures(cells[0], f"{path.name} {cell_name}")
            for key, point in where.items():
                if points.setdefault(key, point) != point:
                    raise CompareError(f"{path.name}: the {key} point {point} differs from {points[key]}")
            columns.append((f"{cell_name} {corner_name}", values))
            sources.append(path.name)
    width = max(len(label) for _, label, _ in ROWS)
    cells_width = max(12, max(len(title) for title, _ in columns))
    rule = "=" * width + "".join("  " + "=" * cells_width for _ in columns)
    lines = [rule, (f"{'figure':<{width}}" + "".join(f"  {title:<{cells_width}}" for title, _ in columns)).rstrip(),
             rule]
    for key, label, style in ROWS:
        lines.append((f"{label:<{width}}" + "".join(f"  {style.format(values[key]):<{cells_width}}"
                                                    for _, values in columns)).rstrip())
    lines.append(rule)
    (slew, load), (data_slew, clock_slew) = points["delay"], points["constraint"]
    lines += ["", f"[1] at a CK slew of {slew:g} ns and {load * 1e3:g} fF. "
                  f"[2] at a D slew of {data_slew:g} ns and a CK slew of {clock_slew:g} ns.",
              "", "Sources: " + ", ".join(sources) + "."]
    return "\n".join(lines) + "\n"


def main(argv):
    names = [a for a in argv if not a.startswith("-")]
    if len(names) != 1:
        print("yardcells: compare takes one flip-flop of the library", file=sys.stderr)
        return 2
    print(compare(names[0]), end="")
    return 0

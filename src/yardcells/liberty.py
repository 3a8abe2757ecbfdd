"""Liberty reading (the kit's header, the project's own files) and writing."""

import re
from dataclasses import dataclass, field

GENERATOR = "yardcells.liberty"


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({self.name}): expected one {kind} group "
                               f"{name or ''}, found {len(found)}")
        return found[0]

    def timings(self, timing_type):
        """The timing groups of this pin whose timing_type is TIMING_TYPE."""
        return [g for g in self.find("timing") if g.attributes.get("timing_type") == timing_type]

    def attribute(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}): no attribute {key}")
        return self.attributes[key]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


def _tokens(text):
    position = 0
    line = 1
    for match in _TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"line {line}: cannot read '{text[position:match.start()][:20]}'")
        token = match.group()
        position = match.end()
        if token[0].isspace() or token.startswith("/*") or token == "\\\n":
            line += token.count("\n")
            continue
        yield token, line
        line += token.count("\n")
    if position != len(text):
        raise LibertyError(f"line {line}: cannot read the rest of the file")


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of TEXT, which must be one complete library group."""
    tokens = list(_tokens(text))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError("the file ends inside a group")
        token, line = tokens[index]
        if expected is not None and token != expected:
            raise LibertyError(f"line {line}: expected '{expected}', found '{token}'")
        index += 1
        return token, line

    def words_until(end):
        words = []
        while True:
            value, _ = take()
            if value == end:
                return words
            if value != ",":
                words.append(_unquote(value))

    def group_body(group):
        while True:
            token, line = take()
            if token == "}":
                return group
            key = token
            follow, _ = take()
            if follow == ":":
                words = words_until(";")
                if len(words) != 1:
                    raise LibertyError(f"line {line}: attribute {key} has {len(words)} values")
                group.attributes[key] = words[0]
            elif follow == "(":
                values = words_until(")")
                after, _ = take()
                if after == "{":
                    group.groups.append(group_body(Group(key, ",".join(values))))
                elif after == ";":
                    group.complex.setdefault(key, []).append(values)
                else:
                    raise LibertyError(f"line {line}: expected ';' or '{{' after {key} (...)")
            else:
                raise LibertyError(f"line {line}: expected ':' or '(' after {key}")

    kind, _ = take()
    take("(")
    name, _ = take()
    take(")")
    take("{")
    top = group_body(Group(kind, _unquote(name)))
    if index != len(tokens):
        raise LibertyError(f"line {tokens[index][1]}: text after the library group")
    return top


def read_header(path):
    """The kit library's group with its templates and defaults, cells left out."""
    text = path.read_text()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if not cut:
        raise LibertyError(f"{path}: no cell group")
    return parse(text[:cut.start()] + "}\n")


def floats(text, where):
    try:
        return [float(value) for value in text.replace("\\\n", " ").replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: '{text[:40]}' holds something that is not a number") from None


def table(group, where):
    """(index_1, index_2, rows) of a table group; index_2 empty for a one-dimensional table."""
    first = floats(group.complex["index_1"][0][0], where) if "index_1" in group.complex else []
    second = floats(group.complex["index_2"][0][0], where) if "index_2" in group.complex else []
    if "values" not in group.complex:
        raise LibertyError(f"{where}: no values")
    rows = [floats(row, where) for row in group.complex["values"][0]]
    if second and (len(rows) != len(first) or any(len(row) != len(second) for row in rows)):
        raise LibertyError(f"{where}: values do not match the indices")
    if not second and (len(rows) != 1 or len(rows[0]) != len(first)):
        raise LibertyError(f"{where}: values do not match the index")
    return first, second, rows


# writing

def _number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _list(values):
    return ", ".join(_number(v) for v in values)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def put(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, kind, name=""):
        self.put(f"{kind} ({name}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.put("}")

    def attribute(self, key, value, quoted=False):
        if isinstance(value, float):
            value = _number(value)
        self.put(f'{key} : "{value}" ;' if quoted else f"{key} : {value} ;")

    def table(self, kind, template, index_1, values, index_2=None):
        self.open(kind, template)
        self.put(f'index_1 ("{_list(index_1)}");')
        if index_2 is not None:
            self.put(f'index_2 ("{_list(index_2)}");')
            rows = [f'"{_list(row)}"' for row in values]
        else:
            rows = [f'"{_list(values)}"']
        self.put("values ( \\")
        for number, row in enumerate(rows):
            self.put("  " + row + (", \\" if number < len(rows) - 1 else " \\"))
        self.put(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def _by_out(records, problem):
    """RECORDS by their output edge; two on one edge are PROBLEM."""
    found = {}
    for record in records:
        if record["out_edge"] in found:
            raise LibertyError(problem)
        found[record["out_edge"]] = record
    return found


def _senses(records, where):
    """Timing groups of one related pin: (timing_type, sense, {out_edge: record})."""
    groups = []
    clocked = [r for r in records if r["kind"] == "rising_edge"]
    if clocked:
        groups.append(("rising_edge", "non_unate",
                       _by_out(clocked, f"{where}: two clock arcs for one output edge")))
    combinational = [r for r in records if r["kind"] == "combinational"]
    if combinational:
        by_out = _by_out(combinational, f"{where}: non-unate arcs are not written yet")
        same = all(r["edge"] == r["out_edge"] for r in combinational)
        opposite = all(r["edge"] != r["out_edge"] for r in combinational)
        if not (same or opposite):
            raise LibertyError(f"{where}: non-unate arcs are not written yet")
        groups.append(("combinational", "positive_unate" if same else "negative_unate", by_out))
    for kind, timing_type in (("enable", "three_state_enable"), ("disable", "three_state_disable")):
        for edge, sense in (("rise", "positive_unate"), ("fall", "negative_unate")):
            chosen = [r for r in records if r["kind"] == kind and r["edge"] == edge]
            if chosen:
                groups.append((timing_type, sense,
                               _by_out(chosen, f"{where}: two {kind} arcs for one edge and output edge")))
    return groups


def library(name, corner, setup, cells, comment):
    """Text of a Liberty library of characterised CELLS at CORNER."""
    out = Writer()
    out.put(f"/* {comment} */")
    out.open("library", name)
    out.attribute("delay_model", "table_lookup")
    out.put("capacitive_load_unit (1,pf);")
    for key, value in (("current_unit", "1uA"), ("leakage_power_unit", "1pW"),
                       ("pulling_resistance_unit", "1kohm"), ("time_unit", "1ns"), ("voltage_unit", "1V")):
        out.attribute(key, value, quoted=True)
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", float(round(setup.delay_in[edge] * 100, 6)))
        out.attribute(f"output_threshold_pct_{edge}", float(round(setup.delay_out[edge] * 100, 6)))
        out.attribute(f"slew_lower_threshold_pct_{edge}", float(round(setup.slew_lower[edge] * 100, 6)))
        out.attribute(f"slew_upper_threshold_pct_{edge}", float(round(setup.slew_upper[edge] * 100, 6)))
    out.attribute("slew_derate_from_library", float(setup.derate))
    out.attribute("nom_process", 1.0)
    out.attribute("nom_temperature", float(corner.temp))
    out.attribute("nom_voltage", float(corner.vdd))
    out.put(f"voltage_map (VDD, {_number(corner.vdd)});")
    out.put("voltage_map (VSS, 0);")
    out.open("operating_conditions", name)
    out.attribute("process", 1.0)
    out.attribute("temperature", float(corner.temp))
    out.attribute("voltage", float(corner.vdd))
    out.close()
    out.attribute("default_operating_conditions", name)
    slews = setup.slews
    transition = ("input_net_transition", slews)
    load = ("total_output_net_capacitance", setup.loads)
    _template(out, "lu_table_template", "delay_7x7", [transition, load])
    _template(out, "lu_table_template", "delay_7", [transition])
    _template(out, "power_lut_template", "energy_7x7", [("input_transition_time", slews), load])
    axes = {tuple(cell["constraint_slews"]) for cell in cells if "constraint_slews" in cell}
    if len(axes) > 1:
        raise LibertyError(f"{name}: the flip-flops have different constraint axes")
    for axis in axes:
        size = len(axis)
        _template(out, "lu_table_template", f"constraint_{size}x{size}",
                  [("constrained_pin_transition", axis), ("related_pin_transition", axis)])
        _template(out, "lu_table_template", f"pulse_{size}", [("related_pin_transition", axis)])
        _template(out, "power_lut_template", f"passive_{size}", [("input_transition_time", axis)])
    for cell in cells:
        _cell(out, cell)
    out.close()
    return out.text()


def _template(out, kind, name, variables):
    out.open(kind, name)
    for number, (variable, _) in enumerate(variables, 1):
        out.attribute(f"variable_{number}", variable)
    for number, (_, index) in enumerate(variables, 1):
        out.put(f'index_{number} ("{_list(index)}");')
    out.close()


def _constraints(out, cell, pin, entry):
    axis = cell.get("constraint_slews", [])
    size = len(axis)
    for constraint in entry.get("constraints", []):
        out.open("timing")
        out.attribute("related_pin", constraint["related"], quoted=True)
        out.attribute("timing_type", constraint["type"])
        for edge in ("rise", "fall"):
            out.table(f"{edge}_constraint", f"constraint_{size}x{size}", axis, constraint[edge], axis)
        out.close()
    if "pulse" in entry:
        out.open("timing")
        out.attribute("related_pin", pin, quoted=True)
        out.attribute("timing_type", "min_pulse_width")
        for edge in ("rise", "fall"):
            out.table(f"{edge}_constraint", f"pulse_{size}", axis, entry["pulse"][edge])
        out.close()


def _cell(out, cell):
    out.open("cell", cell["cell"])
    out.attribute("area", float(cell["area"]))
    if "ff" in cell:
        out.open("ff", f"{cell['ff']['state']},{cell['ff']['state']}N")
        out.attribute("clocked_on", cell["ff"]["clocked_on"], quoted=True)
        out.attribute("next_state", cell["ff"]["next_state"], quoted=True)
        out.close()
    out.attribute("cell_leakage_power", float(cell["cell_leakage_power"]))
    for entry in cell["leakage"]:
        out.open("leakage_power")
        out.attribute("when", entry["when"], quoted=True)
        out.attribute("value", float(entry["value"]))
        out.close()
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        out.open("pg_pin", supply)
        out.attribute("voltage_name", supply)
        out.attribute("pg_type", kind)
        out.close()
    slews, loads = cell["slews"], cell["loads"]
    for pin, entry in sorted(cell["pins"].items()):
        out.open("pin", pin)
        out.attribute("direction", entry["direction"])
        out.attribute("related_power_pin", "VDD", quoted=True)
        out.attribute("related_ground_pin", "VSS", quoted=True)
        if entry["direction"] == "input":
            if entry.get("clock"):
                out.attribute("clock", "true")
            out.attribute("capacitance", float(entry["capacitance"]))
            out.attribute("rise_capacitance", float(entry["rise_capacitance"]))
            out.attribute("fall_capacitance", float(entry["fall_capacitance"]))
            out.attribute("max_transition", float(entry["max_transition"]))
            _constraints(out, cell, pin, entry)
            by_when = {}
            for event in entry["energy"]:
                by_when.setdefault(event["when"], {})[event["edge"]] = event
            for when, edges in sorted(by_when.items()):
                out.open("internal_power")
                out.attribute("when", when, quoted=True)
                for edge in ("rise", "fall"):
                    if edge not in edges:
                        continue
                    event = edges[edge]
                    if "slews" in event:
                        out.table(f"{edge}_power", f"passive_{len(event['slews'])}", event["slews"], event["value"])
                    else:
                        out.open(f"{edge}_power", "scalar")
                        out.put(f'values ("{_number(event["value"])}");')
                        out.close()
                out.close()
            out.close()
            continue
        out.attribute("function", entry["function"], quoted=True)
        if "three_state" in entry:
            out.attribute("three_state", entry["three_state"], quoted=True)
            out.attribute("capacitance", float(entry["capacitance"]))
        out.attribute("max_capacitance", float(entry["max_capacitance"]))
        records = entry["arcs"] + entry["disable"]
        for related in sorted({r["pin"] for r in records}):
            where = f"{cell['cell']} {related} to {pin}"
            for timing_type, sense, by_out in _senses([r for r in records if r["pin"] == related], where):
                out.open("timing")
                out.attribute("related_pin", related, quoted=True)
                out.attribute("timing_sense", sense)
                out.attribute("timing_type", timing_type)
                for edge in ("rise", "fall"):
                    if edge not in by_out:
                        continue
                    record = by_out[edge]
                    if timing_type == "three_state_disable":
                        # a floating output keeps its level, so its transition is written as the
                        # axis's fastest slew; OpenSTA wants the table, and the delay can be negative
                        out.table(f"cell_{edge}", "delay_7", slews, record["delay"])
                        out.table(f"{edge}_transition", "delay_7", slews, [slews[0]] * len(slews))
                    else:
                        out.table(f"cell_{edge}", "delay_7x7", slews, record["delay"], loads)
                        out.table(f"{edge}_transition", "delay_7x7", slews, record["slew"], loads)
                out.close()
            energy = {}
            for record in entry["arcs"]:
                if record["pin"] == related:
                    if record["out_edge"] in energy:
                        raise LibertyError(f"{where}: two energy tables for one output edge")
                    energy[record["out_edge"]] = record
            if energy:
                out.open("internal_power")
                out.attribute("related_pin", related, quoted=True)
                for edge in ("rise", "fall"):
                    if edge in energy:
                        out.table(f"{edge}_power", "energy_7x7", slews, energy[edge]["energy"], loads)
                out.close()
        out.close()
    out.close()

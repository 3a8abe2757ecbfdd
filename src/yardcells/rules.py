"""Rule table read from the installed IHP SG13G2 kit."""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"

KIT_PATHS = {
    "default_json": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "tech_json": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
    "rule_dir": "libs.tech/klayout/tech/drc/rule_decks",
    "layer_map": "libs.tech/klayout/tech/sg13g2.map",
    "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "stdcell_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
}

ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CORE_SITE = "CoreSite"

KIND_METHODS = {
    "width": {
        "width", "ext_width", "with_bbox_width", "without_bbox_width", "with_bbox_min",
        "without_bbox_min", "with_bbox_max", "without_bbox_max",
    },
    "space": {
        "space", "notch", "isolated", "sep", "separation", "ext_space", "ext_notch",
        "ext_isolated", "ext_separation",
    },
    "enclosure": {"enclosed", "enclosing", "ext_enclosed", "ext_enclosing"},
    "overlap": {"overlap", "ext_overlap"},
    "area": {"with_area", "without_area", "ext_area"},
}
METHOD_KIND = {method: kind for kind, methods in KIND_METHODS.items() for method in methods}

# methods whose first argument is a second layer
TWO_LAYER_KINDS = {"space", "enclosure", "overlap"}
ONE_LAYER_METHODS = {"space", "notch", "isolated", "ext_space", "ext_notch", "ext_isolated"}

DESCRIPTION_WORDS = (
    ("extension", "extension"),
    ("overlap", "overlap"),
    ("enclosure", "enclosure"),
    ("space", "space"),
    ("separation", "space"),
    ("distance", "space"),
    ("width", "width"),
)

PURPOSE_SUFFIX = {"drawing": "drw", "label": "text", "text": "text", "boundary": "bound"}
SUFFIX_PURPOSE = {"drw": "drawing", "text": "label", "bound": "boundary"}

# lookahead allowed for a statement that continues over several lines
CONTINUATION_LINES = 6

OPEN = "\x01"
CLOSE = "\x02"


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: int
    kind: str
    layers: tuple
    source: str


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    direction: str
    pitch: int
    offset: int
    width: int
    spacing: int


@dataclass(frozen=True)
class _Use:
    kind: str
    layers: tuple
    path: str
    line: int


@dataclass(frozen=True)
class _Mention:
    path: str
    line: int
    text: str


@dataclass
class _Statement:
    code: str
    strings: list
    line: int
    text: str
    complete: bool


# ruby source scanning

# string literals become numbered markers so that brackets and names inside
# them are not read as code; open is True when the text ends inside one
def _blank_strings(text):
    code = []
    strings = []
    index = 0
    while index < len(text):
        char = text[index]
        if char == "#":
            newline = text.find("\n", index)
            if newline < 0:
                break
            index = newline
            continue
        if char == "\n":
            code.append(" ")
            index += 1
            continue
        if char in "'\"":
            quote = char
            end = index + 1
            body = []
            depth = 0
            while end < len(text):
                current = text[end]
                if current == "\\" and end + 1 < len(text):
                    body.append(text[end:end + 2])
                    end += 2
                    continue
                if quote == '"' and text.startswith("#{", end):
                    depth += 1
                    body.append("#{")
                    end += 2
                    continue
                if depth and current == "}":
                    depth -= 1
                elif current == quote and not depth:
                    break
                body.append(current)
                end += 1
            if end >= len(text):
                return "".join(code), strings, True
            code.append(f"{OPEN}{len(strings)}{CLOSE}")
            strings.append("".join(body))
            index = end + 1
            continue
        code.append(char)
        index += 1
    return "".join(code), strings, False


def _depth(code):
    depth = 0
    for char in code:
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
    return depth


def _statements(lines):
    result = []
    index = 0
    while index < len(lines):
        closed = False
        last = min(len(lines), index + CONTINUATION_LINES)
        for end in range(index, last):
            text = "\n".join(lines[index:end + 1])
            code, strings, open_string = _blank_strings(text)
            if open_string:
                continue
            depth = _depth(code)
            if depth < 0:
                break
            if depth == 0:
                closed = True
                break
        if closed:
            result.append(_Statement(code, strings, index + 1, text, True))
            index = end + 1
        else:
            code, strings, _ = _blank_strings(lines[index])
            result.append(_Statement(code, strings, index + 1, lines[index], False))
            index += 1
    return result


def _matching(code, start):
    depth = 0
    for index in range(start, len(code)):
        if code[index] in "([{":
            depth += 1
        elif code[index] in ")]}":
            depth -= 1
            if depth == 0:
                return index
    return -1


def _split_arguments(text):
    parts = []
    depth = 0
    current = []
    for char in text:
        if char in "([{":
            depth += 1
        elif char in ")]}":
            depth -= 1
        if char == "," and depth == 0:
            parts.append("".join(current).strip())
            current = []
            continue
        current.append(char)
    if current:
        parts.append("".join(current).strip())
    return parts


def _receiver(code, dot):
    index = dot
    while index > 0:
        char = code[index - 1]
        if char.isalnum() or char in "_.":
            index -= 1
        elif char == ")":
            depth = 0
            while index > 0:
                index -= 1
                if code[index] == ")":
                    depth += 1
                elif code[index] == "(":
                    depth -= 1
                    if depth == 0:
                        break
        else:
            break
    match = re.match(r"[A-Za-z_]\w*", code[index:dot])
    return match.group(0) if match else ""


def _calls(code):
    result = []
    for match in re.finditer(r"\.(\w+)\s*\(", code):
        close = _matching(code, match.end() - 1)
        if close >= 0:
            result.append((match.group(1), match.start(), match.end() - 1, close))
    return result


def _top_level(arguments):
    previous = None
    while previous != arguments:
        previous = arguments
        arguments = re.sub(r"[\w.]*\([^()]*\)", " ", arguments)
    return arguments


def _kind_call(code, contains):
    best = None
    for method, dot, open_, close in _calls(code):
        if method not in METHOD_KIND:
            continue
        if not contains(code[open_ + 1:close]):
            continue
        if best is None or open_ > best[2]:
            best = (method, dot, open_, close)
    return best


def _call_layers(code, call):
    method, dot, open_, close = call
    layers = [_receiver(code, dot)]
    if METHOD_KIND[method] in TWO_LAYER_KINDS and method not in ONE_LAYER_METHODS:
        arguments = _split_arguments(code[open_ + 1:close])
        if arguments:
            first = re.match(r"[A-Za-z_]\w*", arguments[0])
            if first and not re.match(r"[\d.]+\.um", arguments[0]):
                layers.append(first.group(0))
    return tuple(name for name in layers if name)


def _description_kind(text):
    if "µm²" in text or "um2" in text or "um^2" in text:
        return "area"
    plain = re.sub(r"\([^)]*\)", " ", text).lower()
    if re.search(r"\barea\b", plain):
        return "area"
    for word, kind in DESCRIPTION_WORDS:
        if re.search(rf"\b{word}\b", plain):
            return kind
    return None


def _combine_kind(call_kind, description_kind):
    if "area" in (call_kind, description_kind):
        return "area"
    if call_kind in (None, "other", "enclosure") and description_kind in ("extension", "overlap", "enclosure"):
        return description_kind
    if call_kind and call_kind != "other":
        return call_kind
    return description_kind or "other"


# values

def _number(raw):
    if isinstance(raw, bool):
        return None
    if isinstance(raw, Decimal):
        return raw
    if isinstance(raw, int):
        return Decimal(raw)
    if isinstance(raw, float):
        return Decimal(repr(raw))
    if isinstance(raw, str):
        try:
            return Decimal(raw.strip())
        except InvalidOperation:
            return None
    return None


def _whole(value):
    return value == value.to_integral_value()


def _read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: {what} cannot be read ({error})") from None


def _read_json_rules(path):
    text = _read_text(path, "rule values")
    try:
        data = json.loads(text, parse_float=Decimal, parse_int=Decimal)
    except json.JSONDecodeError as error:
        raise RuleError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise RuleError(f"{path}: top level is not a JSON object")
    rules = data.get("drc_rules") or {}
    if not isinstance(rules, dict):
        raise RuleError(f"{path}: drc_rules is not a JSON object")
    return rules


# layer sources

def _split_variable(name):
    if "_" not in name:
        return name, "drw"
    base, purpose = name.rsplit("_", 1)
    return base, purpose


def _read_layer_definitions(path):
    definitions = {}
    unparsed = {}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)\s*$")
    loose = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|polygons|labels)\b")
    for number, text in enumerate(_read_text(path, "layer definitions").splitlines(), 1):
        code, _, _ = _blank_strings(text)
        match = pattern.match(code)
        if match:
            definitions[match.group(1)] = (int(match.group(2)), int(match.group(3)))
            continue
        match = loose.match(code)
        if match:
            unparsed[match.group(1)] = _Mention(str(path), number, text.strip())
    return definitions, unparsed


def _read_layer_map(path):
    entries = []
    for number, text in enumerate(_read_text(path, "layer map").splitlines(), 1):
        text = text.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise RuleError(f"{path}:{number}: layer map line not understood: {text}")
        entries.append((fields[0], fields[1].split(","), int(fields[2]), int(fields[3]), number))
    return entries


# lef

def _strip_lef_comments(text):
    return "\n".join(line.split("#", 1)[0] for line in text.splitlines())


def _lef_number(path, where, item, token, grid=None):
    try:
        value = Decimal(token)
    except InvalidOperation:
        raise RuleError(f"{path}: {where} {item} is not a number ({token})") from None
    nm = value * 1000
    if not _whole(nm):
        raise RuleError(f"{path}: {where} {item} {token} um is not a whole nm")
    nm = int(nm)
    if grid and nm % grid:
        raise RuleError(f"{path}: {where} {item} {token} um is off the {grid} nm grid")
    return nm


def _lef_blocks(path, text, keyword):
    # a block header has no semicolon, unlike LAYER statements inside VIA blocks
    blocks = {}
    pattern = re.compile(rf"^[ \t]*{keyword}[ \t]+(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
    for match in pattern.finditer(text):
        name = match.group(1)
        end = re.compile(rf"^[ \t]*END[ \t]+{re.escape(name)}[ \t]*$", re.MULTILINE)
        closing = end.search(text, match.end())
        if not closing:
            raise RuleError(f"{path}: {keyword} {name} has no END {name}")
        body = text[match.end():closing.start()]
        statements = [part.split() for part in body.split(";")]
        blocks.setdefault(name, [s for s in statements if s])
    return blocks


def _read_tech_lef(path, grid):
    text = _strip_lef_comments(_read_text(path, "technology LEF"))
    layers = _lef_blocks(path, text, "LAYER")
    routing = {}
    for name in ROUTING_LAYERS:
        if name not in layers:
            raise RuleError(f"{path}: LAYER {name} not found")
        items = {}
        table = None
        spacing = None
        for statement in layers[name]:
            head = statement[0].upper()
            if head in ("DIRECTION", "PITCH", "OFFSET", "WIDTH") and head not in items and len(statement) >= 2:
                items[head] = statement[1]
            elif head == "SPACINGTABLE":
                table = statement
            elif head == "SPACING" and spacing is None and len(statement) >= 2:
                spacing = statement[1]
        for item in ("DIRECTION", "PITCH", "OFFSET", "WIDTH"):
            if item not in items:
                raise RuleError(f"{path}: LAYER {name} has no {item}")
        if table is not None:
            upper = [token.upper() for token in table]
            if "WIDTH" not in upper or len(table) < upper.index("WIDTH") + 3:
                raise RuleError(f"{path}: LAYER {name} SPACINGTABLE not understood")
            spacing = table[upper.index("WIDTH") + 2]
        if spacing is None:
            raise RuleError(f"{path}: LAYER {name} has no SPACINGTABLE or SPACING")
        direction = items["DIRECTION"].lower()
        if direction not in ("horizontal", "vertical"):
            raise RuleError(f"{path}: LAYER {name} DIRECTION {items['DIRECTION']} not understood")
        where = f"LAYER {name}"
        routing[name] = RoutingLayer(
            name=name,
            direction=direction,
            pitch=_lef_number(path, where, "PITCH", items["PITCH"], grid),
            offset=_lef_number(path, where, "OFFSET", items["OFFSET"], grid),
            width=_lef_number(path, where, "WIDTH", items["WIDTH"], grid),
            spacing=_lef_number(path, where, "spacing", spacing, grid),
        )

    cuts = {}
    for name, statements in layers.items():
        kinds = [s[1].upper() for s in statements if s[0].upper() == "TYPE" and len(s) > 1]
        if kinds != ["CUT"]:
            continue
        widths = [s[1] for s in statements if s[0].upper() == "WIDTH" and len(s) > 1]
        if widths:
            cuts[name] = _lef_number(path, f"LAYER {name}", "WIDTH", widths[0], grid)

    # a cut layer without WIDTH takes the square cut of its first DEFAULT via
    vias = re.finditer(r"^[ \t]*VIA[ \t]+(\S+)[ \t]+DEFAULT[ \t]*$", text, re.MULTILINE | re.IGNORECASE)
    for match in vias:
        closing = re.compile(rf"^[ \t]*END[ \t]+{re.escape(match.group(1))}[ \t]*$", re.MULTILINE).search(text, match.end())
        if not closing:
            raise RuleError(f"{path}: VIA {match.group(1)} has no END")
        current = None
        for statement in text[match.end():closing.start()].split(";"):
            tokens = statement.split()
            if len(tokens) == 2 and tokens[0].upper() == "LAYER":
                current = tokens[1]
            elif tokens and tokens[0].upper() == "RECT" and current in layers and current not in cuts:
                kinds = [s[1].upper() for s in layers[current] if s[0].upper() == "TYPE" and len(s) > 1]
                if kinds != ["CUT"] or len(tokens) != 5:
                    continue
                where = f"VIA {match.group(1)} {current}"
                x1, y1, x2, y2 = (_lef_number(path, where, "RECT", token) for token in tokens[1:])
                if x2 - x1 == y2 - y1:
                    cuts[current] = x2 - x1
    return routing, cuts


def _read_site(path, grid):
    text = _strip_lef_comments(_read_text(path, "standard-cell LEF"))
    sites = _lef_blocks(path, text, "SITE")
    if CORE_SITE not in sites:
        raise RuleError(f"{path}: SITE {CORE_SITE} not found")
    for statement in sites[CORE_SITE]:
        if statement[0].upper() == "SIZE":
            if len(statement) != 4 or statement[2].upper() != "BY":
                raise RuleError(f"{path}: SITE {CORE_SITE} SIZE not understood")
            where = f"SITE {CORE_SITE}"
            return (
                CORE_SITE,
                _lef_number(path, where, "SIZE", statement[1], grid),
                _lef_number(path, where, "SIZE", statement[3], grid),
            )
    raise RuleError(f"{path}: SITE {CORE_SITE} has no SIZE")


# rule decks

class _DeckReader:
    def __init__(self, resolve):
        self.resolve = resolve
        self.uses = {}
        self.unparsed = {}
        self.written = {}
        self.display = {}
        self.canonical = {}
        self.problems = []

    def add_use(self, key, use):
        self.uses.setdefault(key, []).append(use)

    def add_unparsed(self, key, mention):
        self.unparsed.setdefault(key, []).append(mention)

    def mention_keys(self, text):
        keys = re.findall(r"drc_rules\[\s*['\"]([^'\"]+)['\"]", text)
        names = re.findall(r"\.output\(\s*['\"]([^'\"#]+)['\"]", text)
        result = set(keys)
        for name in names:
            key = self.resolve(name)
            result.add(key if key else name.replace(".", "_"))
        return result

    def read(self, path):
        lines = _read_text(path, "rule file").splitlines()
        if any(re.match(r"^\s*->.*\bdo\s*$", line) for line in lines):
            self.read_blocks(path, lines)
        else:
            self.read_assignments(path, lines)

    def read_assignments(self, path, lines):
        statements = _statements(lines)
        assignment = re.compile(
            rf"^\s*(\w+)\s*=\s*drc_rules\[{OPEN}(\d+){CLOSE}\]\.to_[fi]\s*(?:[-+*/]\s*[\d.]+\s*)?$"
        )
        variables = []
        for index, statement in enumerate(statements):
            if not statement.complete:
                for key in self.mention_keys(statement.text):
                    self.add_unparsed(key, _Mention(str(path), statement.line, statement.text.strip()))
                continue
            if not re.search(r"\bdrc_rules\s*\[", statement.code):
                continue
            match = assignment.match(statement.code)
            if match:
                variables.append((match.group(1), statement.strings[int(match.group(2))], index))
                continue
            keys = self.mention_keys(statement.text)
            if not keys:
                self.problems.append(f"{path}:{statement.line}: rule value read without a literal key")
            for key in keys:
                self.add_unparsed(key, _Mention(str(path), statement.line, statement.text.strip()))

        for variable, key, start in variables:
            self.read_variable(path, statements, variable, key, start)

    def read_variable(self, path, statements, variable, key, start):
        token = re.compile(rf"\b{re.escape(variable)}\b")
        reassigned = re.compile(rf"^\s*{re.escape(variable)}\s*=[^=]")
        results = {}
        found = False
        for statement in statements[start + 1:]:
            if reassigned.match(statement.code):
                break
            if not token.search(statement.code):
                outputs = re.findall(rf"(\w+)\.output\(\s*{OPEN}(\d+){CLOSE}\s*,\s*{OPEN}(\d+){CLOSE}", statement.code)
                for result, name, text in outputs:
                    if result in results:
                        self.describe(key, results.pop(result), statement.strings[int(name)], statement.strings[int(text)])
                continue
            if not statement.complete:
                self.add_unparsed(key, _Mention(str(path), statement.line, statement.text.strip()))
                continue
            call = _kind_call(statement.code, lambda arguments: token.search(_top_level(arguments)))
            if call is None:
                continue
            found = True
            use = _Use(METHOD_KIND[call[0]], _call_layers(statement.code, call), str(path), statement.line)
            target = re.match(r"^\s*(\w+)\s*=[^=]", statement.code)
            if target:
                results[target.group(1)] = use
            else:
                self.add_use(key, use)
        for use in results.values():
            self.add_use(key, use)
        if not found:
            self.add_use(key, _Use("other", (), str(path), statements[start].line))

    def describe(self, key, use, name, text):
        kind = _combine_kind(use.kind, _description_kind(text))
        self.add_use(key, _Use(kind, use.layers, use.path, use.line))
        if name.replace(".", "_").lower() == key.lower():
            self.display.setdefault(key, name)

    def read_blocks(self, path, lines):
        declaration = re.compile(rf"^\s*(\w+)\s*=\s*source\.(?:polygons|labels)\({OPEN}(\d+){CLOSE}\)\s*$")
        block = None
        for number, text in enumerate(lines, 1):
            code, strings, open_string = _blank_strings(text)
            match = declaration.match(code)
            if match and not open_string:
                numbers = re.fullmatch(r"(\d+)/(\d+)", strings[int(match.group(2))])
                if numbers and numbers.group(2) == "0":
                    self.canonical.setdefault(int(numbers.group(1)), match.group(1))
                continue
            if re.match(r"^\s*->.*\bdo\s*$", code):
                if block is not None:
                    self.read_block(path, block, False)
                block = [(number, text)]
                continue
            if block is not None:
                block.append((number, text))
                if re.match(r"^\s*end\.\(\)", code):
                    self.read_block(path, block, True)
                    block = None
                continue
            if ".output(" in text:
                for key in self.mention_keys(text):
                    self.add_unparsed(key, _Mention(str(path), number, text.strip()))
        if block is not None:
            self.read_block(path, block, False)

    def read_block(self, path, block, terminated):
        code, strings, open_string = _blank_strings("\n".join(text for _, text in block))
        parsed = {}
        if terminated and not open_string and _depth(code) == 0:
            pattern = rf"\.output\(\s*{OPEN}(\d+){CLOSE}\s*,\s*{OPEN}(\d+){CLOSE}\s*\)"
            for match in re.finditer(pattern, code):
                parsed.setdefault(strings[int(match.group(1))], strings[int(match.group(2))])
        for number, text in block:
            names = re.findall(r"\.output\(\s*['\"]([^'\"]+)['\"]", text)
            if ".output(" in text and not names:
                self.problems.append(f"{path}:{number}: output line not understood")
            for name in names:
                if name in parsed:
                    self.read_output(path, number, code, name, parsed.pop(name))
                    continue
                key = self.resolve(name) or name.replace(".", "_")
                note = "" if terminated else "block without end.(): "
                self.add_unparsed(key, _Mention(str(path), number, note + text.strip()))

    def read_output(self, path, number, body, name, description):
        written = re.search(r"=\s*(-?\d+(?:\.\d+)?)\s*$", description)
        value = Decimal(written.group(1)) if written else None

        def holds_value(arguments):
            if value is None:
                return True
            return any(Decimal(token) == value for token in re.findall(r"(\d+(?:\.\d+)?)\.um\b", arguments))

        call = _kind_call(body, holds_value) or _kind_call(body, lambda arguments: True)
        call_kind = METHOD_KIND[call[0]] if call else None
        layers = _call_layers(body, call) if call else ()
        kind = _combine_kind(call_kind, _description_kind(description))

        key = self.resolve(name) or name.replace(".", "_")
        if key.lower() == name.replace(".", "_").lower():
            self.display.setdefault(key, name)
        self.add_use(key, _Use(kind, layers, str(path), number))
        if value is not None:
            self.written.setdefault(key, []).append((name, value, str(path), number))


# table

class RuleTable:
    def __init__(self, values, grid, uses, unparsed, written, display, layers, layer_conflicts,
                 layer_variables, canonical, routing, cuts, site, kit_root, problems):
        self._values = values
        self.grid = grid
        self._uses = uses
        self._unparsed = unparsed
        self._written = written
        self._display = display
        self._layers = layers
        self._layer_conflicts = layer_conflicts
        self._layer_variables = layer_variables
        self._canonical = canonical
        self.routing = routing
        self.cuts = cuts
        self.site = site
        self._kit_root = kit_root
        self._problems = problems
        self._folded = {}
        for key in values:
            self._folded.setdefault(key.lower(), []).append(key)

    def _resolve(self, name):
        return _resolve(self._values, self._folded, name)

    def _relative(self, path):
        if self._kit_root:
            try:
                return str(Path(path).relative_to(self._kit_root))
            except ValueError:
                pass
        return str(path)

    def _layer_name(self, variable):
        if variable not in self._layer_variables:
            return variable
        number, datatype = self._layer_variables[variable]
        base, purpose = _split_variable(variable)
        name = self._canonical.get(number, base)
        if purpose == "drw":
            return name
        return f"{name}.{SUFFIX_PURPOSE.get(purpose, purpose)}"

    def rule(self, name):
        if not isinstance(name, str) or not name.strip():
            raise RuleError(f"rule name {name!r} not understood")
        key = self._resolve(name)
        if key is None:
            checked = self._uses.get(name.strip().replace(".", "_"))
            if checked:
                raise RuleError(f"rule {name} has no value: {checked[0].path}:{checked[0].line} checks it without one")
            raise RuleError(f"rule {name} is not in the rule table")
        asked = name.strip().replace("_", ".")
        display = self._display.get(key, asked) if key.lower() == name.strip().replace(".", "_").lower() else asked

        if key in self._unparsed:
            mention = self._unparsed[key][0]
            raise RuleError(f"{mention.path}:{mention.line}: rule {name}: line not understood: {mention.text}")

        raw, source = self._values[key]
        number = _number(raw)
        if number is None:
            raise RuleError(f"{source}: rule {name} has no numeric value ({raw!r})")

        for written_name, written, path, line in self._written.get(key, ()):
            if written != number:
                raise RuleError(
                    f"rule {name}: {path}:{line} writes {written} for {written_name}, "
                    f"{source} gives {number}"
                )

        kind, layers, kind_source = self._kind(key)
        if kind == "area":
            value = number * 1_000_000
            if not _whole(value):
                raise RuleError(f"{source}: rule {name} = {number} um^2 is not a whole nm^2")
        else:
            value = number * 1000
            if not _whole(value) or int(value) % self.grid:
                qualifier = " (kind unknown)" if kind == "other" else ""
                raise RuleError(f"{source}: rule {name} = {number} um is off the {self.grid} nm grid{qualifier}")
        layers = tuple(self._layer_name(layer) for layer in layers)
        return Rule(name=display, value=int(value), kind=kind, layers=layers, source=kind_source)

    def _kind(self, key):
        uses = self._uses.get(key, ())
        kinds = []
        for use in uses:
            if use.kind != "other" and use.kind not in kinds:
                kinds.append(use.kind)
        if not kinds:
            first = uses[0] if uses else None
            return "other", first.layers if first else (), self._relative(first.path) if first else ""
        # an area read as a length anywhere would loosen the grid check
        if "area" in kinds and len(kinds) > 1:
            use = next(use for use in uses if use.kind != "other")
            return "other", use.layers, self._relative(use.path)
        use = next(use for use in uses if use.kind == kinds[0])
        return kinds[0], use.layers, self._relative(use.path)

    def __getitem__(self, name):
        return self.rule(name).value

    def require(self, names):
        """Check the named rules at once and raise one error listing each problem."""
        errors = []
        for name in names:
            try:
                self.rule(name)
            except RuleError as error:
                errors.append(str(error))
        if errors:
            raise RuleError("\n".join(errors))

    def layer(self, name, purpose="drawing"):
        suffix = PURPOSE_SUFFIX.get(purpose, purpose)
        key = (name.lower(), suffix)
        if key in self._layer_conflicts:
            raise RuleError(self._layer_conflicts[key])
        if key not in self._layers:
            raise RuleError(f"layer {name} {purpose} is not in the layer definitions or the layer map")
        number, datatype, _ = self._layers[key]
        return number, datatype

    def derived(self):
        result = []
        for figure, terms in DERIVED:
            value = sum(count * self[name] for count, name in terms)
            formula = " + ".join(name if count == 1 else f"{count} {name}" for count, name in terms)
            result.append((figure, value, formula))
        return result

    def problems(self):
        """Kit lines and values that the table cannot use, for reports."""
        found = list(self._problems)
        for key, mentions in sorted(self._unparsed.items()):
            for mention in mentions:
                found.append(f"{mention.path}:{mention.line}: rule {key}: line not understood")
        for key, entries in sorted(self._written.items()):
            if key not in self._values:
                continue
            number = _number(self._values[key][0])
            for name, written, path, line in entries:
                if number is not None and written != number:
                    found.append(f"{path}:{line}: {name} writes {written}, {self._values[key][1]} gives {number}")
        return found


DERIVED = (
    ("contacted gate pitch", ((1, "Gat.a"), (2, "Cnt.f"), (1, "Cnt.a"))),
    ("uncontacted gate pitch", ((1, "Gat.a"), (1, "Gat.b"))),
    ("diffusion contact column width", ((1, "Cnt.a"), (2, "Cnt.c"))),
)


def _resolve(values, folded, name):
    key = name.strip().replace(".", "_")
    if key in values:
        return key
    matches = folded.get(key.lower(), [])
    if len(matches) == 1:
        return matches[0]
    # per-level rules (M2..M5, V2..V4) are kept once under the level letter n
    numbered = re.match(r"^([A-Za-z]+)(\d+)_(.+)$", key)
    if numbered:
        shared = f"{numbered.group(1)}n_{numbered.group(3)}"
        if shared in values:
            return shared
        matches = folded.get(shared.lower(), [])
        if len(matches) == 1:
            return matches[0]
    return None


def _kit_paths(kit, pdk_root, overrides):
    if all(overrides.values()):
        return None, {name: Path(path) for name, path in overrides.items()}
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set and no pdk_root was given")
    kit_root = Path(root) / kit
    if not kit_root.is_dir():
        raise RuleError(f"{kit_root}: kit {kit} is not installed")
    paths = {}
    for name, path in overrides.items():
        paths[name] = Path(path) if path else kit_root / KIT_PATHS[name]
    for name, path in paths.items():
        if not path.exists():
            raise RuleError(f"{path}: not found")
    return kit_root, paths


def load(kit=DEFAULT_KIT, pdk_root=None, *, default_json=None, tech_json=None, rule_dir=None,
         layer_map=None, tech_lef=None, stdcell_lef=None, layer_defs=None):
    overrides = {
        "default_json": default_json,
        "tech_json": tech_json,
        "rule_dir": rule_dir,
        "layer_map": layer_map,
        "tech_lef": tech_lef,
        "stdcell_lef": stdcell_lef,
    }
    kit_root, paths = _kit_paths(kit, pdk_root, overrides)
    rule_dir = paths["rule_dir"]
    if not rule_dir.is_dir():
        raise RuleError(f"{rule_dir}: rule directory not found")
    layer_defs = Path(layer_defs) if layer_defs else rule_dir / "layers_def.drc"

    # values, merged as the deck does: the default file wins
    default_rules = _read_json_rules(paths["default_json"])
    tech_rules = {}
    if paths["tech_json"].resolve() != paths["default_json"].resolve():
        tech_rules = _read_json_rules(paths["tech_json"])
    values = {key: (raw, str(paths["tech_json"])) for key, raw in tech_rules.items()}
    values.update({key: (raw, str(paths["default_json"])) for key, raw in default_rules.items()})

    if "grid" not in values:
        raise RuleError(f"grid is in neither {paths['default_json']} nor {paths['tech_json']}")
    grid_raw, grid_source = values["grid"]
    grid = _number(grid_raw)
    if grid is None or grid <= 0 or not _whole(grid * 1000):
        raise RuleError(f"{grid_source}: grid {grid_raw!r} is not a positive whole number of nm")
    grid = int(grid * 1000)

    # kinds and layers from the deck
    folded = {}
    for key in values:
        folded.setdefault(key.lower(), []).append(key)
    reader = _DeckReader(lambda name: _resolve(values, folded, name))
    rule_files = sorted(path for path in rule_dir.rglob("*.drc") if path.resolve() != layer_defs.resolve())
    if not rule_files:
        raise RuleError(f"{rule_dir}: no rule files (*.drc)")
    for path in rule_files:
        reader.read(path)

    # rules that only the maximal deck writes keep its literal value
    for key, entries in reader.written.items():
        if key not in values:
            name, value, path, line = entries[0]
            values[key] = (value, f"{path}:{line}")

    # layers
    variables, unparsed_layers = _read_layer_definitions(layer_defs)
    layers = {}
    conflicts = {}

    def place(base, suffix, number, datatype, source):
        key = (base.lower(), suffix)
        if key in layers and layers[key][:2] != (number, datatype):
            first = layers[key]
            conflicts[key] = (
                f"layer {base} {SUFFIX_PURPOSE.get(suffix, suffix)}: {first[2]} gives "
                f"{first[0]}/{first[1]}, {source} gives {number}/{datatype}"
            )
            return
        layers.setdefault(key, (number, datatype, source))

    for variable, (number, datatype) in variables.items():
        base, suffix = _split_variable(variable)
        place(base, suffix, number, datatype, str(layer_defs))
    for variable, mention in unparsed_layers.items():
        base, suffix = _split_variable(variable)
        conflicts[(base.lower(), suffix)] = f"{mention.path}:{mention.line}: layer line not understood: {mention.text}"

    drawn = {number: _split_variable(variable)[0] for variable, (number, datatype) in variables.items()
             if _split_variable(variable)[1] == "drw"}
    canonical = dict(reader.canonical)
    for name, types, number, datatype, line in _read_layer_map(paths["layer_map"]):
        source = f"{paths['layer_map']}:{line}"
        if name == "NAME":
            target = types[0].split("/")[0]
            if (target.lower(), "drw") in layers:
                place(target, "text", number, datatype, source)
            continue
        if name in ("COMP", "DIEAREA"):
            if number not in drawn:
                raise RuleError(f"{source}: GDS layer {number} has no drawing layer in {layer_defs}")
            place(drawn[number], "drw" if datatype == 0 else "bound", number, datatype, source)
            continue
        canonical.setdefault(number, name)
        if "NET" in types or "VIA" in types:
            place(name, "drw", number, datatype, source)
        elif set(types) <= {"PIN", "LEFPIN"}:
            place(name, "pin", number, datatype, source)
        elif types == ["FILL"]:
            place(name, "filler", number, datatype, source)
        elif types == ["LEFOBS"]:
            place(name, "obs", number, datatype, source)

    routing, cuts = _read_tech_lef(paths["tech_lef"], grid)
    site = _read_site(paths["stdcell_lef"], grid)

    return RuleTable(
        values=values,
        grid=grid,
        uses=reader.uses,
        unparsed=reader.unparsed,
        written=reader.written,
        display=reader.display,
        layers=layers,
        layer_conflicts=conflicts,
        layer_variables=variables,
        canonical=canonical,
        routing=routing,
        cuts=cuts,
        site=site,
        kit_root=kit_root,
        problems=reader.problems,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yardcells rules", description="Print the pitches derived from the kit rules.")
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("--pdk-root", default=None)
    arguments = parser.parse_args(argv)
    try:
        figures = load(arguments.kit, arguments.pdk_root).derived()
    except RuleError as error:
        print(f"yardcells rules: {error}", file=sys.stderr)
        return 1
    width = max(len(figure) for figure, _, _ in figures) + 2
    for figure, value, formula in figures:
        print(f"{figure:<{width}}{value / 1000:.3f} um  = {formula}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""The kit's own cell of the same function, and its width, for the layout reports."""

import os
import re
from functools import lru_cache
from itertools import permutations, product
from pathlib import Path

from . import logic

LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def _kit_root():
    return Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


@lru_cache(maxsize=None)
def cells(root=None):
    """name -> (width in nm, {output: (function, three_state)}) of every kit cell with a single output."""
    root = Path(root) if root else _kit_root()
    widths = {}
    for name, width in re.findall(r"^MACRO (\S+)\s*$.*?^\s*SIZE ([\d.]+) BY", (root / LEF).read_text(),
                                  re.M | re.S):
        widths[name] = round(float(width) * 1000)
    found = {}
    text = (root / LIBERTY).read_text()
    for match in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M):
        name = match.group(1)
        end = text.find("\n  cell (", match.end())
        body = text[match.end(): end if end > 0 else len(text)]
        outputs = {}
        for pin in re.finditer(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\n\s{4}\}", body, re.S):
            function = re.search(r"\bfunction\s*:\s*\"([^\"]+)\"", pin.group(2))
            if function and re.search(r"direction\s*:\s*\"?output", pin.group(2)):
                state = re.search(r"\bthree_state\s*:\s*\"([^\"]+)\"", pin.group(2))
                outputs[pin.group(1)] = (_plain(function.group(1)), _plain(state.group(1)) if state else None)
        if len(outputs) == 1 and name in widths:
            found[name] = (widths[name], outputs)
    return found


@lru_cache(maxsize=None)
def flip_flops(root=None):
    """name -> (width in nm, clocked_on, next_state, clear or None) of every kit cell with one output and an
    ff group whose state that output gives."""
    root = Path(root) if root else _kit_root()
    text = (root / LIBERTY).read_text()
    found = {}
    single = cells(root)
    for match in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M):
        name = match.group(1)
        if name not in single:
            continue
        end = text.find("\n  cell (", match.end())
        body = text[match.end(): end if end > 0 else len(text)]
        group = re.search(r"\bff\s*\(\s*\"?(\w+)\"?\s*,[^)]*\)\s*\{(.*?)\}", body, re.S)
        if group is None:
            continue
        fields = dict(re.findall(r"(\w+)\s*:\s*\"([^\"]*)\"", group.group(2)))
        width, outputs = single[name]
        (function, _), = outputs.values()
        if function.strip() != group.group(1) or "clocked_on" not in fields or "next_state" not in fields:
            continue
        found[name] = (width, fields["clocked_on"], fields["next_state"], fields.get("clear"))
    return found


def flip_flop(root=None):
    """The narrowest kit flip-flop whose next state is one input taken on the rising edge of another, as
    (name, width in nm, clear or None), or None."""
    best = None
    for name, (width, clocked_on, next_state, clear) in sorted(flip_flops(root).items()):
        if not re.fullmatch(r"\w+", clocked_on) or not re.fullmatch(r"\w+", next_state):
            continue
        if best is None or (width, name) < (best[1], best[0]):
            best = (name, width, clear)
    return best


def _plain(expression):
    # Liberty also writes AND as * and OR as +
    return expression.replace("*", "&").replace("+", "|")


def _table(function, three_state, inputs):
    output = logic.Output(function, three_state)
    return tuple(output(dict(zip(inputs, values))) for values in product((0, 1), repeat=len(inputs)))


def equivalent(function, three_state=None, root=None):
    """The narrowest kit cell whose output is the same function of its inputs under some renaming of
    them, as (name, width in nm), or None. function and three_state are Liberty expressions."""
    inputs = logic.names(function + (" " + three_state if three_state else ""))
    wanted = _table(function, three_state, inputs)
    best = None
    for name, (width, outputs) in sorted(cells(root).items()):
        (kit_function, kit_state), = outputs.values()
        kit_inputs = logic.names(kit_function + (" " + kit_state if kit_state else ""))
        if len(kit_inputs) != len(inputs) or bool(kit_state) != bool(three_state):
            continue
        for order in permutations(kit_inputs):
            try:
                table = _table(kit_function, kit_state, list(order))
            except logic.ExpressionError:
                break
            if table == wanted:
                if best is None or (width, name) < best[::-1]:
                    best = (name, width)
                break
    return best

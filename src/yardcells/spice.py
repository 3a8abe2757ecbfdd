"""One SPICE reader for both netlist paths."""

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .logic import names as logic_names
from .model import Cell, Device, Port

DEVICE_MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
}

SCALE = {
    "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
    "m": Decimal("1e-3"), "u": Decimal("1e-6"), "µ": Decimal("1e-6"), "n": Decimal("1e-9"),
    "p": Decimal("1e-12"), "f": Decimal("1e-15"),
}

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

SIZE_MIN_NM = 100
SIZE_MAX_NM = 100_000


class SpiceError(ValueError):
    pass


def parse_number(text, where):
    bare = text.strip()
    # hdl21 quotes every parameter value (w='0.74u')
    if len(bare) >= 2 and bare[0] == bare[-1] == "'":
        bare = bare[1:-1]
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmuµnpf])?[a-zA-Z]*", bare.strip().lower())
    if not match:
        raise SpiceError(f"{where}: cannot read number '{text}'")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation as error:
        raise SpiceError(f"{where}: cannot read number '{text}'") from error
    if match.group(2):
        value *= SCALE[match.group(2)]
    return value


def to_nm(text, where):
    value = parse_number(text, where) * Decimal("1e9")
    nm = int(value.to_integral_value())
    if nm != value:
        raise SpiceError(f"{where}: size {text} is not a whole number of nanometres")
    if not SIZE_MIN_NM <= nm <= SIZE_MAX_NM:
        raise SpiceError(
            f"{where}: size {text} is {nm} nm, outside {SIZE_MIN_NM} nm to {SIZE_MAX_NM} nm "
            "(a bare number is read as metres)")
    return nm


def _logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


class _Subckt:
    def __init__(self, name, pins, where):
        self.name = name
        self.pins = pins
        self.where = where
        self.pininfo = {}
        self.function = {}
        self.three_state = {}
        self.critical = []
        self.flip_flop = {}
        self.elements = []


def _split_params(tokens, where):
    positional, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise SpiceError(f"{where}: cannot read parameter '{token}'")
            params[key.lower()] = value
        else:
            positional.append(token)
    return positional, params


def _parse(text, source):
    subckts = {}
    current = None
    for number, line in _logical_lines(text, source):
        where = f"{source}:{number}"
        stripped = line.strip()
        if not stripped:
            continue
        lowered = stripped.lower()
        if stripped.startswith("*"):
            if current is None:
                continue
            body = stripped[1:].strip()
            if lowered.startswith("*.pininfo"):
                for item in stripped.split()[1:]:
                    pin, _, code = item.rpartition(":")
                    if not pin or code.upper() not in DIRECTIONS:
                        raise SpiceError(f"{where}: cannot read PININFO item '{item}'")
                    if pin not in current.pins:
                        raise SpiceError(f"{where}: PININFO names {pin}, which is not a pin of {current.name}")
                    current.pininfo[pin] = DIRECTIONS[code.upper()]
            elif body.startswith("function "):
                pin, _, expression = body[len("function "):].partition("=")
                if not pin.strip() or not expression.strip():
                    raise SpiceError(f"{where}: cannot read function line")
                current.function[pin.strip()] = expression.strip()
            elif body.startswith("three_state "):
                pin, _, expression = body[len("three_state "):].partition("=")
                if not pin.strip() or not expression.strip():
                    raise SpiceError(f"{where}: cannot read three_state line")
                current.three_state[pin.strip()] = expression.strip()
            elif body.startswith("critical "):
                pair = body.split()[1:]
                if len(pair) != 2:
                    raise SpiceError(f"{where}: a critical line names two nets")
                current.critical.append(tuple(pair))
            elif body.startswith("flip_flop "):
                words = body.split()[1:]
                if len(words) != 5 or words[1] != "clocked_on" or words[3] != "next_state":
                    raise SpiceError(f"{where}: cannot read flip_flop line (flip_flop STATE clocked_on PIN "
                                     f"next_state EXPRESSION)")
                current.flip_flop[words[0]] = {"clocked_on": words[2], "next_state": words[4]}
            continue
        if lowered.startswith(".subckt"):
            tokens = stripped.split()
            if current is not None:
                raise SpiceError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise SpiceError(f"{where}: .subckt without a name")
            pins, _ = _split_params(tokens[2:], where)
            current = _Subckt(tokens[1], pins, where)
            continue
        if lowered.startswith(".ends"):
            if current is None:
                raise SpiceError(f"{where}: .ends without .subckt")
            subckts[current.name] = current
            current = None
            continue
        if lowered.startswith(".end"):
            break
        if stripped.startswith("."):
            if lowered.split()[0] in (".global", ".param", ".option", ".options", ".include", ".lib"):
                continue
            raise SpiceError(f"{where}: unexpected control line '{stripped}'")
        if current is None:
            raise SpiceError(f"{where}: element outside a .subckt")
        kind = stripped[0].lower()
        if kind not in "mx":
            raise SpiceError(f"{where}: unexpected element '{stripped}'")
        current.elements.append((where, stripped.split()))
    if current is not None:
        raise SpiceError(f"{source}: .subckt {current.name} has no .ends")
    return subckts


def _flatten(subckts, name, prefix, mapping, block, devices, stack):
    if name in stack:
        raise SpiceError(f"recursive subcircuit {name}")
    subckt = subckts[name]

    def net(local):
        if local in mapping:
            return mapping[local]
        if local.lower() in ("0", "gnd"):
            return local
        return f"{prefix}{local}" if prefix else local

    for where, tokens in subckt.elements:
        positional, params = _split_params(tokens, where)
        element = positional[0]
        if element[0].lower() == "m":
            if len(positional) != 6:
                raise SpiceError(f"{where}: a MOS line needs drain, gate, source, bulk and model")
            nodes, model = positional[1:5], positional[5]
        else:
            model = positional[-1]
            nodes = positional[1:-1]
            if model not in DEVICE_MODELS:
                if model not in subckts:
                    raise SpiceError(f"{where}: unknown subcircuit or model '{model}'")
                child = subckts[model]
                if len(nodes) != len(child.pins):
                    raise SpiceError(f"{where}: {model} takes {len(child.pins)} nodes, got {len(nodes)}")
                instance = element[1:] if element[0].lower() == "x" else element
                child_map = {pin: net(node) for pin, node in zip(child.pins, nodes)}
                path = f"{block}.{instance}" if block else instance
                _flatten(subckts, model, f"{prefix}{instance}_", child_map, path, devices, stack + [name])
                continue
            if len(nodes) != 4:
                raise SpiceError(f"{where}: device {model} needs four nodes")
        if model not in DEVICE_MODELS:
            raise SpiceError(f"{where}: unknown device model '{model}'")
        for key in ("w", "l"):
            if key not in params:
                raise SpiceError(f"{where}: device without {key}")
        known = {"w", "l", "ng", "m", "nf"}
        unknown = set(params) - known
        if unknown:
            raise SpiceError(f"{where}: unknown device parameter {sorted(unknown)}")
        multiplier = int(parse_number(params.get("m", "1"), where))
        fingers = int(parse_number(params.get("ng", params.get("nf", "1")), where))
        if multiplier != 1:
            raise SpiceError(f"{where}: m={multiplier}; write parallel devices as fingers")
        if fingers < 1:
            raise SpiceError(f"{where}: finger count {fingers}")
        drain, gate, source, bulk = (net(node) for node in nodes)
        devices.append(Device(
            name=f"{prefix}{element}", kind=DEVICE_MODELS[model], drain=drain, gate=gate,
            source=source, bulk=bulk, w=to_nm(params["w"], where), l=to_nm(params["l"], where),
            fingers=fingers, block=block, model=model))


def read(path, cell=None, netlist_path="direct"):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such netlist")
    return parse(path.read_text(), str(path), cell, netlist_path)


def parse(text, source, cell=None, netlist_path="direct"):
    subckts = _parse(text, source)
    if not subckts:
        raise SpiceError(f"{source}: no .subckt")
    if cell is None:
        cell = list(subckts)[-1]
    if cell not in subckts:
        raise SpiceError(f"{source}: no .subckt {cell}")
    top = subckts[cell]
    missing = [pin for pin in top.pins if pin not in top.pininfo]
    if missing:
        raise SpiceError(f"{source}: *.PININFO of {cell} lacks {missing}")
    ports = []
    for pin in top.pins:
        direction = top.pininfo[pin]
        use = "signal"
        if direction == "inout" and pin.upper().startswith("VDD"):
            use = "power"
        elif direction == "inout" and pin.upper().startswith("VSS"):
            use = "ground"
        ports.append(Port(pin, direction, use))
    devices = []
    _flatten(subckts, cell, "", {pin: pin for pin in top.pins}, "", devices, [])
    if not devices:
        raise SpiceError(f"{source}: {cell} has no devices")
    for pin in top.function:
        if pin not in top.pins:
            raise SpiceError(f"{source}: function of unknown pin {pin}")
    for pin in top.three_state:
        if pin not in top.function:
            raise SpiceError(f"{source}: three_state of {pin}, which has no function")
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
    for pair in top.critical:
        unknown = [net for net in pair if net not in nets]
        if unknown:
            raise SpiceError(f"{source}: critical pair {' '.join(pair)} names no net {unknown}")
    for state, entry in top.flip_flop.items():
        for pin in logic_names(entry["clocked_on"]) + logic_names(entry["next_state"]):
            if pin not in top.pins:
                raise SpiceError(f"{source}: flip_flop {state} names {pin}, which is not a pin")
    return Cell(name=cell, ports=ports, devices=devices, critical=list(top.critical),
                function=dict(top.function), three_state=dict(top.three_state), path=netlist_path,
                flip_flop=dict(top.flip_flop))

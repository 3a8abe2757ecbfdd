import argparse
import importlib.util
import io
import os
import re
import shutil
import sys
import traceback
from pathlib import Path

from . import spice

PATHS = ("hdl21", "direct")
PATH_VARIABLE = "YARDCELLS_NETLIST"
DIRECTION_CODES = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
DECLARATIONS = {"module": callable, "FUNCTION": dict, "THREE_STATE": dict, "CRITICAL": list}


class NetlistError(ValueError):
    pass


def split_name(cell_name):
    match = re.fullmatch(r"([a-z][a-z0-9_]*?)_x(\d+)", cell_name)
    if not match:
        raise NetlistError(f"{cell_name}: a cell name ends in a drive suffix such as _x1")
    return match.group(1), int(match.group(2))


def hdl21_available():
    try:
        import hdl21  # noqa: F401
        import ihp_hdl21  # noqa: F401
    except ImportError:
        return False
    return True


def committed_netlist(cell_name, root="."):
    return Path(root) / "cells" / f"{cell_name}.spice"


def built_netlist(cell_name, root=".", build=None):
    build = Path(build) if build is not None else Path(root) / "build"
    return build / "netlist" / f"{cell_name}.spice"


def _load_source(path):
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell source")
    spec = importlib.util.spec_from_file_location(f"yardcells_cells_{path.stem}", path)
    source = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(source)
    except SyntaxError as error:
        raise NetlistError(f"{path}:{error.lineno}: {error.msg}") from error
    except Exception as error:
        raise NetlistError(f"{path}:{_line_in(path, error)}: {type(error).__name__}: {error}") from error

    for item, kind in DECLARATIONS.items():
        if not hasattr(source, item):
            raise NetlistError(f"{path}: {item} is not declared")
        value = getattr(source, item)
        valid = callable(value) if kind is callable else isinstance(value, kind)
        if not valid:
            raise NetlistError(f"{path}: {item} is not a {getattr(kind, '__name__', kind)}")
    return source


def _line_in(path, error):
    """The last line of the cell source that the failure passed through."""
    found = "?"
    for frame in traceback.extract_tb(error.__traceback__):
        if Path(frame.filename).resolve() == Path(path).resolve():
            found = frame.lineno
    return found


def _expressions(declared, item, path, allowed):
    for pin, expression in declared.items():
        if pin not in allowed:
            raise NetlistError(f"{path}: {item} of {pin}, which is not one of {sorted(allowed)}")
        if not isinstance(expression, str) or not expression.strip() or "\n" in expression:
            raise NetlistError(f"{path}: {item} of {pin} is not a one-line expression")


def _annotations(source, module, path):
    pininfo = []
    outputs = []
    for name, port in module.ports.items():
        code = DIRECTION_CODES.get(port.direction.name)
        if code is None:
            raise NetlistError(f"{path}: port {name} of {module.name} has no direction")
        pininfo.append(f"{name}:{code}")
        if code == "O":
            outputs.append(name)

    _expressions(source.FUNCTION, "FUNCTION", path, outputs)
    _expressions(source.THREE_STATE, "THREE_STATE", path, list(source.FUNCTION))
    missing = [pin for pin in outputs if pin not in source.FUNCTION]
    if missing:
        raise NetlistError(f"{path}: FUNCTION lacks outputs {missing}")
    for pair in source.CRITICAL:
        if (not isinstance(pair, (tuple, list)) or len(pair) != 2
                or not all(isinstance(net, str) and net and " " not in net for net in pair)):
            raise NetlistError(f"{path}: CRITICAL entry {pair!r} is not a pair of net names")

    lines = ["*.PININFO " + " ".join(pininfo)]
    lines += [f"* function {pin} = {source.FUNCTION[pin]}" for pin in outputs]
    lines += [f"* three_state {pin} = {expression}" for pin, expression in source.THREE_STATE.items()]
    lines += [f"* critical {first} {second}" for first, second in source.CRITICAL]
    for state, entry in getattr(source, "FLIP_FLOP", {}).items():
        if (not isinstance(entry, dict) or set(entry) != {"clocked_on", "next_state"}
                or any(" " in str(value) or not value for value in entry.values())):
            raise NetlistError(f"{path}: FLIP_FLOP {state!r} needs a clocked_on pin and a next_state "
                               f"expression without spaces")
        lines.append(f"* flip_flop {state} clocked_on {entry['clocked_on']} next_state {entry['next_state']}")
    return [line + "\n" for line in lines]


def _insert_after_subckt(text, cell_name, extra):
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell_name:
            break
    else:
        raise NetlistError(f"{cell_name}: hdl21 wrote no .SUBCKT {cell_name}")

    # the pin list of the .SUBCKT statement sits on continuation lines
    end = index + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return "".join(lines[:end] + extra + lines[end:])


def elaborate(cell_name, root=".", build=None):
    import hdl21 as h

    root = Path(root)
    family, drive = split_name(cell_name)
    source_path = root / "cells" / f"{family}.py"
    source = _load_source(source_path)

    try:
        module = source.module(drive)
    except KeyError as error:
        raise NetlistError(f"{source_path}: module({drive}) has no drive {error}") from error
    if not isinstance(module, h.Module) or module.name != cell_name:
        raise NetlistError(f"{source_path}: module({drive}) does not return the module {cell_name}")

    extra = _annotations(source, module, source_path)
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    text = _insert_after_subckt(buffer.getvalue(), cell_name, extra)

    target = built_netlist(cell_name, root, build)
    if target.resolve() == committed_netlist(cell_name, root).resolve():
        raise NetlistError(f"{target}: the build folder would overwrite the committed netlist")
    target.parent.mkdir(parents=True, exist_ok=True)
    with open(target, "w", encoding="utf-8", newline="\n") as stream:
        stream.write(text)
    return target


def choose_path(path=None):
    if path is None:
        path = os.environ.get(PATH_VARIABLE) or None
        where = PATH_VARIABLE
    else:
        where = "netlist path"
    if path is not None and path not in PATHS:
        raise NetlistError(f"{where}: '{path}' is not one of {', '.join(PATHS)}")
    if path is None:
        return "hdl21" if hdl21_available() else "direct"
    if path == "hdl21" and not hdl21_available():
        raise NetlistError(f"{where}: the hdl21 path needs hdl21 and ihp_hdl21, which do not import")
    return path


def _load(cell_name, root, path, build):
    path = choose_path(path)
    if path == "hdl21":
        netlist_file = elaborate(cell_name, root, build)
    else:
        split_name(cell_name)
        netlist_file = committed_netlist(cell_name, root)
    cell = spice.read(netlist_file, cell_name, path)
    print(f"netlist: {cell_name} via {path}", file=sys.stderr)
    return cell, netlist_file


def load(cell_name, root=".", path=None, build=None):
    return _load(cell_name, root, path, build)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yardcells netlist")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--update", action="store_true",
                        help="copy build/netlist/CELL.spice over cells/CELL.spice")
    parser.add_argument("--path", choices=PATHS, help=f"force a netlist path (default: {PATH_VARIABLE} or auto)")
    parser.add_argument("--root", default=".", help="repository folder")
    parser.add_argument("--build", help="build folder (default: ROOT/build)")
    args = parser.parse_args(argv)

    status = 0
    for cell_name in args.cells:
        try:
            cell, netlist_file = _load(cell_name, args.root, args.path, args.build)
            print(f"{cell_name} {cell.path} {netlist_file}")
            if args.update:
                if cell.path != "hdl21":
                    raise NetlistError(f"{cell_name}: --update needs the hdl21 path, and the direct path ran")
                committed = committed_netlist(cell_name, args.root)
                shutil.copyfile(netlist_file, committed)
                print(f"{cell_name} updated {committed}")
        except (NetlistError, spice.SpiceError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Build driver: netlist, stick, layout and views of each cell under build/."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import budget, conditions, kit, layout, liberty, netlist, spice, stick, views
from . import rules as rule_table
from . import template as rows
from .char import run as characteriser
from .route import cell as router
from .route import hint as hints

CELLS = ["ya_cinv2_x1", "ya_acff_x1"]
# cells with a schematic and no layout yet; their netlists are elaborated again with every build
SCHEMATIC_ONLY = ["ya_bcdmr_acff_x1"]
CONFIG = "signoff/yardcells.toml"
TYPICAL = "tt"


def cpu_seconds():
    """CPU time of this process and of its finished workers, which route the sticks of the local search."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def synthesise(model, table, template, hint=None):
    """The cell routed on its hint, or by the full search of ranked sticks, and its drawing."""
    started = cpu_seconds()
    routed = router.route_ranked(model, table, template, hint)
    layout_db, drawing = layout.draw(routed.stick, routed.graph, routed.route, table, template)
    routed.seconds = cpu_seconds() - started
    return routed, layout_db, drawing


def kit_match(model):
    """(name, width, clear or None) of the kit's cell of the same function and three-state condition, or
    None; for a flip-flop, the kit's narrowest D flip-flop, whose clear the report names."""
    if model.flip_flop:
        return kit.flip_flop()
    outputs = [port.name for port in model.ports if port.direction == "output" and port.use == "signal"]
    if len(outputs) != 1 or outputs[0] not in model.function:
        return None
    found = kit.equivalent(model.function[outputs[0]], model.three_state.get(outputs[0]))
    return None if found is None else (*found, None)


def report(model, routed, drawing, template):
    chosen = routed.stick
    match = kit_match(model)
    same = f"{match[0]}, {match[1] / 1000:.2f} um" if match else "none of the same function"
    if match and match[2]:
        same += f" (it also has the clear {match[2]})"
    lines = [
        f"cell           {model.name}",
        f"netlist path   {model.path}",
        f"width          {drawing.width / 1000:.2f} um, {drawing.width // template.site_width} sites",
        f"kit cell       {same}",
        f"columns        {chosen.width} drawn, {chosen.lower_bound} minimum from the Euler paths "
        f"(gate columns plus diffusion breaks)",
        f"breaks         {chosen.breaks}",
        f"route hint     {routed.hint}",
        (f"candidate      the hint's stick, from the {routed.source} sticks" if routed.hint == "used" else
         f"candidate      {routed.candidate + 1} of the {routed.source} sticks"
         + (", after every exact stick failed" if routed.source != "exact" else "")),
        f"router         {routed.iterations} PathFinder rounds, {routed.trials} pin trials, "
        f"{routed.settled} routes kept by the counted pass, {routed.seconds:.2f} CPU-s",
        f"shapes         {drawing.shapes}",
    ]
    for reason in routed.rejected:
        lines.append(f"rejected       {reason}")
    for name, points in drawing.pins.items():
        where = " ".join(f"({x / 1000:.2f},{y / 1000:.2f})" for x, y in points)
        lines.append(f"pin {name:<10} {len(points)} access points {where}")
    lines.append("")
    lines.append(stick.describe(chosen))
    return "\n".join(lines) + "\n"


def build(names, root=".", views_too=True):
    models = layouts(names, root, views_too)
    if views_too:
        for name in SCHEMATIC_ONLY:
            model = netlist.load(name, Path(root))
            print(f"netlist: {name} via {model.path}, schematic only")
        extract(names, root)
        characterise(names, root, models)
        verilog(names, root, models)


def layouts(names, root=".", views_too=True, hinted=True):
    """Draw each cell, from its committed route hint where hinted and the hint holds; return the netlist
    models that were drawn, by name."""
    root = Path(root)
    models = {}
    table = rule_table.load()
    template = rows.single(table)
    for name in names:
        started = cpu_seconds()
        model = netlist.load(name, root)
        routed, layout_db, drawing = synthesise(model, table, template, read_hint(name, root) if hinted else None)
        chosen = routed.stick
        hint_path = root / "build" / "route" / f"{name}.route"
        hint_path.parent.mkdir(parents=True, exist_ok=True)
        hint_path.write_text(hints.write(routed, table, template))
        models[name] = model
        if model.path == "direct":
            # nothing was elaborated, so no netlist may be taken for a rebuilt one
            netlist.built_netlist(name, root).unlink(missing_ok=True)
        gds = root / "build" / "gds" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        layout_db.write(str(gds))
        elapsed = cpu_seconds() - started
        text = report(model, routed, drawing, template)
        reports = root / "build" / "reports"
        reports.mkdir(parents=True, exist_ok=True)
        (reports / f"{name}.txt").write_text(text)
        print(f"layout: {name} via {model.path}, {drawing.width / 1000:.2f} um wide, "
              f"{chosen.width}/{chosen.lower_bound} columns, {drawing.shapes} shapes, {routed.iterations} "
              f"router rounds, {elapsed:.2f} CPU-s, route hint {routed.hint}")
        if views_too:
            path = root / "build" / "lef" / f"{name}.lef"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(views.lef(model, drawing, template))
    if views_too:
        site = root / "build" / "lef" / "yardcells_sites.lef"
        site.write_text(views.site_lef(template))
    return models


def read_hint(name, root="."):
    """The committed route hint of a cell, or None when it has none; a garbled hint stops the build."""
    path = Path(root) / "cells" / f"{name}.route"
    if not path.is_file():
        return None
    return hints.read(path.read_text(), str(path))


def extract(names, root="."):
    root = Path(root)
    for name in names:
        (root / "build" / "extracted" / f"{name}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", CONFIG, *names]
    finished = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if finished.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed: {(finished.stderr or finished.stdout).strip()}")
    for name in names:
        if not (root / "build" / "extracted" / f"{name}.spice").is_file():
            raise RuntimeError(f"{' '.join(command)} wrote no build/extracted/{name}.spice")
    print(f"extract: {' '.join(names)}")


def characterise(names, root=".", models=None, seeded=True):
    root = Path(root)
    found, corners, results = characteriser.characterise(names, root, models=models, seeded=seeded)
    folder = root / "build" / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        text = liberty.library(corner.library, corner, found, [results[(name, corner.name)] for name in names],
                               f"{corner.library}: written by {liberty.GENERATOR} from the ngspice runs of "
                               f"yardcells.char on the extracted cells; do not edit")
        (folder / f"{corner.library}.lib").write_text(text)
        print(f"liberty: build/lib/{corner.library}.lib")


def typical_library(root="."):
    corner = conditions.corner(TYPICAL, root)
    return Path(root) / "lib" / f"{corner.library}.lib"


def verilog(names, root=".", models=None):
    root = Path(root)
    source = typical_library(root)
    if not source.is_file():
        raise RuntimeError(f"{source}: no committed typical Liberty for the Verilog delays; run make update")
    held = {group.name for group in liberty.parse(source.read_text()).find("cell")}
    for name in names:
        model = (models or {}).get(name) or netlist.load(name, root)
        path = root / "build" / "verilog" / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        if name not in held:
            raise RuntimeError(f"{source}: no cell {name} for the Verilog delays; run make update")
        path.write_text(views.verilog(model, source))


def update(names, root="."):
    root = Path(root)
    # the full search writes the hints that are committed
    models = layouts(names, root, hinted=False)
    extract(names, root)
    # the committed Liberty must not depend on the one before it, so its searches start from their neighbours
    characterise(names, root, models, seeded=False)
    copies = [(root / "build" / "lef" / "yardcells_sites.lef", root / "lef" / "yardcells_sites.lef")]
    copies += [(path, root / "lib" / path.name) for path in sorted((root / "build" / "lib").glob("*.lib"))]
    for name in names:
        copies += [
            (root / "build" / "lef" / f"{name}.lef", root / "lef" / f"{name}.lef"),
            (root / "build" / "netlist" / f"{name}.spice", root / "cells" / f"{name}.spice"),
            (root / "build" / "route" / f"{name}.route", root / "cells" / f"{name}.route"),
        ]
    for name in SCHEMATIC_ONLY:
        netlist.load(name, root)
        copies.append((root / "build" / "netlist" / f"{name}.spice", root / "cells" / f"{name}.spice"))
    _copy(copies)

    # the Verilog delays come from the Liberty just committed
    verilog(names, root, models)
    _copy([(root / "build" / "verilog" / f"{name}.v", root / "verilog" / f"{name}.v") for name in names])


def _copy(copies):
    for source, target in copies:
        if not source.is_file():
            raise FileNotFoundError(f"{source}: not built; run make first")
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
        print(f"update: {target}")


def benchmark(names, root=".", repeat=3):
    """Layout time of each cell and of each case in tests/cases/stick with the router's work, by the full
    search without hints and, where a hint is committed, on the hint."""
    root = Path(root)
    table = rule_table.load()
    template = rows.single(table)
    items = [(name, netlist.load(name, root), read_hint(name, root)) for name in names]
    for path in sorted((root / CASES).glob("*.spice")):
        try:
            items.append((f"case {path.stem}", spice.read(path), case_hint(path)))
        except (spice.SpiceError, ValueError) as error:
            print(f"case {path.stem}: not read ({error})")
    print(f"{'cell':<26} {'route':<6} {'runs':>4} {'CPU-s per layout':>17} {'router rounds':>14} {'pin trials':>11} "
          f"{'width um':>9} {'columns':>8} {'minimum':>8}  kit cell of the same function")
    library = [0.0, 0]      # CPU seconds and rounds of the library cells' full searches
    for name, model, hint in items:
        match = kit_match(model)
        same = f"{match[0]} {match[1] / 1000:.2f} um" if match else "-"
        for mode, given in (("full", None), ("hint", hint)):
            if mode == "hint" and given is None:
                continue
            started = cpu_seconds()
            try:
                for _ in range(repeat):
                    routed, _, drawing = synthesise(model, table, template, given)
            except (stick.StickError, layout.LayoutError, router.RoutingError, ValueError) as error:
                print(f"{name:<26} {mode:<6} does not route: {error}")
                continue
            per_run = (cpu_seconds() - started) / repeat
            if mode == "hint" and routed.hint != "used":
                print(f"{name:<26} {mode:<6} hint {routed.hint}")
                continue
            print(f"{name:<26} {mode:<6} {repeat:>4} {per_run:>17.3f} {routed.iterations:>14} {routed.trials:>11} "
                  f"{drawing.width / 1000:>9.2f} {routed.stick.width:>8} {routed.stick.lower_bound:>8}  {same}")
            if mode == "full" and name in names:
                library[0] += per_run
                library[1] += routed.iterations
    if library[1]:
        cost = library[0] / library[1]
        minutes = budget.library_rounds() * cost / 60 / budget.CORES
        print(f"router cost: the full searches of {', '.join(names)} took {library[0]:.2f} CPU-s over "
              f"{library[1]} rounds, {cost * 1000:.1f} ms a round, against the recorded "
              f"{budget.ROUND_SECONDS * 1000:.1f} ms (drift {round(100 * (cost / budget.ROUND_SECONDS - 1)):+d} %); "
              f"the library's {budget.library_rounds()} rounds would take {minutes:.2f} min on {budget.CORES} cores "
              f"at this cost (line {budget.LAYOUT_MINUTES} min); reported only")


CASES = Path("tests") / "cases" / "stick"


def case_hint(path):
    """The committed hint of a case of tests/cases/stick, or None."""
    hint_path = path.with_suffix(".route")
    return hints.read(hint_path.read_text(), str(hint_path)) if hint_path.is_file() else None


def write_case_hints(names, root="."):
    """Route each named case of tests/cases/stick by the full search and write its hint beside it."""
    table = rule_table.load()
    template = rows.single(table)
    for name in names:
        path = Path(root) / CASES / f"{name}.spice"
        routed, _, drawing = synthesise(spice.read(path), table, template)
        path.with_suffix(".route").write_text(hints.write(routed, table, template))
        print(f"hint: {path.with_suffix('.route')}, {drawing.width / 1000:.2f} um, {routed.iterations} rounds")


def check_hints(names, root="."):
    """Route each library cell and each case of tests/cases/stick that commits a hint by the full search,
    and fail unless every committed hint is the one that the full search writes now."""
    root = Path(root)
    table = rule_table.load()
    template = rows.single(table)
    items = [(name, netlist.load(name, root), root / "cells" / f"{name}.route") for name in names]
    items += [(f"case {path.stem}", None, path) for path in sorted((root / CASES).glob("*.route"))]
    stale = []
    counts = {"cells": [], "cases": []}
    for name, model, path in items:
        if model is None:
            model = spice.read(path.with_suffix(".spice"))
        if not path.is_file():
            stale.append(f"{name}: no committed hint {path}")
            continue
        started = cpu_seconds()
        routed, layout_db, drawing = synthesise(model, table, template)
        seconds = cpu_seconds() - started
        counts["cases" if name.startswith("case ") else "cells"].append(
            {"name": name.removeprefix("case "), "rounds": routed.iterations, "trials": routed.trials,
             "cpu_seconds": round(seconds, 3)})
        text = path.read_text()
        again = "make hints" if name.startswith("case ") else "make update"
        if hints.write(routed, table, template) != text:
            stale.append(f"{name}: {path} is not the hint that the full search writes now "
                         f"({drawing.width / 1000:.2f} um); run {again}")
            continue
        # the build must take the hint and draw the full search's shapes from it
        hinted, hinted_db, hinted_drawing = synthesise(model, table, template, hints.read(text, str(path)))
        if hinted.hint != "used" or _shapes(hinted_db, hinted_drawing) != _shapes(layout_db, drawing):
            stale.append(f"{name}: the build does not draw {path} as the full search does "
                         f"(route hint {hinted.hint})")
            continue
        print(f"hint: {name} is the full search's, {drawing.width / 1000:.2f} um, {routed.iterations} rounds, "
              f"{seconds:.1f} CPU-s")
    # the full searches' round counts, which yardcells budget router judges
    report = root / budget.ROUNDS_REPORT
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(counts, indent=1) + "\n")
    if stale:
        raise RuntimeError("; ".join(stale))


def _shapes(layout_db, drawing):
    found = set()
    for index in layout_db.layer_indexes():
        info = layout_db.get_info(index)
        found.update((info.layer, info.datatype, str(shape)) for shape in drawing.cell.shapes(index).each())
    return found


def main(argv):
    command = argv[0] if argv else "build"
    given = [a for a in argv[1:] if not a.startswith("-")]
    names = given or CELLS
    if command == "build":
        build(names)
    elif command == "layout":
        build(names, views_too=False)
    elif command == "update":
        update(names)
    elif command == "bench":
        benchmark(names)
    elif command == "hints":
        if "--check" in argv:
            check_hints(names)
        elif not given:
            raise ValueError("yardcells hints: name the cases of tests/cases/stick to write hints for")
        else:
            write_case_hints(given)
    else:
        print(f"yardcells: unknown command {command}; commands are build, layout, update, bench, hints, "
              f"rules, template, budget, block, netlist, sizing, compare and schematic-compare", file=sys.stderr)
        return 2
    return 0

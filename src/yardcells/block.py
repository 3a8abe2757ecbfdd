"""Routed block: platform copy, OpenROAD-flow-scripts run and report."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import conditions

CONFIG = "signoff/yardcells.toml"
PLATFORM = "ihp-sg13g2"
TYPICAL = "tt"
SLOW = "ss"
SITES_LEF = "yardcells_sites.lef"
DOUBLE_SITE = "ya_dh"

# Platform files that the block does not use: the SRAM macros and the pad ring.
SKIPPED = re.compile(r"^(RM_IHPSG13_|sg13g2_io|bondpad_)")

# Routing tracks of Metal1 to Metal5: the 0.48 um site grid in x and the
# 0.42 um row track grid in y, both from the origin, so that every pin access
# point of a yardcells cell lies on a track. The TopMetal tracks are the
# platform's.
TRACK_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
X_PITCH_UM = 0.48
Y_PITCH_UM = 0.42
TOP_TRACKS = [
    "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28",
    "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0",
]

FINAL = ["6_final.odb", "6_final.gds"]


class BlockError(Exception):
    pass


@dataclass
class Overlay:
    platform: Path
    added: list          # paths, relative to the platform copy, of the yardcells files
    copied: list         # paths, relative to the platform copy, taken from $FLOW_HOME


def library_cells(root="."):
    """The cells of the sign-off configuration, which the block must all use."""
    path = Path(root) / CONFIG
    if not path.is_file():
        raise BlockError(f"{path}: no sign-off configuration")
    cells = tomllib.loads(path.read_text()).get("library", {}).get("cells")
    if not cells:
        raise BlockError(f"{path}: [library] lists no cells")
    return list(cells)


def tracks_tcl():
    lines = ["# Routing tracks of the yardcells block: written by yardcells.block; do not edit"]
    for layer in TRACK_LAYERS:
        lines.append(f"make_tracks {layer} -x_offset 0.0 -x_pitch {X_PITCH_UM} "
                     f"-y_offset 0.0 -y_pitch {Y_PITCH_UM}")
    lines += TOP_TRACKS
    return "\n".join(lines) + "\n"


def views(cells, root="."):
    """The built views that the flow needs: (source, name in the copy) pairs.

    Every cell needs its LEF, GDS and the Liberty of the typical and slow corners;
    a missing file stops the block with its path.
    """
    root = Path(root)
    libraries = {c.name: c.library for c in conditions.corners(root)}
    for corner in (TYPICAL, SLOW):
        if corner not in libraries:
            raise BlockError(f"{conditions.LIMITS}: no corner named {corner}")
    wanted = [(root / "build" / "lef" / SITES_LEF, f"lef/{SITES_LEF}")]
    wanted += [(root / "build" / "lef" / f"{cell}.lef", f"lef/{cell}.lef") for cell in cells]
    wanted += [(root / "build" / "gds" / f"{cell}.gds", f"gds/{cell}.gds") for cell in cells]
    wanted += [(root / "build" / "lib" / f"{libraries[c]}.lib", f"lib/{libraries[c]}.lib")
               for c in (TYPICAL, SLOW)]
    missing = [str(source) for source, _ in wanted if not source.is_file()]
    if missing:
        raise BlockError(f"missing view{'s' if len(missing) > 1 else ''} for the block: {', '.join(missing)}; "
                         f"run make first")
    return wanted, libraries


def library_cells_in(path):
    text = Path(path).read_text()
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", text, re.M))


def overlay(root=".", flow_home=None, dest=None, cells=None):
    """Write the platform copy and return what it holds."""
    root = Path(root).resolve()
    flow_home = Path(flow_home or os.environ.get("FLOW_HOME") or "")
    source = flow_home / "platforms" / PLATFORM
    if not (source / "config.mk").is_file():
        raise BlockError(f"{source}: no {PLATFORM} platform of OpenROAD-flow-scripts (is FLOW_HOME set?)")
    cells = cells or library_cells(root)
    wanted, libraries = views(cells, root)
    for cell in cells:
        lef_text = (root / "build" / "lef" / f"{cell}.lef").read_text()
        if not re.search(rf"^MACRO\s+{re.escape(cell)}\s*$", lef_text, re.M):
            raise BlockError(f"{root / 'build' / 'lef' / (cell + '.lef')}: no MACRO {cell}")
        for corner in (TYPICAL, SLOW):
            lib = root / "build" / "lib" / f"{libraries[corner]}.lib"
            if cell not in library_cells_in(lib):
                raise BlockError(f"{lib}: no cell {cell}")
    sites = (root / "build" / "lef" / SITES_LEF).read_text()
    if not re.search(rf"^SITE\s+{DOUBLE_SITE}\s*$", sites, re.M):
        raise BlockError(f"{root / 'build' / 'lef' / SITES_LEF}: no SITE {DOUBLE_SITE}")

    dest = Path(dest) if dest else root / "build" / "block" / "platform"
    if dest.exists():
        shutil.rmtree(dest)
    copied = []
    for path in sorted(source.rglob("*")):
        relative = path.relative_to(source)
        if path.is_dir() or SKIPPED.match(path.name) or relative.name in ("make_tracks.tcl", "pdn.tcl"):
            continue
        target = dest / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
        copied.append(str(relative))
    (dest / "make_tracks.tcl").write_text(tracks_tcl())

    added = []
    for view, name in wanted:
        target = dest / "yardcells" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(view, target)
        added.append(f"yardcells/{name}")
    (dest / "yardcells.mk").write_text(makefile_fragment(cells, libraries))
    return Overlay(dest, added, copied)


def makefile_fragment(cells, libraries):
    here = "$(PLATFORM_DIR)/yardcells"
    lefs = [f"{here}/lef/{SITES_LEF}"] + [f"{here}/lef/{cell}.lef" for cell in cells]
    gds = [f"{here}/gds/{cell}.gds" for cell in cells]
    typical = f"{here}/lib/{libraries[TYPICAL]}.lib"
    slow = f"{here}/lib/{libraries[SLOW]}.lib"
    lines = [
        "# yardcells views added to the platform copy: written by yardcells.block; do not edit",
        f"# cells: {' '.join(cells)}",
        "export ADDITIONAL_LEFS = " + " ".join(lefs),
        "export ADDITIONAL_GDS = " + " ".join(gds),
        f"export ADDITIONAL_LIBS = {typical}",
        f"export ADDITIONAL_TYP_LIBS = {typical}",
        f"export ADDITIONAL_SLOW_LIBS = {slow}",
    ]
    return "\n".join(lines) + "\n"


def flow_command(root, jobs):
    root = Path(root).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise BlockError("FLOW_HOME is not set: the block needs OpenROAD-flow-scripts")
    return [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={root / 'block' / 'config.mk'}",
        f"YARDCELLS_ROOT={root}",
        f"WORK_HOME={root / 'build' / 'block' / 'work'}",
        f"NUM_CORES={jobs}",
        "finish",
    ]


def results_dir(root):
    return Path(root).resolve() / "build" / "block" / "work" / "results" / PLATFORM / "yardcells_block" / "base"


def logs_dir(root):
    return Path(root).resolve() / "build" / "block" / "work" / "logs" / PLATFORM / "yardcells_block" / "base"


# The flow's own figures, from its metrics files, that the block report gives.
METRICS = {
    "cells": ("6_report.json", "finish__design__instance__count"),
    "fill": ("6_report.json", "finish__design__instance__count__class:fill_cell"),
    "cell_area_um2": ("6_report.json", "finish__design__instance__area"),
    "core_area_um2": ("6_report.json", "finish__design__core__area"),
    "utilisation": ("6_report.json", "finish__design__instance__utilization"),
    "wire_um": ("5_2_route.json", "detailedroute__route__wirelength"),
    "drop_vdd_v": ("6_report.json", "finish__design_powergrid__drop__worst__net:VDD__corner:default"),
    "drop_vss_v": ("6_report.json", "finish__design_powergrid__drop__worst__net:VSS__corner:default"),
}

# How far the second count from the final DEF may lie from the flow's figure.
AREA_TOLERANCE = 0.001      # relative, cell and core area
UTILISATION_TOLERANCE = 0.005
WIRE_TOLERANCE = 0.02       # relative: the DEF's wire centre lines against the router's count


def flow_metrics(logs):
    figures = {}
    for key, (name, metric) in METRICS.items():
        path = Path(logs) / name
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise BlockError(f"{path}: no metrics file of the flow") from None
        except json.JSONDecodeError as error:
            raise BlockError(f"{path}: unreadable metrics ({error})") from None
        value = data.get(metric)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BlockError(f"{path}: no number for {metric}")
        figures[key] = value
    return figures


def lef_sizes(paths):
    """MACRO and SITE sizes in um from LEF files."""
    sizes = {}
    for path in paths:
        text = Path(path).read_text()
        for kind, name, body in re.findall(r"^\s*(MACRO|SITE)\s+(\S+)\s*\n(.*?)^\s*END\s+\2\s*$", text, re.M | re.S):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
            if size:
                sizes[name] = (float(size.group(1)), float(size.group(2)))
    return sizes


def _section(text, name, path):
    found = re.search(rf"^{name}\s+(\d+)\s*;(.*?)^END {name}\s*$", text, re.M | re.S)
    if not found:
        raise BlockError(f"{path}: no {name} section")
    return int(found.group(1)), found.group(2)


def def_figures(def_path, sizes, fill_cells):
    """Count the block's figures again from its final DEF."""
    path = Path(def_path)
    if not path.is_file():
        raise BlockError(f"{path}: no final DEF")
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    if not units:
        raise BlockError(f"{path}: no UNITS DISTANCE MICRONS")
    per_um = int(units.group(1))

    declared, body = _section(text, "COMPONENTS", path)
    entries = [e.strip() for e in body.split(";") if e.strip()]
    if len(entries) != declared:
        raise BlockError(f"{path}: COMPONENTS declares {declared} and lists {len(entries)}")
    cells = fill = 0
    area = 0.0
    masters = {}
    for entry in entries:
        words = entry.split()
        if len(words) < 3 or words[0] != "-":
            raise BlockError(f"{path}: unread component '{entry[:60]}'")
        master = words[2]
        if master not in sizes:
            raise BlockError(f"{path}: component {words[1]} of {master}, which no LEF defines")
        if master in fill_cells:
            fill += 1
            continue
        cells += 1
        masters[master] = masters.get(master, 0) + 1
        width, height = sizes[master]
        area += width * height

    core = 0.0
    rows = re.findall(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)", text, re.M)
    for _, site, _, _, across, up in rows:
        if site != "CoreSite":
            continue
        if site not in sizes:
            raise BlockError(f"{path}: no LEF size for site {site}")
        width, height = sizes[site]
        core += int(across) * width * int(up) * height
    if core <= 0:
        raise BlockError(f"{path}: no CoreSite rows")

    _, nets = _section(text, "NETS", path)
    wire = 0
    for segment in re.finditer(r"\(\s*(-?\d+)\s+(-?\d+)(?:\s+-?\d+)?\s*\)\s*\(\s*(\*|-?\d+)\s+(\*|-?\d+)(?:\s+-?\d+)?\s*\)", nets):
        x0, y0, x1, y1 = segment.groups()
        x1 = x0 if x1 == "*" else x1
        y1 = y0 if y1 == "*" else y1
        wire += abs(int(x1) - int(x0)) + abs(int(y1) - int(y0))
    return {
        "cells": cells, "fill": fill, "cell_area_um2": area, "core_area_um2": core,
        "utilisation": area / core, "wire_um": wire / per_um, "masters": masters,
    }


def compare(flow, counted):
    """Name every figure where the flow and the second count from the DEF disagree."""
    problems = []
    for key in ("cells", "fill"):
        if flow[key] != counted[key]:
            problems.append(f"{key}: the flow reports {flow[key]}, the DEF holds {counted[key]}")
    for key in ("cell_area_um2", "core_area_um2"):
        if abs(flow[key] - counted[key]) > AREA_TOLERANCE * max(abs(counted[key]), 1e-9):
            problems.append(f"{key}: the flow reports {flow[key]:.2f}, the DEF gives {counted[key]:.2f}")
    if abs(flow["utilisation"] - counted["utilisation"]) > UTILISATION_TOLERANCE:
        problems.append(f"utilisation: the flow reports {flow['utilisation']:.4f}, "
                        f"the DEF gives {counted['utilisation']:.4f}")
    if abs(flow["wire_um"] - counted["wire_um"]) > WIRE_TOLERANCE * max(counted["wire_um"], 1e-9):
        problems.append(f"wire_um: the flow reports {flow['wire_um']:.0f}, the DEF gives {counted['wire_um']:.0f}")
    return problems


def report(root, platform=None):
    """The block's figures: the flow's metrics, each counted again from the final DEF."""
    root = Path(root).resolve()
    platform = Path(platform) if platform else root / "build" / "block" / "platform"
    lefs = [platform / "lef" / "sg13g2_stdcell.lef"] + sorted((platform / "yardcells" / "lef").glob("*.lef"))
    sizes = lef_sizes(lefs)
    flow = flow_metrics(logs_dir(root))
    counted = def_figures(results_dir(root) / "6_final.def", sizes, fill_cells(root))
    problems = compare(flow, counted)
    if problems:
        raise BlockError("the flow's figures and the final DEF disagree: " + "; ".join(problems))
    figures = dict(flow)
    figures["masters"] = counted["masters"]
    return figures


def fill_cells(root):
    text = (Path(root) / "block" / "config.mk").read_text()
    found = re.search(r"^export FILL_CELLS\s*=\s*(.+)$", text, re.M)
    if not found:
        raise BlockError(f"{Path(root) / 'block' / 'config.mk'}: no FILL_CELLS")
    return set(found.group(1).split())


def run(root=".", jobs=None):
    """Run the flow to the final GDS; return its figures, wall time and peak memory."""
    root = Path(root).resolve()
    jobs = jobs or conditions.workers()
    overlay(root)
    work = root / "build" / "block" / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for name in FINAL:
        (root / "build" / "block" / name).unlink(missing_ok=True)
    log = root / "build" / "block" / "flow.log"
    environment = dict(os.environ, TMPDIR="/tmp")
    started = time.monotonic()
    with log.open("w") as out:
        finished = subprocess.run(flow_command(root, jobs), cwd=work, stdout=out, stderr=subprocess.STDOUT,
                                  env=environment)
    wall = time.monotonic() - started
    # the largest resident set of any one process of the flow
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    if finished.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-15:])
        raise BlockError(f"the flow failed (exit {finished.returncode}); {log}:\n{tail}")
    for name in FINAL:
        built = results_dir(root) / name
        if not built.is_file():
            raise BlockError(f"the flow wrote no {built}")
        shutil.copyfile(built, root / "build" / "block" / name)
    figures = report(root)
    figures.update({"wall_s": round(wall, 1), "peak_mb": round(peak_mb), "jobs": jobs})
    (root / "build" / "block" / "report.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    return figures


def describe(figures):
    masters = ", ".join(f"{n} {m}" for m, n in sorted(figures["masters"].items()))
    return "\n".join([
        f"cells          {figures['cells']} ({masters}), {figures['fill']} fill",
        f"core area      {figures['core_area_um2']:.1f} um2",
        f"utilisation    {100 * figures['utilisation']:.1f} %",
        f"wire length    {figures['wire_um']:.0f} um",
        f"rail drop      {1000 * figures['drop_vdd_v']:.2f} mV on VDD, {1000 * figures['drop_vss_v']:.2f} mV on VSS "
        f"(the flow's estimate)",
        f"flow           {figures['wall_s']} s wall on {figures['jobs']} cores, largest process {figures['peak_mb']} MB",
    ]) + "\n"


def main(argv):
    jobs = None
    if "--jobs" in argv:
        at = argv.index("--jobs")
        try:
            jobs = int(argv[at + 1])
        except (IndexError, ValueError):
            print("yardcells: block: --jobs needs a whole number", file=sys.stderr)
            return 2
    try:
        figures = run(jobs=jobs)
    except BlockError as error:
        print(f"yardcells: block: {error}", file=sys.stderr)
        return 1
    print(f"block: build/block/{FINAL[0]} and build/block/{FINAL[1]}")
    print(describe(figures), end="")
    return 0

"""Budgets by count: the characterisation's ngspice runs and the router's PathFinder rounds against the plan."""

import json
import math
from pathlib import Path

CORES = 2
CORNERS = 2
CHARACTERISATION_MINUTES = 20

# the plan splits the characterisation line into flip-flops and gates: runs a flip-flop may take at a corner,
# and the gates' minutes at the plan's CPU seconds a gate run, from which each gate's runs are allowed
FLOP_RUNS_PER_CORNER = 350
GATE_MINUTES = 7
PLAN_GATE_CPU_PER_RUN = 0.15
# CPU seconds per ngspice run as make bench measures them (doc/characterisation.rst gives the run); the
# projection takes the counted runs at these costs, and a run's own CPU seconds are reported only
COST_PER_RUN = {"flop": 1.005, "gate": 0.191}
KIND_NAMES = {"flop": "flip-flop", "gate": "gate"}

LIBRARY = {
    "ya_cinv2_x1": "gate",
    "ya_acff_x1": "flop",
    "ya_bcdmr_acff_x1": "flop",
    "ya_aoi21_x4": "gate",
    "ya_nand4_x4": "gate",
    "ya_keep_x1": "gate",
    "ya_oai21_x4": "gate",
    "ya_aoi22_x4": "gate",
    "ya_oai33_x2": "gate",
    "ya_nor4_x4": "gate",
    "ya_aoi222_x2": "gate",
}


class BudgetError(RuntimeError):
    pass


def gates():
    return sum(1 for kind in LIBRARY.values() if kind == "gate")


def allowed_runs(kind):
    """Runs that one cell of KIND may take at one corner."""
    if kind == "flop":
        return FLOP_RUNS_PER_CORNER
    if kind == "gate":
        return math.floor(GATE_MINUTES * 60 * CORES / (gates() * CORNERS * PLAN_GATE_CPU_PER_RUN))
    raise BudgetError(f"no budget for cells of kind {kind}")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no run counts; run make first")
    try:
        data = json.loads(path.read_text())
        tables = data["tables"]
        rows = [(t["cell"], t["corner"], t["table"], int(t["runs"]), float(t["cpu_seconds"])) for t in tables]
    except (ValueError, KeyError, TypeError) as problem:
        raise BudgetError(f"{path}: cannot read the run counts ({problem})") from None
    if not rows:
        raise BudgetError(f"{path}: no tables")
    for cell, corner, table, runs, seconds in rows:
        if runs < 1 or seconds < 0:
            raise BudgetError(f"{path}: {cell} {corner} {table} has {runs} runs and {seconds} CPU-s")
    return rows


def judge(rows):
    """Per (cell, corner): runs, CPU seconds, allowed runs; and the cells over budget."""
    totals = {}
    for cell, corner, _, runs, seconds in rows:
        if cell not in LIBRARY:
            raise BudgetError(f"{cell} is not a cell of the library's budget")
        entry = totals.setdefault((cell, corner), [0, 0.0])
        entry[0] += runs
        entry[1] += seconds
    summary = []
    over = []
    for (cell, corner), (runs, seconds) in sorted(totals.items()):
        allowed = allowed_runs(LIBRARY[cell])
        summary.append((cell, corner, runs, seconds, allowed))
        if runs > allowed:
            over.append(f"{cell} at {corner}: {runs} runs, {allowed} allowed")
    return summary, over


def project(summary):
    """CPU minutes on CORES for the whole library at CORNERS corners: the counted runs of each cell, and the
    allowed runs of each cell not characterised yet, at the recorded cost of a run of its kind."""
    counted = {(cell, corner): runs for cell, corner, runs, _, _ in summary}
    corners = sorted({corner for _, corner, _, _, _ in summary})
    if len(corners) != CORNERS:
        raise BudgetError(f"the budget is for {CORNERS} corners, and the counts hold {len(corners)}")
    total = 0.0
    for cell, kind in LIBRARY.items():
        for corner in corners:
            total += counted.get((cell, corner), allowed_runs(kind)) * COST_PER_RUN[kind]
    return total / 60 / CORES


def measured(summary):
    """CPU seconds a run of each kind in this run's counts, for the drift report."""
    found = {}
    for cell, _, runs, seconds, _ in summary:
        entry = found.setdefault(LIBRARY[cell], [0, 0.0])
        entry[0] += runs
        entry[1] += seconds
    return {kind: seconds / runs for kind, (runs, seconds) in found.items()}


def report(rows):
    summary, over = judge(rows)
    minutes = project(summary)
    lines = [f"{'cell':<18} {'corner':<7} {'table':<22} {'runs':>5} {'CPU-s':>8}"]
    for cell, corner, table, runs, seconds in rows:
        lines.append(f"{cell:<18} {corner:<7} {table:<22} {runs:>5} {seconds:>8.2f}")
    lines += ["", f"{'cell':<18} {'corner':<7} {'runs':>5} {'allowed':>7} {'CPU-s':>8} {'CPU-s/run':>9}"]
    for cell, corner, runs, seconds, allowed in summary:
        lines.append(f"{cell:<18} {corner:<7} {runs:>5} {allowed:>7} {seconds:>8.2f} {seconds / runs:>9.3f}")
    lines += [
        "",
        f"projection: {minutes:.1f} min on {CORES} cores for {len(LIBRARY)} cells at {CORNERS} corners "
        f"(budget {CHARACTERISATION_MINUTES} min), at the recorded {COST_PER_RUN['gate']:.3f} CPU-s per gate run "
        f"and {COST_PER_RUN['flop']:.3f} per flip-flop run",
    ]
    for kind, cost in sorted(measured(summary).items()):
        lines.append(f"drift, reported only: this run took {cost:.3f} CPU-s per {KIND_NAMES[kind]} run, "
                     f"{round(100 * (cost / COST_PER_RUN[kind] - 1)):+d} % from the recorded cost")
    return "\n".join(lines) + "\n", over, minutes


LAYOUT_MINUTES = 2
# CPU seconds per PathFinder round of a whole full search (stick search, local search, pin trials and drawing
# included): the CPU seconds over the rounds of the full searches of the library cells that commit a hint, as
# make bench measures them (doc/template.rst gives the run). Only the budgets below are derived from it.
ROUND_SECONDS = 0.0531
ROUNDS_REPORT = Path("build/reports/router_rounds.json")


def library_rounds():
    """PathFinder rounds that the full searches of the whole library may spend within the layout line."""
    return math.floor(LAYOUT_MINUTES * 60 * CORES / ROUND_SECONDS)


def allowed_rounds(kind):
    """Rounds that the full search of one cell of KIND may spend: a flip-flop the router's cap, and a gate an
    equal share of what the flip-flops leave of the library's rounds, never more than the cap."""
    from .route import search

    if kind == "flop":
        return search.ROUND_CAP
    if kind == "gate":
        flops = len(LIBRARY) - gates()
        return min(search.ROUND_CAP, (library_rounds() - flops * search.ROUND_CAP) // gates())
    raise BudgetError(f"no round budget for cells of kind {kind}")


def read_rounds(path):
    """(name, rounds, CPU seconds) of each library cell's full search in the report of yardcells hints --check."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no router round counts; run yardcells hints --check first")
    try:
        entries = [(e["name"], e["rounds"], float(e["cpu_seconds"])) for e in json.loads(path.read_text())["cells"]]
    except (ValueError, KeyError, TypeError) as problem:
        raise BudgetError(f"{path}: cannot read the router round counts ({problem})") from None
    for name, rounds, seconds in entries:
        if type(rounds) is not int or rounds < 0 or seconds < 0:
            raise BudgetError(f"{path}: {name} has {rounds!r} rounds and {seconds} CPU-s")
    return entries


def judge_rounds(entries, hinted, library=None):
    """Per library cell: counted rounds (None where not counted) and allowed rounds; the library's total with each
    cell not counted at its allowance; and what is over its allowance or the library's rounds (library_rounds()
    unless given). Every cell in HINTED must be counted."""
    library = library_rounds() if library is None else library
    counted = {}
    for name, rounds, _ in entries:
        if name not in LIBRARY:
            raise BudgetError(f"{name} is not a cell of the library's budget")
        if name in counted:
            raise BudgetError(f"{name} is counted twice")
        counted[name] = rounds
    missing = [name for name in hinted if name not in counted]
    if missing:
        raise BudgetError(f"no round count for {', '.join(missing)}, which commit a route hint")
    rows = [(name, counted.get(name), allowed_rounds(kind)) for name, kind in LIBRARY.items()]
    over = [f"{name}: {rounds} rounds, {allowed} allowed" for name, rounds, allowed in rows
            if rounds is not None and rounds > allowed]
    total = sum(allowed if rounds is None else rounds for _, rounds, allowed in rows)
    if total > library:
        over.append(f"the library: {total} rounds, {library} allowed")
    return rows, total, over


def router_report(entries, hinted):
    rows, total, over = judge_rounds(entries, hinted)
    lines = [f"{'cell':<18} {'rounds':>6} {'allowed':>7}"]
    for name, rounds, allowed in rows:
        lines.append(f"{name:<18} {'-' if rounds is None else rounds:>6} {allowed:>7}")
    lines.append(f"library: {total} rounds, each cell not counted at its allowance, against {library_rounds()} "
                 f"({LAYOUT_MINUTES} min on {CORES} cores at the recorded {ROUND_SECONDS * 1000:.1f} ms a round)")
    rounds = sum(each[1] for each in entries)
    if rounds:
        measured = sum(each[2] for each in entries) / rounds
        lines.append(f"drift, reported only: this run's full searches took {measured * 1000:.1f} ms a round, "
                     f"{round(100 * (measured / ROUND_SECONDS - 1)):+d} % from the recorded cost")
    return "\n".join(lines) + "\n", over


def router(root="."):
    """The router's count gate: the report's text and what is over its budget."""
    root = Path(root)
    hinted = [name for name in LIBRARY if (root / "cells" / f"{name}.route").is_file()]
    return router_report(read_rounds(root / ROUNDS_REPORT), hinted)


def main(argv):
    if argv[:1] == ["router"]:
        try:
            text, over = router(argv[1] if len(argv) > 1 else ".")
        except BudgetError as problem:
            print(f"budget: {problem}")
            return 1
        print(text, end="")
        if over:
            print("budget: over the router's round count: " + "; ".join(over))
            return 1
        print("budget: every cell and the library within their router round counts")
        return 0
    path = Path(argv[0]) if argv else Path("build/char/runs.json")
    out = Path(argv[1]) if len(argv) > 1 else Path("build/reports/char_budget.txt")
    try:
        text, over, minutes = report(read(path))
    except BudgetError as problem:
        print(f"budget: {problem}")
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    if over:
        print("budget: over the run count: " + "; ".join(over))
        return 1
    if minutes > CHARACTERISATION_MINUTES:
        print(f"budget: the projection of {minutes:.1f} min is over the line of {CHARACTERISATION_MINUTES} min")
        return 1
    print(f"budget: every cell within its run count and the projection within its line; report in {out}")
    return 0

"""A whole characterisation run: the jobs of every cell at every corner, run on a pool of workers and
assembled into Liberty records."""

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import conditions, netlist, ngspice
from . import clocked, combinational
from .extracted import CharError, setup


# running

def _collect(run, job):
    where = f"{job.cell} {job.corner.name} {job.name}"
    rows = {}
    for fields in run.lines:
        if not fields or fields[0] != "point" or len(fields) < 2:
            raise CharError(f"{where}: unexpected output line '{' '.join(fields)}'")
        number = int(ngspice.number(fields[1], where))
        if number in rows:
            raise CharError(f"{where}: point {number} printed twice")
        rows[number] = [ngspice.number(value, where) for value in fields[2:]]
    missing = [n for n in range(job.points) if n not in rows]
    if missing or len(rows) != job.points:
        raise CharError(f"{where}: {len(missing)} of {job.points} points have no result (first {missing[:1]})")
    widths = {len(values) for values in rows.values()}
    if len(widths) != 1:
        raise CharError(f"{where}: points print different numbers of values")
    return [rows[n] for n in range(job.points)]


def execute(jobs, folder, found_kit, workers):
    """Run every job, each in its own folder; return {(cell, corner, table): (rows, cpu_seconds, runs)}."""

    def one(job):
        where = Path(folder) / job.cell / job.corner.name / job.name
        if job.steer is not None:
            with ngspice.Session(job.deck, where, found_kit) as session:
                rows = job.steer(session)
            return (job.cell, job.corner.name, job.name), rows, session.cpu_seconds, session.runs
        run = ngspice.run(job.deck, where, found_kit)
        return (job.cell, job.corner.name, job.name), _collect(run, job), run.cpu_seconds, job.points * job.captures

    results = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for key, rows, seconds, runs in pool.map(one, jobs):
            results[key] = (rows, seconds, runs)
    return results


# whole runs

def characterise(names, root=".", workers=None, pdk_root=None, models=None, seeded=True):
    """Liberty records of NAMES at every corner. SEEDED lets the searches of a flip-flop start from the
    committed Liberty."""
    root = Path(root)
    found_kit = ngspice.kit(pdk_root)
    found = setup(pdk_root)
    workers = workers or conditions.workers()
    folder = root / "build" / "char"
    chosen_corners = conditions.corners(root)
    models = models or {}
    cells, stages = {}, {}
    for name in names:
        model = models.get(name) or netlist.load(name, root)
        if model.flip_flop:
            cells[name] = clocked.Flop(name, root, found, found_kit, model)
            # every table of a flip-flop runs in the first stage, since its searches take their own references
            stages[name] = (lambda cell, corner: clocked.first_jobs(cell, corner, seeded),
                            lambda cell, corner, results: [], clocked.assemble)
        else:
            cells[name] = combinational.Cell(name, root, found, found_kit, model)
            stages[name] = (combinational.first_jobs, lambda cell, corner, results: combinational.second_jobs(
                cell, corner, combinational.chosen_sides(cell, corner, results)), combinational.assemble)

    first = [job for name in names for corner in chosen_corners for job in stages[name][0](cells[name], corner)]
    done = _run_keyed(first, folder, found_kit, workers)
    second = []
    for name in names:
        for corner in chosen_corners:
            second += stages[name][1](cells[name], corner, done[(name, corner.name)])
    more = _run_keyed(second, folder, found_kit, workers)

    counts = []
    results = {}
    for name in names:
        for corner in chosen_corners:
            key = (name, corner.name)
            merged = {**done[key], **more.get(key, {})}
            jobs = [job for job in first + second if (job.cell, job.corner.name) == key]
            results[key] = stages[name][2](cells[name], corner, jobs, merged)
            for job in jobs:
                counts.append({"cell": name, "corner": corner.name, "table": job.name, "kind": job.kind,
                               "runs": merged[job.name][2], "cpu_seconds": round(merged[job.name][1], 3)})
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / f"{corner.name}.json").write_text(json.dumps(results[key], indent=1) + "\n")
    (folder / "runs.json").write_text(json.dumps({"workers": workers, "tables": counts}, indent=1) + "\n")
    return found, chosen_corners, results


def _run_keyed(jobs, folder, found_kit, workers):
    finished = execute(jobs, folder, found_kit, workers) if jobs else {}
    keyed = {}
    for job in jobs:
        keyed.setdefault((job.cell, job.corner.name), {})[job.name] = finished[(job.cell, job.corner.name, job.name)]
    return keyed

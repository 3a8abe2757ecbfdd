import json
import math

import pytest

from yardcells import budget


def _counts(tmp_path, tables):
    path = tmp_path / "runs.json"
    path.write_text(json.dumps({"workers": 2, "tables": tables}))
    return path


def _table(cell, corner, runs, seconds=1.0, table="timing"):
    return {"cell": cell, "corner": corner, "table": table, "kind": "timing", "runs": runs, "cpu_seconds": seconds}


def test_gate_allowance_follows_the_plan():
    # 7 minutes on 2 cores for 9 gates at 2 corners, 0.15 CPU-s a run
    assert budget.allowed_runs("gate") == 311
    assert budget.allowed_runs("flop") == 350


@pytest.mark.parametrize("runs, over", [(311, False), (312, True)])
def test_a_gate_just_past_its_count_fails(tmp_path, runs, over):
    # ya_acff_x1 at the runs it takes, so that the projection stays inside its line
    rows = budget.read(_counts(tmp_path, [_table("ya_cinv2_x1", "tt", runs - 11), _table("ya_cinv2_x1", "tt", 11),
                                          _table("ya_cinv2_x1", "ss", 10), _table("ya_acff_x1", "tt", 271),
                                          _table("ya_acff_x1", "ss", 271)]))
    summary, found = budget.judge(rows)
    assert budget.project(summary) <= budget.CHARACTERISATION_MINUTES
    assert bool(found) == over
    assert budget.main([str(tmp_path / "runs.json"), str(tmp_path / "report.txt")]) == (1 if over else 0)


def test_a_flop_just_past_its_count_fails(tmp_path):
    rows = budget.read(_counts(tmp_path, [_table("ya_acff_x1", "tt", 351), _table("ya_acff_x1", "ss", 350)]))
    _, over = budget.judge(rows)
    assert over == ["ya_acff_x1 at tt: 351 runs, 350 allowed"]


@pytest.mark.parametrize("seconds", [(20.0, 40.0), (400.0, 1.0)])
def test_projection_takes_counted_runs_at_the_recorded_costs(tmp_path, seconds):
    rows = budget.read(_counts(tmp_path, [_table("ya_cinv2_x1", "tt", 200, seconds[0]),
                                          _table("ya_cinv2_x1", "ss", 200, seconds[1])]))
    summary, _ = budget.judge(rows)
    gates = (200 * 2 + 311 * 2 * (budget.gates() - 1)) * budget.COST_PER_RUN["gate"]
    flops = 350 * 2 * 2 * budget.COST_PER_RUN["flop"]
    assert budget.project(summary) == pytest.approx((gates + flops) / 60 / 2)


def test_the_run_costs_of_this_run_are_reported_as_drift(tmp_path):
    rows = budget.read(_counts(tmp_path, [_table("ya_cinv2_x1", "tt", 100, 30.0),
                                          _table("ya_cinv2_x1", "ss", 100, 30.0)]))
    text, _, _ = budget.report(rows)
    assert budget.measured(budget.judge(rows)[0]) == {"gate": pytest.approx(0.3)}
    drift = round(100 * (0.3 / budget.COST_PER_RUN["gate"] - 1))
    assert f"this run took 0.300 CPU-s per gate run, {drift:+d} % from the recorded cost" in text


@pytest.mark.parametrize("runs, over", [(300, False), (301, True)])
def test_a_projection_just_past_its_line_fails(tmp_path, monkeypatch, runs, over):
    # at the plan's 1.2 CPU-s a flip-flop run: the gates at their allowance take 839.7 CPU-s and
    # ya_bcdmr_acff_x1 840, so ya_acff_x1 has 720.3 CPU-s of the line's 2,400 left, 300 runs a corner
    monkeypatch.setitem(budget.COST_PER_RUN, "flop", 1.2)
    monkeypatch.setitem(budget.COST_PER_RUN, "gate", 0.15)
    path = _counts(tmp_path, [_table("ya_acff_x1", "tt", runs), _table("ya_acff_x1", "ss", runs)])
    minutes = budget.project(budget.judge(budget.read(path))[0])
    assert (minutes > budget.CHARACTERISATION_MINUTES) == over
    assert budget.main([str(path), str(tmp_path / "report.txt")]) == (1 if over else 0)


@pytest.mark.parametrize("text, message", [
    (None, "no run counts"),
    ("{", "cannot read"),
    ('{"tables": [{"cell": "ya_cinv2_x1"}]}', "cannot read"),
    ('{"tables": []}', "no tables"),
    ('{"tables": [{"cell": "ya_cinv2_x1", "corner": "tt", "table": "t", "runs": 0, "cpu_seconds": 1}]}',
     "0 runs"),
])
def test_missing_or_garbled_counts_fail(tmp_path, text, message):
    path = tmp_path / "runs.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read(path)
    assert budget.main([str(path), str(tmp_path / "report.txt")]) == 1


def test_unknown_cell_fails(tmp_path):
    rows = budget.read(_counts(tmp_path, [_table("nokit_inv_1", "tt", 10)]))
    with pytest.raises(budget.BudgetError, match="not a cell"):
        budget.judge(rows)


def test_projection_needs_both_corners(tmp_path):
    rows = budget.read(_counts(tmp_path, [_table("ya_cinv2_x1", "tt", 10)]))
    summary, _ = budget.judge(rows)
    with pytest.raises(budget.BudgetError, match="2 corners"):
        budget.project(summary)


def _rounds(root, cells, hinted=()):
    (root / "cells").mkdir(exist_ok=True)
    for name in hinted:
        (root / "cells" / f"{name}.route").write_text("hint\n")
    report = root / budget.ROUNDS_REPORT
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps({"cells": cells, "cases": []}))
    return report


def _search(name, rounds, seconds=1.0):
    return {"name": name, "rounds": rounds, "trials": 0, "cpu_seconds": seconds}


def test_round_allowances_follow_the_recorded_cost():
    library = math.floor(2 * 60 * 2 / budget.ROUND_SECONDS)
    assert budget.library_rounds() == library
    assert budget.allowed_rounds("flop") == 1000
    assert budget.allowed_rounds("gate") == min(1000, (library - 2 * 1000) // 9)
    # every cell at its allowance stays within the library's rounds
    assert 2 * 1000 + 9 * budget.allowed_rounds("gate") <= library
    with pytest.raises(budget.BudgetError, match="no round budget"):
        budget.allowed_rounds("nokit")


@pytest.mark.parametrize("cell, past", [("ya_acff_x1", 0), ("ya_acff_x1", 1), ("ya_cinv2_x1", 0), ("ya_cinv2_x1", 1)])
def test_a_cell_just_past_its_rounds_fails(tmp_path, capsys, cell, past):
    rounds = budget.allowed_rounds(budget.LIBRARY[cell]) + past
    _rounds(tmp_path, [_search(cell, rounds)], hinted=[cell])
    assert budget.main(["router", str(tmp_path)]) == past
    if past:
        assert f"{cell}: {rounds} rounds, {rounds - 1} allowed" in capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1])
def test_the_cell_over_is_found_in_either_order(order):
    allowed = budget.allowed_rounds("gate")
    entries = [("ya_cinv2_x1", allowed + 1, 1.0), ("ya_acff_x1", 12, 1.0)][::order]
    _, _, over = budget.judge_rounds(entries, ["ya_cinv2_x1", "ya_acff_x1"])
    assert over == [f"ya_cinv2_x1: {allowed + 1} rounds, {allowed} allowed"]


@pytest.mark.parametrize("spare, over", [(0, False), (-1, True)])
def test_a_library_just_past_its_rounds_fails(spare, over):
    entries = [("ya_cinv2_x1", 1, 0.1), ("ya_acff_x1", 489, 20.0)]
    total = 1 + 489 + 1000 + 8 * budget.allowed_rounds("gate")
    _, counted, found = budget.judge_rounds(entries, ["ya_cinv2_x1", "ya_acff_x1"], library=total + spare)
    assert counted == total
    assert found == ([f"the library: {total} rounds, {total - 1} allowed"] if over else [])


def test_the_full_searches_cost_is_reported_as_drift(tmp_path, capsys):
    _rounds(tmp_path, [_search("ya_cinv2_x1", 1, 0.2), _search("ya_acff_x1", 499, 24.8)], hinted=["ya_acff_x1"])
    assert budget.main(["router", str(tmp_path)]) == 0
    drift = round(100 * (0.05 / budget.ROUND_SECONDS - 1))
    assert f"took 50.0 ms a round, {drift:+d} % from the recorded cost" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    (None, "no router round counts"),
    ("{", "cannot read"),
    ('{"cases": []}', "cannot read"),
    ('{"cells": [{"name": "ya_cinv2_x1", "rounds": 1}]}', "cannot read"),
    ('{"cells": [{"name": "ya_cinv2_x1", "rounds": "1", "cpu_seconds": 1}]}', "'1' rounds"),
    ('{"cells": [{"name": "ya_cinv2_x1", "rounds": -1, "cpu_seconds": 1}]}', "-1 rounds"),
    ('{"cells": [{"name": "nokit_inv_1", "rounds": 1, "cpu_seconds": 1}]}', "not a cell"),
    ('{"cells": [{"name": "ya_acff_x1", "rounds": 1, "cpu_seconds": 1},'
     ' {"name": "ya_acff_x1", "rounds": 1, "cpu_seconds": 1}]}', "counted twice"),
    ('{"cells": []}', "no round count for ya_cinv2_x1"),
])
def test_missing_or_garbled_round_counts_fail(tmp_path, capsys, text, message):
    report = _rounds(tmp_path, [], hinted=["ya_cinv2_x1"])
    if text is None:
        report.unlink()
    else:
        report.write_text(text)
    assert budget.main(["router", str(tmp_path)]) == 1
    assert message in capsys.readouterr().out


def test_the_hints_check_writes_the_counts_that_the_router_budget_reads(tmp_path, capsys):
    from pathlib import Path

    from yardcells import build
    root = Path(__file__).resolve().parents[1]
    (tmp_path / "cells").mkdir()
    for path in (root / "cells").glob("ya_cinv2*"):
        (tmp_path / "cells" / path.name).write_text(path.read_text())
    build.check_hints(["ya_cinv2_x1"], tmp_path)
    counts = json.loads((tmp_path / budget.ROUNDS_REPORT).read_text())
    assert [c["name"] for c in counts["cells"]] == ["ya_cinv2_x1"] and counts["cases"] == []
    assert counts["cells"][0]["rounds"] >= 1
    assert budget.main(["router", str(tmp_path)]) == 0

import os
from pathlib import Path

import pytest

from yardcells import conditions

ROOT = Path(__file__).parent.parent


# corners

def test_corners_follow_the_limits_file():
    found = conditions.corners(ROOT)
    assert [(c.name, c.section, c.library) for c in found] == [
        ("tt", "mos_tt", "yardcells_tt_1p20V_27C"),
        ("ss", "mos_ss", "yardcells_ss_1p08V_125C"),
    ]
    assert conditions.Corner("ss_cold", "ss", 1.08, -40).library == "yardcells_ss_cold_1p08V_m40C"


def test_corner_without_a_supply_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / conditions.LIMITS).write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(conditions.ConditionError, match="no 'vdd'"):
        conditions.corners(tmp_path)


def test_unknown_process_fails():
    with pytest.raises(conditions.ConditionError, match="no model section"):
        conditions.Corner("odd", "nokit", 1.2, 27).section


# workers

def test_workers_come_from_the_environment(monkeypatch):
    monkeypatch.setenv("YARDCELLS_JOBS", "3")
    assert conditions.workers() == 3
    monkeypatch.setenv("YARDCELLS_JOBS", "0")
    with pytest.raises(conditions.ConditionError):
        conditions.workers()
    monkeypatch.delenv("YARDCELLS_JOBS")
    assert conditions.workers() == (os.cpu_count() or 1)


def test_corner_by_name():
    assert conditions.corner("ss", ROOT).library == "yardcells_ss_1p08V_125C"
    with pytest.raises(conditions.ConditionError, match="no corner named ff"):
        conditions.corner("ff", ROOT)

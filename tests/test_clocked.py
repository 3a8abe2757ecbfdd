import math
import shutil
from pathlib import Path

import pytest

from yardcells import conditions, liberty, ngspice, spice
from yardcells.char import clocked, extracted
from yardcells.char.clocked import Outcome

ROOT = Path(__file__).parent.parent
PS = 1e-12


def exponential(boundary_ps, fail_ps, calls=None):
    """A capture whose push-out decays by e every 20 ps and meets its limit at BOUNDARY_PS, and that takes
    the wrong value below FAIL_PS."""
    def trial(value):
        if calls is not None:
            calls.append(value)
        if value < fail_ps * PS:
            return Outcome(False)
        return Outcome(True, clocked.PUSHOUT * math.exp(-(value - boundary_ps * PS) / (20 * PS)))
    return trial


def cliff(boundary_ps, calls=None):
    """A capture that is right and on time from BOUNDARY_PS up and wrong below it."""
    def trial(value):
        if calls is not None:
            calls.append(value)
        return Outcome(True, 0.0) if value >= boundary_ps * PS else Outcome(False)
    return trial


# outcomes and searches

def test_push_out_just_past_the_limit_fails():
    assert Outcome(True, 0.10).passed
    assert not Outcome(True, 0.1001).passed
    assert not Outcome(False).passed
    assert not Outcome(True, None).passed


@pytest.mark.parametrize("seed_ps", [-300, 0, 150, 214, 300, 900])
def test_boundary_of_a_push_out_from_either_side(seed_ps):
    value, runs = clocked.boundary(exponential(214.6, 175), seed_ps * PS)
    assert 214.6 * PS <= value <= 215.6 * PS
    assert runs <= clocked.SEARCH_CAP


@pytest.mark.parametrize("seed_ps", [-500, 773, 774, 2000])
def test_boundary_of_a_cliff_from_either_side(seed_ps):
    value, _ = clocked.boundary(cliff(774.3), seed_ps * PS)
    assert 774.3 * PS <= value <= 775.3 * PS


def test_a_capture_late_by_more_than_the_limit_is_a_failed_point():
    # right value from 100 ps up, but more than 10 % late below 180 ps
    def trial(value):
        if value < 100 * PS:
            return Outcome(False)
        return Outcome(True, 0.12 if value < 180 * PS else 0.05)

    value, _ = clocked.boundary(trial, 120 * PS)
    assert 180 * PS <= value <= 181 * PS


def test_a_search_that_never_passes_stops_at_its_cap():
    calls = []
    with pytest.raises(clocked.SearchError, match=f"made its {clocked.SEARCH_CAP} runs"):
        clocked.boundary(lambda value: calls.append(value) or Outcome(False), 0.0)
    assert len(calls) == clocked.SEARCH_CAP


def test_a_search_within_its_cap_passes_at_the_cap():
    calls = []
    clocked.boundary(cliff(2000, calls), 0.0, cap=clocked.SEARCH_CAP)
    with pytest.raises(clocked.SearchError):
        clocked.boundary(cliff(2000), 0.0, cap=len(calls) - 1)


def test_a_seed_on_the_boundary_closes_in_two_runs_and_is_kept():
    # a value from the committed Liberty is found again exactly, so that a rebuilt Liberty equals it
    first, _ = clocked.boundary(exponential(451.07, 300), 200 * PS)
    calls = []
    again, runs = clocked.boundary(exponential(451.07, 300, calls), first, step=clocked.RESOLUTION)
    assert again == first and runs == 2
    assert calls == [first, pytest.approx(first - clocked.RESOLUTION, abs=clocked.GRID / 2)]


def test_search_values_lie_on_the_grid():
    calls = []
    clocked.boundary(exponential(214.6, 175, calls), 3.3333 * PS)
    assert all(abs(value / clocked.GRID - round(value / clocked.GRID)) < 1e-6 for value in calls)


def test_known_outcomes_are_not_run_again():
    calls = []
    known = {500 * PS: Outcome(False)}
    value, runs = clocked.boundary(cliff(520, calls), 500 * PS, known=known)
    assert 500 * PS not in calls and runs == len(calls)
    assert 520 * PS <= value <= 521 * PS


def test_a_pulse_never_goes_below_its_floor():
    calls = []
    value, _ = clocked.boundary(cliff(-50, calls), 20 * PS, floor=clocked.RESOLUTION)
    assert value == pytest.approx(clocked.RESOLUTION, rel=1e-6, abs=0)
    assert min(calls) >= clocked.RESOLUTION - 1e-18


def test_seeds_from_neighbours():
    assert clocked.seed_for({}, 0, 0) is None
    assert clocked.seed_for({(0, 0): 10.0}, 0, 1) == 10.0
    assert clocked.seed_for({(0, 0): 10.0}, 1, 0) == 10.0
    assert clocked.seed_for({(0, 0): 10.0, (0, 1): 20.0, (1, 0): 40.0}, 1, 1) == 50.0


def test_a_plateau_of_push_out_does_not_creep_to_the_cap():
    # a push-out of 0.392 that rises by 8.7e-6 a ps as the value falls, as a slow clock gives, above its
    # boundary at 1058 ps
    def trial(value):
        if value < 1058 * PS:
            return Outcome(True, 0.392 + 8.7e-6 * (1058 - value / PS))
        return Outcome(True, 0.05)

    value, runs = clocked.boundary(trial, 189.26 * PS)
    assert 1058 * PS <= value <= 1059 * PS and runs <= 20


def test_a_guess_that_keeps_moving_one_end_is_halved():
    # a push-out that is far from exponential: the interpolation keeps landing on the failing side
    def trial(value):
        ps = value / PS
        return Outcome(True, 0.1 + (50.21 - ps) * 0.02) if ps < 50.21 else Outcome(True, 0.1 - (ps - 50.21) * 0.5)

    value, runs = clocked.boundary(trial, 20 * PS)
    assert 50.21 * PS <= value <= 51.21 * PS and runs <= 10


def test_the_second_move_of_one_end_halves_the_bracket():
    # the guesses fall short twice (37.1 and 39.0 ps) in a bracket whose passing end is at 52 ps
    calls = []

    def trial(value):
        calls.append(value / PS)
        ps = value / PS
        return Outcome(True, 0.1 + (50.21 - ps) * 0.002) if ps < 50.21 else Outcome(True, 0.1 - (ps - 50.21) * 0.05)

    clocked.boundary(trial, 20 * PS)
    assert calls[3:7] == pytest.approx([52.0, 37.1, 39.0, (39.0 + 52.0) / 2], abs=0.05)


# waveforms

def test_wave_flips_at_each_edge_with_its_ramp():
    points = clocked.wave(0, [(1e-9, 0.2e-9), (3e-9, 0.4e-9)], 1.2)
    expected = [(0.0, 0.0), (0.9e-9, 0.0), (1.1e-9, 1.2), (2.8e-9, 1.2), (3.2e-9, 0.0), (1.0, 0.0)]
    assert [(pytest.approx(t, abs=1e-18), level) for t, level in expected] == points


def test_overlapping_ramps_meet_where_their_lines_cross():
    # a 0.1 ns pulse of 0.4 ns ramps peaks at 1.05 ns, five eighths of the way up
    points = clocked.wave(0, [(1e-9, 0.4e-9), (1.1e-9, 0.4e-9)], 1.2)
    assert points[2][0] == pytest.approx(1.05e-9, rel=1e-6, abs=0)
    assert points[2][1] == pytest.approx(1.2 * 0.625)
    assert points[3] == (pytest.approx(1.3e-9, rel=1e-6, abs=0), 0.0)


def test_a_ramp_that_starts_before_the_last_one_fails():
    with pytest.raises(extracted.CharError, match="overlaps"):
        clocked.wave(0, [(1e-9, 0.4e-9), (0.9e-9, 0.4e-9)], 1.2)


def test_a_wave_past_its_end_fails():
    with pytest.raises(extracted.CharError, match="runs past"):
        clocked.wave(0, [(1.0, 0.1e-9)], 1.2)


# sequences of the flip-flop

@pytest.fixture(scope="module")
def flop():
    assert (ROOT / "build" / "extracted" / "ya_acff_x1.spice").is_file(), "run make first"
    return clocked.Flop("ya_acff_x1", ROOT, extracted.setup(), ngspice.kit())


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in conditions.corners(ROOT) if corner.name == "tt")


def crossings(points, level):
    """Times at which a PWL waveform passes LEVEL."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def test_setup_puts_the_data_edge_before_the_clock_edge(flop, typical):
    stimulus = flop.capture(1, 0.3294, 0.001, typical, data_slew=0.0186, setup=451e-12)
    data = crossings(stimulus.data, 0.6)
    clock = crossings(stimulus.clock, 0.6)
    assert len(data) == 1 and len(clock) == 3
    assert clock[-1] - data[0] == pytest.approx(451e-12, abs=PS / 100)
    assert clock[-1] == pytest.approx(stimulus.edge, abs=PS / 100)
    assert (stimulus.old, stimulus.new) == (0, 1)
    assert stimulus.data[0][1] == 0 and stimulus.data[-1][1] == pytest.approx(1.2)


def test_hold_moves_the_data_away_from_the_captured_value_after_the_edge(flop, typical):
    stimulus = flop.capture(0, 0.0186, 0.001, typical, data_slew=0.3294, hold=-120e-12)
    data = crossings(stimulus.data, 0.6)
    assert len(data) == 2
    assert data[1] - stimulus.edge == pytest.approx(-120e-12, abs=PS / 100)
    # the value 0 is relaxed before the edge and D rises again, so Q falls from the 1 loaded first
    assert stimulus.data[0][1] == pytest.approx(1.2) and stimulus.data[-1][1] == pytest.approx(1.2)
    assert data[0] < stimulus.edge - clocked.RELAXED


@pytest.mark.parametrize("keyword, expected", [("high", 1), ("low", -1)])
def test_pulses_of_the_clock(flop, typical, keyword, expected):
    stimulus = flop.capture(1, 0.0186, 0.001, typical, **{keyword: 300e-12})
    clock = crossings(stimulus.clock, 0.6)
    if expected > 0:
        assert clock[-1] - clock[-2] == pytest.approx(300e-12, abs=PS / 100)
        assert clock[-2] == pytest.approx(stimulus.edge, abs=PS / 100)
    else:
        assert clock[-1] - clock[-2] == pytest.approx(300e-12, abs=PS / 100)
        assert clock[-1] == pytest.approx(stimulus.edge, abs=PS / 100)


def test_flip_flop_declarations_that_are_not_characterised(tmp_path, flop):
    root = tmp_path / "project"
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copyfile(flop.extracted, root / "build" / "extracted" / "ya_acff_x1.spice")
    found, found_kit = extracted.setup(), ngspice.kit()

    def model():
        return spice.read(ROOT / "cells" / "ya_acff_x1.spice")

    two = model()
    two.flip_flop["IQ2"] = dict(two.flip_flop["IQ"])
    with pytest.raises(extracted.CharError, match="one state"):
        clocked.Flop("ya_acff_x1", root, found, found_kit, two)
    clocked_on_data = model()
    clocked_on_data.flip_flop["IQ"] = {"clocked_on": "D", "next_state": "D"}
    with pytest.raises(extracted.CharError, match="clock and one data pin"):
        clocked.Flop("ya_acff_x1", root, found, found_kit, clocked_on_data)
    other = model()
    other.function["Q"] = "D"
    with pytest.raises(extracted.CharError, match="neither IQ nor its complement"):
        clocked.Flop("ya_acff_x1", root, found, found_kit, other)
    inverted = model()
    inverted.function["Q"] = "!IQ"
    assert clocked.Flop("ya_acff_x1", root, found, found_kit, inverted).level(1) == 0


def test_a_net_the_extraction_lost_fails(tmp_path, flop):
    root = tmp_path / "project"
    (root / "build" / "extracted").mkdir(parents=True)
    text = flop.extracted.read_text().replace(" xmb ", " xmb_renamed ")
    (root / "build" / "extracted" / "ya_acff_x1.spice").write_text(text)
    lost = clocked.Flop("ya_acff_x1", root, extracted.setup(), ngspice.kit(), flop.model)
    with pytest.raises(extracted.CharError, match="no net xmb of the schematic"):
        lost.internal_nets()


@pytest.mark.parametrize("before, after, held", [
    (1.2, 1.09, True), (1.2, 1.07, False), (0.0, 0.11, True), (0.0, 0.13, False), (0.6, 0.0, True),
])
def test_an_operating_point_keeps_the_rails_of_the_transient(before, after, held):
    # 10 % of 1.2 V is 0.12 V; the slave at 0.569 V, as ngspice settles without node sets, is far from both
    if held:
        clocked.kept(["s"], [before], [after], 1.2, "state 0")
    else:
        with pytest.raises(extracted.CharError, match="s is at"):
            clocked.kept(["s"], [before], [after], 1.2, "state 0")


# picks of the largest

class Judge:
    """A stand-in for the simulator: the boundary of each stored value at every point."""

    def __init__(self, flop, boundaries):
        self.flop = flop
        self.boundaries = boundaries

    def capture(self, new, clock_slew, load, corner, **keywords):
        return new, clock_slew, next(value for value in keywords.values() if value is not None)

    def outcome(self, session, stimulus, corner, reference):
        new, slew, value = stimulus
        return Outcome(True, 0.0) if value >= self.boundaries[new][slew] * PS else Outcome(False)


def judged(flop, monkeypatch, boundaries):
    """FLOP with the simulator replaced by BOUNDARIES (ps), by stored value along the constraint axis."""
    judge = Judge(flop, {new: dict(zip(flop.constraint_slews, values)) for new, values in boundaries.items()})
    monkeypatch.setattr(flop, "capture", judge.capture)
    monkeypatch.setattr(flop, "outcome", judge.outcome)
    monkeypatch.setattr(flop, "relaxed", lambda session, corner, new, slew: 100 * PS)


@pytest.mark.parametrize("worse", [0, 1])
def test_a_pulse_takes_the_wider_of_the_two_values_in_either_order(flop, typical, monkeypatch, worse):
    judged(flop, monkeypatch, {worse: (320, 460, 1220), 1 - worse: (210, 370, 1010)})
    rows = flop.search(None, typical, "pulse_high", (0, 1), "pulse_high")
    # the table holds the boundary plus one resolution step
    for (value, _), expected in zip(rows, (320, 460, 1220)):
        assert expected * PS + clocked.GUARD <= value <= (expected + 1) * PS + clocked.GUARD


@pytest.mark.parametrize("worse", [0, 1])
def test_a_committed_pulse_is_found_again_in_three_runs_a_point(flop, typical, monkeypatch, worse):
    # the value that sets the last point is not the one that set the point before
    judged(flop, monkeypatch, {worse: (320, 460, 1200), 1 - worse: (210, 370, 1300)})
    first = flop.search(None, typical, "pulse_low", (0, 1), "pulse_low")
    again = flop.search(None, typical, "pulse_low", (0, 1), "pulse_low", [row[0] for row in first])
    assert [row[0] for row in again] == [row[0] for row in first]
    # the first point also runs the relaxed reference of both values
    assert [row[1] for row in again] == [5, 5, 5]


@pytest.mark.parametrize("moves", [(0.3, 0.01), (0.01, 0.3)])
def test_the_slow_clock_takes_the_larger_move_of_the_two_values(flop, typical, monkeypatch, moves):
    # both values must hold at a slew: at 2.5074 ns one of them moves by 0.3 V, at 1.263 ns neither does
    def fall(session, corner, slew, stored):
        return moves[stored] if slew == flop.setup.slews[-1] else 0.001

    monkeypatch.setattr(flop, "slow_fall", fall)
    rows = flop.slow_clock(None, typical)
    assert rows == [[2.5074, 0.3], [1.263, 0.001]]


def test_a_clock_that_never_holds_fails(flop, typical, monkeypatch):
    monkeypatch.setattr(flop, "slow_fall", lambda session, corner, slew, stored: 0.5)
    with pytest.raises(extracted.CharError, match="even at the fastest slew"):
        flop.slow_clock(None, typical)


# seeds from the committed Liberty

def test_committed_seeds_follow_the_search_order(tmp_path, flop, typical):
    root = tmp_path / "project"
    (root / "lib").mkdir(parents=True)
    (root / "build" / "extracted").mkdir(parents=True)
    shutil.copyfile(flop.extracted, root / "build" / "extracted" / "ya_acff_x1.spice")
    found = clocked.Flop("ya_acff_x1", root, extracted.setup(), ngspice.kit(), flop.model)
    assert clocked.committed(found, typical) == {}
    axis = ", ".join(f"{slew:g}" for slew in flop.constraint_slews)
    rows = '"0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9"'
    square = f'index_1 ("{axis}"); index_2 ("{axis}"); values ({rows});'
    text = f"""library (x) {{
  cell (ya_acff_x1) {{
    pin (D) {{ timing () {{ related_pin : "CK"; timing_type : setup_rising;
      rise_constraint (c) {{ {square} }} fall_constraint (c) {{ {square} }} }} }}
    pin (CK) {{ timing () {{ related_pin : "CK"; timing_type : min_pulse_width;
      rise_constraint (p) {{ index_1 ("{axis}"); values ("0.09, 0.4, 2.0"); }}
      fall_constraint (p) {{ index_1 ("0.0186, 0.3, 2.5074"); values ("0.3, 0.46, 1.2"); }} }} }}
  }}
}}
"""
    (root / "lib" / f"{typical.library}.lib").write_text(text)
    seeds = clocked.committed(found, typical)
    assert sorted(seeds) == ["pulse_high", "setup_fall", "setup_rise"]
    assert seeds["setup_rise"][1] == pytest.approx(0.2e-9, rel=1e-6, abs=0) and seeds["setup_rise"][3] == pytest.approx(0.4e-9, rel=1e-6, abs=0)
    assert seeds["pulse_high"] == [pytest.approx(v * 1e-9, rel=1e-6, abs=0) for v in (0.09, 0.4, 2.0)]
    (root / "lib" / f"{typical.library}.lib").write_text(text.replace("cell (ya_acff_x1)", "cell (other)"))
    assert clocked.committed(found, typical) == {}
    (root / "lib" / f"{typical.library}.lib").write_text(text[:-10])
    with pytest.raises(liberty.LibertyError):
        clocked.committed(found, typical)

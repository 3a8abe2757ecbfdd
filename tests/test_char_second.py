"""The characterised ya_cinv2_x1 and ya_acff_x1 against decks written apart from yardcells.char."""

from pathlib import Path

import pytest

from yardcells import char, liberty, ngspice

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "char"
CELL = "ya_cinv2_x1"
FLIP_FLOP = "ya_acff_x1"


def _corner(corner_name):
    return next(c for c in char.corners(ROOT) if c.name == corner_name)


def _library(corner_name, cell_name=CELL):
    path = ROOT / "build" / "lib" / f"{_corner(corner_name).library}.lib"
    assert path.is_file(), f"{path}: run make first"
    return liberty.parse(path.read_text()).one("cell", cell_name)


def _simulate(name, tmp_path, cell_name=CELL, values=None):
    found = ngspice.kit()
    extracted = ROOT / "build" / "extracted" / f"{cell_name}.spice"
    assert extracted.is_file(), f"{extracted}: run make first"
    deck = (CASES / name).read_text().replace("{mos_library}", str(found.mos_library()))
    deck = deck.replace("{netlist}", str(extracted))
    for key, value in (values or {}).items():
        assert "{" + key + "}" in deck, f"{name}: no placeholder {{{key}}}"
        deck = deck.replace("{" + key + "}", value)
    run = ngspice.run(deck, tmp_path / name, found)
    return _figures(run.lines, name)


def _figures(lines, where):
    figures = {}
    for fields in lines:
        if len(fields) != 2 or fields[0] in figures:
            raise ngspice.SimulationError(f"{where}: cannot read the line 'yc {' '.join(fields)}'")
        figures[fields[0]] = ngspice.number(fields[1], where)
    return figures


def _timing(cell, related, timing_type, sense=None, pin="Y"):
    found = [t for t in cell.one("pin", pin).find("timing") if t.attribute("related_pin") == related
             and t.attribute("timing_type") == timing_type
             and (sense is None or t.attribute("timing_sense") == sense)]
    assert len(found) == 1, f"pin {pin}: {len(found)} {timing_type} groups related to {related}"
    return found[0]


def _setup_passes(final, delay, relaxed, vdd):
    """A setup time passes when Q ends at the new value, above 90 % of VDD, and its clock-to-Q is at
    most 10 % over the clock-to-Q with D changed long before."""
    if final < 0.9 * vdd:
        return False
    if delay is None:
        raise ValueError("Q ends at the new value, but no clock-to-Q was measured")
    return delay <= 1.1 * relaxed


def _energy(corner_name, table):
    power = [p for p in _library(corner_name).one("pin", "Y").find("internal_power")
             if p.attribute("related_pin") == "A"]
    assert len(power) == 1
    return liberty.table(power[0].one(table), table)


def test_enable_delay_and_slew_at_one_point(tmp_path):
    # A falls with B low: the enable arc that raises Y, at 0.174 ns and 39 fF
    timing = _timing(_library("tt"), "A", "three_state_enable", "negative_unate")
    slews, loads, delay = liberty.table(timing.one("cell_rise"), "cell_rise")
    _, _, slew = liberty.table(timing.one("rise_transition"), "rise_transition")
    assert (slews[2], loads[2]) == (0.174, 0.039)
    measured = _simulate("delay_rise.sp", tmp_path)
    assert delay[2][2] == pytest.approx(measured["delay"] * 1e9, rel=0.03)
    assert slew[2][2] == pytest.approx(measured["slew"] * 1e9, rel=0.03)


def test_fall_energy_at_one_point(tmp_path):
    slews, loads, energy = _energy("tt", "fall_power")
    assert (slews[2], loads[2]) == (0.174, 0.039)
    measured = _simulate("energy_fall.sp", tmp_path)
    assert energy[2][2] == pytest.approx(measured["energy"] * 1e12, rel=0.10)


def test_disable_delay_at_one_point(tmp_path):
    # A rises with B low: Y lets go of VDD
    timing = _timing(_library("tt"), "A", "three_state_disable", "positive_unate")
    slews, _, delay = liberty.table(timing.one("cell_fall"), "cell_fall")
    assert slews[2] == 0.174
    measured = _simulate("disable_fall.sp", tmp_path)
    assert delay[0][2] == pytest.approx(measured["delay"] * 1e9, rel=0.05)


def test_leakage_of_one_state(tmp_path):
    cell = _library("ss")
    value = [float(g.attribute("value")) for g in cell.find("leakage_power") if g.attribute("when") == "A & B"]
    measured = _simulate("leakage.sp", tmp_path)
    assert value == [pytest.approx(measured["power"] * 1e12, rel=0.02)]


def test_input_capacitance_against_small_signal(tmp_path):
    # charge over swing (Liberty) and the small-signal average differ by the Miller charge of Y
    capacitance = float(_library("tt").one("pin", "A").attribute("capacitance"))
    measured = _simulate("capacitance_ac.sp", tmp_path)["capacitance"] * 1e12
    assert measured / 1.35 < capacitance < measured * 1.35


def test_floating_output_capacitance_against_small_signal(tmp_path):
    capacitance = float(_library("tt").one("pin", "Y").attribute("capacitance"))
    measured = _simulate("capacitance_y_ac.sp", tmp_path)["capacitance"] * 1e12
    assert measured / 1.35 < capacitance < measured * 1.35


def test_rise_energy_into_the_largest_load(tmp_path):
    # the table's window ends before a slow output has settled, so its load charge is measured
    slews, loads, energy = _energy("ss", "rise_power")
    assert (slews[2], loads[6]) == (0.174, 0.3)
    measured = _simulate("energy_rise_heavy.sp", tmp_path)
    assert measured["final"] == pytest.approx(1.08, abs=1e-3)
    assert energy[2][6] == pytest.approx(measured["energy"] * 1e12, rel=0.15)


def test_clock_to_q_rise_at_one_point(tmp_path):
    # CK rises at 0.174 ns into 39 fF with D risen long before
    timing = _timing(_library("tt", FLIP_FLOP), "CK", "rising_edge", pin="Q")
    slews, loads, delay = liberty.table(timing.one("cell_rise"), "cell_rise")
    _, _, slew = liberty.table(timing.one("rise_transition"), "rise_transition")
    assert (slews[2], loads[2]) == (0.174, 0.039)
    measured = _simulate("acff_clock_to_q.sp", tmp_path, FLIP_FLOP)
    assert delay[2][2] == pytest.approx(measured["delay"] * 1e9, rel=0.03)
    assert slew[2][2] == pytest.approx(measured["slew"] * 1e9, rel=0.03)


def test_setup_of_rising_data_at_one_point(tmp_path):
    # D and CK both at 0.3294 ns, 1 fF on Q; the table's setup time must pass and 2 ps less must fail
    timing = _timing(_library("tt", FLIP_FLOP), "CK", "setup_rising", pin="D")
    data_slews, clock_slews, setup = liberty.table(timing.one("rise_constraint"), "rise_constraint")
    assert (data_slews[1], clock_slews[1]) == (0.3294, 0.3294)
    seconds = f"{setup[1][1] * 1e-9:.6e}"
    measured = _simulate("acff_setup_rise.sp", tmp_path, FLIP_FLOP, {"setup": seconds})
    vdd = _corner("tt").vdd
    assert measured["setup_before"] < 0.1 * vdd and measured["early_before"] < 0.1 * vdd
    relaxed = measured["relaxed"]
    assert _setup_passes(measured["setup_final"], measured.get("setup_delay"), relaxed, vdd)
    assert not _setup_passes(measured["early_final"], measured.get("early_delay"), relaxed, vdd)


# the setup criterion and the readers

@pytest.mark.parametrize("delay, passes", [(109.9, True), (110.1, False), (90.0, True)])
def test_setup_criterion_on_either_side_of_the_delay_limit(delay, passes):
    assert _setup_passes(1.2, delay, 100.0, 1.2) is passes


@pytest.mark.parametrize("final, passes", [(1.09, True), (1.07, False), (0.3, False)])
def test_setup_criterion_on_either_side_of_the_level_limit(final, passes):
    assert _setup_passes(final, 100.0, 100.0, 1.2) is passes


def test_setup_criterion_fails_a_captured_value_without_a_delay():
    with pytest.raises(ValueError, match="no clock-to-Q"):
        _setup_passes(1.2, None, 100.0, 1.2)


@pytest.mark.parametrize("lines", [[["delay", "nan"]], [["delay"]], [["delay", "1e-9"], ["delay", "2e-9"]]])
def test_garbled_or_repeated_figures_fail(lines):
    with pytest.raises(ngspice.SimulationError):
        _figures(lines, "deck")


def test_missing_placeholder_fails(tmp_path):
    with pytest.raises(AssertionError, match="no placeholder"):
        _simulate("acff_clock_to_q.sp", tmp_path, FLIP_FLOP, {"setup": "0.1n"})


def _flip_flop_library(groups):
    return liberty.parse(f"library (x) {{ cell (ff) {{ pin (D) {{ {groups} }} }} }}").one("cell", "ff")


@pytest.mark.parametrize("groups", [
    'timing () { related_pin : "CK" ; timing_type : hold_rising ; }',
    'timing () { related_pin : "CK" ; timing_type : setup_rising ; }' * 2,
])
def test_missing_or_doubled_timing_group_fails(groups):
    with pytest.raises(AssertionError, match="setup_rising groups"):
        _timing(_flip_flop_library(groups), "CK", "setup_rising", pin="D")

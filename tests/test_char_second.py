"""The characterised ya_cinv2_x1 and ya_acff_x1 against decks written apart from yardcells.char."""

from pathlib import Path

import pytest

from yardcells import conditions, liberty, ngspice

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "char"
CELL = "ya_cinv2_x1"
FLIP_FLOP = "ya_acff_x1"


def _corner(corner_name):
    return next(c for c in conditions.corners(ROOT) if c.name == corner_name)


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


def _captures(value, final, delay, relaxed, vdd):
    """A constraint point passes when Q ends at VALUE, within 10 % of VDD from its rail, and its
    clock-to-Q is at most 10 % over the clock-to-Q with relaxed data timing."""
    if value not in (0, 1):
        raise ValueError(f"{value!r} is not a logic value")
    if (final if value else vdd - final) < 0.9 * vdd:
        return False
    if delay is None:
        raise ValueError("Q ends at the expected value, but no clock-to-Q was measured")
    return delay <= 1.1 * relaxed


def _setup_passes(final, delay, relaxed, vdd):
    return _captures(1, final, delay, relaxed, vdd)


def _pulse_passes(figures, shape, vdd):
    """A clock pulse passes when it captures both values, a 1 over a stored 0 and a 0 over a stored 1."""
    results = [_captures(value, figures[f"{edge}_{shape}_final"], figures.get(f"{edge}_{shape}_delay"),
                         figures[f"{edge}_relaxed_delay"], vdd)
               for value, edge in ((1, "rise"), (0, "fall"))]
    return all(results)


def _rise_energy(figures, vdd, leakage):
    """Energy (J) that VDD delivers over the window, less the final state's leakage (W) and the energy
    stored on the load from the level at which Q started."""
    if figures["window"] <= 0:
        raise ValueError("the window is empty")
    if -figures["last"] * vdd > 2 * leakage:
        raise ValueError("the supply current has not settled by the end of the window")
    stored = figures["load"] * vdd * (vdd - figures["before"])
    return -figures["charge"] * vdd - leakage * figures["window"] - stored


def _energy(corner_name, table, cell_name=CELL, pin="Y", related="A"):
    power = [p for p in _library(corner_name, cell_name).one("pin", pin).find("internal_power")
             if p.attribute("related_pin") == related]
    assert len(power) == 1
    return liberty.table(power[0].one(table), table)


def _leakage(cell, when):
    values = [float(g.attribute("value")) for g in cell.find("leakage_power") if g.attribute("when") == when]
    assert len(values) == 1, f"{len(values)} leakage_power groups when {when}"
    return values[0]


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


def test_input_energy_of_an_edge_that_lets_go_of_y(tmp_path):
    # B falls with A high at ss, where the leakage of the final state is the largest share of an input energy
    power = [p for p in _library("ss").one("pin", "B").find("internal_power") if p.attribute("when") == "A"]
    assert len(power) == 1
    energy = liberty.floats(power[0].one("fall_power").complex["values"][0][0], "fall_power")
    measured = _simulate("energy_quiet_fall.sp", tmp_path)
    vdd = _corner("ss").vdd
    assert abs(measured["before"]) < 0.1 * vdd and abs(measured["after"]) < 0.1 * vdd

    # 0.01 %, since the leakage term is only 0.04 % of this energy and a wrong sign on it must show
    tolerance = 1e-4
    leakage = measured["leakage"] * measured["window"] * 1e12
    assert 2 * leakage > 4 * tolerance * energy[0]
    assert energy == [pytest.approx(measured["energy"] * 1e12, rel=tolerance)]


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


@pytest.fixture(scope="module")
def hold_point(tmp_path_factory):
    # D at 0.3294 ns, CK at 0.0186 ns, 1 fF on Q; D rises after a stored 1 and a 0 set up long before
    timing = _timing(_library("tt", FLIP_FLOP), "CK", "hold_rising", pin="D")
    data_slews, clock_slews, hold = liberty.table(timing.one("rise_constraint"), "rise_constraint")
    assert (data_slews[1], clock_slews[0]) == (0.3294, 0.0186)
    seconds = f"{hold[1][0] * 1e-9:.6e}"
    folder = tmp_path_factory.mktemp("hold")
    measured = _simulate("acff_hold_rise.sp", folder, FLIP_FLOP, {"hold": seconds})
    vdd = _corner("tt").vdd
    assert measured["hold_before"] > 0.9 * vdd and measured["early_before"] > 0.9 * vdd
    return measured, vdd


def _hold_passes(measured, name, vdd):
    return _captures(0, measured[f"{name}_final"], measured.get(f"{name}_delay"), measured["relaxed"], vdd)


def test_hold_of_rising_data_fails_2_ps_earlier(hold_point):
    measured, vdd = hold_point
    assert not _hold_passes(measured, "early", vdd)


def test_published_hold_of_rising_data_passes(hold_point):
    measured, vdd = hold_point
    assert _hold_passes(measured, "hold", vdd)


@pytest.fixture(scope="module")
def pulse_point(tmp_path_factory):
    # CK at 0.3294 ns, 1 fF on Q; the deck draws a triangle, so the width must stay under the 0.549 ns ramp
    timing = _timing(_library("tt", FLIP_FLOP), "CK", "min_pulse_width", pin="CK")
    slews, _, widths = liberty.table(timing.one("rise_constraint"), "rise_constraint")
    assert slews[1] == 0.3294
    width = widths[0][1]
    assert 0 < width < 0.3294 / 0.6
    folder = tmp_path_factory.mktemp("pulse")
    measured = _simulate("acff_pulse_high.sp", folder, FLIP_FLOP, {"width": f"{width * 1e-9:.6e}"})
    vdd = _corner("tt").vdd
    for shape in ("relaxed", "width", "narrow"):
        assert measured[f"rise_{shape}_before"] < 0.1 * vdd and measured[f"fall_{shape}_before"] > 0.9 * vdd
    assert _pulse_passes(measured, "relaxed", vdd)
    return measured, vdd


def test_high_pulse_2_ps_narrower_fails(pulse_point):
    measured, vdd = pulse_point
    assert not _pulse_passes(measured, "narrow", vdd)


def test_published_high_pulse_passes(pulse_point):
    measured, vdd = pulse_point
    assert _pulse_passes(measured, "width", vdd)


def test_clock_to_q_rise_energy_at_one_point(tmp_path):
    # CK rises at 0.0186 ns into 64.8 fF with D risen long before
    slews, loads, energy = _energy("tt", "rise_power", FLIP_FLOP, "Q", "CK")
    assert (slews[0], loads[3]) == (0.0186, 0.0648)
    leakage = _leakage(_library("tt", FLIP_FLOP), "CK & D & Q") * 1e-12
    measured = _simulate("acff_energy_rise.sp", tmp_path, FLIP_FLOP)
    vdd = _corner("tt").vdd
    assert measured["load"] * 1e12 == pytest.approx(loads[3])
    assert measured["before"] < 0.1 * vdd
    assert measured["final"] == pytest.approx(vdd, abs=1e-3)
    # 1 %, since the fall entry at this point lies only 4.5 % from the rise entry and a swap must show
    _, _, other = _energy("tt", "fall_power", FLIP_FLOP, "Q", "CK")
    assert abs(other[0][3] / energy[0][3] - 1) > 2 * 0.01
    assert energy[0][3] == pytest.approx(_rise_energy(measured, vdd, leakage) * 1e12, rel=0.01)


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


# the hold, pulse and energy figures

@pytest.mark.parametrize("final, delay, passes", [(0.11, 100.0, True), (0.13, 100.0, False),
                                                  (0.0, 109.9, True), (0.0, 110.1, False)])
def test_capture_of_a_0_on_either_side_of_its_limits(final, delay, passes):
    assert _captures(0, final, delay, 100.0, 1.2) is passes


def test_capture_of_a_garbled_value_fails():
    with pytest.raises(ValueError, match="not a logic value"):
        _captures(2, 1.2, 100.0, 100.0, 1.2)


def _pulse_figures(rise_delay, fall_delay):
    figures = {"rise_relaxed_delay": 100.0, "fall_relaxed_delay": 100.0,
               "rise_width_final": 1.2, "rise_width_delay": rise_delay,
               "fall_width_final": 0.0, "fall_width_delay": fall_delay}
    return {key: value for key, value in figures.items() if value is not None}


@pytest.mark.parametrize("rise_delay, fall_delay, passes", [(105.0, 105.0, True), (105.0, 115.0, False),
                                                            (115.0, 105.0, False)])
def test_pulse_passes_only_for_both_values(rise_delay, fall_delay, passes):
    assert _pulse_passes(_pulse_figures(rise_delay, fall_delay), "width", 1.2) is passes


def test_pulse_with_a_missing_figure_fails():
    with pytest.raises(ValueError, match="no clock-to-Q"):
        _pulse_passes(_pulse_figures(115.0, None), "width", 1.2)
    figures = _pulse_figures(105.0, 105.0)
    del figures["fall_width_final"]
    with pytest.raises(KeyError):
        _pulse_passes(figures, "width", 1.2)


def _energy_figures(**changes):
    figures = {"charge": -6e-14, "window": 2e-9, "before": 0.0, "load": 39e-15, "last": -200e-12}
    return {**figures, **changes}


def test_rise_energy_takes_off_leakage_and_load():
    energy = _rise_energy(_energy_figures(before=0.1), 1.2, 300e-12)
    assert energy * 1e15 == pytest.approx(72 - 0.6e-3 - 39 * 1.2 * 1.1)


def test_rise_energy_on_either_side_of_the_settling_limit():
    # twice 300 pW of leakage is 500 pA from 1.2 V
    assert _rise_energy(_energy_figures(last=-499e-12), 1.2, 300e-12) > 0
    with pytest.raises(ValueError, match="not settled"):
        _rise_energy(_energy_figures(last=-501e-12), 1.2, 300e-12)


@pytest.mark.parametrize("figures", [_energy_figures(window=0.0),
                                     {key: value for key, value in _energy_figures().items() if key != "charge"}])
def test_rise_energy_from_an_empty_window_or_a_missing_charge_fails(figures):
    with pytest.raises((ValueError, KeyError)):
        _rise_energy(figures, 1.2, 300e-12)


@pytest.mark.parametrize("groups", ["", 'leakage_power () { when : "CK & D & Q" ; value : 1 ; }' * 2])
def test_missing_or_doubled_leakage_state_fails(groups):
    cell = liberty.parse(f"library (x) {{ cell (ff) {{ {groups} }} }}").one("cell", "ff")
    with pytest.raises(AssertionError, match="leakage_power groups"):
        _leakage(cell, "CK & D & Q")

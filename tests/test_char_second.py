"""The characterised ya_cinv2_x1 against decks written apart from yardcells.char."""

from pathlib import Path

import pytest

from yardcells import char, liberty, ngspice

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "char"
CELL = "ya_cinv2_x1"


def _library(corner_name):
    corner = next(c for c in char.corners(ROOT) if c.name == corner_name)
    path = ROOT / "build" / "lib" / f"{corner.library}.lib"
    assert path.is_file(), f"{path}: run make first"
    return liberty.parse(path.read_text()).one("cell", CELL)


def _simulate(name, tmp_path):
    found = ngspice.kit()
    extracted = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert extracted.is_file(), f"{extracted}: run make first"
    deck = (CASES / name).read_text().replace("{mos_library}", str(found.mos_library()))
    deck = deck.replace("{netlist}", str(extracted))
    run = ngspice.run(deck, tmp_path / name, found)
    return {fields[0]: float(fields[1]) for fields in run.lines}


def _timing(cell, related, timing_type, sense):
    pin = cell.one("pin", "Y")
    found = [t for t in pin.find("timing") if t.attribute("related_pin") == related
             and t.attribute("timing_type") == timing_type and t.attribute("timing_sense") == sense]
    assert len(found) == 1
    return found[0]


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

import shutil
from pathlib import Path

import pytest

from yardcells import conditions, ngspice
from yardcells.char import combinational, extracted, run

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "char"


@pytest.fixture(scope="module")
def found():
    return extracted.setup()


# thresholds and ramps

def test_thresholds_come_from_the_kit_header(found):
    assert found.source.endswith("sg13g2_stdcell_typ_1p20V_25C.lib")
    assert found.delay_in == {"rise": 0.5, "fall": 0.5}
    assert found.slew_lower == {"rise": 0.2, "fall": 0.2}
    assert found.slew_upper == {"rise": 0.8, "fall": 0.8}
    assert found.derate == 1
    assert found.slews[0] == 0.0186 and found.slews[-1] == 2.5074
    assert len(found.loads) == 7


def test_ramp_spans_the_full_swing(found):
    # 20 to 80 percent is six tenths of the swing
    assert extracted.ramp(0.0186, "rise", found) == pytest.approx(0.031e-9, rel=1e-6, abs=0)
    assert extracted.ramp(2.5074, "fall", found) == pytest.approx(4.179e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("slew", [0.0185, 2.5075])
def test_ramp_refuses_slews_just_past_the_axis(found, slew):
    with pytest.raises(extracted.CharError, match="outside the table axis"):
        extracted.ramp(slew, "rise", found)


def _fake_kit(tmp_path, header):
    lib = tmp_path / extracted.KIT_LIBERTY
    lib.parent.mkdir(parents=True)
    lib.write_text(header)
    return tmp_path


def test_header_missing_a_threshold_fails(tmp_path, found):
    real = Path(found.source).read_text()
    cut = real[: real.index("  cell (")]
    garbled = cut.replace("slew_upper_threshold_pct_rise : 80;", "") + "  cell (x) { }\n}\n"
    root = _fake_kit(tmp_path, garbled)
    with pytest.raises(Exception, match="slew_upper_threshold_pct_rise"):
        extracted.setup(root)


def test_header_with_unordered_thresholds_fails(tmp_path, found):
    real = Path(found.source).read_text()
    cut = real[: real.index("  cell (")]
    garbled = cut.replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 85;")
    root = _fake_kit(tmp_path, garbled + "  cell (x) { }\n}\n")
    with pytest.raises(extracted.CharError, match="not ordered"):
        extracted.setup(root)


def test_load_axis_scales_with_drive(found):
    assert extracted.loads_for("ya_cinv2_x1", found) == found.loads
    scaled = extracted.loads_for("ya_nand4_x4", found)
    assert scaled[0] == found.loads[0] and scaled[-1] == pytest.approx(4 * found.loads[-1])


# picks

def test_slowest_side_state_in_both_orders():
    assert extracted.slowest([("B=0", 1.0e-10), ("B=1", 2.0e-10)]) == "B=1"
    assert extracted.slowest([("B=1", 2.0e-10), ("B=0", 1.0e-10)]) == "B=1"
    with pytest.raises(extracted.CharError):
        extracted.slowest([])


def test_largest_in_both_orders():
    assert extracted.largest([37.2, 64.3]) == 64.3
    assert extracted.largest([64.3, 37.2]) == 64.3
    with pytest.raises(extracted.CharError):
        extracted.largest([])


# ngspice output

def _job(points):
    return extracted.Job("table", "cell", conditions.Corner("tt", "tt", 1.2, 27), "timing", "", points, {})


def test_collect_reads_every_point():
    output = ngspice.Run(Path("."), [["point", "1", "2e-10"], ["point", "0", "1e-10"]], 0.1)
    assert run._collect(output, _job(2)) == [[1e-10], [2e-10]]


@pytest.mark.parametrize("lines, message", [
    ([["point", "0", "1e-10"]], "1 of 2 points have no result"),
    ([["point", "0", "1e-10"], ["point", "0", "1e-10"]], "printed twice"),
    ([["point", "0", "1e-10"], ["point", "1"]], "different numbers"),
    ([["point", "0", "1e-10"], ["point", "1", "nan"]], "not a number"),
    ([["point", "0", "1e-10"], ["point", "1", ""]], "not a number"),
    ([["delay", "0", "1e-10"]], "unexpected output line"),
])
def test_collect_refuses_missing_or_garbled_points(lines, message):
    output = ngspice.Run(Path("."), lines, 0.1)
    with pytest.raises((extracted.CharError, ngspice.SimulationError), match=message):
        run._collect(output, _job(2))


GOOD = "Circuit: x\nyc point 0 1.5E-10\nyc done\n"


def test_parse_reads_tagged_lines():
    assert ngspice.parse(GOOD, "", 0) == [["point", "0", "1.5E-10"]]


@pytest.mark.parametrize("stdout, stderr, status, message", [
    (GOOD[: GOOD.index("yc done")], "", 0, "ends before"),
    ("Circuit: x\n meas tran delay when v(y)=0.6 failed!\nyc point 0\nyc done\n", "", 0, "failed"),
    (GOOD, "Error: &delay: no such variable.\n", 0, "no such variable"),
    (GOOD, "", 1, "status 1"),
    ("", "", 0, "ends before"),
])
def test_parse_refuses_doubtful_output(stdout, stderr, status, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.parse(stdout, stderr, status)


# real runs

INVERTER = """* one nmos against a resistor
.lib '{library}' mos_tt
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u
r1 vdd out 10k
vdd vdd 0 1.2
vin in 0 1.2
.control
op
echo "yc out $&v(out)"
echo "yc done"
.endc
.end
"""


def test_deck_simulates_with_a_foreign_pdk_and_an_empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("HOME", str(home))
    found = ngspice.kit()
    run = ngspice.run(INVERTER.format(library=found.mos_library()), tmp_path / "run", found)
    (name, value), = run.lines
    assert name == "out" and 0 < float(value) < 0.6


def test_missing_osdi_file_fails_clearly(tmp_path):
    real = ngspice.kit()
    fake = tmp_path / "pdk"
    shutil.copytree(real.ngspice / "models", fake / ngspice.KIT / "libs.tech" / "ngspice" / "models")
    osdi = fake / ngspice.KIT / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir()
    for name in ngspice.OSDI[1:]:
        shutil.copy(real.ngspice / "osdi" / name, osdi / name)
    found = ngspice.kit(fake)
    with pytest.raises(ngspice.SimulationError, match="psp103.osdi: OSDI file of the kit not found"):
        ngspice.run(INVERTER.format(library=found.mos_library()), tmp_path / "run", found)


def test_failed_run_fails(tmp_path):
    found = ngspice.kit()
    broken = INVERTER.format(library=found.mos_library()).replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(broken, tmp_path / "run", found)


def test_unmet_measurement_fails(tmp_path):
    found = ngspice.kit()
    deck = INVERTER.format(library=found.mos_library()).replace(
        "op\n", "tran 1p 10p\nmeas tran cross when v(out)=5\n").replace("$&v(out)", "$&cross")
    with pytest.raises(ngspice.SimulationError, match="measure"):
        ngspice.run(deck, tmp_path / "run", found)


def test_results_do_not_depend_on_the_worker_count(tmp_path):
    netlist_path = ROOT / "build" / "extracted" / "ya_cinv2_x1.spice"
    assert netlist_path.is_file(), "run make first: the characteriser needs the extracted cell"
    found_kit = ngspice.kit()
    cell = combinational.Cell("ya_cinv2_x1", ROOT, extracted.setup(), found_kit)
    corner = conditions.corners(ROOT)[0]
    jobs = [cell.leakage_job(corner, "leakage"), cell.output_job(corner, "outputs"),
            cell.inputs_job(corner, "inputs")]
    one = run.execute(jobs, tmp_path / "one", found_kit, 1)
    three = run.execute(jobs, tmp_path / "three", found_kit, 3)
    assert {key: rows for key, (rows, _, _) in one.items()} == {key: rows for key, (rows, _, _) in three.items()}


# sessions in pipe mode

def _inverter_netlist(found):
    text = INVERTER.format(library=found.mos_library())
    return text[:text.index(".control")] + ".end\n"


def test_session_answers_each_batch_and_counts_its_runs(tmp_path):
    found = ngspice.kit()
    with ngspice.Session(_inverter_netlist(found), tmp_path / "run", found) as session:
        assert session.ask("op", 'echo "yc out $&v(out)"')[0][0] == "out"
        fields = session.ask("alter vin 0", "op", 'echo "yc out $&v(out)"')
        assert float(fields[0][1]) == pytest.approx(1.2, abs=0.01)
        session.ask("tran 1p 10p", "destroy all")
    assert session.runs == 3 and session.cpu_seconds > 0


def test_session_refuses_an_error_and_an_unmet_measurement(tmp_path):
    found = ngspice.kit()
    with ngspice.Session(_inverter_netlist(found), tmp_path / "run", found) as session:
        with pytest.raises(ngspice.SimulationError, match="measure"):
            session.ask("tran 1p 10p", "meas tran cross when v(out)=5", 'echo "yc cross $&cross"')
    with ngspice.Session(_inverter_netlist(found), tmp_path / "other", found) as session:
        with pytest.raises(ngspice.SimulationError):
            session.ask("nokit_command")


def test_session_of_a_garbled_deck_fails(tmp_path):
    found = ngspice.kit()
    broken = _inverter_netlist(found).replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(ngspice.SimulationError):
        with ngspice.Session(broken, tmp_path / "run", found) as session:
            session.ask("op", 'echo "yc out $&v(out)"')


# energy of an input edge

def test_quiet_energy_takes_the_leakage_off():
    # 0.5 fC at 1.08 V less 100 nW over 1.5 ns
    energy = combinational.quiet_energy(1.08, -0.5e-15, 100e-9, 1.5e-9)
    assert energy * 1e15 == pytest.approx(0.54 - 0.15)


# energy still to come after the window

def test_tail_of_an_exponential_approach():
    # 30 uA drawn, 0.1 V short of the rail, closing at 1e8 V/s: a 1 ns time constant
    assert extracted.tail(-30e-6, 1.1, 1e8, 1.2) * 1e15 == pytest.approx(-30)
    assert extracted.tail(-30e-6, 1.1999995, 1e8, 1.2) == 0.0


@pytest.mark.parametrize("level, slope, target", [(1.1, -1e8, 1.2), (0.1, 1e8, 0.0), (1.1, 0.0, 1.2)])
def test_tail_refuses_an_output_moving_away(level, slope, target):
    with pytest.raises(extracted.CharError, match="not approaching"):
        extracted.tail(-30e-6, level, slope, target)

from pathlib import Path

import pytest

from yardcells import ngspice, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
TT = sizing.condition("tt", 1.20, 27)


@pytest.mark.parametrize("values, rising, expected", [
    ([0.0, 0.4, 0.8], True, 1.5),
    ([0.8, 0.4, 0.0], False, 1.5),
    ([0.0, 0.1, 0.2], True, None),
    ([0.8, 0.4, 0.0], True, None),
])
def test_crossing(values, rising, expected):
    found = sizing.crossing([0.0, 1.0, 2.0], values, 0.6 if rising else 0.2, rising, 0.0)
    assert found == (None if expected is None else pytest.approx(expected))


def test_crossing_ignores_what_comes_before():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert sizing.crossing(times, values, 0.5, True, 1.5) == pytest.approx(2.5)


def test_master_that_never_follows_is_a_failure_not_a_number():
    times = [i * 1e-10 for i in range(120)]
    data = [0.0 if t < 2.01e-9 else (1.2 if t < 6.01e-9 else 0.0) for t in times]
    master = [0.1] * len(times)
    rise, fall = sizing.write_times(times, data, master, 1.2)
    assert rise is None
    result = sizing.WriteResult(TT, rise, fall)
    assert not result.met


@pytest.mark.parametrize("rise, fall, met", [(500, 100, True), (501, 100, False), (100, 501, False),
                                             (100, None, False)])
def test_write_limit(rise, fall, met):
    assert sizing.WriteResult(TT, rise, fall).met is met


def test_data_that_never_steps_fails():
    times = [i * 1e-10 for i in range(100)]
    with pytest.raises(sizing.SizingError, match="D never crosses"):
        sizing.write_times(times, [0.0] * 100, [0.0] * 100, 1.2)


@pytest.mark.parametrize("text, message", [
    ("0 0 0 0\n1e-9 0.1 1e-9 nan?\n", "unreadable sample"),
    ("0 0 0\n", "expected time, value"),
    ("0 0 1 0\n", "expected time, value"),
    ("0 0 0 0\n", "fewer than two samples"),
])
def test_garbled_samples_fail(tmp_path, text, message):
    path = tmp_path / "write.txt"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_samples(path)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="no samples"):
        sizing.read_samples(tmp_path / "write.txt")


def test_drifts_from_the_stored_level():
    lines = [["node", "m", "0.0", "0.01"], ["node", "mb", "1.05", "1.08"], ["node", "s", "-0.002", "0.0"],
             ["node", "sb", "1.08", "1.08"], ["node", "Q", "0.0", "0.0"]]
    found = sizing.drifts(lines, "ya_acff_x1", True, False, 1.08)
    assert found["m"] == pytest.approx(0.01) and found["mb"] == pytest.approx(0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_node_in_both_orders(order):
    drift = dict(list({"m": 0.002, "mb": 0.120}.items())[::order])
    result = sizing.HoldResult(sizing.condition("ss", 1.08, 125), True, False, drift)
    assert result.worst == ("mb", 0.120)
    assert not result.met


def test_retention_limit_just_past():
    condition = sizing.condition("ss", 1.08, 125)
    assert sizing.HoldResult(condition, True, False, {"m": 0.108}).met
    assert not sizing.HoldResult(condition, True, False, {"m": 0.1081}).met


@pytest.mark.parametrize("lines, message", [
    ([["node", "m", "0.0"]], "unexpected output line"),
    ([["node", "zz", "0.0", "0.0"]], "not watched"),
    ([["node", "m", "0.0", "0.0"]], "no result for nodes"),
    ([["node", "m", "x", "0.0"]], "not a number"),
])
def test_garbled_hold_output_fails(lines, message):
    with pytest.raises((sizing.SizingError, ngspice.SimulationError), match=message):
        sizing.drifts(lines, "ya_acff_x1", True, False, 1.08)


def test_unknown_flip_flop_fails():
    with pytest.raises(sizing.SizingError, match="no storage nodes"):
        sizing.storage("ya_cinv2_x1")


def test_write_at_typical_against_a_second_simulation(tmp_path):
    # the sizing run's own samples against ngspice's measure on a deck written apart, at a finer step
    found_kit = ngspice.kit()
    netlist = sizing.schematic("ya_acff_x1", ROOT)
    result = sizing.run_write("ya_acff_x1", netlist, TT, found_kit, tmp_path / "sizing")
    assert result.met
    deck = (CASES / "write_tt.sp").read_text().replace(
        ".temp 27", f".lib '{found_kit.mos_library()}' mos_tt\n.temp 27\n{netlist}")
    second = ngspice.run(deck, tmp_path / "second", found_kit)
    rise, fall = (ngspice.number(value, "write") * 1e12 for value in second.lines[0][1:])
    assert result.rise_ps == pytest.approx(rise, rel=0.05)
    assert result.fall_ps == pytest.approx(fall, rel=0.05)
    assert rise < fall


def test_garbled_deck_fails(tmp_path):
    found_kit = ngspice.kit()
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* garbled\nxdut d ck q vdd vss nokit_cell\n.tran 1p 1n\n.control\nrun\necho yc done\n"
                    ".endc\n.end\n", tmp_path, found_kit)


def test_retention_against_a_second_simulation(tmp_path):
    # the largest move of the master node m from ngspice's samples of a deck written apart, with a finer
    # step, against the sizing run's measure at the same point
    found_kit = ngspice.kit()
    netlist = sizing.schematic("ya_acff_x1", ROOT)
    condition = sizing.condition("fs", 1.08, 125)
    result = sizing.run_hold("ya_acff_x1", netlist, condition, found_kit, tmp_path / "sizing", True, False)
    deck = (CASES / "hold_fs_high.sp").read_text().replace(
        ".temp 125", f".lib '{found_kit.mos_library()}' mos_fs\n.temp 125\n{netlist}")
    ngspice.run(deck, tmp_path / "second", found_kit)
    times, low_node, high_node = sizing.read_samples(tmp_path / "second" / "hold.txt")
    late = [index for index, time in enumerate(times) if time > 5e-9]
    # m sits at 0 V, where ngspice prints its measure to full precision
    moved = max(abs(low_node[i]) for i in late)
    assert moved > 1e-6
    assert result.drift["m"] == pytest.approx(moved, rel=0.1)


# the AC width study

@pytest.mark.parametrize("threshold", [37.3, 0.6, 399.9])
def test_smallest_flip_brackets_the_threshold(threshold):
    tried = []

    def flips(current):
        tried.append(current)
        return current >= threshold

    found = sizing.smallest_flip(flips)
    assert threshold <= found <= threshold + sizing.MARGIN_STEP_UA
    assert len(tried) <= sizing.MARGIN_RUNS


def test_smallest_flip_of_a_node_that_never_flips_is_none_not_a_number():
    assert sizing.smallest_flip(lambda current: False) is None


def test_smallest_flip_with_no_current_fails():
    with pytest.raises(sizing.SizingError, match="flips with no current"):
        sizing.smallest_flip(lambda current: True)


def test_smallest_flip_past_its_run_count_fails():
    with pytest.raises(sizing.SizingError, match="stopped after 4 runs"):
        sizing.smallest_flip(lambda current: current >= 100.3, runs=4)


def test_ac_width_changes_only_the_ac_transistors():
    netlist = sizing.schematic("ya_acff_x1", ROOT)
    changed = sizing.with_ac_width(netlist, 0.3)
    import difflib
    removed = [line for line in difflib.ndiff(netlist.splitlines(), changed.splitlines()) if line[:2] == "- "]
    assert removed == ["- + w='0.8u' l='0.13u' ng='1' m='1' "] * 2
    blocks = [block for block in changed.split("\n\n") if "w='0.3u'" in block]
    assert sum(block.lstrip().startswith(("xnacm\n", "xnacmb\n")) for block in blocks) == 2
    with pytest.raises(sizing.SizingError, match="no width of xnacm"):
        sizing.with_ac_width(netlist.replace("xnacm\n", "xgone\n"), 0.3)


@pytest.mark.parametrize("lines", [[], [["end"]], [["end", "x"]], [["level", "0.1"]]])
def test_garbled_margin_output_fails(lines):
    with pytest.raises((sizing.SizingError, ngspice.SimulationError)):
        sizing.end_level(lines)


def test_margin_against_a_dc_sweep(tmp_path):
    # the transient bisection against the fold of a DC sweep that follows the stored 0 up to where it ends
    found_kit = ngspice.kit()
    netlist = sizing.schematic("ya_acff_x1", ROOT)
    condition = sizing.condition("ss", 1.08, 125)
    found = sizing.run_margin("ya_acff_x1", netlist, condition, found_kit, tmp_path / "search", True)
    exposed = netlist.replace("+ D CK Q VDD VSS \n", "+ D CK Q VDD VSS m \n", 1)
    assert exposed != netlist
    deck = (ROOT / "tests" / "cases" / "sizing" / "margin_dc_ss125.sp").read_text().replace(
        ".temp 125", f".lib '{found_kit.mos_library()}' mos_ss\n.temp 125\n{exposed}")
    # the operating point needs gmin stepping, whose note ngspice prints on stderr
    import subprocess
    folder = tmp_path / "second"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.init_text(found_kit))
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=ngspice.environment(), timeout=300)
    assert done.returncode == 0 and "yc done" in done.stdout, done.stdout[-2000:]
    rows = [line.split() for line in (folder / "margin.txt").read_text().splitlines() if line.strip()]
    fold = next(float(current) * 1e6 for current, level in rows if float(level) > 0.54)
    assert found == pytest.approx(fold, rel=0.03)

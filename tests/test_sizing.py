import re
from pathlib import Path

import pytest

from yardcells import bench, ngspice, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
TT = sizing.condition("tt", 1.20, 27)


def _step(delay_rise, delay_fall, rising_node=True):
    """Samples of D stepping just after 2 and 6 ns and of a node that follows it (or its complement) after
    the given delays."""
    times = [i * 1e-11 for i in range(1000)]
    data = [1.2 if 2.05e-9 <= t < 6.05e-9 else 0.0 for t in times]

    def level(t):
        high = delay_rise is not None and t >= 2.05e-9 + delay_rise
        if high and delay_fall is not None and t >= 6.05e-9 + delay_fall:
            high = False
        return 1.2 if high == rising_node else 0.0

    return times, data, [level(t) for t in times]


@pytest.mark.parametrize("master_ps, master_bar_ps, expected", [
    ((150, 300), (250, 120), (250, 300)),
    ((250, 120), (150, 300), (250, 300)),
])
def test_write_takes_the_later_master_node_in_either_order(master_ps, master_bar_ps, expected):
    times, data, master = _step(master_ps[0] * 1e-12, master_ps[1] * 1e-12)
    _, _, master_bar = _step(master_bar_ps[0] * 1e-12, master_bar_ps[1] * 1e-12, rising_node=False)
    rise, fall = sizing.write_times(times, data, master, master_bar, 1.2)
    assert (rise, fall) == (pytest.approx(expected[0], abs=10), pytest.approx(expected[1], abs=10))


@pytest.mark.parametrize("stuck", ["master", "master_bar"])
def test_master_node_that_never_follows_is_a_failure_not_a_number(stuck):
    times, data, master = _step(150e-12, 300e-12)
    _, _, master_bar = _step(250e-12, 120e-12, rising_node=False)
    if stuck == "master":
        master = [0.1] * len(times)
    else:
        master_bar = [1.1] * len(times)
    rise, fall = sizing.write_times(times, data, master, master_bar, 1.2)
    assert rise is None
    assert not sizing.WriteResult(TT, rise, fall).met


@pytest.mark.parametrize("rise, fall, met", [(500, 100, True), (501, 100, False), (100, 501, False),
                                             (100, None, False)])
def test_write_limit(rise, fall, met):
    assert sizing.WriteResult(TT, rise, fall).met is met


def test_data_that_never_steps_fails():
    times = [i * 1e-10 for i in range(100)]
    with pytest.raises(bench.BenchError, match="never cross"):
        sizing.write_times(times, [0.0] * 100, [0.0] * 100, [1.2] * 100, 1.2)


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
        ".temp 27", f".lib '{found_kit.mos_library()}' mos_tt\n.include '{bench.kit_cells(found_kit)}'\n"
                    f".temp 27\n{netlist}")
    second = ngspice.run(deck, tmp_path / "second", found_kit)
    rise_m, rise_mb, fall_m, fall_mb = (ngspice.number(value, "write") * 1e12 for value in second.lines[0][1:])
    # the later node of each edge: mb falls after m rises, and m falls after mb rises
    assert rise_m < rise_mb and fall_mb < fall_m
    assert result.rise_ps == pytest.approx(rise_mb, rel=0.05)
    assert result.fall_ps == pytest.approx(fall_m, rel=0.05)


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
    times, (low_node, high_node) = bench.samples(tmp_path / "second" / "hold.txt", 2)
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
    with pytest.raises(sizing.SizingError, match="flips with nothing injected"):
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


# critical charge

@pytest.mark.parametrize("end, held_high, flipped", [(0.59, False, False), (0.61, False, True),
                                                     (0.61, True, False), (0.59, True, True)])
def test_a_strike_flips_a_node_that_ends_past_half_the_supply(end, held_high, flipped):
    assert sizing.strike_outcome([["end", str(end), "-5e-14"]], 50.0, held_high, 1.2) is flipped


@pytest.mark.parametrize("delivered, fails", [("-4.95e-14", False), ("-4.949e-14", True), ("5.051e-14", True),
                                              ("0", True)])
def test_a_pulse_short_of_its_stated_charge_fails(delivered, fails):
    lines = [["end", "0.1", delivered]]
    if fails:
        with pytest.raises(sizing.SizingError, match="of its stated 50 fC"):
            sizing.strike_outcome(lines, 50.0, False, 1.2)
    else:
        assert not sizing.strike_outcome(lines, 50.0, False, 1.2)


@pytest.mark.parametrize("lines", [[], [["end", "0.1"]], [["end", "x", "5e-14"]], [["final", "0.1", "5e-14"]]])
def test_garbled_strike_output_fails(lines):
    with pytest.raises((sizing.SizingError, ngspice.SimulationError)):
        sizing.strike_outcome(lines, 50.0, False, 1.2)


def test_a_strike_on_a_node_that_is_not_a_master_node_fails():
    with pytest.raises(sizing.SizingError, match="not a master node"):
        sizing.strike_deck("ya_acff_x1", sizing.schematic("ya_acff_x1", ROOT), TT, ngspice.kit(), "zz", False, 1.0)


def test_critical_charge_against_a_second_simulation(tmp_path):
    # m holding 0 is struck; a deck written apart, with a behavioural source of the same pulse, must hold
    # 3 % under the search's charge and flip 3 % over it
    found_kit = ngspice.kit()
    netlist = sizing.schematic("ya_acff_x1", ROOT)
    charge = sizing.critical_charge("ya_acff_x1", netlist, TT, found_kit, tmp_path / "search", "m", False)
    assert charge is not None
    rise, fall = sizing.STRIKE_RISE_PS * 1e-12, sizing.STRIKE_FALL_PS * 1e-12
    pulse = (f"bpulse VSS m i = (time > 1n) * charge * 1e-15 / ({fall} - {rise}) * "
             f"(exp(-(time - 1n) / {fall}) - exp(-(time - 1n) / {rise}))")
    struck = netlist.replace(".ENDS", pulse + "\n.ENDS")
    finals = []
    for share in (0.97, 1.03):
        deck = (CASES / "strike_m_tt.sp").read_text().replace("{charge}", f"{charge * share:.4f}").replace(
            ".temp 27", f".lib '{found_kit.mos_library()}' mos_tt\n.temp 27\n{struck}")
        run = ngspice.run(deck, tmp_path / f"second_{share}", found_kit)
        finals.append([ngspice.number(value, "strike") for value in run.lines[0][1:]])
    (held_m, held_q), (flipped_m, flipped_q) = finals
    assert held_m < 0.6 and held_q < 0.6
    assert flipped_m > 0.6 and flipped_q > 0.6


# capture

@pytest.mark.parametrize("first, second, taken", [(0.61, 0.59, True), (0.59, 0.59, False), (0.61, 0.61, False)])
def test_capture_needs_both_values_past_half_the_supply(first, second, taken):
    assert sizing.captured([["capture", str(first), str(second)]], 1.2) is taken


@pytest.mark.parametrize("lines", [[], [["capture", "1.2"]], [["capture", "1.2", "?"]], [["end", "1.2", "0"]]])
def test_garbled_capture_output_fails(lines):
    with pytest.raises((sizing.SizingError, ngspice.SimulationError)):
        sizing.captured(lines, 1.2)


def test_loop_share_scales_only_the_master_loop():
    netlist = sizing.schematic("ya_acff_x1", ROOT)
    changed = sizing.with_loop_share(netlist, 0.5)
    widths = dict(re.findall(r"\n(x\w+)\n(?:\+[^\n]*\n)*?\+ w='([0-9.]+)u'", netlist))
    scaled = dict(re.findall(r"\n(x\w+)\n(?:\+[^\n]*\n)*?\+ w='([0-9.]+)u'", changed))
    assert widths.keys() == scaled.keys()
    for device, width in widths.items():
        expected = float(width) / 2 if device in sizing.LOOP_DEVICES else float(width)
        assert float(scaled[device]) == pytest.approx(expected), device
    with pytest.raises(sizing.SizingError, match="no width of xplm"):
        sizing.with_loop_share(netlist.replace("\nxplm\n", "\nxgone\n"), 0.5)


def test_a_master_at_half_its_loop_loses_the_capture(tmp_path):
    # the slave's loop overwrites a master whose loop is too weak when CK rises, so Q keeps its old value
    netlist = sizing.schematic("ya_acff_x1", ROOT)
    result = sizing.run_capture("ya_acff_x1", netlist, TT, ngspice.kit(), tmp_path / "full")
    assert result.taken and result.taken_weakened
    weak = sizing.with_loop_share(netlist, 0.5)
    run = ngspice.run(sizing.capture_deck("ya_acff_x1", weak, TT, ngspice.kit()), tmp_path / "weak", ngspice.kit())
    assert not sizing.captured(run.lines, 1.2)

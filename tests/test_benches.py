"""The decks of benches/ that signoff runs, run here with ngspice on the schematic and the extracted cell."""

import re
import subprocess
from pathlib import Path

import pytest

from yardcells import ngspice, sizing

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
FIGURE = re.compile(r"^(\w+) =\s*(\S*)$")


def without_ac(netlist):
    """The schematic with the AC transistor of m taken out and its drain tied to VSS, as the acff_no_ac
    fault plants it."""
    cut = re.sub(r"\nxnacm\n(\+[^\n]*\n)+", "\n", netlist)
    cut = cut.replace("+ m mb xm VSS ", "+ m mb VSS VSS ").replace("+ xm CK VSS VSS ", "+ VSS CK VSS VSS ")
    assert "\nxnacm\n" not in cut and " xm " not in cut
    return cut


def without(netlist, *devices):
    """The schematic with the named devices taken out."""
    for device in devices:
        netlist = re.sub(rf"\n{device}\n(\+[^\n]*\n)+", "\n", netlist)
        assert f"\n{device}\n" not in netlist
    return netlist


def run_bench(name, netlist, section, vdd, temp, folder):
    """Figures that a bench deck prints, as signoff reads them (name = number); a name printed without a
    number maps to None."""
    found_kit = ngspice.kit()
    title, body = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    deck = "\n".join([title, f".param vdd={vdd}", f".lib '{found_kit.mos_library()}' {section}",
                      f".temp {temp}", netlist, body])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.init_text(found_kit))
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=ngspice.environment(), timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = match.group(2)
            figures[match.group(1)] = float(value) if value else None
    return figures


def schematic():
    return sizing.schematic("ya_acff_x1", ROOT)


def test_write_bench_against_the_sizing_run(tmp_path):
    # the bench's measure on the schematic against the sizing run's own samples at the same point
    figures = run_bench("write", schematic(), "mos_tt", 1.2, 27, tmp_path / "bench")
    sized = sizing.run_write("ya_acff_x1", schematic(), sizing.condition("tt", 1.20, 27), ngspice.kit(),
                             tmp_path / "sizing")
    assert figures["write_rise_ps"] == pytest.approx(sized.rise_ps, rel=0.05)
    assert figures["write_fall_ps"] == pytest.approx(sized.fall_ps, rel=0.05)
    assert figures["write_rise_ps"] < figures["write_fall_ps"] < 500


def test_write_bench_gives_no_number_when_the_master_never_flips(tmp_path):
    # with the AC transistor gone the master does not follow D rising at ss -40 C
    figures = run_bench("write", without_ac(schematic()), "mos_ss", 1.08, -40, tmp_path)
    assert "write_rise_ps" in figures and figures["write_rise_ps"] is None


def test_write_bench_on_the_extracted_cell_against_a_second_deck(tmp_path):
    extracted = ROOT / "build" / "extracted" / "ya_acff_x1.spice"
    assert extracted.is_file(), "run make first"
    netlist = extracted.read_text()
    figures = run_bench("write", netlist, "mos_tt", 1.2, 27, tmp_path / "bench")
    found_kit = ngspice.kit()
    deck = (CASES / "write_samples_tt.sp").read_text().replace(
        ".temp 27", f".lib '{found_kit.mos_library()}' mos_tt\n.temp 27\n{netlist}")
    ngspice.run(deck, tmp_path / "second", found_kit)
    times, data, master = sizing.read_samples(tmp_path / "second" / "write.txt")
    rise, fall = sizing.write_times(times, data, master, 1.2)
    assert figures["write_rise_ps"] == pytest.approx(rise, rel=0.05)
    assert figures["write_fall_ps"] == pytest.approx(fall, rel=0.05)


def test_retention_bench_sees_a_slave_held_by_charge_alone(tmp_path):
    # with the slave's pull-down of s gone, s floats while CK is low and leaks over within the 50 us
    # either side of the slave, so the deck's largest move is taken in both orders
    for device in ("xnls", "xnlsb"):
        lost = run_bench("retention", without(schematic(), device), "mos_ss", 1.08, 125, tmp_path / device)
        assert lost["hold_low_pct"] > 10, device


def test_the_master_holds_without_its_hold_transistors(tmp_path):
    # while CK is high the slave's pull-down holds the low master node through its open pass transistor,
    # so the retention bench does not need nhm and nhmb (doc/cells.rst)
    figures = run_bench("retention", without(schematic(), "xnhm", "xnhmb"), "mos_ss", 1.08, 125, tmp_path)
    assert 0 <= figures["hold_high_pct"] < 1 and 0 <= figures["hold_low_pct"] < 1


def with_kit_cells(netlist):
    """The netlist with the kit's standard cells, which signoff supplies to a deck."""
    cells = ngspice.kit().root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    assert cells.is_file(), cells
    return f"{netlist}\n.include '{cells}'\n"


def widened(netlist, device, width_um):
    """The schematic with the named device at another width."""
    netlist, count = re.subn(rf"(\n{device}\n(\+[^\n]*\n)*?\+ w=')[^']*'", rf"\g<1>{width_um}u'", netlist)
    assert count == 1, device
    return netlist


def test_slow_clock_bench_on_the_extracted_cell(tmp_path):
    extracted = ROOT / "build" / "extracted" / "ya_acff_x1.spice"
    assert extracted.is_file(), "run make first"
    figures = run_bench("slow_clock", with_kit_cells(extracted.read_text()), "mos_tt", 1.2, 27, tmp_path)
    assert 0 <= figures["slow_fall_q_pct"] < 1


@pytest.mark.parametrize("variant", [
    # plsb out and npsb at 1.5 um: with 0 stored, npsb pulls the floating sb down towards mb during the
    # fall, and Q rises by about 12 % of the supply (10 % with npsb at 1.4 um)
    ("xplsb", "xnpsb", 1.5),
    # pls out and nps at 1.25 um: with 1 stored, nps pulls the floating s down with m, and Q falls to VSS
    ("xpls", "xnps", 1.25),
], ids=["stored_0", "stored_1"])
def test_slow_clock_bench_sees_data_race_through_the_slave(tmp_path, variant):
    removed, pass_device, width_um = variant
    netlist = widened(without(schematic(), removed), pass_device, width_um)
    figures = run_bench("slow_clock", with_kit_cells(netlist), "mos_tt", 1.2, 27, tmp_path)
    assert figures["slow_fall_q_pct"] > 10


@pytest.mark.parametrize("removed", ["xppm", "xppmb"])
def test_slow_clock_bench_gives_no_number_when_the_master_keeps_its_value(tmp_path, removed):
    # without ppm the master does not rise in the fall with 0 stored, and without ppmb it does not fall
    # with 1 stored
    figures = run_bench("slow_clock", with_kit_cells(without(schematic(), removed)), "mos_tt", 1.2, 27, tmp_path)
    assert "slow_fall_q_pct" in figures and figures["slow_fall_q_pct"] is None


def test_slow_clock_bench_gives_no_number_without_a_master_node(tmp_path):
    # the master node m renamed in every device's terminals
    def terminals(line):
        return line.startswith("+ ") and "=" not in line

    lines = [re.sub(r"\bm\b", "master", line) if terminals(line) else line for line in schematic().splitlines()]
    assert not [line for line in lines if terminals(line) and re.search(r"\bm\b", line)]
    figures = run_bench("slow_clock", with_kit_cells("\n".join(lines)), "mos_tt", 1.2, 27, tmp_path)
    assert "slow_fall_q_pct" in figures and figures["slow_fall_q_pct"] is None

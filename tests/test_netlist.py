import shutil
from dataclasses import asdict
from pathlib import Path

import pytest

from yardcells import netlist, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
SOURCES = CASES / "sources"
CELL = "ya_cinv2_x1"


@pytest.fixture
def kit():
    pytest.importorskip("hdl21")
    pytest.importorskip("ihp_hdl21")


@pytest.fixture(autouse=True)
def automatic_path(monkeypatch):
    monkeypatch.delenv(netlist.PATH_VARIABLE, raising=False)


def read_case(name):
    return spice.read(CASES / name, "ya_inv_x1")


def model(cell):
    fields = asdict(cell)
    del fields["path"]
    return fields


# sizes

@pytest.mark.parametrize("name, line", [("bare_width.spice", 6), ("bare_length.spice", 5)])
def test_bare_size_is_read_as_metres_and_refused(name, line):
    with pytest.raises(spice.SpiceError, match=rf"{name}:{line}: .*outside 100 nm to 100000 nm"):
        read_case(name)


@pytest.mark.parametrize("name", ["width_over.spice", "width_under.spice"])
def test_width_past_limit_is_refused(name):
    with pytest.raises(spice.SpiceError, match=rf"{name}:\d: size .* outside"):
        read_case(name)


@pytest.mark.parametrize("name, widths", [
    ("width_limits.spice", [100_000, 100]),
    ("width_inside.spice", [99_995, 105]),
])
def test_width_within_limits_is_accepted(name, widths):
    cell = read_case(name)
    assert [device.w for device in cell.devices] == widths


# garbled and missing input

@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "cannot read number"),
    ("garbled_nodes.spice", "unknown subcircuit or model 'VSS'"),
])
def test_garbled_line_names_file_and_line(name, message):
    with pytest.raises(spice.SpiceError, match=rf"{name}:6: {message}"):
        read_case(name)


def test_pininfo_without_a_pin_fails():
    with pytest.raises(spice.SpiceError, match=r"pininfo_short.spice: \*.PININFO of ya_inv_x1 lacks \['VSS'\]"):
        read_case("pininfo_short.spice")


def test_pininfo_with_an_unknown_pin_fails():
    with pytest.raises(spice.SpiceError, match=r"pininfo_extra.spice:3: PININFO names B"):
        read_case("pininfo_extra.spice")


def test_critical_pair_with_unknown_net_fails():
    with pytest.raises(spice.SpiceError, match=r"critical_unknown.spice: critical pair Y n9 names no net \['n9'\]"):
        read_case("critical_unknown.spice")


def test_three_state_without_function_fails():
    with pytest.raises(spice.SpiceError, match=r"three_state_unknown.spice: three_state of A"):
        read_case("three_state_unknown.spice")


def test_missing_netlist_file_fails():
    with pytest.raises(spice.SpiceError, match=r"absent.spice: no such netlist"):
        spice.read(CASES / "absent.spice")


def test_direct_path_without_committed_netlist_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    with pytest.raises(spice.SpiceError, match=rf"cells/{CELL}.spice: no such netlist"):
        netlist.load(CELL, tmp_path, path="direct")


# committed cell on the direct path

def test_committed_cinv2_model():
    cell = netlist.load(CELL, ROOT, path="direct")
    assert cell.path == "direct"
    assert [(port.name, port.direction, port.use) for port in cell.ports] == [
        ("A", "input", "signal"), ("B", "input", "signal"), ("Y", "output", "signal"),
        ("VDD", "inout", "power"), ("VSS", "inout", "ground")]
    assert cell.function == {"Y": "!A"}
    assert cell.three_state == {"Y": "A ^ B"}
    assert cell.critical == []

    sizes = {(device.kind, device.w, device.l, device.fingers) for device in cell.devices}
    assert sizes == {("nmos", 740, 130, 1), ("pmos", 1120, 130, 1)}
    assert {device.model for device in cell.devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}

    # each stack runs rail to Y through one internal net, with A and B once each
    for kind, rail in (("pmos", "VDD"), ("nmos", "VSS")):
        stack = [device for device in cell.devices if device.kind == kind]
        assert sorted(device.gate for device in stack) == ["A", "B"]
        assert {device.bulk for device in stack} == {rail}
        ends = [net for device in stack for net in (device.drain, device.source)]
        internal = [net for net in ends if ends.count(net) == 2]
        assert sorted(set(ends) - set(internal)) == sorted(["Y", rail])
        assert len(set(internal)) == 1


def test_environment_forces_direct_path(monkeypatch, capsys):
    monkeypatch.setenv(netlist.PATH_VARIABLE, "direct")
    cell = netlist.load(CELL, ROOT)
    assert cell.path == "direct"
    assert f"netlist: {CELL} via direct" in capsys.readouterr().err


def test_automatic_path_follows_imports(capsys):
    expected = "hdl21" if netlist.hdl21_available() else "direct"
    assert netlist.choose_path() == expected


def test_garbled_environment_value_fails(monkeypatch):
    monkeypatch.setenv(netlist.PATH_VARIABLE, "nokit")
    with pytest.raises(netlist.NetlistError, match=r"YARDCELLS_NETLIST: 'nokit' is not one of"):
        netlist.load(CELL, ROOT)


def test_forced_hdl21_path_without_hdl21_fails(monkeypatch):
    monkeypatch.setattr(netlist, "hdl21_available", lambda: False)
    with pytest.raises(netlist.NetlistError, match="needs hdl21 and ihp_hdl21"):
        netlist.load(CELL, ROOT, path="hdl21")


def test_cell_name_without_drive_fails():
    with pytest.raises(netlist.NetlistError, match=r"ya_cinv2: a cell name ends in a drive suffix"):
        netlist.load("ya_cinv2", ROOT, path="direct")


def test_update_needs_hdl21_path(capsys):
    assert netlist.main([CELL, "--root", str(ROOT), "--path", "direct", "--update"]) == 1
    assert "--update needs the hdl21 path" in capsys.readouterr().err


# hdl21 path

def test_paths_give_equal_models(kit, tmp_path, capsys):
    built = netlist.load(CELL, ROOT, path="hdl21", build=tmp_path)
    committed = netlist.load(CELL, ROOT, path="direct")
    assert built.path == "hdl21"
    assert model(built) == model(committed)
    assert f"netlist: {CELL} via hdl21" in capsys.readouterr().err


def test_committed_netlist_equals_rebuilt(kit, tmp_path):
    built = netlist.elaborate(CELL, ROOT, build=tmp_path)
    assert built == tmp_path / "netlist" / f"{CELL}.spice"
    assert built.read_bytes() == netlist.committed_netlist(CELL, ROOT).read_bytes()


def test_annotations_follow_subckt_statement(kit, tmp_path):
    lines = netlist.elaborate(CELL, ROOT, build=tmp_path).read_text().splitlines()
    start = lines.index(f".SUBCKT {CELL}")
    assert lines[start + 1].split() == ["+", "A", "B", "Y", "VDD", "VSS"]
    assert lines[start + 2:start + 5] == [
        "*.PININFO A:I B:I Y:O VDD:B VSS:B", "* function Y = !A", "* three_state Y = A ^ B"]


def test_update_copies_build_over_committed(kit, tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "ya_cinv2.py", tmp_path / "cells")
    stale = tmp_path / "cells" / f"{CELL}.spice"
    stale.write_text("* stale\n")
    assert netlist.main([CELL, "--root", str(tmp_path), "--update"]) == 0
    assert stale.read_bytes() == (ROOT / "cells" / f"{CELL}.spice").read_bytes()
    assert "updated" in capsys.readouterr().out


def test_build_folder_never_overwrites_committed(kit, tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "netlist").symlink_to(tmp_path / "cells")
    with pytest.raises(netlist.NetlistError, match="would overwrite the committed netlist"):
        netlist.elaborate(CELL, tmp_path)


def test_unknown_drive_fails(kit, tmp_path):
    with pytest.raises(netlist.NetlistError, match=r"ya_cinv2.py: module\(3\) has no drive"):
        netlist.elaborate("ya_cinv2_x3", ROOT, build=tmp_path)


def test_missing_family_source_fails(kit, tmp_path):
    with pytest.raises(netlist.NetlistError, match=r"cells/ya_absent.py: no such cell source"):
        netlist.elaborate("ya_absent_x1", ROOT, build=tmp_path)


@pytest.mark.parametrize("cell_name, message", [
    ("ya_nofunction_x1", r"ya_nofunction.py: FUNCTION lacks outputs \['Y'\]"),
    ("ya_nocritical_x1", r"ya_nocritical.py: CRITICAL is not declared"),
    ("ya_nodirection_x1", r"ya_nodirection.py: port A of ya_nodirection_x1 has no direction"),
    ("ya_badcritical_x1", r"ya_badcritical.py: CRITICAL entry \('Y',\) is not a pair"),
    ("ya_emptycritical_x1", r"ya_emptycritical.py: CRITICAL entry \('', 'Y'\) is not a pair of net names"),
])
def test_incomplete_source_fails(kit, tmp_path, cell_name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.elaborate(cell_name, SOURCES, build=tmp_path)


def test_failing_source_statement_is_named_by_its_line(kit, tmp_path):
    # failure raised inside hdl21
    with pytest.raises(netlist.NetlistError, match=r"ya_garbled\.py:11: \w+Error"):
        netlist.elaborate("ya_garbled_x1", SOURCES, build=tmp_path)


def test_bare_width_in_source_is_refused(kit, tmp_path):
    with pytest.raises(spice.SpiceError, match=r"ya_bare_x1.spice:\d+: size '0.74' is 740000000 nm"):
        netlist.load("ya_bare_x1", SOURCES, path="hdl21", build=tmp_path)


@pytest.mark.parametrize("line, message", [
    ("* flip_flop IQ clocked_on CK", "cannot read flip_flop line"),
    ("* flip_flop IQ clocked_on CK next_state E", "flip_flop IQ names E, which is not a pin"),
])
def test_garbled_flip_flop_line_fails(tmp_path, line, message):
    text = (ROOT / "cells" / "ya_acff_x1.spice").read_text()
    path = tmp_path / "ya_acff_x1.spice"
    path.write_text(text.replace("* flip_flop IQ clocked_on CK next_state D", line))
    with pytest.raises(spice.SpiceError, match=message):
        spice.read(path)


def test_flip_flop_declaration_reaches_the_model():
    cell = spice.read(ROOT / "cells" / "ya_acff_x1.spice")
    assert cell.flip_flop == {"IQ": {"clocked_on": "CK", "next_state": "D"}}
    assert cell.function == {"Q": "IQ"}

"""The routed block's platform copy, configuration, RTL and report."""

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from yardcells import block

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
# the block needs OpenROAD-flow-scripts; without $FLOW_HOME these tests fail
FLOW_HOME = os.environ.get("FLOW_HOME", "")
TT = "yardcells_tt_1p20V_27C"
SS = "yardcells_ss_1p08V_125C"


def project(tmp_path):
    """A project tree with the committed views standing in for the built ones."""
    root = tmp_path / "project"
    for name in ("signoff/yardcells.toml", "signoff/yardcells.limits.toml", "block/config.mk"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, root / name)
    for cell in block.library_cells(ROOT):
        (root / "build" / "lef").mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / "lef" / f"{cell}.lef", root / "build" / "lef" / f"{cell}.lef")
        (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
        (root / "build" / "gds" / f"{cell}.gds").write_bytes(b"stand-in; the overlay only copies it")
    shutil.copyfile(ROOT / "lef" / "yardcells_sites.lef", root / "build" / "lef" / "yardcells_sites.lef")
    (root / "build" / "lib").mkdir(parents=True)
    for lib in (TT, SS):
        shutil.copyfile(ROOT / "lib" / f"{lib}.lib", root / "build" / "lib" / f"{lib}.lib")
    return root


def test_overlay_file_list(tmp_path):
    root = project(tmp_path)
    made = block.overlay(root, FLOW_HOME)
    cells = block.library_cells(ROOT)
    assert sorted(made.added) == sorted(
        ["yardcells/lef/yardcells_sites.lef", f"yardcells/lib/{TT}.lib", f"yardcells/lib/{SS}.lib"]
        + [f"yardcells/{kind}/{cell}.{kind}" for cell in cells for kind in ("lef", "gds")])
    for needed in ("config.mk", "lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "gds/sg13g2_stdcell.gds",
                   "lib/sg13g2_stdcell_typ_1p20V_25C.lib", "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
                   "tapcell.tcl", "fastroute.tcl", "sg13g2.lyt"):
        assert needed in made.copied
        assert (made.platform / needed).is_file()
    assert not [p for p in made.copied if re.search(r"RM_IHPSG13_|sg13g2_io|bondpad_", p)]
    assert "make_tracks.tcl" not in made.copied and "pdn.tcl" not in made.copied
    fragment = (made.platform / "yardcells.mk").read_text()
    assert "ya_cinv2_x1.lef" in fragment and "ya_cinv2_x1.gds" in fragment
    assert re.search(rf"^export ADDITIONAL_TYP_LIBS = \S+/{TT}\.lib$", fragment, re.M)
    assert re.search(rf"^export ADDITIONAL_SLOW_LIBS = \S+/{SS}\.lib$", fragment, re.M)


def test_tracks_on_the_site_and_row_grid(tmp_path):
    made = block.overlay(project(tmp_path), FLOW_HOME)
    text = (made.platform / "make_tracks.tcl").read_text()
    tracks = {m.group(1): m.groups()[1:] for m in re.finditer(
        r"^make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$", text, re.M)}
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        assert tracks[layer] == ("0.0", "0.48", "0.0", "0.42"), layer
    assert set(tracks) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}


def test_site_list(tmp_path):
    made = block.overlay(project(tmp_path), FLOW_HOME)
    config = (ROOT / "block" / "config.mk").read_text()
    assert re.search(r"^export ADDITIONAL_SITES = ya_dh$", config, re.M)
    lefs = re.search(r"^export ADDITIONAL_LEFS = (.+)$", (made.platform / "yardcells.mk").read_text(), re.M).group(1)
    assert "$(PLATFORM_DIR)/yardcells/lef/yardcells_sites.lef" in lefs.split()
    assert re.search(r"^SITE ya_dh$", (made.platform / "yardcells" / "lef" / "yardcells_sites.lef").read_text(),
                     re.M)


def test_fill_without_decaps():
    config = (ROOT / "block" / "config.mk").read_text()
    assert block.fill_cells(ROOT) == {"sg13g2_fill_1", "sg13g2_fill_2"}
    assert "decap" not in re.search(r"^export FILL_CELLS.*$", config, re.M).group(0)


def test_pdn_draws_no_stripes_over_the_rows():
    text = (ROOT / "block" / "pdn.tcl").read_text()
    stripes = re.findall(r"^add_pdn_stripe .*-layer \{(\w+)\}.*$", text, re.M)
    assert stripes == ["Metal1"]
    assert "-followpins" in text


@pytest.mark.parametrize("missing", ["build/lef/ya_cinv2_x1.lef", f"build/lib/{TT}.lib", f"build/lib/{SS}.lib",
                                     "build/gds/ya_cinv2_x1.gds", "build/lef/yardcells_sites.lef"])
def test_missing_view_stops_the_block(tmp_path, missing):
    root = project(tmp_path)
    (root / missing).unlink()
    with pytest.raises(block.BlockError, match=re.escape(missing)):
        block.overlay(root, FLOW_HOME)


def test_lef_without_the_macro_stops_the_block(tmp_path):
    root = project(tmp_path)
    path = root / "build" / "lef" / "ya_cinv2_x1.lef"
    path.write_text(path.read_text().replace("MACRO ya_cinv2_x1", "MACRO ya_other_x1"))
    with pytest.raises(block.BlockError, match="no MACRO ya_cinv2_x1"):
        block.overlay(root, FLOW_HOME)


def test_liberty_without_the_cell_stops_the_block(tmp_path):
    root = project(tmp_path)
    path = root / "build" / "lib" / f"{SS}.lib"
    path.write_text(path.read_text().replace("cell (ya_cinv2_x1)", "cell (ya_other_x1)"))
    with pytest.raises(block.BlockError, match=f"{SS}.lib: no cell ya_cinv2_x1"):
        block.overlay(root, FLOW_HOME)


def test_missing_platform_stops_the_block(tmp_path):
    with pytest.raises(block.BlockError, match="nokit"):
        block.overlay(project(tmp_path), tmp_path / "nokit")


def test_rtl_instantiates_every_cell_of_the_block():
    text = (ROOT / "block" / "yardcells_block.v").read_text()
    text = re.sub(r"//.*", "", text)
    used = set(re.findall(r"^\s*(ya_\w+)\s+\w+\s*\(", text, re.M))
    assert used == set(block.library_cells(ROOT))


# the block report: the flow's figures, counted again from the final DEF

SIZES = block.lef_sizes([CASES / "small.lef"])


def test_def_count_by_hand():
    counted = block.def_figures(CASES / "small.def", SIZES, {"fill_x"})
    # u1 and u3 are 0.96 x 3.78 um, u2 1.92 x 3.78 um; two CoreSite rows of ten 0.48 x 3.78 um sites
    assert counted["cells"] == 3 and counted["fill"] == 1
    assert counted["cell_area_um2"] == pytest.approx(2 * 0.96 * 3.78 + 1.92 * 3.78)
    assert counted["core_area_um2"] == pytest.approx(2 * 10 * 0.48 * 3.78)
    assert counted["utilisation"] == pytest.approx(0.4)
    # 2.10 + 1.92 um on n1, 0.96 um on n2; vias and patches carry no length
    assert counted["wire_um"] == pytest.approx(4.98)
    assert counted["masters"] == {"cell_a": 2, "cell_b": 1}


def test_flow_metrics_read():
    flow = block.flow_metrics(CASES)
    assert flow["cells"] == 3 and flow["wire_um"] == 5 and flow["drop_vdd_v"] == 0.0031


def test_case_agrees():
    counted = block.def_figures(CASES / "small.def", SIZES, {"fill_x"})
    assert block.compare(block.flow_metrics(CASES), counted) == []


@pytest.mark.parametrize("key,inside,outside", [
    ("cell_area_um2", 0.0009, 0.0011),
    ("core_area_um2", 0.0009, 0.0011),
    ("wire_um", 0.019, 0.021),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_compare_relative_limits(key, inside, outside, sign):
    counted = block.def_figures(CASES / "small.def", SIZES, {"fill_x"})
    flow = {k: counted[k] for k in ("cells", "fill", "cell_area_um2", "core_area_um2", "utilisation", "wire_um")}
    assert block.compare(dict(flow, **{key: counted[key] * (1 + sign * inside)}), counted) == []
    problems = block.compare(dict(flow, **{key: counted[key] * (1 + sign * outside)}), counted)
    assert len(problems) == 1 and problems[0].startswith(key)


@pytest.mark.parametrize("sign", [1, -1])
def test_compare_utilisation_and_counts(sign):
    counted = block.def_figures(CASES / "small.def", SIZES, {"fill_x"})
    flow = {k: counted[k] for k in ("cells", "fill", "cell_area_um2", "core_area_um2", "utilisation", "wire_um")}
    assert block.compare(dict(flow, utilisation=0.4 + sign * 0.0049), counted) == []
    assert block.compare(dict(flow, utilisation=0.4 + sign * 0.0051), counted)[0].startswith("utilisation")
    assert block.compare(dict(flow, cells=3 + sign), counted)[0].startswith("cells")
    assert block.compare(dict(flow, fill=1 + sign), counted)[0].startswith("fill")


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(block.BlockError, match="no metrics file"):
        block.flow_metrics(tmp_path)


@pytest.mark.parametrize("text,message", [
    ("{not json", "unreadable metrics"),
    ('{"finish__design__instance__count": "52"}', "no number"),
    ("{}", "no number"),
])
def test_garbled_metrics_fail(tmp_path, text, message):
    shutil.copyfile(CASES / "5_2_route.json", tmp_path / "5_2_route.json")
    (tmp_path / "6_report.json").write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.flow_metrics(tmp_path)


@pytest.mark.parametrize("edit,message", [
    (("COMPONENTS 4 ;", "COMPONENTS 5 ;"), "declares 5 and lists 4"),
    (("u2 cell_b", "u2 cell_z"), "cell_z, which no LEF defines"),
    (("END NETS", "END NET"), "no NETS section"),
    (("UNITS DISTANCE MICRONS 1000 ;", ""), "no UNITS"),
])
def test_garbled_def_fails(tmp_path, edit, message):
    path = tmp_path / "bad.def"
    path.write_text((CASES / "small.def").read_text().replace(*edit))
    with pytest.raises(block.BlockError, match=message):
        block.def_figures(path, SIZES, {"fill_x"})


def test_def_without_core_rows_fails(tmp_path):
    path = tmp_path / "bad.def"
    path.write_text((CASES / "small.def").read_text().replace(" CoreSite ", " OtherSite "))
    with pytest.raises(block.BlockError, match="no CoreSite rows"):
        block.def_figures(path, SIZES, {"fill_x"})


def test_missing_def_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no final DEF"):
        block.def_figures(tmp_path / "6_final.def", SIZES, {"fill_x"})


def test_report_names_the_disagreement(tmp_path, monkeypatch):
    logs = tmp_path / "logs"
    logs.mkdir()
    shutil.copyfile(CASES / "5_2_route.json", logs / "5_2_route.json")
    data = json.loads((CASES / "6_report.json").read_text())
    data["finish__design__instance__count"] = 4
    (logs / "6_report.json").write_text(json.dumps(data))
    results = tmp_path / "results"
    results.mkdir()
    shutil.copyfile(CASES / "small.def", results / "6_final.def")
    platform = tmp_path / "platform"
    (platform / "lef").mkdir(parents=True)
    shutil.copyfile(CASES / "small.lef", platform / "lef" / "sg13g2_stdcell.lef")
    monkeypatch.setattr(block, "logs_dir", lambda root: logs)
    monkeypatch.setattr(block, "results_dir", lambda root: results)
    monkeypatch.setattr(block, "fill_cells", lambda root: {"fill_x"})
    with pytest.raises(block.BlockError, match="cells: the flow reports 4, the DEF holds 3"):
        block.report(tmp_path, platform)


# the block's RTL in Icarus, with the kit's flip-flop models and the cell's own Verilog

def test_block_rtl_shifts_and_loops(tmp_path):
    import subprocess
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [CASES / "shift_tb.v", ROOT / "block" / "yardcells_block.v", ROOT / "block" / "block_reg_kit.v",
               kit / "sg13g2_udp.v", kit / "sg13g2_stdcell.v"]
    sources += [ROOT / "verilog" / f"{cell}.v" for cell in block.library_cells(ROOT)]
    for path in sources:
        assert path.is_file(), path
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    assert re.search(r"^errors 0$", ran.stdout, re.M), ran.stdout

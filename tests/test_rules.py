import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from yardcells import rules
from yardcells.rules import RuleError

CASES = Path(__file__).parent / "cases" / "rules"
MINI = CASES / "mini"
KIT = "ihp-sg13g2"
KIT_DECKS = "libs.tech/klayout/tech/drc/rule_decks"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def mini(**overrides):
    paths = {
        "default_json": MINI / "default.json",
        "tech_json": MINI / "tech.json",
        "rule_dir": MINI / "decks",
        "layer_map": MINI / "layers.map",
        "tech_lef": MINI / "tech.lef",
        "stdcell_lef": MINI / "stdcell.lef",
    }
    paths.update(overrides)
    return rules.load("nokit", **paths)


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "")) / KIT


@pytest.fixture(scope="module")
def kit():
    return rules.load(KIT)


# merging the two json files

@pytest.mark.parametrize("default, tech, expected", [
    ("default_high.json", "tech_low.json", 250),
    ("default_low.json", "tech_high.json", 200),
])
def test_default_file_wins(default, tech, expected):
    table = mini(default_json=CASES / "merge" / default, tech_json=CASES / "merge" / tech)
    assert table["Gat.b"] == expected
    assert table["Default_only"] == 300
    assert table["Tech_only"] == 400


def test_mini_values_and_kinds():
    table = mini()
    assert table["Gat.a"] == 100
    gate = table.rule("Gat.a")
    assert (gate.kind, gate.layers) == ("width", ("GatPoly",))
    assert gate.source.endswith("gate.drc")
    assert table.rule("Gat.b").kind == "space"
    assert table.rule("Cnt.c").kind == "enclosure"
    assert table.rule("Cnt.c").layers == ("cont_sq", "Activ")
    contact = table.rule("Cnt.f")
    assert (contact.value, contact.kind) == (100, "space")
    assert contact.source.endswith("maximal.drc")
    assert table["M2.a"] == table["M4.a"] == 250


def test_both_spellings():
    table = mini()
    assert table["Cnt.f"] == table["Cnt_f"] == 100
    assert table.rule("Cnt_f").name == "Cnt.f"


# grid

def test_value_on_grid_passes():
    table = mini(default_json=CASES / "grid" / "on.json")
    assert table["Gat.b"] == 180


@pytest.mark.parametrize("case", ["off_1nm.json", "off_half_nm.json"])
def test_value_off_grid_fails(case):
    path = CASES / "grid" / case
    table = mini(default_json=path)
    with pytest.raises(RuleError, match=rf"{re.escape(str(path))}.*Gat\.b.*grid"):
        table["Gat.b"]


def test_area_is_held_in_nm2_off_the_length_grid():
    table = mini(default_json=CASES / "grid" / "on.json")
    area = table.rule("Act.d")
    assert (area.kind, area.value) == ("area", 122500)


def test_area_kind_from_the_call():
    table = mini(default_json=CASES / "grid" / "on.json", rule_dir=CASES / "area", layer_defs=MINI / "decks" / "layers_def.drc")
    area = table.rule("Act.d")
    assert (area.kind, area.value) == ("area", 122500)
    # layer names take their case from the maximal deck, absent here
    assert [name.lower() for name in area.layers] == ["activ"]


def test_area_off_whole_nm2_fails():
    path = CASES / "grid" / "area_half_nm2.json"
    table = mini(default_json=path, rule_dir=CASES / "area", layer_defs=MINI / "decks" / "layers_def.drc")
    with pytest.raises(RuleError, match=rf"{re.escape(str(path))}: rule Act\.d = 0\.1225005 um\^2 is not a whole nm\^2"):
        table["Act.d"]


@pytest.mark.parametrize("order", ["area_first", "width_first"])
def test_area_read_as_length_elsewhere_is_held_to_the_grid(order):
    table = mini(default_json=CASES / "grid" / "on.json", rule_dir=CASES / "kind_conflict" / order,
                 layer_defs=MINI / "decks" / "layers_def.drc")
    with pytest.raises(RuleError, match=r"on\.json: rule Act\.d = 0\.1225 um is off the 5 nm grid \(kind unknown\)"):
        table["Act.d"]


def test_unknown_kind_off_grid_fails():
    with pytest.raises(RuleError, match=r"default\.json.*Odd\.x.*off the 5 nm grid \(kind unknown\)"):
        mini()["Odd.x"]


# kinds from the deck

def test_kind_comes_from_the_call_holding_the_value_at_top_level():
    table = mini(rule_dir=CASES / "nested", layer_defs=MINI / "decks" / "layers_def.drc")
    gate = table.rule("Gat.b")
    assert (gate.kind, [name.lower() for name in gate.layers]) == ("space", ["gatpoly", "activ"])


@pytest.mark.parametrize("unit", ["µm²", "um2", "um^2"])
def test_area_unit_alone_marks_an_area(tmp_path, unit):
    deck = f'-> do\n    Activ_Act_d.dup\nend.().output("Act.d", "Min. Activ size ({unit}) = 0.1225")\n'
    (tmp_path / "maximal.drc").write_text(deck, encoding="utf-8")
    table = mini(rule_dir=tmp_path, layer_defs=MINI / "decks" / "layers_def.drc")
    assert table.rule("Act.d").kind == "area"


def test_description_gives_the_kind_when_no_call_names_one():
    table = mini(rule_dir=CASES / "no_call", layer_defs=MINI / "decks" / "layers_def.drc")
    assert table.rule("Gat.b").kind == "space"


# missing and garbled input

def test_missing_rule_names_the_rule():
    with pytest.raises(RuleError, match=r"rule Cnt\.zz is not in the rule table"):
        mini()["Cnt.zz"]


def test_rule_without_value_names_the_rule():
    table = mini()
    with pytest.raises(RuleError, match=r"rule Note\.y has no numeric value"):
        table["Note.y"]
    with pytest.raises(RuleError, match=r"rule Cnt\.g has no value: .*maximal\.drc:\d+"):
        table["Cnt.g"]


def test_require_lists_every_problem():
    with pytest.raises(RuleError) as error:
        mini().require(["Gat.a", "Cnt.zz", "Odd.x"])
    assert "Cnt.zz" in str(error.value)
    assert "Odd.x" in str(error.value)
    assert "Gat.a" not in str(error.value)


@pytest.mark.parametrize("argument", ["default_json", "tech_json"])
def test_garbled_json_names_the_file(argument):
    path = CASES / "merge" / "garbled.json"
    with pytest.raises(RuleError, match=rf"{re.escape(str(path))}: not valid JSON"):
        mini(**{argument: path})


def test_missing_grid_names_both_files():
    with pytest.raises(RuleError, match=r"grid is in neither .*no_grid\.json nor .*tech\.json"):
        mini(default_json=CASES / "merge" / "no_grid.json")


@pytest.mark.parametrize("original, garbled", [
    ("drc_rules['Cnt_b'].to_f", "drc_rules['Cnt_b'.to_f"),
    ("cont_sq.space(cnt_b_value.um, euclidian)", "cont_sq.space(cnt_b_value.um, euclidian"),
])
def test_garbled_line_in_copied_deck(tmp_path, original, garbled):
    decks = tmp_path / "decks"
    decks.mkdir()
    copy = decks / "5_14_cont.drc"
    text = (kit_root() / KIT_DECKS / "feol" / "5_14_cont.drc").read_text()
    assert original in text
    copy.write_text(text.replace(original, garbled))
    line = next(number for number, row in enumerate(copy.read_text().splitlines(), 1) if garbled in row)

    table = rules.load(KIT, rule_dir=decks, layer_defs=kit_root() / KIT_DECKS / "layers_def.drc")
    with pytest.raises(RuleError, match=rf"{re.escape(str(copy))}:{line}: rule Cnt\.b: line not understood"):
        table["Cnt.b"]
    assert table.rule("Cnt.a").kind == "width"


def test_garbled_output_line_fails_only_when_asked():
    table = mini(rule_dir=CASES / "garbled_output", layer_defs=MINI / "decks" / "layers_def.drc")
    with pytest.raises(RuleError, match=r"garbled_output/maximal\.drc:3: rule Cnt\.f: line not understood"):
        table["Cnt.f"]
    assert table["Act.d"] == 122500


def test_written_value_disagreeing_with_json_names_rule_and_files():
    table = mini(rule_dir=CASES / "disagree", layer_defs=MINI / "decks" / "layers_def.drc")
    with pytest.raises(RuleError, match=r"rule Cnt\.f: .*disagree/maximal\.drc:3 writes 0\.12 .*default\.json gives 0\.1"):
        table["Cnt.f"]
    assert table["Act.d"] == 122500


def test_kit_not_installed_names_the_path(tmp_path):
    with pytest.raises(RuleError, match=re.escape(str(tmp_path / "nokit"))):
        rules.load("nokit", pdk_root=tmp_path)


def test_kit_not_installed_through_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match=re.escape(str(tmp_path / "nokit"))):
        rules.load("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        rules.load("nokit")


# layers

def test_mini_layers():
    table = mini()
    assert table.layer("Metal1", "pin") == (108, 2)
    assert table.layer("Metal1", "label") == (108, 25)
    assert table.layer("prBoundary", "boundary") == (189, 4)
    assert table.layer("Activ") == (101, 0)
    with pytest.raises(RuleError, match="layer Metal9 drawing"):
        table.layer("Metal9")


def test_layer_map_disagreeing_with_deck_names_both_files():
    table = mini(layer_map=CASES / "map" / "conflict.map")
    with pytest.raises(RuleError, match=r"layer Metal1 pin: .*layers_def\.drc gives 108/2, .*conflict\.map:2 gives 108/3"):
        table.layer("Metal1", "pin")
    assert table.layer("Metal1") == (108, 0)


def test_garbled_layer_map_names_file_and_line():
    with pytest.raises(RuleError, match=r"garbled\.map:2: layer map line not understood"):
        mini(layer_map=CASES / "map" / "garbled.map")


# lef

def test_mini_routing_and_site():
    table = mini()
    metal1 = table.routing["Metal1"]
    assert (metal1.direction, metal1.pitch, metal1.offset, metal1.width, metal1.spacing) == ("horizontal", 400, 200, 150, 170)
    assert table.routing["Metal2"].spacing == 200
    # the table's first entry wins over SPACING, whichever comes first
    assert table.routing["Metal3"].spacing == 250
    assert table.routing["Metal5"].spacing == 250
    assert table.cuts == {"Cont": 150, "Via1": 200}
    assert table.site == ("CoreSite", 500, 4000)
    assert table.grid == 5


@pytest.mark.parametrize("case, message", [
    ("no_metal3.lef", r"no_metal3\.lef: LAYER Metal3 not found"),
    ("pitch_off_grid.lef", r"pitch_off_grid\.lef: LAYER Metal1 PITCH 0\.402 um is off the 5 nm grid"),
    ("no_direction.lef", r"no_direction\.lef: LAYER Metal2 has no DIRECTION"),
])
def test_tech_lef_faults(case, message):
    with pytest.raises(RuleError, match=message):
        mini(tech_lef=CASES / "lef" / case)


@pytest.mark.parametrize("case, message", [
    ("no_site.lef", r"no_site\.lef: SITE CoreSite not found"),
    ("site_no_size.lef", r"site_no_size\.lef: SITE CoreSite has no SIZE"),
])
def test_stdcell_lef_faults(case, message):
    with pytest.raises(RuleError, match=message):
        mini(stdcell_lef=CASES / "lef" / case)


# the installed kit

def test_kit_contacted_gate_pitch(kit):
    # hand calculation: 0.13 + 2 x 0.11 + 0.16 = 0.51 um
    figures = {figure: (value, formula) for figure, value, formula in kit.derived()}
    assert figures["contacted gate pitch"] == (510, "Gat.a + 2 Cnt.f + Cnt.a")
    assert kit["Gat.a"] + 2 * kit["Cnt.f"] + kit["Cnt.a"] == 510
    assert set(figures) == {"contacted gate pitch", "uncontacted gate pitch", "diffusion contact column width"}


def test_kit_metal1_routing(kit):
    metal1 = kit.routing["Metal1"]
    assert (metal1.direction, metal1.pitch) == ("horizontal", 420)
    assert set(kit.routing) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"}


def test_kit_layers_match_stdcell_gds(kit):
    layout = db.Layout()
    layout.read(str(kit_root() / KIT_GDS))
    cell = layout.cell("sg13g2_inv_1")
    index = {str(info): layout.find_layer(info) for info in map(layout.get_info, layout.layer_indexes())}

    def shapes(pair):
        return list(cell.shapes(index[f"{pair[0]}/{pair[1]}"]).each())

    labels = [shape.text for shape in shapes(kit.layer("Metal1", "label")) if shape.is_text()]
    assert {"A", "Y"} <= {text.string for text in labels}
    pin = kit.layer("Metal1", "pin")
    assert pin != kit.layer("Metal1")
    pins = [shape.polygon for shape in shapes(pin)]
    for text in labels:
        assert any(polygon.inside(text.trans.disp.to_p()) for polygon in pins), text.string


def test_kit_site_matches_stdcell_gds(kit):
    layout = db.Layout()
    layout.read(str(kit_root() / KIT_GDS))
    name, width, height = kit.site
    assert name == "CoreSite"
    boundary = layout.find_layer(*kit.layer("prBoundary", "boundary"))
    boxes = [cell.bbox_per_layer(boundary) for cell in layout.each_cell() if not cell.shapes(boundary).is_empty()]
    assert len(boxes) > 50
    assert {box.height() for box in boxes} == {height}
    assert all(box.width() % width == 0 for box in boxes)


def test_kit_quirks_fail_only_when_asked(kit):
    with pytest.raises(RuleError, match=r"Cnt\.c\.SRAM.*off the 5 nm grid"):
        kit["Cnt.c.SRAM"]
    with pytest.raises(RuleError, match=r"rule AFil\.b: .*sg13g2_maximal\.drc:\d+ writes 0\.42 .*gives 1\.0"):
        kit["AFil.b"]
    assert kit.rule("Act.d").kind == "area"
    assert kit.rule("Gat.c").kind == "extension"


def test_main_prints_figures(capsys):
    assert rules.main(["--kit", KIT]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"contacted gate pitch +0\.510 um  = Gat\.a \+ 2 Cnt\.f \+ Cnt\.a", lines[0])
    assert len(lines) == 3
    # every name, the longest too, stands two spaces clear of its value, and the values line up
    for line in lines:
        assert re.fullmatch(r"[a-z ]*[a-z]  +\d\.\d{3} um  = .+", line), line
    assert len({re.search(r"\d\.\d{3} um", line).start() for line in lines}) == 1


def test_escaped_quote_stays_in_its_string():
    code, strings, open_string = rules._blank_strings('x = "a\\"b" + y')
    assert strings == ['a\\"b'] and not open_string
    assert code.endswith("+ y")


def test_only_datatype_zero_names_a_layer(tmp_path):
    reader = rules._DeckReader(lambda name: None)
    reader.read_blocks(tmp_path / "layers.drc", [
        "metal_drw = source.polygons('8/0')",
        "metal_pin = source.polygons('8/2')",
        "via_pin = source.polygons('19/2')",
    ])
    assert reader.canonical == {8: "metal_drw"}


def test_main_reports_missing_kit(tmp_path, capsys):
    assert rules.main(["--kit", "nokit", "--pdk-root", str(tmp_path)]) == 1
    assert str(tmp_path / "nokit") in capsys.readouterr().err

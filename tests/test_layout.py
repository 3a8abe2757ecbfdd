import dataclasses
from pathlib import Path

import pytest

from yardcells import layout, rules, spice, stick, template, tracks

CASES = Path(__file__).parent / "cases" / "stick"


@pytest.fixture(scope="module")
def kit():
    table = rules.load()
    return table, template.single(table)


def draw(name, kit):
    table, rows = kit
    cell = spice.read(CASES / f"{name}.spice")
    chosen = stick.synthesise(cell, rows.max_pmos, rows.max_nmos)
    plan = tracks.route(chosen, rows)
    return layout.draw(chosen, plan, table, rows)


@pytest.mark.parametrize("name", ["cinv2", "nand2", "nor2", "aoi21"])
def test_every_pin_reaches_two_grid_points(name, kit):
    _, rows = kit
    _, drawing = draw(name, kit)
    assert drawing.width % rows.site_width == 0
    for pin, points in drawing.pins.items():
        assert len(points) >= 2, pin
        for x, y in points:
            assert x % rows.site_width == 0
            assert y % rows.track_pitch == 0


@pytest.mark.parametrize("name", ["cinv2", "nand2", "aoi21"])
def test_every_contacted_diffusion_keeps_a_contact(name, kit):
    _, drawing = draw(name, kit)
    assert drawing.contacts
    assert min(drawing.contacts.values()) >= 1


def test_contacted_pitch_sets_gate_to_contact_distance(kit):
    table, _ = kit
    _, drawing = draw("cinv2", kit)
    # supply contact column to the first gate: half a gate, Cnt.f and half a contact
    expected = table["Gat.a"] // 2 + table["Cnt.f"] + table["Cnt.a"] // 2
    assert drawing.columns[1] - drawing.columns[0] == expected


def test_pin_with_no_grid_point_fails(kit):
    table, rows = kit
    coarse = dataclasses.replace(rows, tracks={"n": [], "mid": rows.tracks["mid"], "p": []})
    cell = spice.read(CASES / "cinv2.spice")
    chosen = stick.synthesise(cell, rows.max_pmos, rows.max_nmos)
    plan = tracks.route(chosen, coarse)
    with pytest.raises(layout.LayoutError, match="routing grid points"):
        layout.draw(chosen, plan, table, coarse)


@pytest.mark.xfail(strict=True, raises=layout.LayoutError,
                   reason="known miss: the 0.5 um keeper finger has one contact position, "
                          "and the YN track at 1.26 um covers it on the VSS column")
def test_cinv_with_keeper_draws(kit):
    _, drawing = draw("keeper_cinv", kit)
    assert min(drawing.contacts.values()) >= 1

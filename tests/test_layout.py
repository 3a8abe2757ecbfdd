from pathlib import Path

import klayout.db as db
import pytest

from yardcells import layout, rules, spice, stick, template
from yardcells.route import cell as router

CASES = Path(__file__).parent / "cases" / "stick"


@pytest.fixture(scope="module")
def kit():
    table = rules.load()
    return table, template.single(table)


_DRAWN = {}


def draw(name, kit, fresh=False):
    if name in _DRAWN and not fresh:
        return _DRAWN[name]
    _DRAWN[name] = _draw(name, kit)
    return _DRAWN[name]


def _draw(name, kit):
    table, rows = kit
    cell = spice.read(CASES / f"{name}.spice")
    routed = router.route_cell(stick.candidates(cell, rows.max_pmos, rows.max_nmos), table, rows)
    layout_db, drawing = layout.draw(routed.stick, routed.graph, routed.route, table, rows)
    return layout_db, drawing, routed


def region(layout_db, cell, name, table, purpose="drawing"):
    number, datatype = table.layer(name, purpose)
    found = db.Region(cell.begin_shapes_rec(layout_db.layer(number, datatype)))
    return found.merged()


def test_the_largest_fingers_keep_the_gate_rules_of_psd(kit):
    # every finger is gate, so pSD must enclose a PMOS one by pSD.i and keep pSD.j from an NMOS one
    table, rows = kit
    assert rows.pmos_top == template.PSD_P_TOP - table["pSD.i"]
    assert rows.pmos_bottom >= template.PSD_P_BOTTOM + table["pSD.i"]
    assert rows.nmos_bottom == template.PSD_TIE_HALF + table["pSD.j"]
    assert rows.nmos_top <= template.PSD_P_BOTTOM - table["pSD.j"]
    assert (rows.max_pmos, rows.max_nmos) == (1240, 960)


@pytest.mark.parametrize("name", ["cinv2", "nand2", "nor2", "aoi21", "aoi22"])
def test_every_pin_reaches_one_grid_point_or_two_neighbouring_ones(name, kit):
    _, rows = kit
    _, drawing, _ = draw(name, kit)
    assert drawing.width % rows.site_width == 0
    for pin, points in drawing.pins.items():
        assert len(points) in (1, 2), pin
        (x1, y1), (x2, y2) = points[0], points[-1]
        assert y1 == y2 and x2 - x1 == (len(points) - 1) * rows.site_width
        assert x1 % rows.site_width == 0 and 0 < x1 and x2 < drawing.width
        assert y1 in rows.tracks["n"] + rows.tracks["mid"] + rows.tracks["p"]


def test_single_point_pins_are_drawn_where_they_cost_width(kit):
    # the NOR2 reaches the kit's 1.92 um only with pins of a single point, and the NAND2 keeps two
    _, nor2, _ = draw("nor2", kit)
    _, nand2, _ = draw("nand2", kit)
    assert nor2.width == 1920 and min(len(points) for points in nor2.pins.values()) == 1
    assert nand2.width == 1920 and {len(points) for points in nand2.pins.values()} == {2}


@pytest.mark.parametrize("name", ["cinv2", "nand2", "nor2", "aoi21", "aoi22", "keeper_cinv", "mux2i"])
def test_every_access_point_holds_a_via_footprint(name, kit):
    # the kit's Via1 with its Metal1 landing at each access point: inside the pin's own metal
    # or clear of every other net by M1.b
    table, _ = kit
    _, drawing, _ = draw(name, kit)
    g = layout.Geometry(table)
    for pin, points in drawing.pins.items():
        own = db.Region()
        for box in drawing.boxes[pin]:
            own.insert(box)
        others = db.Region()
        for net, boxes in drawing.boxes.items():
            if net != pin:
                for box in boxes:
                    others.insert(box)
        for x, y in points:
            for landing in (db.Box(x - g.landing_x, y - g.landing_y, x + g.landing_x, y + g.landing_y),
                            db.Box(x - g.landing_y, y - g.landing_x, x + g.landing_y, y + g.landing_x)):
                probe = db.Region(landing)
                if probe.separation_check(others.merged(), table["M1.b"], False,
                                          db.Metrics.Euclidian).is_empty():
                    break
            else:
                pytest.fail(f"{name}: no Via1 fits at pin {pin} ({x}, {y})")
            assert (db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)) - own.merged()).is_empty()
            # the Metal2 landing of the block's via, clear of the cell's own Metal2
            landing = db.Region(db.Box(x - g.metal2_half, y - g.metal2_reach, x + g.metal2_half, y + g.metal2_reach))
            metal2 = db.Region()
            for boxes in drawing.metal2.values():
                for box in boxes:
                    metal2.insert(box)
            assert landing.separation_check(metal2.merged(), table["M2.b"], False,
                                            db.Metrics.Euclidian).is_empty(), (name, pin)


@pytest.mark.parametrize("name", ["cinv2", "nand2", "aoi21", "keeper_cinv"])
def test_every_contacted_diffusion_keeps_a_contact(name, kit):
    _, drawing, _ = draw(name, kit)
    assert drawing.contacts
    assert min(drawing.contacts.values()) >= 1


def test_shared_uncontacted_diffusion_keeps_poly_apart(kit):
    # A and B of the C-element sit on one uncontacted diffusion; their pads must not meet between them
    table, _ = kit
    layout_db, drawing, routed = draw("cinv2", kit)
    poly = region(layout_db, drawing.cell, "GatPoly", table)
    assert poly.space_check(table["Gat.b"], False, db.Metrics.Euclidian).is_empty()
    a, b = drawing.columns[1], drawing.columns[3]
    assert b - a < 2 * (table["Gat.a"] // 2 + table["Cnt.f"] + table["Cnt.a"] // 2)


def test_metal_and_contacts_keep_their_spacing(kit):
    table, _ = kit
    for name in ("cinv2", "aoi21", "keeper_cinv"):
        layout_db, drawing, _ = draw(name, kit)
        metal = region(layout_db, drawing.cell, "Metal1", table)
        assert metal.space_check(table["M1.b"], False, db.Metrics.Euclidian).is_empty(), name
        contacts = region(layout_db, drawing.cell, "Cont", table)
        assert contacts.space_check(table["Cnt.b"], False, db.Metrics.Euclidian).is_empty(), name


def test_two_runs_give_identical_shapes(kit):
    shapes = []
    for _ in range(2):
        layout_db, drawing, _ = draw("aoi21", kit, fresh=True)
        found = set()
        for index in layout_db.layer_indexes():
            for shape in drawing.cell.shapes(index).each():
                found.add((index, str(shape)))
        shapes.append(found)
    assert shapes[0] == shapes[1]


def test_cinv_with_keeper_draws(kit):
    # the keeper's 0.5 um fingers have room for one contact off the tracks, which claims the next track
    _, drawing, _ = draw("keeper_cinv", kit)
    assert min(drawing.contacts.values()) >= 1


def test_candidate_over_the_track_count_is_dropped(kit, monkeypatch):
    import dataclasses
    table, rows = kit
    cell = spice.read(CASES / "cinv2.spice")
    good = stick.candidates(cell, rows.max_pmos, rows.max_nmos)[0]
    crowded = dataclasses.replace(good)
    counted = router.crossing_density
    monkeypatch.setattr(router, "crossing_density", lambda s: 7 if s is crowded else counted(s))
    routed = router.route_cell([crowded, good], table, rows)
    assert routed.candidate == 1 and "channel density 7 over 6 tracks" in routed.rejected[0]
    with pytest.raises(router.RoutingError, match="no candidate routes.*channel density 7"):
        router.route_cell([crowded], table, rows)


@pytest.mark.parametrize("reverse", [False, True])
def test_crossing_density_counts_only_nets_that_pass(reverse, kit):
    from yardcells.stick import Column
    cell = spice.read(CASES / "cinv2.spice")
    # a spans columns 0 to 4 and b 1 to 3; column 2 holds only c, so a and b pass it
    columns = [Column("diff", "a", None), Column("gate", "b", "b"), Column("diff", "c", None),
               Column("gate", "b", None), Column("diff", "a", None)]
    columns = columns[::-1] if reverse else columns
    chosen = stick.Stick(cell=cell, columns=columns, breaks=0, lower_bound=0, width=2, density=0)
    assert router.crossing_density(chosen) == 2

import dataclasses
from pathlib import Path

import pytest

from yardcells import rules, spice, stick, template, tracks

CASES = Path(__file__).parent / "cases" / "stick"


@pytest.fixture(scope="module")
def rows():
    return template.single(rules.load())


def synthesise(name, rows):
    cell = spice.read(CASES / f"{name}.spice")
    return stick.synthesise(cell, rows.max_pmos, rows.max_nmos)


def test_aoi21_routes_on_metal1_alone(rows):
    chosen = synthesise("aoi21", rows)
    plan = tracks.route(chosen, rows)
    assert plan.metal2 == []
    for net, items in plan.terminals.items():
        if net in plan.supplies:
            continue
        if len({t.column for t in items}) > 1:
            assert net in plan.segments, net


def test_cinv2_needs_no_track(rows):
    plan = tracks.route(synthesise("cinv2", rows), rows)
    assert plan.segments == {}
    assert set(plan.terminals["Y"]) == {tracks.Terminal("Y", 4, "n"), tracks.Terminal("Y", 4, "p")}


def test_internal_node_between_gates_has_no_contact(rows):
    plan = tracks.route(synthesise("cinv2", rows), rows)
    assert (2, "n") not in plan.contacted
    assert (2, "p") not in plan.contacted


def test_segments_on_one_track_never_overlap(rows):
    plan = tracks.route(synthesise("aoi21", rows), rows)
    spans = sorted(plan.segments.values())
    for (y1, first1, last1), (y2, first2, last2) in zip(spans, spans[1:]):
        if y1 == y2:
            assert last1 <= first2 - 2


def test_too_few_tracks_fails(rows):
    narrow = dataclasses.replace(rows, tracks={"n": [], "mid": rows.tracks["mid"], "p": []})
    with pytest.raises(tracks.RoutingError, match="no Metal1 track"):
        tracks.route(synthesise("aoi21", rows), narrow)

from pathlib import Path

import pytest

from yardcells import layout, rules, spice, stick, template, views

ROOT = Path(__file__).parent.parent


def test_verilog_comes_from_the_declared_function():
    cell = spice.read(ROOT / "cells" / "ya_cinv2_x1.spice")
    text = views.verilog(cell)
    assert "assign Y = (A ^ B) ? 1'bz : ~A;" in text
    # a swapped declaration shows in the model, whatever the transistors do
    cell.function["Y"] = "!B"
    assert "assign Y = (A ^ B) ? 1'bz : ~B;" in views.verilog(cell)


def test_verilog_needs_a_function_for_every_output():
    cell = spice.read(ROOT / "cells" / "ya_cinv2_x1.spice")
    cell.function.clear()
    with pytest.raises(ValueError, match="no declared function"):
        views.verilog(cell)


@pytest.mark.parametrize("expression, expected", [
    ("!(A1 & A2 | B)", "~(A1 & A2 | B)"),
    ("A ^ B", "A ^ B"),
    ("!A", "~A"),
])
def test_liberty_expressions_translate(expression, expected):
    assert views.verilog_expression(expression) == expected


@pytest.mark.parametrize("expression", ["A + B", "A ? B : C", "A; $finish"])
def test_garbled_expression_fails(expression):
    with pytest.raises(ValueError, match="cannot translate"):
        views.verilog_expression(expression)


def drawn_cinv2():
    table = rules.load()
    rows = template.single(table)
    cell = spice.read(ROOT / "cells" / "ya_cinv2_x1.spice")
    routed = layout.route_cell(stick.candidates(cell, rows.max_pmos, rows.max_nmos), table, rows)
    _, drawing = layout.draw(routed.stick, routed.graph, routed.route, table, rows)
    return cell, drawing, table, rows


def test_lef_marks_three_state_output_and_supplies():
    cell, drawing, _, rows = drawn_cinv2()
    text = views.lef(cell, drawing, rows)
    assert "DIRECTION OUTPUT TRISTATE ;" in text
    assert "USE GROUND ;" in text and "USE POWER ;" in text
    assert text.count("SHAPE ABUTMENT ;") == 2


def test_lef_antenna_areas_match_the_devices():
    # A and B each drive a 1.12 um PMOS and a 0.74 um NMOS gate of 0.13 um length
    cell, drawing, table, rows = drawn_cinv2()
    text = views.lef(cell, drawing, rows)
    gate = 1.12 * 0.13 + 0.74 * 0.13
    for pin in ("A", "B"):
        block = text[text.index(f"PIN {pin}"):text.index(f"END {pin}")]
        value = float(block.split("ANTENNAGATEAREA")[1].split(";")[0])
        assert value == pytest.approx(gate, rel=0.01)
        assert "ANTENNADIFFAREA" not in block
    # Y's drains run from the poly edge of B to the diffusion end beyond Y's contacts, in both fingers
    block = text[text.index("PIN Y"):text.index("END Y")]
    value = float(block.split("ANTENNADIFFAREA")[1].split(";")[0])
    g = layout.Geometry(table)
    length = (drawing.columns[4] + g.contact_column) - (drawing.columns[3] + table["Gat.a"] // 2)
    assert value == pytest.approx(length / 1000 * (1.12 + 0.74), rel=0.01)
    assert "ANTENNAGATEAREA" not in block


def test_antenna_area_written_in_square_microns():
    assert views._area(241800) == "0.2418"
    assert views._area(1000000) == "1.0"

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


def test_lef_marks_three_state_output_and_supplies():
    table = rules.load()
    rows = template.single(table)
    cell = spice.read(ROOT / "cells" / "ya_cinv2_x1.spice")
    routed = layout.route_cell(stick.candidates(cell, rows.max_pmos, rows.max_nmos), table, rows)
    _, drawing = layout.draw(routed.stick, routed.graph, routed.route, table, rows)
    text = views.lef(cell, drawing, rows)
    assert "DIRECTION OUTPUT TRISTATE ;" in text
    assert "USE GROUND ;" in text and "USE POWER ;" in text
    assert text.count("SHAPE ABUTMENT ;") == 2

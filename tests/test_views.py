from pathlib import Path

import pytest

from yardcells import layout, rules, spice, stick, template, views
from yardcells.route import cell as router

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
    routed = router.route_cell(stick.candidates(cell, rows.max_pmos, rows.max_nmos), table, rows)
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


# flip-flop model

def test_flip_flop_is_a_register_loaded_on_the_rising_clock():
    cell = spice.read(ROOT / "cells" / "ya_acff_x1.spice")
    text = views.verilog(cell)
    assert "  reg IQ;" in text
    assert "  always @(posedge CK) IQ <= D;" in text
    assert "  assign Q = IQ;" in text
    assert "specify" not in text and "it has no delays" in text


def test_flip_flop_clocked_on_an_output_fails():
    cell = spice.read(ROOT / "cells" / "ya_acff_x1.spice")
    cell.flip_flop["IQ"]["clocked_on"] = "Q"
    with pytest.raises(ValueError, match="clocked on Q, which is not an input"):
        views.verilog(cell)


def test_flip_flop_state_named_as_a_pin_fails():
    cell = spice.read(ROOT / "cells" / "ya_acff_x1.spice")
    cell.flip_flop["D"] = cell.flip_flop.pop("IQ")
    with pytest.raises(ValueError, match="state 'D' is not a name of its own"):
        views.verilog(cell)


def test_flip_flop_model_carries_its_delays_and_checks():
    cell = spice.read(ROOT / "cells" / "ya_acff_x1.spice")
    text = views.verilog(cell, ROOT / "lib" / "yardcells_tt_1p20V_27C.lib")
    assert "(posedge CK => (Q +: D)) = (" in text
    assert "$setuphold(posedge CK, D, " in text and "$width(negedge CK, " in text


@pytest.mark.parametrize("library", [None, "yardcells_tt_1p20V_27C.lib"], ids=["bare", "timed"])
def test_flip_flop_model_in_icarus(tmp_path, library):
    # Q takes D at a rising edge of CK only; the timed model holds its negative and positive limits
    import subprocess
    cell = spice.read(ROOT / "cells" / "ya_acff_x1.spice")
    (tmp_path / "model.v").write_text(views.verilog(cell, ROOT / "lib" / library if library else None))
    (tmp_path / "bench.v").write_text("""`timescale 1ns/1ps
module bench;
  reg D = 0, CK = 0;
  wire Q;
  integer errors = 0;
  ya_acff_x1 dut (.D(D), .CK(CK), .Q(Q));
  task want(input value); if (Q !== value) errors = errors + 1; endtask
  initial begin
    D = 1; #5 CK = 1; #1 want(1);
    D = 0; #5 want(1);
    CK = 0; #1 want(1);
    #5 CK = 1; #1 want(0);
    D = 1; CK = 0; #5 want(0);
    $display("errors %0d", errors);
  end
endmodule
""")
    built = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"),
                            str(tmp_path / "model.v")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert ran.returncode == 0 and "errors 0" in ran.stdout, ran.stdout + ran.stderr


# models written by the build

def _project(tmp_path):
    import shutil
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    shutil.copyfile(ROOT / "signoff" / "yardcells.limits.toml", root / "signoff" / "yardcells.limits.toml")
    (root / "lib").mkdir()
    shutil.copyfile(ROOT / "lib" / "yardcells_tt_1p20V_27C.lib", root / "lib" / "yardcells_tt_1p20V_27C.lib")
    return root


def test_build_refuses_a_flip_flop_the_liberty_lacks(tmp_path):
    from yardcells import build
    root = _project(tmp_path)
    cell = spice.read(ROOT / "cells" / "ya_acff_x1.spice")
    cell.name = "ya_other_x1"
    with pytest.raises(RuntimeError, match="no cell ya_other_x1 for the Verilog delays"):
        build.verilog(["ya_other_x1"], root, {"ya_other_x1": cell})


def test_build_refuses_a_combinational_cell_the_liberty_lacks(tmp_path):
    from yardcells import build
    root = _project(tmp_path)
    cell = spice.read(ROOT / "cells" / "ya_cinv2_x1.spice")
    cell.name = "ya_other_x1"
    with pytest.raises(RuntimeError, match="no cell ya_other_x1 for the Verilog delays"):
        build.verilog(["ya_other_x1"], root, {"ya_other_x1": cell})

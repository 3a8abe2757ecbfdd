from dataclasses import dataclass

import pytest

from yardcells import liberty, model, views

SMALL = """library (small) {
  time_unit : "1ns" ;
  capacitive_load_unit (1,pf);
  cell (x) {
    area : 2.5 ;
    pin (A) { direction : input ; capacitance : 0.002 ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "1, 2", \\
            "3, 4" \\
          );
        }
      }
    }
  }
}
"""


def test_small_library_reads():
    top = liberty.parse(SMALL)
    cell = top.one("cell", "x")
    assert cell.attribute("area") == "2.5"
    assert top.complex["capacitive_load_unit"] == [["1", "pf"]]
    rise = cell.one("pin", "Y").one("timing").one("cell_rise")
    assert liberty.table(rise, "rise") == ([0.1, 0.2], [0.01, 0.02], [[1, 2], [3, 4]])


@pytest.mark.parametrize("cut", [
    lambda text: text[: text.index("pin (Y)")],          # truncated
    lambda text: text.replace("area : 2.5 ;", "area : 2.5"),
    lambda text: text.replace('"3, 4"', '"3, four"'),
    lambda text: text.replace('"3, 4"', '"3"'),
    lambda text: text + "extra",
])
def test_garbled_library_fails(cut):
    with pytest.raises(liberty.LibertyError):
        top = liberty.parse(cut(SMALL))
        rise = top.one("cell", "x").one("pin", "Y").one("timing").one("cell_rise")
        liberty.table(rise, "rise")


@dataclass
class Corner:
    name: str = "tt"
    vdd: float = 1.2
    temp: float = 27


@dataclass
class Setup:
    delay_in = {"rise": 0.5, "fall": 0.5}
    delay_out = {"rise": 0.5, "fall": 0.5}
    slew_lower = {"rise": 0.2, "fall": 0.2}
    slew_upper = {"rise": 0.8, "fall": 0.8}
    derate = 1.0
    slews = (0.1, 0.2)
    loads = (0.01, 0.02)


def _grid(base):
    return [[base + row + column / 10 for column in range(2)] for row in range(2)]


def _cell():
    arcs = [
        {"kind": "enable", "pin": "A", "edge": "rise", "out_edge": "fall", "when": "B",
         "delay": _grid(1), "slew": _grid(2), "energy": _grid(3)},
        {"kind": "enable", "pin": "A", "edge": "fall", "out_edge": "rise", "when": "!B",
         "delay": _grid(4), "slew": _grid(5), "energy": _grid(6)},
    ]
    disable = [
        {"kind": "disable", "pin": "A", "edge": "rise", "out_edge": "fall", "when": "!B", "delay": [7, 7.5]},
        {"kind": "disable", "pin": "A", "edge": "fall", "out_edge": "rise", "when": "B", "delay": [8, 8.5]},
    ]
    return {
        "cell": "c", "area": 7.25, "slews": [0.1, 0.2], "loads": [0.01, 0.02],
        "cell_leakage_power": 30.0, "leakage": [{"when": "!A", "value": 20.0}, {"when": "A", "value": 30.0}],
        "pins": {
            "A": {"direction": "input", "capacitance": 2e-3, "rise_capacitance": 2e-3, "fall_capacitance": 1e-3,
                  "max_transition": 0.2, "energy": [{"edge": "rise", "when": "!B", "value": 1e-4}]},
            "Y": {"direction": "output", "function": "!A", "three_state": "A ^ B", "capacitance": 1e-3,
                  "max_capacitance": 0.02, "arcs": arcs, "disable": disable},
        },
    }


def test_written_library_reads_back_with_senses_per_enabling_edge():
    text = liberty.library("small_tt", Corner(), Setup(), [_cell()], "test library")
    top = liberty.parse(text)
    assert top.attribute("slew_upper_threshold_pct_rise") == "80"
    pin = top.one("cell", "c").one("pin", "Y")
    groups = [(t.attribute("timing_type"), t.attribute("timing_sense"),
               sorted(g.kind for g in t.groups)) for t in pin.find("timing")]
    assert groups == [
        ("three_state_enable", "positive_unate", ["cell_fall", "fall_transition"]),
        ("three_state_enable", "negative_unate", ["cell_rise", "rise_transition"]),
        ("three_state_disable", "positive_unate", ["cell_fall", "fall_transition"]),
        ("three_state_disable", "negative_unate", ["cell_rise", "rise_transition"]),
    ]
    disable = pin.find("timing")[2]
    assert liberty.table(disable.one("cell_fall"), "fall")[2] == [[7, 7.5]]
    assert liberty.table(disable.one("fall_transition"), "fall")[2] == [[0.1, 0.1]]
    power = pin.one("internal_power")
    assert liberty.table(power.one("rise_power"), "rise")[2] == _grid(6)
    assert liberty.table(power.one("fall_power"), "fall")[2] == _grid(3)


def test_non_unate_arcs_are_refused():
    cell = _cell()
    cell["pins"]["Y"]["arcs"] = [
        {"kind": "combinational", "pin": "A", "edge": "rise", "out_edge": "rise", "when": "1",
         "delay": _grid(1), "slew": _grid(1), "energy": _grid(1)},
        {"kind": "combinational", "pin": "A", "edge": "fall", "out_edge": "rise", "when": "1",
         "delay": _grid(1), "slew": _grid(1), "energy": _grid(1)},
    ]
    cell["pins"]["Y"]["disable"] = []
    with pytest.raises(liberty.LibertyError, match="non-unate"):
        liberty.library("small_tt", Corner(), Setup(), [cell], "test library")


def test_verilog_delays_take_the_second_slew_and_second_load(tmp_path):
    path = tmp_path / "small_tt.lib"
    path.write_text(liberty.library("small_tt", Corner(), Setup(), [_cell()], "test library"))
    cell = model.Cell("c", [model.Port("A", "input"), model.Port("Y", "output")], [],
                      function={"Y": "!A"}, three_state={"Y": "A ^ B"})
    # (01, 10, 0z, z1, 1z, z0): rise and fall take the enable tables' [1][1]
    assert views.path_delays(cell, path) == [("A", "Y", [5.1, 2.1, 8.5, 5.1, 7.5, 2.1])]
    assert "(A => Y) = (5.100, 2.100, 8.500, 5.100, 7.500, 2.100);" in views.verilog(cell, path)


def test_verilog_delays_need_every_transition(tmp_path):
    cell_data = _cell()
    cell_data["pins"]["Y"]["disable"] = cell_data["pins"]["Y"]["disable"][:1]
    path = tmp_path / "small_tt.lib"
    path.write_text(liberty.library("small_tt", Corner(), Setup(), [cell_data], "test library"))
    cell = model.Cell("c", [model.Port("A", "input"), model.Port("Y", "output")], [],
                      function={"Y": "!A"}, three_state={"Y": "A ^ B"})
    with pytest.raises(ValueError, match="no delay for 0z"):
        views.path_delays(cell, path)


# flip-flops

def _flop(setup_rise=None):
    axis = [0.1, 0.2]
    square = lambda base: [[base, base + 0.01], [base + 0.02, base + 0.03]]
    arcs = [{"kind": "rising_edge", "pin": "CK", "edge": "rise", "out_edge": edge, "when": "1",
             "delay": _grid(base), "slew": _grid(base + 1), "energy": _grid(base + 2)}
            for edge, base in (("rise", 1), ("fall", 4))]
    return {
        "cell": "f", "area": 50.0, "slews": [0.1, 0.2], "loads": [0.01, 0.02], "constraint_slews": axis,
        "cell_leakage_power": 30.0, "leakage": [{"when": "!CK & !D & !Q", "value": 30.0}],
        "ff": {"state": "IQ", "clocked_on": "CK", "next_state": "D"},
        "pins": {
            "CK": {"direction": "input", "clock": True, "capacitance": 7e-3, "rise_capacitance": 7e-3,
                   "fall_capacitance": 6e-3, "max_transition": 0.2, "pulse": {"rise": [0.09, 0.4], "fall": [0.3, 0.5]},
                   "energy": [{"edge": "fall", "when": "D & Q", "slews": axis, "value": [2e-3, 3e-3]}]},
            "D": {"direction": "input", "capacitance": 4e-3, "rise_capacitance": 4e-3, "fall_capacitance": 3e-3,
                  "max_transition": 0.2, "energy": [],
                  "constraints": [{"type": "setup_rising", "related": "CK", "rise": setup_rise or square(0.2),
                                   "fall": square(0.3)},
                                  {"type": "hold_rising", "related": "CK", "rise": square(-0.02),
                                   "fall": square(0.05)}]},
            "Q": {"direction": "output", "function": "IQ", "max_capacitance": 0.02, "arcs": arcs, "disable": []},
        },
    }


def test_flip_flop_reads_back_with_its_state_constraints_and_pulses():
    top = liberty.parse(liberty.library("small_tt", Corner(), Setup(), [_flop()], "test library"))
    cell = top.one("cell", "f")
    state = cell.one("ff", "IQ,IQN")
    assert (state.attribute("clocked_on"), state.attribute("next_state")) == ("CK", "D")
    assert cell.one("pin", "CK").attribute("clock") == "true"
    timing = cell.one("pin", "Q").one("timing")
    assert (timing.attribute("timing_type"), timing.attribute("timing_sense")) == ("rising_edge", "non_unate")
    assert liberty.table(timing.one("cell_rise"), "rise")[2] == _grid(1)
    assert liberty.table(timing.one("cell_fall"), "fall")[2] == _grid(4)
    setup, hold = cell.one("pin", "D").find("timing")
    assert setup.attribute("timing_type") == "setup_rising" and hold.attribute("timing_type") == "hold_rising"
    first, second, rows = liberty.table(hold.one("rise_constraint"), "hold")
    assert first == second == [0.1, 0.2] and rows == [[-0.02, -0.01], [0, 0.01]]
    pulse = [t for t in cell.one("pin", "CK").find("timing") if t.attribute("timing_type") == "min_pulse_width"]
    assert liberty.table(pulse[0].one("fall_constraint"), "pulse")[2] == [[0.3, 0.5]]
    power = cell.one("pin", "CK").one("internal_power")
    assert power.attribute("when") == "D & Q"
    assert liberty.table(power.one("fall_power"), "passive") == ([0.1, 0.2], [], [[2e-3, 3e-3]])
    assert top.one("lu_table_template", "constraint_2x2").attribute("variable_2") == "related_pin_transition"


def test_flip_flops_on_two_constraint_axes_are_refused():
    other = _flop()
    other["cell"] = "g"
    other["constraint_slews"] = [0.1, 0.3]
    with pytest.raises(liberty.LibertyError, match="different constraint axes"):
        liberty.library("small_tt", Corner(), Setup(), [_flop(), other], "test library")


def _flop_model():
    return model.Cell("f", [model.Port("CK", "input"), model.Port("D", "input"), model.Port("Q", "output")], [],
                      function={"Q": "IQ"}, flip_flop={"IQ": {"clocked_on": "CK", "next_state": "D"}})


def test_flip_flop_verilog_takes_the_worse_constraint_at_the_delay_slew(tmp_path):
    # the delays are taken at the second slew, 0.2 ns, which is the constraint axis's last point; setup is
    # the larger of rise (0.23) and fall (0.33), hold of rise (0.01) and fall (0.08)
    path = tmp_path / "small_tt.lib"
    path.write_text(liberty.library("small_tt", Corner(), Setup(), [_flop()], "test library"))
    text = views.verilog(_flop_model(), path)
    assert "(posedge CK => (Q +: D)) = (2.100, 5.100);" in text
    assert "$setuphold(posedge CK, D, 0.330, 0.080);" in text
    assert "$width(posedge CK, 0.400);" in text and "$width(negedge CK, 0.500);" in text


@pytest.mark.parametrize("rise, fall, setup, hold", [
    ([[0.9, 0.9], [0.9, 0.95]], [[0.3, 0.31], [0.32, 0.33]], "0.950", "0.080"),
    ([[0.2, 0.21], [0.22, 0.23]], [[0.9, 0.9], [0.9, 0.95]], "0.950", "0.080"),
])
def test_flip_flop_verilog_takes_the_larger_setup_in_either_order(tmp_path, rise, fall, setup, hold):
    cell = _flop()
    cell["pins"]["D"]["constraints"][0].update(rise=rise, fall=fall)
    path = tmp_path / "small_tt.lib"
    path.write_text(liberty.library("small_tt", Corner(), Setup(), [cell], "test library"))
    assert f"$setuphold(posedge CK, D, {setup}, {hold});" in views.verilog(_flop_model(), path)


@pytest.mark.parametrize("rise, fall", [
    ([[0.5, 0.5], [0.5, 0.6]], [[-0.1, -0.1], [-0.1, -0.1]]),
    ([[-0.1, -0.1], [-0.1, -0.1]], [[0.5, 0.5], [0.5, 0.6]]),
])
def test_flip_flop_verilog_takes_the_larger_hold_in_either_order(tmp_path, rise, fall):
    cell = _flop()
    cell["pins"]["D"]["constraints"][1].update(rise=rise, fall=fall)
    path = tmp_path / "small_tt.lib"
    path.write_text(liberty.library("small_tt", Corner(), Setup(), [cell], "test library"))
    assert "$setuphold(posedge CK, D, 0.330, 0.600);" in views.verilog(_flop_model(), path)


def test_tables_are_interpolated_at_the_slew_on_every_axis():
    rows = [[0.0, 1.0, 3.0], [2.0, 3.0, 5.0], [10.0, 11.0, 13.0]]
    axis = [0.0, 1.0, 3.0]
    # at 0.5 on both axes: 0.5 across the columns of the first two rows, then half way between them
    assert views.interpolate(axis, axis, rows, 0.5, "t") == pytest.approx(1.5)
    assert views.interpolate(axis, axis, rows, 2.0, "t") == pytest.approx(8.0)
    assert views.interpolate(axis, [], [[0.0, 1.0, 3.0]], 2.0, "t") == pytest.approx(2.0)
    with pytest.raises(ValueError, match="outside the axis"):
        views.interpolate(axis, axis, rows, 3.5, "t")


def test_flip_flop_verilog_without_pulse_widths_fails(tmp_path):
    cell = _flop()
    del cell["pins"]["CK"]["pulse"]
    path = tmp_path / "small_tt.lib"
    path.write_text(liberty.library("small_tt", Corner(), Setup(), [cell], "test library"))
    with pytest.raises(ValueError, match="no min_pulse_width"):
        views.verilog(_flop_model(), path)

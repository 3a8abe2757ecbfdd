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

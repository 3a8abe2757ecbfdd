import pytest

from yardcells import logic


@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A1 & A2 | B", {"A1": 1, "A2": 0, "B": 1}, 1),
    ("!(A1 & A2 | B)", {"A1": 1, "A2": 1, "B": 0}, 0),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A'", {"A": 1}, 0),
    # ^ binds tighter than &, and & tighter than |
    ("A & B ^ C", {"A": 1, "B": 1, "C": 1}, 0),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
])
def test_expressions_evaluate(text, values, expected):
    assert logic.compile_expression(text)(values) == expected


@pytest.mark.parametrize("text", ["A +", "(A & B", "A & & B", "A ? B", ""])
def test_garbled_expressions_fail(text):
    with pytest.raises(logic.ExpressionError):
        logic.compile_expression(text)


def test_cinv_arcs_are_three_state():
    found = {arc.key: arc for arc in logic.arcs(["A", "B"], {"Y": logic.Output("!A", "A ^ B")})}
    assert sorted(found) == sorted([
        "A_rise_Y_z0", "A_fall_Y_z1", "A_rise_Y_1z", "A_fall_Y_0z",
        "B_rise_Y_z0", "B_fall_Y_z1", "B_rise_Y_1z", "B_fall_Y_0z",
    ])
    enable = found["A_rise_Y_z0"]
    assert enable.kind == "enable" and enable.out_edge == "fall" and enable.sides == ((("B", 1),),)
    disable = found["A_fall_Y_0z"]
    assert disable.kind == "disable" and disable.out_edge == "rise" and disable.sides == ((("B", 1),),)


def test_nand_arcs_list_every_side_state():
    found = {arc.key: arc for arc in logic.arcs(["A", "B", "C"], {"Y": logic.Output("!(A & B & C)")})}
    assert set(found) == {"A_rise_Y_10", "A_fall_Y_01", "B_rise_Y_10", "B_fall_Y_01",
                          "C_rise_Y_10", "C_fall_Y_01"}
    assert found["A_rise_Y_10"].sides == ((("B", 1), ("C", 1)),)
    aoi = {arc.key: arc for arc in logic.arcs(["A1", "A2", "B"], {"Y": logic.Output("!(A1 & A2 | B)")})}
    assert aoi["B_rise_Y_10"].sides == ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)))


def test_quiet_events_hold_no_output_transition():
    events = logic.quiet_events(["A", "B"], {"Y": logic.Output("!A", "A ^ B")})
    assert sorted(events) == sorted([
        ("A", "rise", (("B", 0),)), ("A", "fall", (("B", 1),)),
        ("B", "rise", (("A", 0),)), ("B", "fall", (("A", 1),)),
    ])


def test_conditions():
    assert logic.condition((("A", 1), ("B", 0))) == "A & !B"
    assert logic.condition(()) == "1"

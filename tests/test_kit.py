import pytest

from yardcells import kit, logic


def test_same_function_finds_the_narrowest_kit_cell():
    # nand2_1 and nand2_2 both match; the narrower one is named
    assert kit.equivalent("!(A & B)") == ("sg13g2_nand2_1", 1920)


@pytest.mark.parametrize("function", ["!(A1 & A2 | B)", "!(B | A2 & A1)", "!(X & Y | Z)"])
def test_inputs_may_be_renamed_and_reordered(function):
    assert kit.equivalent(function) == ("sg13g2_a21oi_1", 2400)


def test_no_kit_cell_of_the_function():
    assert kit.equivalent("!(A & B & C & D & E)") is None


def test_three_state_output_needs_a_three_state_kit_cell():
    assert kit.equivalent("!A", "A ^ B") is None
    assert kit.equivalent("!A") == ("sg13g2_inv_1", 1440)


def test_garbled_function_fails():
    with pytest.raises(logic.ExpressionError):
        kit.equivalent("!(A & ")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.cells(str(tmp_path / "nokit"))


def test_flip_flop_finds_the_narrowest_kit_d_flip_flop():
    # the scan flip-flops take a mux as next state and are left out
    name, width, clear = kit.flip_flop()
    assert (name, width, clear) == ("sg13g2_dfrbpq_1", 12960, "!RESET_B")
    found = kit.flip_flops()
    assert found["sg13g2_dfrbpq_2"][0] > width
    assert found["sg13g2_sdfrbpq_1"][2] != "D"


def test_flip_flop_of_a_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.flip_flop(str(tmp_path / "nokit"))

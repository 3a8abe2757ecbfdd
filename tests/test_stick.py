from dataclasses import replace
from pathlib import Path

import pytest

from yardcells import spice, stick
from yardcells.model import Cell, Device, Port
from yardcells.stick import Column, StickError

CASES = Path(__file__).parent / "cases" / "stick"
MAX_P = 1120
MAX_N = 740


def synth(name, max_p=MAX_P, max_n=MAX_N):
    cell = spice.read(CASES / f"{name}.spice")
    result = stick.synthesise(cell, max_p, max_n)
    for column in result.columns:
        if column.kind == "gate":
            assert None in (column.p, column.n) or column.p == column.n, column
    assert result.lower_bound <= result.width
    return result


def gates(result):
    return [column for column in result.columns if column.kind == "gate"]


def row_chains(result, row):
    chains, current = [], []
    for index, column in enumerate(result.columns):
        net = column.p if row == "P" else column.n
        previous = result.columns[index - 1] if index else None
        if column.kind == "diff" and previous is not None and previous.kind == "diff" and current:
            chains.append(current)
            current = []
        if column.kind == "gate":
            if net is None:
                if current:
                    chains.append(current)
                current = []
            else:
                current.append(net)
    if current:
        chains.append(current)
    return chains


def small_cell(*devices):
    ports = [Port("VDD", "inout", "power"), Port("VSS", "inout", "ground")]
    return Cell("small", ports, list(devices))


# static CMOS duals

@pytest.mark.parametrize("name", ["nand2", "nor2", "aoi21"])
def test_dual_reaches_lower_bound(name):
    result = synth(name)
    assert result.breaks == 0
    assert result.width == result.lower_bound == len(gates(result))
    assert all(column.p == column.n for column in gates(result))
    assert len(row_chains(result, "P")) == len(row_chains(result, "N")) == 1


def test_aoi21_widths():
    result = synth("aoi21")
    assert {column.p_width for column in gates(result)} == {1120}
    assert {column.n_width for column in gates(result)} == {740}
    assert sorted(column.p for column in gates(result)) == ["A1", "A2", "B"]


# networks that are not duals

def test_cinv2_one_chain_per_row():
    result = synth("cinv2")
    assert [column.p for column in gates(result)] in (["A", "B"], ["B", "A"])
    assert all(column.p == column.n for column in gates(result))
    assert row_chains(result, "P") == row_chains(result, "N")
    assert len(row_chains(result, "P")) == 1
    assert result.breaks == 0 and result.width == result.lower_bound == 2
    lines = stick.describe(result).splitlines()
    assert lines[:2] in (["P: VDD |A| p1 |B| Y", "N: VSS |A| n1 |B| Y"],
                         ["P: Y |B| p1 |A| VDD", "N: Y |B| n1 |A| VSS"])


def test_transmission_gate_columns_of_their_own():
    result = synth("transmission")
    assert {(column.p, column.n) for column in gates(result)} == {("CKN", None), (None, "CK")}
    assert result.breaks == 0 and result.width == result.lower_bound == 2


def test_sub_blocks_join_on_shared_supply():
    result = synth("keeper_cinv")
    assert [set(slot) for slot in result.slots] == [
        {"C_MPA", "C_MPB", "C_MNB", "C_MNA"}, {"K_MP1", "K_MP2", "K_MN1", "K_MN2"}]
    assert result.breaks == 0 and result.width == result.lower_bound == 4
    assert {column.block for column in gates(result)} == {"C", "K"}


# graphs without an Euler path

def test_star_needs_one_break():
    result = synth("star_n")
    edges = [(device.drain, device.source) for device in result.cell.devices]
    assert stick.trails_needed(edges) == 2
    assert result.breaks == 4 // 2 - 1 == 1
    assert result.width == result.lower_bound == 5
    assert all(column.p is None for column in result.columns)


def test_two_stars_need_three_breaks():
    result = synth("two_stars_n")
    edges = [(device.drain, device.source) for device in result.cell.devices]
    assert stick.trails_needed(edges) == 4
    assert result.breaks == 3
    assert result.width == result.lower_bound == 11


@pytest.mark.parametrize("name", ["star_p_chain_n", "chain_p_star_n"])
def test_lower_bound_takes_the_worse_row(name):
    result = synth(name)
    assert result.breaks == 1
    assert result.width == result.lower_bound == 5
    assert all(column.p == column.n for column in gates(result))


def test_trails_needed_counts_components():
    assert stick.trails_needed([]) == 0
    assert stick.trails_needed([("a", "b"), ("b", "c")]) == 1
    assert stick.trails_needed([("a", "b"), ("b", "a")]) == 1
    assert stick.trails_needed([("a", "b"), ("c", "d")]) == 2
    assert stick.trails_needed([("x", leaf) for leaf in "abcdef"]) == 3


# folding

def test_fold_at_and_past_the_limit():
    cell = small_cell(Device("MN1", "nmos", "Y", "A", "VSS", "VSS", 740, 130))
    assert [finger.name for finger in stick.fold(cell, 1000, 740)] == ["MN1"]
    fingers = stick.fold(cell, 1000, 739)
    assert [(finger.name, finger.width, finger.gate) for finger in fingers] == [
        ("MN1.f1", 370, "A"), ("MN1.f2", 370, "A")]


def test_fold_keeps_declared_fingers():
    cell = small_cell(Device("MP1", "pmos", "Y", "A", "VDD", "VDD", 1000, 130, fingers=4))
    fingers = stick.fold(cell, 1000, 1000)
    assert [(finger.name, finger.width) for finger in fingers] == [
        ("MP1.f1", 250), ("MP1.f2", 250), ("MP1.f3", 250), ("MP1.f4", 250)]


def test_folded_nand2_repeats_the_chain():
    result = synth("nand2_wide")
    sequence = [column.p for column in gates(result)]
    assert len(sequence) == 8
    unit = sequence[:2]
    assert sequence == unit + unit[::-1] + unit + unit[::-1]
    assert result.breaks == 0 and result.width == result.lower_bound == 8
    assert sorted(column.p_device for column in gates(result)) == [
        f"MP{device}.f{finger}" for device in (1, 2) for finger in range(1, 5)]
    assert {column.p_width for column in gates(result)} == {1120}
    assert {column.n_width for column in gates(result)} == {740}


@pytest.mark.parametrize("max_n, width", [(1480, 16), (740, 32)])
def test_nand4_x4_searched_as_nand4(max_n, width):
    result = synth("nand4_x4", max_n=max_n)
    assert len(result.slots) == 1
    assert result.breaks == 0
    assert result.width == result.lower_bound == width
    assert result.exhaustive


# search limits

def test_twelve_devices_searched_whole():
    result = synth("inverters12")
    assert len(result.slots) == 1
    assert result.breaks == 5 and result.width == result.lower_bound == 17


def test_thirteen_devices_split():
    result = synth("inverters13")
    assert [len(slot) for slot in result.slots] == [24, 2]
    assert result.width == result.lower_bound == 19


def test_oversized_group_cut_by_gate():
    result = synth("nand13")
    assert [len(slot) for slot in result.slots] == [24, 2]
    assert set(result.slots[1]) == {"MP13", "MN13"}
    assert all(column.p == column.n for column in gates(result))
    assert result.breaks == 0 and result.width == result.lower_bound == 13


def test_split_block_stays_together():
    result = synth("split_blocks")
    assert [len(slot) for slot in result.slots] == [24, 2, 2]
    blocks = [column.block for column in gates(result)]
    assert blocks == sorted(blocks, key=blocks.index)
    assert result.lower_bound <= result.width <= result.lower_bound + 1


def test_budget_runs_out_into_a_valid_order(monkeypatch):
    monkeypatch.setattr(stick, "SEARCH_BUDGET", 1)
    result = synth("aoi21")
    assert not result.exhaustive
    assert len(gates(result)) == 3


def test_search_is_repeatable():
    first = synth("aoi21")
    second = synth("aoi21")
    assert first.columns == second.columns


# ranking

def diff(p, n=None):
    return Column("diff", p, n)


def gate(p, n=None):
    return Column("gate", p, n)


def test_rank_breaks_before_density():
    cell = small_cell()
    broken = [diff("a"), gate("A"), diff("b"), diff("c"), gate("B"), diff("d")]
    dense = [diff("a", "b"), gate("A", "A"), diff("a", "b")]
    assert stick.rank_key(cell, broken) == (1, 1, 0.0)
    assert stick.rank_key(cell, dense) == (0, 3, 0.0)
    assert stick.pick(cell, [broken, dense]) is dense
    assert stick.pick(cell, [dense, broken]) is dense


def test_rank_density_on_equal_breaks():
    cell = small_cell()
    dense = [diff("a", "b"), gate("A", "A"), diff("a", "b")]
    sparse = [diff("a"), gate("A", "A"), diff("a")]
    assert stick.rank_key(cell, sparse) == (0, 2, 0.0)
    assert stick.pick(cell, [dense, sparse]) is sparse
    assert stick.pick(cell, [sparse, dense]) is sparse


def test_density_peak_on_either_side():
    cell = small_cell()
    left = [diff("u", "v"), gate("A", "A"), diff("u", "v"), gate("B"), diff("x"), gate("C"), diff("y")]
    right = list(reversed(left))
    assert stick.rank_key(cell, left)[1] == 3
    assert stick.rank_key(cell, right)[1] == 3


def test_density_leaves_out_supplies():
    cell = small_cell()
    columns = [diff("VDD", "VSS"), gate("A", "A"), diff("Y", "Y"), gate("B", "B"), diff("VDD", "VSS")]
    assert stick.rank_key(cell, columns)[1] == 1


def test_pick_without_candidates():
    with pytest.raises(StickError, match="small: no candidate"):
        stick.pick(small_cell(), [])


# bad input

def test_uneven_width_names_cell_and_device():
    cell = spice.read(CASES / "uneven.spice")
    with pytest.raises(StickError, match="uneven: device MN1: 1481 nm"):
        stick.synthesise(cell, MAX_P, MAX_N)


@pytest.mark.parametrize("limit", [0, -740, "740", 740.0, True, None])
def test_bad_limit(limit):
    cell = spice.read(CASES / "nand2.spice")
    with pytest.raises(StickError, match="nand2: max_n_nm"):
        stick.fold(cell, MAX_P, limit)


def test_unknown_device_kind():
    cell = small_cell(Device("Q1", "npn", "Y", "A", "VSS", "VSS", 740, 130))
    with pytest.raises(StickError, match="small: device Q1 has kind 'npn'"):
        stick.synthesise(cell, MAX_P, MAX_N)


def test_missing_gate_net():
    cell = small_cell(Device("MN1", "nmos", "Y", "", "VSS", "VSS", 740, 130))
    with pytest.raises(StickError, match="small: device MN1 has no gate net"):
        stick.synthesise(cell, MAX_P, MAX_N)


def test_repeated_device_name():
    device = Device("MN1", "nmos", "Y", "A", "VSS", "VSS", 740, 130)
    with pytest.raises(StickError, match="small: device MN1 appears twice"):
        stick.synthesise(small_cell(device, device), MAX_P, MAX_N)


def test_cell_without_devices():
    with pytest.raises(StickError, match="small: no devices"):
        stick.synthesise(small_cell(), MAX_P, MAX_N)


# consistency check

def broken(result, index, **changes):
    columns = list(result.columns)
    columns[index] = replace(columns[index], **changes)
    return replace(result, columns=columns)


def first_gate(result):
    return next(index for index, column in enumerate(result.columns) if column.kind == "gate")


def test_check_two_gate_nets():
    result = synth("nand2")
    index = first_gate(result)
    other = "B" if result.columns[index].p == "A" else "A"
    with pytest.raises(StickError, match=f"nand2: gate column {index} carries two gate nets"):
        stick.check(broken(result, index, n=other))


def test_check_missing_finger():
    result = synth("nand2")
    index = first_gate(result)
    with pytest.raises(StickError, match=f"nand2: diffusion column {index - 1} has P net .* beside no P finger"):
        stick.check(broken(result, index, p=None, p_device=None, p_width=0))


def test_check_device_left_out():
    result = synth("nand2")
    last = max(index for index, column in enumerate(result.columns) if column.kind == "gate")
    dropped = result.columns[last].p_device
    with pytest.raises(StickError, match=f"nand2: device {dropped} is placed as nothing"):
        stick.check(replace(result, columns=result.columns[:last]))


def test_check_wrong_diffusion_net():
    result = synth("nand2")
    with pytest.raises(StickError, match="nand2: gate column 1: .* joins"):
        stick.check(broken(result, 0, p="n1"))


def test_check_stated_figures():
    result = synth("nand2")
    with pytest.raises(StickError, match="nand2: stick states breaks 1, its columns give 0"):
        stick.check(replace(result, breaks=1))
    with pytest.raises(StickError, match="nand2: width 2 is below the lower bound 3"):
        stick.check(replace(result, lower_bound=3))


def test_check_gate_columns_side_by_side():
    result = synth("nand2")
    columns = [column for column in result.columns if column.kind == "gate"]
    with pytest.raises(StickError, match="nand2: columns must start and end"):
        stick.check(replace(result, columns=columns))


def test_check_sub_blocks_side_by_side():
    # split_blocks holds its sub-blocks in runs; moving one gate column of a block past another breaks one
    cell = spice.read(CASES / "split_blocks.spice")
    result = stick.synthesise(cell, MAX_P, MAX_N)
    gates = [index for index, column in enumerate(result.columns) if column.kind == "gate"]
    blocks = [result.columns[index].block for index in gates]
    assert len(set(blocks)) > 1
    index = gates[0]
    other = next(block for block in blocks if block != blocks[0])
    with pytest.raises(StickError, match=f"gate column {index} of block '{other}' holds"):
        stick.check(broken(result, index, block=other))

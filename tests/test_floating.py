# ------------------------------------------------------------------
# test_floating.py: switch levels and floating nodes of the IDAC
# ------------------------------------------------------------------

import re
import time

import pytest
from conftest import CASES, ROOT

from risprim.blocks.idac.decoder import OUTPUTS, truth
from risprim.measure.figures import MeasureError
from risprim.measure.floating import (floating_nodes, line_levels, logic_levels, main,
                                      read_netlist)
from risprim.measure.spice import Flat, flatten, kit_of, net

CASE = CASES / "floating"
KITS = ["sky130", "sg13g2"]
SIDE = 16
UNIT = re.compile(r"xarray\.xU(\d+)\.M")
STACK = re.compile(r"xdecoder\.xg_\w+\.(N1|P1)")

# M nodes that float, counted by hand from the line levels
M_COUNTS = {0: 256, 4: 180, 135: 135, 239: 15, 240: 240, 255: 15}


def case(name):
    return read_netlist(CASE / f"{name}.spice")


@pytest.fixture(scope="module", params=KITS)
def built(request):
    path = ROOT / "build" / request.param / "spice" / "idac.spice"
    if not path.is_file():
        pytest.fail(f"no {path.relative_to(ROOT)}: run `make layouts` first")
    text = path.read_text()
    return flatten(text, "idac", kit_of(text))


def floating_units(code):
    """Units with MWC off whose M is cut off by MWA or joined to a floating X.

    C_15 is VSS in the array. A_0 is high at code 0, so row 0's M nodes
    float there on X.
    """
    levels = truth(code)
    units = set()
    for k in range(1, SIDE * SIDE + 1):
        i, j = divmod(k - 1, SIDE)
        column = j < SIDE - 1 and levels[f"C_{j}"]
        if not column and (not levels[f"A_{i}"] or code == 0):
            units.add(k)
    return units


def split(found):
    """Floating unit numbers, the other nodes outside the decoder, and the decoder's."""
    units, others, decoder = set(), set(), set()
    for node in found:
        match = UNIT.fullmatch(node)
        if match:
            units.add(int(match.group(1)))
        elif node.startswith("xdecoder."):
            decoder.add(node)
        else:
            others.add(node)
    return units, others, decoder


# ------------------------------------------------------------------
# Line levels
# ------------------------------------------------------------------

def test_line_levels_at_135():
    levels = line_levels(135)
    assert set(levels) == set(OUTPUTS)
    assert [levels[f"F_{i}"] for i in range(15)] == [True] * 8 + [False] * 7
    assert [levels[f"A_{i}"] for i in range(16)] == [i == 8 for i in range(16)]
    assert [levels[f"C_{j}"] for j in range(15)] == [True] * 7 + [False] * 8
    assert (levels["ZERO"], levels["ZERO_B"]) == (False, True)


def test_line_levels_at_the_ends():
    assert line_levels(0)["ZERO"] and not line_levels(0)["ZERO_B"]
    assert not any(line_levels(0)[f"A_{i}"] for i in range(1, 16))
    top = line_levels(255)
    assert top["A_15"] and top["F_14"] and top["C_14"] and not top["ZERO"]


@pytest.mark.parametrize("code", [-1, 256, 4.0, True, "4", None])
def test_code_outside_the_range_fails(code):
    with pytest.raises(MeasureError, match="code"):
        line_levels(code)
    with pytest.raises(MeasureError, match="code"):
        floating_nodes(case("limits"), code)


# ------------------------------------------------------------------
# Switch levels
# ------------------------------------------------------------------

def test_logic_levels_match_the_truth_table_at_every_code():
    path = ROOT / "build" / "sky130" / "spice" / "idac.spice"
    if not path.is_file():
        pytest.fail(f"no {path.relative_to(ROOT)}: run `make layouts` first")
    text = path.read_text()
    flat = flatten(text, "idac", kit_of(text))
    start = time.monotonic()
    wrong = []
    for code in range(256):
        levels = logic_levels(flat, code)
        wrong += [(code, line) for line, level in line_levels(code).items()
                  if levels.get(line) is not level]
    assert wrong == []
    assert (time.monotonic() - start) / 256 < 0.25


@pytest.mark.parametrize("code", [1, 2])
def test_line_driven_both_ways_fails(code):
    with pytest.raises(MeasureError, match="driven both high and low.*F_0"):
        logic_levels(case("both_ways"), code)


def test_line_driven_one_way_passes():
    assert logic_levels(case("both_ways"), 0)["F_0"] is True
    assert logic_levels(case("both_ways"), 3)["F_0"] is False


def test_undriven_line_fails():
    with pytest.raises(MeasureError, match="undriven.*F_1"):
        logic_levels(case("undriven_line"), 0)


@pytest.mark.parametrize("code", [16, 32])
def test_gate_output_cut_from_both_supplies_fails(code):
    with pytest.raises(MeasureError, match="undriven.*Y"):
        logic_levels(case("cut_gate"), code)


@pytest.mark.parametrize("code, level", [(0, True), (48, False)])
def test_gate_output_on_one_supply_passes(code, level):
    assert logic_levels(case("cut_gate"), code)["Y"] is level


def test_missing_supply_fails():
    with pytest.raises(MeasureError, match="no node of VCC"):
        logic_levels(case("limits"), 0, vdd_node="VCC")


def test_missing_input_pin_fails():
    flat = case("limits")
    flat = Flat(flat.name, [port for port in flat.ports if port != "D7"], flat.elements)
    with pytest.raises(MeasureError, match="no port D7"):
        logic_levels(flat, 0)


# ------------------------------------------------------------------
# Limits of each rule
# ------------------------------------------------------------------
# In limits.spice S sits between a switch to VSS on D0 and one to IOUT
# on D1, and Z reaches VSS through a switch on D2.

def test_two_off_switches_float():
    assert "S" in floating_nodes(case("limits"), 0)


@pytest.mark.parametrize("code", [1, 2])
def test_one_off_and_one_on_switch_do_not_float(code):
    assert "S" not in floating_nodes(case("limits"), code)


def test_pmos_switch_follows_its_gate_low():
    assert "P" not in floating_nodes(case("limits"), 0)
    assert "P" in floating_nodes(case("limits"), 8)


def test_dead_end_to_vss_does_not_float():
    assert "T" not in floating_nodes(case("limits"), 0)


def test_dead_end_to_a_port_floats_through_two_fingers():
    assert "U" in floating_nodes(case("limits"), 0)


def test_channels_to_two_groups_do_not_float():
    assert "W" not in floating_nodes(case("limits"), 0)


def test_dead_end_follows_the_switch_behind_it():
    assert {"Y", "Z"} <= floating_nodes(case("limits"), 0)
    assert {"Y", "Z"}.isdisjoint(floating_nodes(case("limits"), 4))


def test_gates_capacitors_and_bulks_do_not_hold_a_node():
    assert {"G", "B"} <= floating_nodes(case("limits"), 0)


def test_source_holds_a_node():
    assert "H" not in floating_nodes(case("limits"), 0)


def test_limits_in_full():
    assert floating_nodes(case("limits"), 0) == {"S", "U", "Y", "Z", "G", "B"}
    assert floating_nodes(case("limits"), 4) == {"S", "U", "G", "B"}


# ------------------------------------------------------------------
# RC pieces
# ------------------------------------------------------------------

@pytest.mark.parametrize("code, nets", [
    (0, {"M", "X"}),
    (1, {"X"}),
    (2, {"M", "X"}),
    (3, set()),
    (4, {"M"}),
])
def test_rc_unit_floats_every_piece(code, nets):
    flat = case("extracted_unit")
    pieces = {node for element in flat.elements for node in element.nodes
              if net(node) in nets}
    assert floating_nodes(flat, code) == pieces


def rc_copy(flat):
    """The flat netlist with every terminal on its own RC piece."""
    lines = [f".subckt {flat.name} {' '.join(flat.ports)}"]
    for n, element in enumerate(flat.elements):
        pieces = [f"{node}__p{n}t{k}" for k, node in enumerate(element.nodes)]
        lines.append(" ".join([element.name, *pieces, element.model, *element.rest]))
        lines += [f"Rp{n}t{k} {node} {piece} 1.5"
                  for k, (node, piece) in enumerate(zip(element.nodes, pieces))]
        lines.append(f"Cp{n} {pieces[0]} VSS 1e-16")
    return "\n".join([*lines, f".ends {flat.name}", ""])


def test_rc_copy_of_the_built_idac_floats_the_same_nets(built):
    text = rc_copy(built)
    rc = flatten(text, "idac", kit_of(text))
    for code in (0, 4, 240):
        schematic = floating_nodes(built, code)
        found = floating_nodes(rc, code)
        nodes = {node for element in rc.elements for node in element.nodes}
        assert found == {node for node in nodes if net(node) in schematic}


# ------------------------------------------------------------------
# Built IDAC
# ------------------------------------------------------------------

@pytest.mark.parametrize("code", sorted(M_COUNTS))
def test_built_idac_floats_the_units_of_the_rule(built, code):
    units, others, _ = split(floating_nodes(built, code))
    assert len(units) == M_COUNTS[code]
    assert units == floating_units(code)
    assert others == ({"X"} if code == 0 else set())


def test_code_4_floats_columns_4_to_15_of_rows_1_to_15(built):
    units, _, _ = split(floating_nodes(built, 4))
    assert units == {SIDE * i + j + 1 for i in range(1, SIDE) for j in range(4, SIDE)}
    assert {5, 16, 20}.isdisjoint(units)


def test_code_255_floats_column_15_of_the_full_rows(built):
    units, _, _ = split(floating_nodes(built, 255))
    assert units == {SIDE * i + SIDE for i in range(15)}
    assert 256 not in units


def test_code_135_floats_the_full_rows_units_with_c_off(built):
    units, _, _ = split(floating_nodes(built, 135))
    full = {SIDE * i + j + 1 for i in range(8) for j in range(7, SIDE)}
    idle = {SIDE * i + j + 1 for i in range(9, SIDE) for j in range(7, SIDE)}
    assert units == full | idle
    assert len(full) == 72


def test_code_0_floats_x_and_every_m(built):
    units, others, _ = split(floating_nodes(built, 0))
    assert others == {"X"}
    assert units == set(range(1, SIDE * SIDE + 1))
    assert "X" not in floating_nodes(built, 1)


def test_step_from_239_to_240(built):
    before, _, _ = split(floating_nodes(built, 239))
    after, _, _ = split(floating_nodes(built, 240))
    assert before - after == {256}
    assert after - before == set(range(1, 241)) - {SIDE * i for i in range(1, 15)}
    assert len(after - before) == 226


@pytest.mark.parametrize("code", [0, 4, 135, 240])
def test_decoder_nodes_float_between_off_switches_only(built, code):
    _, _, decoder = split(floating_nodes(built, code))
    levels = logic_levels(built, code)
    assert decoder
    for node in decoder:
        assert STACK.fullmatch(node)
        touching = [device for device in built.devices() if node in (device.drain,
                                                                     device.source)]
        assert len(touching) == 2
        for device in touching:
            level = levels[device.gate]
            assert level is (device.device == "pmos")


# ------------------------------------------------------------------
# Garbled inputs and the command line
# ------------------------------------------------------------------

def test_netlist_without_the_top_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit idac"):
        case("no_top")


def test_element_that_cannot_be_judged_fails():
    with pytest.raises(MeasureError, match="cannot tell whether xr"):
        floating_nodes(case("unknown_element"), 0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_netlist(tmp_path / "none.spice")


def test_command_line(capsys):
    assert main([str(CASE / "limits.spice"), "--code", "0"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "6 floating nodes at code 0"
    assert [line.strip() for line in lines[1:]] == ["B", "G", "S", "U", "Y", "Z"]


@pytest.mark.parametrize("name, code", [("no_top", 0), ("limits", 256), ("both_ways", 1)])
def test_command_line_fails(capsys, name, code):
    assert main([str(CASE / f"{name}.spice"), "--code", str(code)]) == 1
    assert capsys.readouterr().err.startswith("floating: ")

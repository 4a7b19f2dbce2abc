# ------------------------------------------------------------------
# test_parted.py: the codes bench in two parts (README 9.1)
# ------------------------------------------------------------------
# The DC contraction of resistors and capacitors, the decoder's cone,
# the lines it drives, and the decoder's levels against its truth
# table, on small netlists written here; the sweep itself on the
# SG13G2 IDAC against operating points from scratch.

import numpy as np
import pytest

from risprim.measure.figures import MeasureError
from risprim.measure.codes import (LINES, decoder_cone, decoder_error, line_nodes, rails,
                                   split_decoder)
from risprim.measure.spice import contract_dc, flatten

NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"


def cell(*lines, ports="A B VSS"):
    return flatten("\n".join([f".subckt top {ports}", *lines, ".ends"]), "top", "sky130")


def by_name(flat):
    return {element.name: element for element in flat.elements}


# ------------------------------------------------------------------
# DC contraction
# ------------------------------------------------------------------

def test_a_gate_branch_and_a_capacitor_go():
    flat = cell(f"x1 A G1 VSS VSS {NFET} w=1 l=1",
                "r1 G1 G2 5", "r2 G2 G3 7", "c1 G3 VSS 1f",
                f"x2 B G3 VSS VSS {NFET} w=1 l=1", "r3 B G1 9")
    # G1, G2 and G3 reach gates alone, and r3 joins them to B, their one
    # entry of current: every resistor and the capacitor go
    assert contract_dc(flat) == 4
    elements = by_name(flat)
    assert set(elements) == {"x1", "x2"}
    assert elements["x2"].gate == elements["x1"].gate == "B"


def test_a_resistor_between_two_channel_ends_stays():
    flat = cell(f"x1 A G N1 VSS {NFET} w=1 l=1", "r1 N1 N2 3",
                f"x2 N2 G VSS VSS {NFET} w=1 l=1")
    assert contract_dc(flat) == 0
    assert by_name(flat)["r1"].nodes == ["N1", "N2"]


def test_a_body_end_is_an_entry_of_current():
    flat = cell(f"x1 A G VSS W {NFET} w=1 l=1", "r1 W VSS 3")
    assert contract_dc(flat) == 0


def test_a_gate_net_with_a_loop_folds_into_its_one_entry():
    # A is a port; the loop G1 G2 G3 reaches gates alone
    flat = cell("r1 A G1 1", "r2 G1 G2 1", "r3 G2 G3 1", "r4 G3 G1 1",
                f"x1 B G2 VSS VSS {NFET} w=1 l=1", f"x2 B G3 VSS VSS {NFET} w=1 l=1")
    assert contract_dc(flat) == 4
    assert [element.gate for element in flat.devices()] == ["A", "A"]


def test_a_loop_with_two_entries_stays():
    flat = cell("r1 A N1 1", "r2 N1 B 1", "r3 A B 1",
                f"x1 N1 G VSS VSS {NFET} w=1 l=1")
    assert contract_dc(flat) == 0


def test_a_capacitor_with_three_nodes_fails():
    flat = cell("c1 A B 1f")
    flat.elements[0].nodes.append("VSS")
    with pytest.raises(MeasureError):
        contract_dc(flat)


# ------------------------------------------------------------------
# Decoder cone and lines
# ------------------------------------------------------------------

PORTS = "VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7"


def decoded(piece=None, leak=None):
    """An idac whose every line is driven by an inverter from an inverter on D0.

    With piece, the line's NMOS drives a second piece joined to the
    first by a resistor; with leak, a channel joins the decoder to IOUT.
    """
    lines = [f"xpi DB D0 VDD VDD {PFET} w=1 l=0.5", f"xni DB D0 VSS VSS {NFET} w=1 l=0.5"]
    for number, line in enumerate(LINES):
        near, far = (f"{line}__1", f"{line}__2") if line == piece else (line, line)
        lines += [f"xp{number} {near} DB VDD VDD {PFET} w=1 l=0.5",
                  f"xn{number} {far} DB VSS VSS {NFET} w=1 l=0.5",
                  f"xs{number} X {near} S{number} VSS {NFET} w=0.42 l=1",
                  f"cl{number} {near} VSS 1f"]
        if far != near:
            lines.append(f"rl{number} {near} {far} 10")
    if leak:
        lines.append(f"xleak DB D1 IOUT VSS {NFET} w=1 l=0.5")
    lines.append(f"xmc IOUT VG X VSS {NFET} w=40 l=0.5")
    return flatten("\n".join([f".subckt idac {PORTS}", *lines, ".ends"]), "idac", "sky130")


def test_the_cone_holds_the_drivers_and_their_input_stage():
    flat = decoded()
    contract_dc(flat)
    names = {element.name for element in decoder_cone(flat)}
    drivers = {f"x{kind}{number}" for kind in "pn" for number in range(len(LINES))}
    assert names == drivers | {"xpi", "xni"}


def test_split_decoder_leaves_the_switches_on_the_lines():
    decoder, rest, nodes = split_decoder(decoded())
    assert nodes["F_0"] == "F_0" and rest.ports[-len(LINES):] == [nodes[line] for line in LINES]
    assert {element.name for element in rest.elements} == (
        {f"xs{number}" for number in range(len(LINES))} | {"xmc"})
    assert [port.upper() for port in decoder.ports[:3]] == ["VDD", "VSS", "D0"]
    assert not any(element.name.startswith("cl") for element in rest.elements)


def test_a_line_driven_from_two_pieces_fails():
    with pytest.raises(MeasureError, match="C_3"):
        split_decoder(decoded(piece="C_3"))


def test_a_cone_that_reaches_the_output_fails():
    with pytest.raises(MeasureError, match="IOUT"):
        split_decoder(decoded(leak=True))


def test_a_netlist_without_a_line_fails():
    flat = decoded()
    flat.elements = [element for element in flat.elements
                     if "A_15" not in element.nodes]
    with pytest.raises(MeasureError, match="A_15"):
        split_decoder(flat)


def test_line_nodes_refuse_a_line_in_two_pieces():
    flat = decoded(piece="F_2")
    cone = decoder_cone(flat)
    with pytest.raises(MeasureError, match="F_2"):
        line_nodes(flat, cone)


# ------------------------------------------------------------------
# Decoder levels against the truth table
# ------------------------------------------------------------------

def truth_levels(codes, vdd=3.3):
    from risprim.blocks.idac.decoder import truth
    return {line: np.array([vdd * truth(code)[line] for code in codes]) for line in LINES}


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_decoder_error_takes_the_worst_line_in_either_order(first, second):
    codes = [0, 1, 2]
    levels = truth_levels(codes)
    levels["C_0"][1] -= first       # C_0 is high at code 1
    levels["ZERO_B"][2] -= second   # ZERO_B is high at code 2
    error, line, code = decoder_error(levels, codes, 3.3)
    assert error == pytest.approx(max(first, second))
    assert (line, code) == (("C_0", 1) if first > second else ("ZERO_B", 2))


def test_decoder_error_of_a_flipped_line():
    codes = [15, 16]
    levels = truth_levels(codes)
    levels["A_1"][1] = 0.0          # A_1 must be high at code 16
    assert decoder_error(levels, codes, 3.3)[:2] == (pytest.approx(3.3), "A_1")


# ------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------

def test_rails_skip_the_counting_node():
    names = ["v-sweep", "point", "xdut.m", "vout#branch"]
    rows = np.array([[0.0, 40.0, 3.35, 1.0]])
    assert rails(names, rows, 3.3, skip=("point",)) == pytest.approx(0.05)
    assert rails(names, rows, 3.3) == pytest.approx(36.7)


# ------------------------------------------------------------------
# Points of the sweep
# ------------------------------------------------------------------

def test_the_walk_turns_at_code_1_and_reads_every_code_once():
    from risprim.measure.codes import DOWN_STEPS, LEAD_IN, START_CODE, walk_points
    points, read = walk_points(list(range(1, 7)))
    assert points[:LEAD_IN + 1] == [(START_CODE, START_CODE, 1.0)] * (LEAD_IN + 1)
    walk = points[LEAD_IN + 1:LEAD_IN + 1 + DOWN_STEPS * (START_CODE - 1)]
    assert [after for _, after, share in walk if share == 1.0] == [3, 2, 1]
    assert walk[0] == (START_CODE, START_CODE - 1, 1 / DOWN_STEPS)
    assert [points[k][1] for k in read] == [1, 2, 3, 4, 5, 6]
    assert all(points[k][2] == 1.0 and points[k][0] == points[k][1] or points[k] == (2, 1, 1.0)
               for k in read)
    assert read[-1] == len(points) - 1


def test_a_range_above_the_start_code_starts_at_its_lowest_code():
    from risprim.measure.codes import LEAD_IN, walk_points
    points, read = walk_points([238, 239, 240])
    assert points == [(238, 238, 1.0)] * (LEAD_IN + 1) + [(239, 239, 1.0), (240, 240, 1.0)]
    assert read == [LEAD_IN, LEAD_IN + 1, LEAD_IN + 2]


@pytest.mark.parametrize("swept", [[], [1, 3], [3, 2], [0, 1]])
def test_codes_that_are_no_rising_run_fail(swept):
    from risprim.measure.codes import walk_points
    with pytest.raises(MeasureError):
        walk_points(swept)

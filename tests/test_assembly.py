# ------------------------------------------------------------------
# test_assembly.py: parts joined into blocks, device lines merged
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from risprim.blocks.idac.blocks import centroid_order
from risprim.draw import Box, Canvas
from risprim.kit import load
from risprim.primitives import DeviceLine, Primitive
from risprim.primitives.assembly import Part, assemble, merged
from risprim.primitives.mos import MosParams, mos

KIT = load("sky130")


def nmos_part(name, nets):
    return Part(name, mos(KIT, MosParams("nmos", 2.0, 1.0, 1), name), nets, {"M0": name})


def line(name, w=2.0, nets=("D", "G", "S", "B"), fingers=1, multiplier=1):
    return DeviceLine(name, "nmos", w, 1.0, fingers, nets, multiplier)


# ------------------------------------------------------------------
# Unit order of a mirror row
# ------------------------------------------------------------------

def test_centroid_order_keeps_counts_and_mirrors():
    counts = {"a": 2, "b": 2, "c": 1, "d": 4}
    pattern = centroid_order(counts)
    assert {letter: pattern.count(letter) for letter in counts} == counts
    assert pattern == pattern[::-1]


@pytest.mark.parametrize("counts", [{"a": 3, "b": 1}, {"b": 1, "a": 3}])
def test_centroid_order_odd_counts_meet_in_the_middle(counts):
    pattern = centroid_order(counts)
    assert sorted(pattern) == ["a", "a", "a", "b"]
    assert pattern[0] == pattern[-1] == "a"


# ------------------------------------------------------------------
# Device lines
# ------------------------------------------------------------------

def test_equal_lines_merge_in_either_order():
    lines = [line("MA"), line("MB"), line("MC", w=4.0)]
    for order in (lines, list(reversed(lines))):
        result = merged(order)
        assert sorted(l.multiplier for l in result) == [1, 2]
        assert {l.w for l in result} == {2.0, 4.0}


def test_lines_on_other_nets_or_fingers_stay_apart():
    assert len(merged([line("MA"), line("MB", nets=("D", "G", "S2", "B"))])) == 2
    assert len(merged([line("MA", w=4.0, fingers=2), line("MB", w=4.0)])) == 2


# ------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------

def test_rows_next_to_each_other_join_on_a_riser():
    rows = [[nmos_part("MA", {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"})],
            [nmos_part("MB", {"D": "OUT", "G": "BIAS", "S": "VSS", "B": "VSS"})]]
    block = assemble(KIT, "pair", ("OUT", "IN", "BIAS", "VSS"), rows)
    assert [d.name for d in block.devices] == ["MA", "MB"]
    assert block.canvas.ports["OUT"].box.x0 > 0


def test_riser_in_the_way_joins_on_a_spine():
    rows = [[nmos_part("MA", {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"})],
            [nmos_part("MC", {"D": "MID", "G": "IN2", "S": "VS2", "B": "VB2"})],
            [nmos_part("MB", {"D": "OUT", "G": "BIAS", "S": "VSS", "B": "VSS"})]]
    block = assemble(KIT, "three", ("OUT", "IN", "BIAS", "VSS"), rows)
    assert block.canvas.ports["OUT"].box.x0 < 0
    assert block.canvas.ports["IN"].box.x0 > 0


def test_port_without_a_part_fails():
    rows = [[nmos_part("MA", {"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"})]]
    with pytest.raises(ValueError, match="no part on its port BIAS"):
        assemble(KIT, "lonely", ("OUT", "BIAS"), rows)


def test_part_net_on_a_missing_port_fails():
    rows = [[nmos_part("MA", {"D": "OUT", "X": "IN"})]]
    with pytest.raises(ValueError, match="no port X"):
        assemble(KIT, "garbled", ("OUT",), rows)


def test_blocked_lead_fails():
    canvas = Canvas(KIT, "blocked")
    canvas.pin("A", "m1", canvas.rect("m1", Box(0.0, 0.0, 1.0, 0.3)))
    canvas.rect("m1", Box(1.5, 0.0, 2.0, 0.3))
    canvas.pin("B", "m1", canvas.rect("m1", Box(0.0, 1.0, 2.0, 1.3)))
    part = Part("MX", Primitive("blocked", KIT, canvas, ("A", "B"), []), {"A": "N1", "B": "N2"})
    with pytest.raises(ValueError, match="port A of part MX"):
        assemble(KIT, "block", ("N1", "N2"), [[part]])


def test_lead_beside_a_neighbour_at_spacing_passes():
    canvas = Canvas(KIT, "spaced")
    canvas.pin("A", "m1", canvas.rect("m1", Box(0.0, 0.0, 1.0, 0.3)))
    canvas.rect("m1", Box(1.5, 0.3 + KIT.size("m1_space"), 2.0, 0.8))
    canvas.pin("B", "m1", canvas.rect("m1", Box(0.0, 1.5, 2.0, 1.8)))
    part = Part("MX", Primitive("spaced", KIT, canvas, ("A", "B"), []), {"A": "N1", "B": "N2"})
    block = assemble(KIT, "block", ("N1", "N2"), [[part]])
    m4 = db.Region(block.canvas.cell.begin_shapes_rec(block.canvas.layer_index(KIT.layer("m4"))))
    assert m4.merged().count() == 2

# ------------------------------------------------------------------
# test_rings.py: guard ring and dummy edge geometry, both kits
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from risprim.draw import Box, Canvas
from risprim.kit import KITS, load
from risprim.primitives.dummy_edge import dummy_edge, dummy_edge_cell
from risprim.primitives.guard_ring import guard_ring, guard_ring_cell, ringed_mos
from risprim.primitives.mos import MosParams

INNER = Box(0.0, 0.0, 10.0, 8.0)


def region(canvas, layer):
    return canvas.region(layer).merged()


def box_region(canvas, box):
    return db.Region(db.Box(*[canvas.dbu(v) for v in (box.x0, box.y0, box.x1, box.y1)]))


def rings(canvas, layer):
    """Holes of the layer's polygons that have exactly one."""
    found = []
    for polygon in region(canvas, layer).each():
        if polygon.holes() == 1:
            found.append(db.Region(db.Polygon(list(polygon.each_point_hole(0)))))
    return found


def loop_around(canvas, layer, inner):
    """True when the layer is one polygon with one hole, and the hole holds inner."""
    holes = rings(canvas, layer)
    return (region(canvas, layer).count() == 1 and len(holes) == 1
            and (box_region(canvas, inner) - holes[0]).is_empty())


# ------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_one_closed_loop_on_every_layer(kit_name, kind):
    kit = load(kit_name)
    canvas = Canvas(kit, "ring")
    ring = guard_ring(canvas, INNER, kind, "B")
    device = kit.devices["nmos" if kind == "p" else "pmos"]
    for layer in [device.tap] + [level.metal for level in kit.stack]:
        assert loop_around(canvas, layer, INNER), layer
    assert ring.inner.x0 <= INNER.x0 - kit.size("ring_space")
    assert len(ring.metals) == 4


@pytest.mark.parametrize("kit_name", KITS)
def test_ring_cell_has_its_pin_and_no_device(kit_name):
    kit = load(kit_name)
    for kind, port in (("p", "B"), ("n", "W")):
        cell = guard_ring_cell(kit, (10.0, 8.0), kind, f"ring_{kind}")
        assert cell.ports == (port,)
        assert cell.devices == []


def test_unknown_ring_kind_is_refused():
    with pytest.raises(ValueError):
        guard_ring(Canvas(load("sky130"), "ring"), INNER, "x", "B")


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("kind, ring", [("nmos", "p"), ("pmos", "n")])
def test_ringed_mos_joins_the_ring_to_the_body(kit_name, kind, ring):
    kit = load(kit_name)
    unit = ringed_mos(kit, MosParams(kind, 8.0, 1.0, 4), ring)
    canvas = unit.canvas
    device = kit.devices[kind]
    channel = canvas.region(device.diffusion).merged()
    core = next(channel.each()).bbox()
    for polygon in channel.each():
        core += polygon.bbox()
    body = box_region(canvas, canvas.ports["B"].box)
    metal = region(canvas, "m1")
    joined = metal.interacting(body)
    assert joined.count() == 1
    assert next(joined.each()).holes() >= 1
    assert (db.Region(core) - db.Region(next(joined.each()).bbox())).is_empty()


def test_ring_kind_must_tap_the_body():
    with pytest.raises(ValueError):
        ringed_mos(load("sky130"), MosParams("nmos", 8.0, 1.0, 4), "n")


# ------------------------------------------------------------------
# Dummy edge
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_dummy_edge_width_and_gate_length(kit_name):
    kit = load(kit_name)
    canvas = Canvas(kit, "edge")
    core = Box(0.0, 0.0, 20.0, 20.0)
    edge = dummy_edge(canvas, core, 4.0)
    drawn = db.Region()
    for layer in ("poly", kit.devices["nmos"].diffusion, "m1"):
        drawn += canvas.region(layer)
    extent = drawn.bbox()
    for side in (core.x0 - extent.left * kit.dbu, extent.right * kit.dbu - core.x1,
                 core.y0 - extent.bottom * kit.dbu, extent.top * kit.dbu - core.y1):
        assert side == pytest.approx(4.0, rel=0.1)
    assert (drawn & box_region(canvas, core)).is_empty()

    gates = (canvas.region("poly") & canvas.region(kit.devices["nmos"].diffusion)).merged()
    assert gates.count() == len(edge.devices)
    for gate in gates.each():
        box = gate.bbox()
        assert max(box.width(), box.height()) * kit.dbu == pytest.approx(kit.unit["source_l"])


@pytest.mark.parametrize("kit_name", KITS)
def test_dummy_edge_cell_is_all_vss_on_one_m1(kit_name):
    kit = load(kit_name)
    cell = dummy_edge_cell(kit, (20.0, 20.0), "dummy_edge")
    assert cell.ports == ("VSS",)
    assert cell.devices and all(set(line.nets) == {"VSS"} for line in cell.devices)
    assert region(cell.canvas, "m1").count() == 1
    assert loop_around(cell.canvas, "m1", Box(0.0, 0.0, 20.0, 20.0))
    holes = rings(cell.canvas, kit.devices["nmos"].tap)
    assert len(holes) == 1
    assert (box_region(cell.canvas, Box(-4.0, -4.0, 24.0, 24.0)) - holes[0]).is_empty()


# ------------------------------------------------------------------
# Ring contacted in pairs
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_pitched_ring_keeps_its_loops_with_pairs_of_cuts(kit_name):
    kit = load(kit_name)
    inner = Box(0.0, 0.0, 40.0, 24.0)
    whole, pitched = Canvas(kit, "whole"), Canvas(kit, "pitched")
    guard_ring(whole, inner, "p", "VSS")
    ring = guard_ring(pitched, inner, "p", "VSS", pitch=8.0)
    for layer in (kit.devices["nmos"].tap, kit.stack[-1].metal):
        assert loop_around(pitched, layer, inner)

    # about two cuts per 8 um of each side, far fewer than the whole ring's
    first = kit.stack[0].cut
    cuts = region(pitched, first).count()
    perimeter = 2 * (ring.outer.width + ring.outer.height)
    assert 2 * perimeter / 8.0 * 0.7 < cuts <= 2 * perimeter / 8.0 + 8
    assert cuts < region(whole, first).count() / 5


def test_contact_run_capped_at_most_cuts():
    kit = load("sky130")
    canvas = Canvas(kit, "capped")
    canvas.contacts(Box(0.0, 0.0, 0.17, 5.0), vertical=True, most=2)
    assert region(canvas, "licon").count() == 2
    free = Canvas(kit, "free")
    free.contacts(Box(0.0, 0.0, 0.17, 5.0), vertical=True)
    assert region(free, "licon").count() > 10

# ------------------------------------------------------------------
# test_ring_closure.py: guard ring closure check
# ------------------------------------------------------------------

import pytest
import klayout.db as db

from risprim.checks.ring_closure import RingError, check, closed_rings, main
from risprim.kit import load

# Cases are drawn here, since layouts are never committed.


def layout_with(kit_name, rings, diffusion=(10, 10, 20, 20)):
    """A cell with n-channel diffusion and p-tap frames given as (outer, inner) boxes in um."""
    kit = load(kit_name)
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("case")
    nmos = kit.devices["nmos"]

    def put(layer, box):
        index = layout.layer(*kit.layer(layer))
        cell.shapes(index).insert(db.DBox(*box))

    put(nmos.diffusion, diffusion)
    for outer, inner, gap in rings:
        x0, y0, x1, y1 = outer
        i0, j0, i1, j1 = inner
        sides = [(x0, y0, x1, j0), (x0, j1, x1, y1), (x0, y0, i0, y1), (i1, y0, x1, y1)]
        if gap:
            sides[1] = (x0, j1, (x0 + x1) / 2 - gap / 2, y1)
            sides.append(((x0 + x1) / 2 + gap / 2, j1, x1, y1))
        for side in sides:
            put(nmos.tap, side)
            for layer, dx, dy in nmos.tap_implants:
                put(layer, (side[0] - dx, side[1] - dy, side[2] + dx, side[3] + dy))
    return layout, cell, kit


RING = ((0, 0, 30, 30), (1, 1, 29, 29), 0)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_one_closed_ring(kit_name):
    assert closed_rings(*layout_with(kit_name, [RING])) == 1


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_ring_with_a_gap_is_open(kit_name):
    assert closed_rings(*layout_with(kit_name, [((0, 0, 30, 30), (1, 1, 29, 29), 0.5)])) == 0


def test_ring_beside_the_array_does_not_count():
    assert closed_rings(*layout_with("sky130", [RING], diffusion=(40, 10, 50, 20))) == 0


def test_ring_cutting_through_the_array_does_not_count():
    assert closed_rings(*layout_with("sky130", [RING], diffusion=(10, 10, 35, 20))) == 0


def test_two_nested_rings_count_two_in_either_order():
    inner_ring = ((3, 3, 27, 27), (4, 4, 26, 26), 0)
    assert closed_rings(*layout_with("sky130", [RING, inner_ring])) == 2
    assert closed_rings(*layout_with("sky130", [inner_ring, RING])) == 2


def test_cell_without_diffusion_fails():
    layout, cell, kit = layout_with("sky130", [RING])
    cell.clear()
    with pytest.raises(RingError):
        closed_rings(layout, cell, kit)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(RingError):
        check(tmp_path / "none.gds", "sky130")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RingError):
        check(garbled, "sky130")
    assert main([str(garbled), "--kit", "sky130"]) == 2


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_built_array_has_exactly_one_ring(build_root, kit_name):
    assert main([str(build_root / kit_name / "gds" / "idac_array.gds"), "--kit", kit_name]) == 0


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_unit_taps_alone_do_not_close_a_ring(kit_name):
    from risprim.draw import Canvas
    from risprim.primitives.unit_source import array_tile

    kit = load(kit_name)
    canvas = Canvas(kit, "tiles")
    tile = array_tile(kit, pins=False, layout=canvas.layout)
    pitch_x, pitch_y = tile.pitch
    for row in range(3):
        for column in range(3):
            canvas.place(tile.primitive.canvas, column * pitch_x, row * pitch_y)
    assert closed_rings(canvas.layout, canvas.cell, kit) == 0

# ------------------------------------------------------------------
# test_wiring_order.py: switching order read from the drawn array
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from risprim.checks import gradient_inl
from risprim.checks.gradient_inl import LIMIT, positions_of, worst_inl
from risprim.checks.wiring_order import (SIDE, SITES, Unit, WiringError, drawn_order, main,
                                         positions, thermometer_order)
from risprim.kit import load
from risprim.sizing.matching import unit_gm_id
from risprim.primitives import placer
from risprim.primitives.unit_source import array_tile

KITS = ["sky130", "sg13g2"]


def site_at(array):
    """Placement site of every unit centre of a drawn array, keyed by rounded position."""
    by_index = {site.index: site for site in array.sites}
    return {tuple(round(v, 3) for v in centre): by_index[index]
            for index, centre in array.unit_centres.items()}


def key(position):
    return tuple(round(v, 3) for v in position)


# ------------------------------------------------------------------
# Built arrays
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_built_order_matches_the_placement_at_every_site(build_root, kit_name):
    kit = load(kit_name)
    order = drawn_order(build_root / kit_name / "gds" / "idac_array.gds", kit)
    sites = site_at(placer.unit_array(kit))
    assert [index for index, _ in order] == list(range(1, SITES + 1))
    assert {key(unit.position) for _, unit in order} == set(sites)
    for index, unit in order:
        assert sites[key(unit.position)].index == index


@pytest.mark.parametrize("kit_name", KITS)
def test_misrouted_rows_are_read_as_sequential_rows(tmp_path, monkeypatch, kit_name):
    kit = load(kit_name)
    array = placer.unit_array(kit)
    pitch_x, pitch_y = array.pitch
    placed, _ = worst_inl(positions_of(array.sites, pitch_x, pitch_y), unit_gm_id(kit),
                          angles=[30])

    monkeypatch.setattr(placer, "row_lines",
                        lambda sites: {(site.row, site.half): site.row for site in sites})
    misrouted = placer.unit_array(kit)
    misrouted.primitive.canvas.write(tmp_path / "idac_array.gds")
    order = drawn_order(tmp_path / "idac_array.gds", kit)
    sites = site_at(misrouted)
    for index, unit in order:
        assert sites[key(unit.position)].row == (index - 1) // SIDE
    drawn, _ = worst_inl(positions(order), unit_gm_id(kit), angles=[30])
    assert placed < LIMIT < drawn


# ------------------------------------------------------------------
# Derivation from unit records
# ------------------------------------------------------------------

def records():
    """Every site wired as drawn, with F_15 and C_15 on VSS."""
    units = []
    for index in range(1, SITES + 1):
        row, column = divmod(index - 1, SIDE)
        units.append(Unit((10.0 * column, 10.0 * row),
                          "VSS" if row == SIDE - 1 else f"F_{row}", f"A_{row}",
                          "VSS" if column == SIDE - 1 else f"C_{column}"))
    return units


def rewired(units, index, **lines):
    changed = list(units)
    old = changed[index - 1]
    changed[index - 1] = Unit(old.position, lines.get("full", old.full),
                              lines.get("active", old.active), lines.get("column", old.column),
                              lines.get("note", old.note))
    return changed


def test_clean_records_give_every_index_once():
    order = thermometer_order(records())
    assert [index for index, _ in order] == list(range(1, SITES + 1))
    assert order[-1][1].full == "VSS" and order[-1][1].column == "VSS"
    assert len(positions(order)) == SITES - 1
    assert positions(order)[:2] == [(0.0, 0.0), (10.0, 0.0)]


def test_record_order_does_not_matter():
    assert thermometer_order(records()[::-1]) == thermometer_order(records())


@pytest.mark.parametrize("lines, message", [
    ({"full": None}, "MWF not found"),
    ({"active": None}, "MWA not found"),
    ({"column": None}, "MWC not found"),
    ({"full": ""}, "MWF gate on an unlabelled net"),
    ({"active": ""}, "MWA gate on an unlabelled net"),
    ({"column": ""}, "MWC gate on an unlabelled net"),
    ({"note": "2 MWF switches on one unit"}, "2 MWF switches"),
])
def test_missing_line_fails(lines, message):
    with pytest.raises(WiringError, match=message) as error:
        thermometer_order(rewired(records(), 40, **lines))
    assert "unit at (70.000, 20.000) um" in str(error.value)


def test_contradictory_row_lines_fail():
    with pytest.raises(WiringError, match="MWF on F_2 with MWA on A_3"):
        thermometer_order(rewired(records(), 40, active="A_3"))
    with pytest.raises(WiringError, match="MWF on VSS with MWA on A_14"):
        thermometer_order(rewired(records(), 250, active="A_14"))


@pytest.mark.parametrize("first, second", [(5, 6), (6, 5)])
def test_repeated_index_fails_in_either_order(first, second):
    units = records()
    donor = units[first - 1]
    units = rewired(units, second, full=donor.full, active=donor.active, column=donor.column)
    with pytest.raises(WiringError) as error:
        thermometer_order(units)
    assert f"index {first} is drawn 2 times" in str(error.value)
    assert f"1 of 256 indices have no unit: {second}" in str(error.value)


def test_missing_unit_is_not_a_permutation():
    units = records()
    del units[16]
    with pytest.raises(WiringError, match="1 of 256 indices have no unit: 17$"):
        thermometer_order(units)
    with pytest.raises(WiringError, match="256 of 256 indices have no unit"):
        thermometer_order([])


@pytest.mark.parametrize("lines, passes", [
    ({"full": "F_15"}, False),
    ({"active": "A_16"}, False),
    ({"column": "C_15"}, False),
    ({"active": "VSS"}, False),
    ({"full": "X"}, False),
    ({"full": "VSS", "active": "A_15", "column": "VSS"}, True),
])
def test_line_names_at_their_limits(lines, passes):
    units = rewired(records(), SITES, **lines)
    if passes:
        assert thermometer_order(units)[-1][0] == SITES
    else:
        with pytest.raises(WiringError):
            thermometer_order(units)


# ------------------------------------------------------------------
# Broken layouts
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_deleted_f_via_fails(build_root, tmp_path, kit_name):
    kit = load(kit_name)
    array = placer.unit_array(kit)
    site = next(site for site in array.sites if site.index == 100)
    pitch_x, pitch_y = array.pitch
    track = array_tile(kit, site.half, pins=False).tracks[f"F_{site.half}"]
    dx, dy = site.column * pitch_x, site.row * pitch_y

    layout = db.Layout()
    layout.read(str(build_root / kit_name / "gds" / "idac_array.gds"))
    top = layout.cell("idac_array")
    top.flatten(True)
    shapes = top.shapes(layout.find_layer(*kit.layer(kit.vias[0].cut)))
    band = db.DBox(dx, dy + track.y0, dx + pitch_x, dy + track.y1)
    cuts = list(shapes.each_overlapping(band))
    assert len(cuts) == 1
    shapes.erase(cuts[0])
    layout.write(str(tmp_path / "idac_array.gds"))

    x, y = array.unit_centres[100]
    with pytest.raises(WiringError) as error:
        drawn_order(tmp_path / "idac_array.gds", kit)
    assert f"unit at ({x:.3f}, {y:.3f}) um: MWF gate on an unlabelled net" in str(error.value)
    assert "1 of 256 indices have no unit: 100" in str(error.value)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    kit = load("sky130")
    with pytest.raises(WiringError, match="no layout"):
        drawn_order(tmp_path / "none.gds", kit)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage, not a stream file")
    with pytest.raises(WiringError, match="cannot be read"):
        drawn_order(garbled, kit)
    assert main([str(garbled), "--kit", "sky130"]) == 1
    assert gradient_inl.main(["--kit", "sky130", "--gds", str(garbled)]) == 2
    assert "no switching order" in capsys.readouterr().out


def test_layout_without_the_array_fails(build_root, tmp_path):
    kit = load("sky130")
    with pytest.raises(WiringError, match="holds no cell idac_array"):
        drawn_order(build_root / "sky130" / "gds" / "unit_array.gds", kit)
    layout = db.Layout()
    layout.create_cell("idac_array")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(WiringError, match="labels no X"):
        drawn_order(tmp_path / "empty.gds", kit)


@pytest.mark.parametrize("kit_name", KITS)
def test_command_line_on_the_built_array(build_root, kit_name, capsys):
    assert main([str(build_root / kit_name / "gds" / "idac_array.gds"), "--kit", kit_name]) == 0
    assert "255 units and the spare site" in capsys.readouterr().out

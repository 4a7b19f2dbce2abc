# ------------------------------------------------------------------
# test_sizing.py: gm/ID tables and the sizing read from them
# ------------------------------------------------------------------

import re

import pytest
from conftest import ROOT

from risprim.kit import KitError
from risprim.sizing import (TABLE_WIDTH, TableError, gm_id_range, operating_point,
                            read_table, size)
from risprim.sizing.gmid import TABLES, bracket, monotonic_tail
from risprim.sizing.ngspice import CORNERS, corner_lines, device_line, run
from risprim.sizing.tables import COMMENT, HEADER, lengths, path_of

KITS = ("sky130", "sg13g2")


def committed(kit_name, device="nmos", corner="tt"):
    return path_of(TABLES, kit_name, device, corner)


def write(folder, kit_name, text, device="nmos", corner="tt"):
    path = path_of(folder, kit_name, device, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# The committed tables
# ------------------------------------------------------------------

def test_every_table_is_committed_and_reads():
    for kit_name in KITS:
        for device in ("nmos", "pmos"):
            for corner in CORNERS:
                path = committed(kit_name, device, corner)
                first = path.read_text().splitlines()[0]
                assert first == COMMENT.format(kit=kit_name, device=device, corner=corner)
                table = read_table(path, kit_name, device, corner)
                assert table.lengths == lengths(kit_name, device)
                assert table.vds == (0.1, 0.45, 1.65, 2.5)
                assert len(table.vgs) == 91


def test_shortest_length_is_the_device_minimum():
    assert lengths("sky130", "pmos")[0] == 0.5
    assert lengths("sg13g2", "nmos")[0] == 0.45
    assert lengths("sg13g2", "pmos")[0] == 0.4


def test_makefile_remakes_every_table():
    text = (ROOT / "Makefile").read_text()
    assert re.search(r"^tables:", text, re.M) and "-j4" in text


# ------------------------------------------------------------------
# A sized device against a direct operating point
# ------------------------------------------------------------------
# 10 uA at gm/ID = 10 /V, L = 1 um, VDS = 0.45 or 2.5 V, tt. The device
# is written as W / TABLE_WIDTH fingers of the table width with m, since
# sky130's models are binned in W; gm/ID comes from the drain currents
# 1 mV either side of the sized VGS, not from the model's gm.

@pytest.mark.parametrize("vds", [0.45, 2.5])
@pytest.mark.parametrize("kit_name", KITS)
def test_sized_device_against_ngspice(tmp_path, kit_name, vds):
    sized = size(kit_name, "nmos", "tt", 10e-6, 1.0, vds, gm_id=10.0)
    fingers = sized.w / TABLE_WIDTH
    deck = f"""* sized device at its VGS
{corner_lines(kit_name, "tt")}
vd d 0 {vds:g}
vg g 0 {sized.vgs:.6f}
{device_line(kit_name, "nmos", "1", "d", "g", "0", "0", TABLE_WIDTH, 1.0, m=fingers)}
.control
dc vg {sized.vgs - 1e-3:.6f} {sized.vgs + 1e-3:.6f} 1e-3
let id = -i(vd)
print id
.endc
.end
"""
    found = re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", run(deck, tmp_path, kit_name), re.M)
    assert len(found) == 3, "three currents expected"
    low, mid, high = (float(v) for v in found)
    assert mid == pytest.approx(10e-6, rel=0.03)
    assert (high - low) / 2e-3 / mid == pytest.approx(sized.gm_id, rel=0.03)
    assert sized.gm_id == pytest.approx(10.0)


@pytest.mark.parametrize("kit_name", KITS)
def test_operating_point_returns_the_sized_bias(kit_name):
    sized = size(kit_name, "nmos", "tt", 10e-6, 1.0, 0.45, gm_id=10.0)
    again = operating_point(kit_name, "nmos", "tt", 10e-6, sized.w, 1.0, 0.45)
    assert again.vgs == pytest.approx(sized.vgs, abs=1e-9)
    assert again.gm_id == pytest.approx(10.0, rel=1e-6)


def test_overdrive_target():
    sized = size("sg13g2", "pmos", "tt", 5e-6, 2.0, 0.45, overdrive=0.2)
    assert sized.overdrive == pytest.approx(0.2, abs=1e-6)
    assert sized.w > 0 and sized.vdsat > 0


def test_vds_between_columns_lies_between_them():
    def at(vds):
        return operating_point("sky130", "nmos", "tt", 1e-6, 2.0, 4.0, vds).vgs
    assert at(0.1) > at(0.3) > at(0.45)


# Every lookup at or below 1.65 V reads only the columns below the
# 2.5 V one, so a table cut back to three columns must give the same.

@pytest.mark.parametrize("kit_name", KITS)
def test_top_column_leaves_the_lower_lookups_alone(tmp_path, kit_name):
    rows = committed(kit_name).read_text().splitlines()
    cut = [row for row in rows if row.split(",")[1:2] != ["2.50"]]
    assert len(rows) - len(cut) == 8 * 91
    write(tmp_path, kit_name, "\n".join(cut) + "\n")
    for vds in (0.1, 0.3, 0.45, 1.0, 1.65):
        for l in (4.0, 8.0):
            assert (size(kit_name, "nmos", "tt", 1e-6, l, vds, gm_id=12.0)
                    == size(kit_name, "nmos", "tt", 1e-6, l, vds, gm_id=12.0, folder=tmp_path))
            assert (operating_point(kit_name, "nmos", "tt", 1e-6, 10.0, l, vds)
                    == operating_point(kit_name, "nmos", "tt", 1e-6, 10.0, l, vds,
                                       folder=tmp_path))
    with pytest.raises(TableError, match="outside"):
        operating_point(kit_name, "nmos", "tt", 1e-6, 10.0, 4.0, 2.25, folder=tmp_path)


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def lines(kit_name="sky130"):
    return committed(kit_name).read_text().splitlines()


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="make tables"):
        read_table(tmp_path / "none.csv", "sky130", "nmos", "tt")


def test_empty_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="empty"):
        read_table(write(tmp_path, "sky130", ""), "sky130", "nmos", "tt")
    with pytest.raises(TableError, match="no rows"):
        read_table(write(tmp_path, "sky130", "\n".join(lines()[:2]) + "\n"),
                   "sky130", "nmos", "tt")


def test_garbled_and_nan_lines_are_refused(tmp_path):
    rows = lines()
    for bad in ("0.5,0.10,0.20,abc,1,1,1,1", "0.5,0.10,0.20,1e-9,1,1,1",
                "0.5,0.10,0.20,nan,1,1,1,1"):
        path = write(tmp_path, "sky130", "\n".join(rows[:5] + [bad] + rows[5:]) + "\n")
        with pytest.raises(TableError, match="line 6"):
            read_table(path, "sky130", "nmos", "tt")


def test_table_of_another_kit_is_refused(tmp_path):
    path = write(tmp_path, "sg13g2", committed("sky130").read_text())
    with pytest.raises(TableError, match="kit sky130, not sg13g2"):
        read_table(path, "sg13g2", "nmos", "tt")
    with pytest.raises(TableError, match="kit sky130"):
        size("sg13g2", "nmos", "tt", 1e-6, 1.0, 0.45, gm_id=10.0, folder=tmp_path)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        size("nokit", "nmos", "tt", 1e-6, 1.0, 0.45, gm_id=10.0)
    with pytest.raises(KitError, match="nokit"):
        read_table(committed("sky130"), "nokit", "nmos", "tt")


def test_header_and_first_line_are_held(tmp_path):
    rows = lines()
    with pytest.raises(TableError, match="header"):
        read_table(write(tmp_path, "sky130", "\n".join([rows[0], "l,vds"] + rows[2:])),
                   "sky130", "nmos", "tt")
    with pytest.raises(TableError, match="which command"):
        read_table(write(tmp_path, "sky130", "\n".join([HEADER] + rows[2:])),
                   "sky130", "nmos", "tt")


def test_gm_id_just_past_the_range_is_refused():
    low, high = gm_id_range("sky130", "nmos", "tt", 1.0, 0.45)
    assert 1.0 < low < 3.0 and 15.0 < high < 25.0
    size("sky130", "nmos", "tt", 1e-6, 1.0, 0.45, gm_id=high * 0.999)
    size("sky130", "nmos", "tt", 1e-6, 1.0, 0.45, gm_id=low * 1.001)
    with pytest.raises(TableError, match="outside"):
        size("sky130", "nmos", "tt", 1e-6, 1.0, 0.45, gm_id=high * 1.001)
    with pytest.raises(TableError, match="outside"):
        size("sky130", "nmos", "tt", 1e-6, 1.0, 0.45, gm_id=low * 0.999)


def test_length_off_the_grid_names_the_grid():
    with pytest.raises(TableError, match=r"0\.45, 1, 2, 4, 8, 10, 12, 16 um"):
        size("sg13g2", "nmos", "tt", 1e-6, 3.0, 0.45, gm_id=10.0)


def test_vds_past_the_columns_is_refused():
    size("sky130", "nmos", "tt", 1e-6, 1.0, 2.5, gm_id=10.0)
    with pytest.raises(TableError, match="outside"):
        size("sky130", "nmos", "tt", 1e-6, 1.0, 2.51, gm_id=10.0)
    with pytest.raises(TableError, match="outside"):
        size("sky130", "nmos", "tt", 1e-6, 1.0, 0.09, gm_id=10.0)


def test_bad_targets_and_sizes_are_refused():
    with pytest.raises(ValueError, match="one target"):
        size("sky130", "nmos", "tt", 1e-6, 1.0, 0.45)
    with pytest.raises(ValueError, match="one target"):
        size("sky130", "nmos", "tt", 1e-6, 1.0, 0.45, gm_id=10.0, overdrive=0.1)
    with pytest.raises(ValueError):
        size("sky130", "nmos", "tt", float("nan"), 1.0, 0.45, gm_id=10.0)
    with pytest.raises(ValueError):
        operating_point("sky130", "nmos", "tt", 1e-6, -2.0, 1.0, 0.45)
    with pytest.raises(TableError, match="outside"):
        operating_point("sky130", "nmos", "tt", 1.0, 2.0, 1.0, 0.45)


# ------------------------------------------------------------------
# Least and greatest, in both orders
# ------------------------------------------------------------------

def test_bracket_in_either_order():
    assert bracket((0.1, 0.45, 1.65), 0.3) == bracket((1.65, 0.45, 0.1), 0.3)
    below, above, weight = bracket((1.65, 0.1, 0.45), 1.0)
    assert (below, above) == (0.45, 1.65) and weight == pytest.approx(0.55 / 1.2)
    assert bracket((0.45, 0.1), 0.45) == (0.45, 0.45, 0.0)


def test_monotonic_tail_in_both_directions():
    assert monotonic_tail([3.0, 1.0, 2.0, 4.0, 5.0], rising=True) == 1
    assert monotonic_tail([5.0, 4.0, 2.0, 1.0, 3.0], rising=True) == 3
    assert monotonic_tail([1.0, 3.0, 2.0, 1.5, 0.5], rising=False) == 1
    assert monotonic_tail([1.0, 2.0, 2.0, 1.0], rising=False) == 2


def test_rows_in_reverse_order_size_alike(tmp_path):
    rows = lines()
    write(tmp_path, "sky130", "\n".join(rows[:2] + rows[:1:-1]) + "\n")
    forward = size("sky130", "nmos", "tt", 3e-6, 2.0, 0.3, gm_id=12.0)
    backward = size("sky130", "nmos", "tt", 3e-6, 2.0, 0.3, gm_id=12.0, folder=tmp_path)
    assert forward == backward

# ------------------------------------------------------------------
# test_placer.py: array placement, decoding and routing netlist
# ------------------------------------------------------------------

import pytest

from risprim.kit import load
from risprim.primitives import placer
from risprim.primitives.placement import ROWS, SIDE, Site, placement, physical_column
from risprim.primitives.placer import PORTS, TIED, column_lines, row_lines, unit_array


def line_values(code):
    """Decoder outputs for one code: rows full, the active row, columns on."""
    values = {"VSS": False}
    for row in range(SIDE):
        values[f"F_{row}"] = code >= SIDE * (row + 1)
        values[f"A_{row}"] = SIDE * row <= code < SIDE * (row + 1)
    for column in range(SIDE):
        values[f"C_{column}"] = code % SIDE > column
    return values


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def array(request):
    return unit_array(load(request.param))


def test_every_code_turns_on_exactly_its_units(array):
    for code in range(SIDE * SIDE):
        values = line_values(code)
        on = set()
        for name, _, nets in array.primitive.instances:
            if values[nets["F"]] or (values[nets["A"]] and values[nets["C"]]):
                on.add(int(name[1:]))
        assert on == set(range(1, code + 1)), f"code {code}"


def test_never_asserted_lines_are_tied_low(array):
    assert TIED == {"F_15": "VSS", "C_15": "VSS"}
    assert not {"F_15", "C_15"} & set(PORTS)
    spare = [nets for name, _, nets in array.primitive.instances if name == "U256"][0]
    assert spare["F"] == "VSS" and spare["C"] == "VSS"


def test_unit_centres_follow_the_sites(array):
    pitch_x, pitch_y = array.pitch
    first = array.unit_centres[1]
    for site in array.sites:
        x, y = array.unit_centres[site.index]
        assert x - first[0] == pytest.approx((site.column - array.sites[0].column) * pitch_x)
        assert y - first[1] == pytest.approx((site.row - array.sites[0].row) * pitch_y)


def test_array_fits_its_area_row(array):
    box = array.primitive.canvas.bbox()
    assert box.width * box.height <= 40000
    assert len(array.primitive.instances) == SIDE * SIDE
    assert sorted(s.index for s in array.sites) == list(range(1, SIDE * SIDE + 1))


# ------------------------------------------------------------------
# Decoder lines of the sites
# ------------------------------------------------------------------

def test_row_and_column_lines_of_the_placement():
    rows = row_lines(placement())
    for decoded in range(SIDE):
        assert rows[ROWS[decoded], "a"] == decoded
        assert rows[SIDE - 1 - ROWS[decoded], "b"] == decoded
    columns = column_lines(placement())
    assert all(columns[physical_column(decoded)] == decoded for decoded in range(SIDE))


def test_half_row_of_two_decoded_rows_is_refused():
    sites = placement()
    first = next(i for i, s in enumerate(sites) if s.decoded_row == 0)
    old = sites[first]
    sites[first] = Site(old.index, old.row, old.column, 1, old.decoded_column, old.half)
    with pytest.raises(ValueError, match="half row"):
        row_lines(sites)


def test_missing_half_row_is_refused():
    with pytest.raises(ValueError, match="fill 31 half rows"):
        row_lines([s for s in placement() if (s.row, s.half) != (0, "a")])


def test_instance_nets_follow_the_row_lines(monkeypatch):
    monkeypatch.setattr(placer, "row_lines",
                        lambda sites: {(site.row, site.half): site.row for site in sites})
    array = unit_array(load("sg13g2"))
    by_index = {site.index: site for site in array.sites}
    for name, _, nets in array.primitive.instances:
        row = by_index[int(name[1:])].row
        assert nets["A"] == f"A_{row}"
        assert nets["F"] == TIED.get(f"F_{row}", f"F_{row}")

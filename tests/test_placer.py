# ------------------------------------------------------------------
# test_placer.py: array placement, decoding and routing netlist
# ------------------------------------------------------------------

import pytest

from risprim.kit import load
from risprim.primitives.placement import SIDE
from risprim.primitives.placer import PORTS, TIED, unit_array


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

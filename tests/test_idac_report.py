# ------------------------------------------------------------------
# test_idac_report.py: the IDAC sizing report's parsing and figures
# ------------------------------------------------------------------

import math

import pytest

from risprim.blocks.idac.report import ReportError, devices, parse, rows
from risprim.kit import load
from risprim.primitives import DeviceLine, Primitive

QUANTITIES = ("id", "gm", "vds", "vdsat")


def two_devices():
    kit = load("sky130")
    inner = Primitive("inner", kit, None, ("D",), [DeviceLine("MA", "nmos", 2.0, 1.0, 1,
                                                              ("D", "G", "S", "B"))])
    outer = Primitive("outer", kit, None, ("D",),
                      [DeviceLine("MB", "pmos", 4.0, 0.5, 2, ("D", "G", "S", "B"), 3)],
                      [("block", inner, {"D": "D"})])
    return devices(outer)


def test_paths_follow_the_instance_names():
    assert [path for path, _ in two_devices()] == ["xmb", "xblock.xma"]


def test_figures_by_hand():
    text = "\n".join(["q0 id = -2e-6", "q0 gm = 2e-5", "q0 vds = -0.5", "q0 vdsat = -0.2",
                      "q1 id = 1e-6", "q1 gm = 1.5e-5", "q1 vds = 0.1", "q1 vdsat = 0.15"])
    table = rows(two_devices(), parse(text, 2, QUANTITIES), QUANTITIES)
    first, second = table
    assert first[4] == 6 and first[5] == pytest.approx(2e-6)
    assert first[6] == pytest.approx(10.0) and first[7] == pytest.approx(0.3)
    assert second[6] == pytest.approx(15.0) and second[7] == pytest.approx(-0.05)


def test_an_off_device_has_no_gm_over_id():
    text = "\n".join(["q0 id = 0", "q0 gm = 0", "q0 vds = 0", "q0 vdsat = 0.1"])
    table = rows(two_devices()[:1], parse(text, 1, QUANTITIES), QUANTITIES)
    assert math.isnan(table[0][6])


@pytest.mark.parametrize("text", ["q0 id = 1e-6\nq0 gm = 1e-5\nq0 vds = 0.3",
                                  "q0 id = 1e-6\nq0 gm = 1e-5\nq0 vds = 0.3\nq0 vdsat = x",
                                  ""])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(ReportError):
        parse(text, 1, QUANTITIES)

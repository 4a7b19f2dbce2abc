# ------------------------------------------------------------------
# test_array_op.py: figures of the array operating-point study
# ------------------------------------------------------------------

import sys

import pytest
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches" / "budget"))

from array_op import (StudyError, code_255, read_op, resistors_per_net,  # noqa: E402
                      subcircuit_ports)

SMALL = (CASES / "array_op" / "small.spice").read_text()


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
# Counted by hand from the case: three resistors within VSS, one
# within X, and one between X and VSS.

def test_resistors_counted_per_net():
    counts = resistors_per_net(SMALL)
    assert counts == {"VSS": 3, "X": 1, "*": 1}


def test_resistor_without_its_value_fails():
    with pytest.raises(StudyError):
        resistors_per_net("R0 VSS VSS__n0\n")


def test_ports_in_order_and_missing_subcircuit():
    assert subcircuit_ports(SMALL, "idac_array") == ["X", "VBN", "VSS", "F_0", "A_0", "C_0"]
    with pytest.raises(StudyError):
        subcircuit_ports(SMALL, "unit_array")


# ------------------------------------------------------------------
# Code 255
# ------------------------------------------------------------------

def test_code_255_lines():
    assert code_255("F_0") and code_255("F_14") and code_255("C_14")
    assert code_255("A_15")
    assert not code_255("A_14") and not code_255("A_0")
    with pytest.raises(StudyError):
        code_255("VBN")


# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------

def test_largest_rise_in_either_order():
    rising = "-i(vx) = 1.25e-04\nxdut.vss__label1xn0 = 1.0e-04\nxdut.vss__label1xt2 = 3.0e-04\n"
    falling = "-i(vx) = 1.25e-04\nxdut.vss__label1xt2 = 3.0e-04\nxdut.vss__label1xn0 = 1.0e-04\n"
    assert read_op(rising) == read_op(falling) == (1.25e-4, 3.0e-4)


def test_missing_current_or_vss_fails():
    with pytest.raises(StudyError):
        read_op("xdut.vss__label1xn0 = 1.0e-04\n")
    with pytest.raises(StudyError):
        read_op("-i(vx) = 1.25e-04\nxdut.x__label0xt0 = 0.45\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        read_op("-i(vx) = 1.25e-04\nxdut.vss__label1xn0 = nan-ish\n")
    with pytest.raises(StudyError):
        read_op("-i(vx) = 1.25e-04\nxdut.vss__label1xn0 = nan\n")

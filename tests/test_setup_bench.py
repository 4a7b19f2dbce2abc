# ------------------------------------------------------------------
# test_setup_bench.py: quoted and bare forms of the set-up study
# ------------------------------------------------------------------

import math
import re
import sys

import pytest
from conftest import ROOT, model_line, run_ngspice

from risprim.kit import KITS, load
from risprim.measure.figures import MeasureError
from risprim.measure.spice import flatten
from risprim.netlist import spice
from risprim.primitives import DeviceLine, Primitive

sys.path.insert(0, str(ROOT / "benches" / "budget"))

from setup import (StudyError, agree, differences, flats, phases,  # noqa: E402
                   quotes_let_through, quoted_spice, texts)


def one_device(kit_name, w=11.3, l=8.0, fingers=2):
    line = DeviceLine("M0", "nmos", w, l, fingers, ("D", "G", "S", "B"))
    return Primitive("nmos_test", load(kit_name), None, ("D", "G", "S", "B"), [line])


def both(kit_name, change=lambda text: text):
    primitive = one_device(kit_name)
    with quotes_let_through():
        quoted = flatten(quoted_spice(primitive), "nmos_test", kit_name)
    return quoted, flatten(change(spice(primitive)), "nmos_test", kit_name)


# ------------------------------------------------------------------
# The two forms
# ------------------------------------------------------------------

def test_quoted_form_carries_the_kit_expressions():
    text = quoted_spice(one_device("sky130"))
    assert "ad='int((nf+1)/2) * w/nf * 0.29'" in text and "nrs='0.29 / w'" in text
    assert "w='5.65'" in text and "m='2'" in text


def test_quotes_stay_refused_outside_the_quoted_form():
    text = quoted_spice(one_device("sky130"))
    with pytest.raises(MeasureError, match="xM0: parameter w is quoted"):
        flatten(text, "nmos_test", "sky130")


@pytest.mark.parametrize("kit_name", KITS)
def test_one_device_in_both_forms_is_the_same(kit_name):
    assert differences(*both(kit_name)) == []


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("ad=1.6385", "ad=1.6386"), "ad=1.6386 against 1.6385"),
    (lambda t: re.sub(r"nrs=\S+", "nrs=0.05132743362832", t), "nrs=0.05132743362832 against"),
    (lambda t: t.replace("l=8 ", "l=8.5 "), "l='8' against 8.5"),
    (lambda t: t.replace(" sa=0", ""), "parameters"),
    (lambda t: t.replace("+ D G S B \n+ sky", "+ D G S S \n+ sky"), "xM0"),
])
def test_a_changed_bare_form_differs(change, message):
    found = differences(*both("sky130", change))
    assert len(found) == 1 and message in found[0]


def test_all_the_digits_a_double_holds_are_enough():
    change = lambda t: re.sub(r"nrs=\S+", "nrs=0.05132743362831858", t)
    assert differences(*both("sky130", change)) == []


@pytest.mark.parametrize("kit_name", KITS)
def test_idac_in_both_forms_holds_the_same_devices(kit_name):
    flat = flats(kit_name, texts(kit_name))
    assert len(flat["bare"].devices()) > 1000
    assert differences(flat["quoted"], flat["bare"]) == []
    assert all("'" in " ".join(device.rest) for device in flat["quoted"].devices())


# Listed miss at L = 1 um: in the Spectre compatibility of the sky130
# configuration, ngspice's pruning of binned models reads the sizes of the
# bare instance only and takes the lower bin for a length on a bin edge, so
# the two forms run on different bins there (README 9.4).
BIN_EDGE = pytest.mark.xfail(reason="L = 1 um lies on a bin edge, where the two forms "
                                    "take different bins", strict=False)


@pytest.mark.parametrize("length", [pytest.param(1.0, marks=BIN_EDGE), 1.5])
def test_bare_and_quoted_sky130_device_carry_one_current(tmp_path, length):
    """The worked-out diffusion must give the current of the kit's own expressions."""
    currents = []
    device = one_device("sky130", w=0.9, l=length, fingers=1)
    for name, cells in (("quoted", quoted_spice(device)), ("bare", spice(device))):
        deck = "\n".join([f"* {name} device", model_line("sky130"), cells,
                          "xdut d g 0 0 nmos_test", "vd d 0 3.3", "vg g 0 1.5", ".control",
                          "set numdgt=12", "op", "print -i(vd)", ".endc", ".end", ""])
        found = re.search(r"-i\(vd\) = ([-+0-9.eE]+)", run_ngspice(deck, tmp_path / name, "sky130"))
        assert found
        currents.append(float(found.group(1)))
    assert 1e-6 < currents[0] and currents[1] == pytest.approx(currents[0], rel=1e-9)


# ------------------------------------------------------------------
# Agreement to seven digits
# ------------------------------------------------------------------
# Half a step of the seventh digit is 5e-12 A at 2.016912e-05 A and
# 5e-13 A at 3.3e-06 A.

@pytest.mark.parametrize("first, second", [
    (2.0169117e-05, 2.0169117e-05),
    (2.0169117e-05, 2.0169117e-05 + 4.9e-12),
    (2.0169117e-05 + 4.9e-12, 2.0169117e-05),
    (-3.3e-06, -3.3e-06 - 4.9e-13),
    (0.0, 0.0),
])
def test_values_within_half_a_step_agree(first, second):
    assert agree(first, second)


@pytest.mark.parametrize("first, second", [
    (2.0169117e-05, 2.0169117e-05 + 5.1e-12),
    (2.0169117e-05 + 5.1e-12, 2.0169117e-05),
    (-3.3e-06, -3.3e-06 - 5.1e-13),
    (2.0169117e-05, -2.0169117e-05),
    (math.nan, 2.0e-05),
    (2.0e-05, math.nan),
    (math.inf, math.inf),
])
def test_values_past_half_a_step_disagree(first, second):
    assert not agree(first, second)


# ------------------------------------------------------------------
# ngspice's phases
# ------------------------------------------------------------------

RUSAGE = """Total elapsed time (seconds) = 13.864 
Netlist loading time = 8.25892
Subckt and Param expansion time = 3.26268
Total analysis time (seconds) = 2.33648
"""


def test_phases_are_read():
    assert phases(RUSAGE) == {"loading": 8.25892, "expansion": 3.26268, "analysis": 2.33648}


@pytest.mark.parametrize("text", [
    RUSAGE.replace("Netlist loading time = 8.25892\n", ""),
    RUSAGE + "Subckt and Param expansion time = 1.0\n",
    RUSAGE.replace("= 2.33648", "= fast"),
    "",
])
def test_missing_or_garbled_phases_fail(text):
    with pytest.raises(StudyError):
        phases(text)

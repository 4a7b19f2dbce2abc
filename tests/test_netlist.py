# ------------------------------------------------------------------
# test_netlist.py: Hdl21 netlists and their device units
# ------------------------------------------------------------------

import re

import pytest
from conftest import model_line, run_ngspice

from risprim.kit import load
from risprim.netlist import spice
from risprim.primitives import DeviceLine, Primitive


def one_device(kit_name, kind="nmos", w=2.0, l=0.5, fingers=1, multiplier=1):
    kit = load(kit_name)
    line = DeviceLine("M0", kind, w, l, fingers, ("D", "G", "S", "B"), multiplier)
    return Primitive(f"{kind}_test", kit, None, ("D", "G", "S", "B"), [line])


def parameters(text):
    return dict(re.findall(r"(\w+)='([^']*)'", text))


def test_sky130_sizes_are_bare_micrometres_per_finger():
    values = parameters(spice(one_device("sky130", w=4.0, l=7.25, fingers=2)))
    assert values["w"] == "2" and values["l"] == "7.25" and values["nf"] == "1"
    assert values["m"] == "2" and values["mult"] == "2"


def test_sky130_multiplier_sets_m_and_mult():
    values = parameters(spice(one_device("sky130", fingers=2, multiplier=3)))
    assert values["m"] == "6" and values["mult"] == "6"


def test_sg13g2_sizes_carry_micro():
    values = parameters(spice(one_device("sg13g2", w=3.0, l=5.7, fingers=2)))
    assert values["w"] == "3u" and values["l"] == "5.7u" and values["ng"] == "2"


def test_subcircuit_keeps_port_order():
    text = spice(one_device("sg13g2"))
    header = re.search(r"\.SUBCKT nmos_test\s*\n\+ ([^\n]*)", text)
    assert header.group(1).split() == ["D", "G", "S", "B"]


# ------------------------------------------------------------------
# Units against the models
# ------------------------------------------------------------------
# A device of twice the width must carry twice the current at the
# same bias. A wrong unit gives no model bin or a current far off.

def drain_current(kit_name, width, folder):
    primitive = one_device(kit_name, w=width, l=1.0)
    deck = f"""* drain current of one device
{model_line(kit_name)}
{spice(primitive)}
xdut d g 0 0 nmos_test
vd d 0 3.3
vg g 0 1.5
.control
op
print -i(vd)
.endc
.end
"""
    found = re.search(r"-i\(vd\) = ([-+0-9.eE]+)", run_ngspice(deck, folder, kit_name))
    assert found
    return float(found.group(1))


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_current_scales_with_width(tmp_path, kit_name):
    narrow = drain_current(kit_name, 2.0, tmp_path)
    wide = drain_current(kit_name, 4.0, tmp_path)
    assert 10e-6 < narrow < 2e-3
    assert wide / narrow == pytest.approx(2.0, rel=0.05)

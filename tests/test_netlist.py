# ------------------------------------------------------------------
# test_netlist.py: Hdl21 netlists and their device units
# ------------------------------------------------------------------

import io
import re
from decimal import Decimal

import hdl21 as h
import pytest
from conftest import model_line, run_ngspice
from vlsirtools.netlist.spice import SpiceNetlister

from risprim.kit import KITS, load
from risprim.netlist import BareNetlister, NetlistError, module, spice
from risprim.primitives import DeviceLine, Primitive


def one_device(kit_name, kind="nmos", w=2.0, l=0.5, fingers=1, multiplier=1):
    kit = load(kit_name)
    line = DeviceLine("M0", kind, w, l, fingers, ("D", "G", "S", "B"), multiplier)
    return Primitive(f"{kind}_test", kit, None, ("D", "G", "S", "B"), [line])


def parameters(text):
    assert "'" not in text and '"' not in text
    return dict(re.findall(r"(\w+)=(\S+)", text))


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


# ------------------------------------------------------------------
# Bare numbers
# ------------------------------------------------------------------

def test_sky130_diffusion_is_worked_out():
    values = parameters(spice(one_device("sky130", w=11.3, l=8.0, fingers=2)))
    assert values["w"] == "5.65" and values["nf"] == "1"
    assert values["ad"] == values["As"] == "1.6385"
    assert values["pd"] == values["ps"] == "11.88"
    assert values["nrd"] == values["nrs"]
    assert values["nrd"].startswith("0.0513274336283185840")
    assert float(values["nrd"]) == pytest.approx(0.29 / 5.65, rel=1e-15)
    assert values["sa"] == values["sb"] == values["sd"] == "0"


def test_sky130_diffusion_of_a_narrow_finger():
    values = parameters(spice(one_device("sky130", w=0.42, l=0.5)))
    assert values["ad"] == "0.1218" and values["pd"] == "1.42"
    assert float(values["nrd"]) == pytest.approx(0.29 / 0.42, rel=1e-15)


def test_sky130_parameter_order_is_the_stock_one():
    names = list(parameters(spice(one_device("sky130"))))
    assert names == ["w", "l", "nf", "ad", "As", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd",
                     "mult", "m"]


@pytest.mark.parametrize("kit_name", KITS)
def test_built_netlists_hold_no_quote(build_root, kit_name):
    paths = sorted((build_root / kit_name / "spice").glob("*.spice"))
    assert len(paths) >= 16
    quoted = [path.name for path in paths if "'" in path.read_text() or '"' in path.read_text()]
    assert not quoted


@pytest.mark.parametrize("kit_name", KITS)
def test_built_device_lines_are_bare_numbers(build_root, kit_name):
    text = (build_root / kit_name / "spice" / "idac.spice").read_text()
    lines = [line for line in text.splitlines() if line.startswith("+ w=")]
    assert len(lines) > 100
    for line in lines:
        for word in line[2:].split():
            name, _, value = word.partition("=")
            assert re.fullmatch(r"[0-9.]+(e-?[0-9]+)?u?", value, re.IGNORECASE), word


@pytest.mark.parametrize("value", ["5.65", "3u", "-2", ".5", "1e-24", "2.9E-7", "10K"])
def test_netlister_takes_plain_numbers(value):
    assert BareNetlister(io.StringIO()).format_expression(value) == value


@pytest.mark.parametrize("value", ["0.29 / w", "int(2)", "'1'", "w", "", "1M", "1P", "3meg",
                                   "1u2", "nan"])
def test_netlister_refuses_other_values(value):
    with pytest.raises(NetlistError, match=f"value {re.escape(value)} is no plain number"):
        BareNetlister(io.StringIO()).format_expression(value)


def test_netlister_names_the_instance_and_parameter():
    import sky130_hdl21 as sky130

    target = h.Module(name="defaults")
    target.d = h.Port()
    device = sky130.primitives.NMOS_5p5V_D10_STD(sky130.Sky130MosParams(w=Decimal("2")))
    target.add(device(d=target.d, g=target.d, s=target.d, b=target.d), name="M0")
    with pytest.raises(NetlistError, match=r"M0: parameter ad=int\(\(nf\+1\)/2\)"):
        BareNetlister(io.StringIO()).write_package(h.to_proto(target))


def test_only_values_differ_from_the_stock_writer():
    primitive = one_device("sky130", w=11.3, l=8.0, fingers=2)
    stock = io.StringIO()
    SpiceNetlister(stock).write_package(h.to_proto(module(primitive)))
    bare, quoted = spice(primitive).splitlines(), stock.getvalue().splitlines()
    assert len(bare) == len(quoted)
    changed = [k for k, (a, b) in enumerate(zip(bare, quoted)) if a != b]
    assert len(changed) == 1 and bare[changed[0]].startswith("+ w=5.65 l=8 nf=1 ad=1.6385 ")
    assert quoted[changed[0]].replace("'", "") == bare[changed[0]]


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

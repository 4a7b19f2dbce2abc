# ------------------------------------------------------------------
# test_idac_netlist_reader.py: SPICE reader, flattener and IDAC queries
# ------------------------------------------------------------------

import re

import pytest
from conftest import CASES, run_ngspice

from risprim.checks.wiring_order import SITES, WiringError, thermometer_order
from risprim.kit import load
from risprim.measure.figures import MeasureError
from risprim.measure.spice import (array_units, cut_gate, find_mc, flatten, kit_of,
                                   logical_lines, net, tokens)

CASE = CASES / "measure"
HIERARCHY = (CASE / "hierarchy.spice").read_text()
QUOTED = (CASE / "quoted_parameter.spice").read_text()
EXTRACTED = (CASE / "extracted_idac.spice").read_text()
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


# ------------------------------------------------------------------
# Lines and words
# ------------------------------------------------------------------

def test_quoted_and_braced_words_stay_whole():
    line = "xdev d g s b nfet w = 2 l='12' ad='int((nf+1)/2) * w/nf * 0.29' m={2 * k}"
    assert tokens(line) == ["xdev", "d", "g", "s", "b", "nfet", "w=2", "l='12'",
                            "ad='int((nf+1)/2) * w/nf * 0.29'", "m={2 * k}"]


def test_continuations_and_comments():
    lines = logical_lines("* title\nr1 a b ; one\n+ 1k\n* between\n+ tc=0 $ two\nc1 a 0 1p\n")
    assert [tokens(line) for line in lines] == [["r1", "a", "b", "1k", "tc=0"],
                                                ["c1", "a", "0", "1p"]]


@pytest.mark.parametrize("text", ["+ r1 a b 1k\n", "r1 a b 'open\n"])
def test_malformed_lines_fail(text):
    with pytest.raises(MeasureError):
        [tokens(line) for line in logical_lines(text)]


def test_net_of_rc_pieces():
    assert net("VSS__label48xt0") == "VSS"
    assert net("xu71_m__a_13266_7871t0") == "xu71_m"
    assert net("xa.mid") == "xa.mid"


def test_kit_of_the_models_used():
    assert kit_of(HIERARCHY) == "sky130"
    assert kit_of("X0 a b c d sg13_hv_nmos w=1u l=1u\n") == "sg13g2"
    for text in ("r1 a b 1k\n", f"X0 a b c d {NFET}\nX1 a b c d sg13_hv_pmos\n"):
        with pytest.raises(MeasureError):
            kit_of(text)


# ------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------

def test_hierarchy_flattens_to_path_names():
    flat = flatten(HIERARCHY, "pair", "sky130")
    lines = {element.name: element for element in flat.elements}
    assert flat.ports == ["IN", "OUT"]
    assert sorted(lines) == sorted(["rxa.r1", "rxa.r2", "rxa.xq.rq", "xa.xdev",
                                    "rxb.r1", "rxb.r2", "rxb.xq.rq", "xb.xdev", "rload"])
    assert lines["rxa.r1"].nodes == ["IN", "xa.mid"]
    assert lines["rxa.r2"].rest == ["{2 * 1k}"]
    assert lines["rxb.xq.rq"].nodes == ["xb.mid", "OUT"]
    assert lines["xa.xdev"].nodes == ["centre", "xa.mid", "0", "0"]
    assert lines["xa.xdev"].device == "nmos" and lines["xa.xdev"].model == NFET
    assert lines["xa.xdev"].rest == ["w=2", "l=12"]
    assert not lines["rload"].device


def test_flat_netlist_runs_like_the_hierarchy(tmp_path):
    """The dotted names are ngspice's own, so both decks probe the same nodes."""
    flat = flatten(HIERARCHY, "pair", "sky130").text("pair_flat")
    probes = "v(xdut.xa.mid) v(xdut.centre) v(xdut.xb.mid) i(v1)"
    results = []
    for name, cells in (("hierarchy", HIERARCHY), ("flat", flat)):
        top = "pair" if name == "hierarchy" else "pair_flat"
        deck = "\n".join([f"* {name}", f".include {CASE / 'behavioural_header.spice'}", cells,
                          "v1 in 0 dc 1", f"xdut in out {top}", ".control", "op",
                          f"print {probes}", ".endc", ".end", ""])
        stdout = run_ngspice(deck, tmp_path / name, "sky130")
        results.append(re.findall(r"^(\S+) = (\S+)$", stdout, re.MULTILINE))
    assert len(results[0]) == 4 and results[0] == results[1]


@pytest.mark.parametrize("change, message", [
    (lambda t: t, "no subcircuit nothing"),
    (lambda t: t.replace("xa IN centre half", "xa IN half"), "gives 1 nodes"),
    (lambda t: t.replace(".subckt half IN OUT", ".subckt half IN OUT k=1"), "parameters"),
    (lambda t: t.replace("xa IN centre half", "xa IN centre half k=2"), "passes parameters"),
    (lambda t: t.replace("rload OUT 0 10k", "bload OUT 0 v=1"), "cannot carry element"),
    (lambda t: t.replace("rq A B 4k", "xloop A B quarter"), "instantiates itself"),
    (lambda t: t.replace(".ENDS quarter", ""), "nested"),
    (lambda t: t + ".param k=1\n", "cannot carry .param"),
])
def test_flatten_faults(change, message):
    top = "nothing" if message.startswith("no subcircuit") else "pair"
    with pytest.raises(MeasureError, match=message):
        flatten(change(HIERARCHY), top, "sky130")


# ------------------------------------------------------------------
# Quoted values
# ------------------------------------------------------------------
# The case holds one quoted parameter, nrd of xm1, among bare ones.

def test_one_quoted_parameter_fails():
    with pytest.raises(MeasureError, match=r"xleg\.xm1: parameter nrd is quoted \(nrd='0\.29 / w'\)"):
        flatten(QUOTED, "top", "sky130")


def test_the_case_without_its_quote_flattens():
    flat = flatten(QUOTED.replace("nrd='0.29 / w'", "nrd=0.145"), "top", "sky130")
    assert [element.name for element in flat.elements] == ["xleg.xm0", "xleg.xm1", "rxleg.r1"]
    assert "nrd=0.145" in flat.elements[1].rest


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("nrd='0.29 / w'", 'nrd="0.29 / w"'), "xleg.xm1: parameter nrd"),
    (lambda t: t.replace("nrd='0.29 / w'", "nrd=0.145").replace(" m=1\nr1", " m='1'\nr1"),
     "xleg.xm1: parameter m"),
    (lambda t: t.replace("nrd='0.29 / w'", "nrd=0.145").replace("r1 A B 1k", "r1 A B '1k'"),
     "rxleg.r1: value is quoted"),
    (lambda t: t.replace("nrd='0.29 / w'", "nrd=0.145").replace("xleg IN OUT leg",
                                                                "xleg IN OUT leg k='2'"),
     "xleg: parameter k"),
])
def test_every_quoted_value_fails(change, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        flatten(change(QUOTED), "top", "sky130")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_built_idac_flattens_with_bare_numbers(build_root, kit_name):
    text = (build_root / kit_name / "spice" / "idac.spice").read_text()
    flat = flatten(text, "idac", kit_name)
    assert len(flat.devices()) > 1000
    assert not any("'" in word for element in flat.elements for word in element.rest)


# ------------------------------------------------------------------
# Cascode and its gate
# ------------------------------------------------------------------

def test_cascode_fingers_on_rc_pieces():
    flat = flatten(EXTRACTED, "idac", "sky130")
    fingers = find_mc(flat)
    assert [device.name for device in fingers] == ["X0", "X1"]
    assert cut_gate(flat, fingers, "tian_load") == "VG__label9xt0"
    assert [device.gate for device in fingers] == ["tian_load", "tian_load"]
    assert "tian_load" in flat.text("idac_cut")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("IOUT__label3", "IO__label3"), "no MOS device"),
    (lambda t: t.replace("VG__label9xt1 IOUT", "VBN__label1xt1 IOUT"), "on 2 nets"),
    (lambda t: t.replace("X1 X__label5xt2", "X1 Y__label5xt2"), "not to one other net"),
])
def test_cascode_faults(change, message):
    with pytest.raises(MeasureError, match=message):
        find_mc(flatten(change(EXTRACTED), "idac", "sky130"))


def test_dummy_on_iout_is_no_finger():
    dummy = f"X9 IOUT__label3xt2 VSS IOUT__label3xt3 VSS {NFET} w=5 l=1\n.ends idac"
    flat = flatten(EXTRACTED.replace(".ends idac", dummy), "idac", "sky130")
    assert [device.name for device in find_mc(flat)] == ["X0", "X1"]


def test_pieces_of_port_nets_stay_on_the_outer_net():
    core = EXTRACTED.replace(".subckt idac", ".subckt core").replace(".ends idac", ".ends core")
    pins = "VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7"
    text = core + f".subckt idac {pins}\nxcore {pins} core\n.ends idac\n"
    flat = flatten(text, "idac", "sky130")
    fingers = find_mc(flat)
    assert [device.drain for device in fingers] == ["IOUT__xcore.label3xt0", "xcore.X__label5xt2"]
    assert net(fingers[0].gate) == "xcore.VG"


def test_cut_gate_needs_a_new_node():
    flat = flatten(EXTRACTED, "idac", "sky130")
    with pytest.raises(MeasureError, match="already in use"):
        cut_gate(flat, find_mc(flat), "VG")


# ------------------------------------------------------------------
# Unit array of the built netlist
# ------------------------------------------------------------------

def wrapped(build_root, kit_name):
    """The built idac_array inside an idac top with a reference and a replica MS."""
    nmos = load(kit_name).devices["nmos"].model
    lines = ["F_" + str(i) for i in range(15)] + ["A_" + str(i) for i in range(16)] \
        + ["C_" + str(j) for j in range(15)]
    top = "\n".join([".subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7",
                     f"xarray X VBN VSS {' '.join(lines)} idac_array",
                     f"xref VBN VBN VSS VSS {nmos} w=2 l=12",
                     f"xrep REP VBN VSS VSS {nmos} w=2 l=12",
                     ".ends idac", ""])
    return (build_root / kit_name / "spice" / "idac_array.spice").read_text() + top


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_array_units_of_the_built_array(build_root, kit_name):
    array = array_units(flatten(wrapped(build_root, kit_name), "idac", kit_name))
    order = thermometer_order(array.units)
    assert [index for index, _ in order] == list(range(1, SITES + 1))
    assert sorted(device.name for device in array.others) == ["xref", "xrep"]
    assert all(len(array.sources[unit.name]) == 1 for _, unit in order)
    spare = order[-1][1]
    assert spare.full == "VSS" and spare.column == "VSS" and spare.active == "A_15"


def test_miswired_unit_is_named(build_root):
    text = wrapped(build_root, "sky130").replace("xU17\n+ X F_1 A_1 C_0", "xU17\n+ X F_2 A_1 C_0")
    with pytest.raises(WiringError, match=r"unit xarray\.xU17\.N: row lines disagree"):
        thermometer_order(array_units(flatten(text, "idac", "sky130")).units)

# ------------------------------------------------------------------
# test_trust.py: trust sweeps and floating-node operating points
# ------------------------------------------------------------------

import numpy as np
import pytest

from conftest import ROOT
from risprim.measure import trust
from risprim.measure.figures import MeasureError
from risprim.measure.run import Setting
from risprim.sizing.ngspice import SpiceError, configured, corner_lines, startup

NOTE = "Note: Starting dynamic gmin stepping\n"


def log(lead_total, full_total, lead_falls=1, full_falls=1):
    return (NOTE * lead_falls + f"Total iterations = {lead_total}\n{trust.MARKER}\n"
            + NOTE * full_falls + f"Total iterations = {full_total}\n")


# ------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------

def test_clean_sweep_counts_its_own_points():
    assert trust.judged(log(500, 522), 11) == (0, 2.0, 2)


def test_one_fallback_is_counted():
    assert trust.judged(log(500, 1000, 1, 2), 11)[0] == 1


def test_one_slow_point_shows_in_the_bound():
    assert trust.judged(log(500, 500 + 2 * 10 + 20), 11)[2] == 20
    assert trust.judged(log(500, 500 + 2 * 10 + 21), 11)[2] == 21


@pytest.mark.parametrize("text", [
    "Total iterations = 5\nTotal iterations = 12\n",
    log(500, 522) + trust.MARKER,
    log(500, 522).replace("Total iterations = 522", "Total iterations = many"),
    log(500, 522).replace("Total iterations = 500", ""),
    log(500, 499),
    log(500, 521),
    log(500, 522, 2, 1),
])
def test_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        trust.judged(text, 11)


def test_no_judged_point_fails():
    with pytest.raises(MeasureError):
        trust.judged(log(500, 522), 0)


# ------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------

NAMES = ["v-sweep", "xdut.a", "xdut.b", "vout#branch"]


@pytest.mark.parametrize("a, b, excess", [
    (3.41, 0.2, 0.11), (0.2, 3.41, 0.11),
    (-0.11, 1.0, 0.11), (1.0, -0.11, 0.11),
    (3.39, -0.09, 0.09),
])
def test_rail_excess_is_the_largest(a, b, excess):
    rows = np.array([[1.65, a, b, -5.0], [1.65001, 1.0, 1.0, 7.0]])
    assert trust.rails(NAMES, rows, 3.3) == pytest.approx(excess)


def test_configured_start_up_lines(tmp_path):
    assert configured(ROOT / "signoff" / "idac_sky130.toml") == ["set ngbehavior=spe"]
    assert configured(ROOT / "signoff" / "idac_sg13g2.toml") == []
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[spice]\ninit = 'set ngbehavior=spe'\n")
    for path in (garbled, tmp_path / "missing.toml"):
        with pytest.raises(SpiceError):
            configured(path)


def test_record_without_node_voltages_fails():
    with pytest.raises(MeasureError):
        trust.rails(["v-sweep", "vout#branch"], np.zeros((2, 2)), 3.3)


# ------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------

def setting(build_root, kit_name, folder):
    header = folder / "header.spice"
    header.write_text(f"* tt\n{corner_lines(kit_name, 'tt')}\n.param vdd=3.3\n")
    startup(kit_name, folder,
                  configured(ROOT / "signoff" / f"idac_{kit_name}.toml"))
    return Setting(header, build_root / kit_name / "spice" / "idac.spice", folder, 3.3)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_sweep_converges_from_its_neighbour(build_root, kit_name, tmp_path):
    values = trust.trust_sweep(setting(build_root, kit_name, tmp_path), 4)
    assert values["fallbacks"] == 0
    assert values["most_iterations"] <= trust.MAX_ITERATIONS
    assert values["rail_excess_v"] <= trust.RAIL_SLACK


# Listed miss on SG13G2: the transient operating point drives the M nodes
# of off units above the supply (5.45 V after 5 ms at code 0, against
# 0.033 V by gmin stepping), and 50 ms did not end within 1,800 s, so the
# case is listed and not run (README 9.4).
SG13G2_MISS = pytest.mark.xfail(reason="the transient operating point does not settle the "
                                        "floating nodes on SG13G2", run=False)


@pytest.mark.parametrize("kit_name", ["sky130", pytest.param("sg13g2", marks=SG13G2_MISS)])
@pytest.mark.parametrize("code", [0, 4])
def test_floating_nodes_agree_between_two_ways(build_root, kit_name, code, tmp_path):
    values = trust.operating_points(setting(build_root, kit_name, tmp_path), code)
    assert values["node_difference_v"] <= 1e-3
    assert values["current_difference_lsb"] <= 1e-3


# ------------------------------------------------------------------
# Extracted array
# ------------------------------------------------------------------

TOP = """.subckt idac_array X VSS
m1 X g VSS VSS n w=1 l=1
.ends idac_array
.subckt idac X VSS
xarray X VSS idac_array
.ends idac
"""


def test_extracted_array_takes_the_place_of_the_schematic(tmp_path):
    netlist, array = tmp_path / "idac.spice", tmp_path / "array.spice"
    netlist.write_text(TOP)
    array.write_text(".subckt idac_array X VSS\nr1 X X__1 10\n.ends idac_array\n")
    text = trust.with_array(netlist, array)
    assert "r1 X X__1 10" in text and "m1 X" not in text
    assert text.count(".subckt idac_array") == 1


def test_array_missing_on_either_side_fails(tmp_path):
    netlist, array = tmp_path / "idac.spice", tmp_path / "array.spice"
    netlist.write_text(TOP)
    array.write_text(".subckt other X VSS\n.ends other\n")
    with pytest.raises(MeasureError):
        trust.with_array(netlist, array)
    netlist.write_text(".subckt idac X VSS\n.ends idac\n")
    array.write_text(".subckt idac_array X VSS\n.ends idac_array\n")
    with pytest.raises(MeasureError):
        trust.with_array(netlist, array)


# ------------------------------------------------------------------
# Codes bench against the whole netlist from scratch
# ------------------------------------------------------------------

def test_a_full_code_just_past_its_limit_misses():
    code, share = trust.worst_against_limits({16: 0.0011, 32: 0.0011})
    assert (code, share) == (16, pytest.approx(1.1))


def test_a_row_code_under_its_own_limit_passes():
    code, share = trust.worst_against_limits({15: 0.0009, 32: 0.0099})
    assert share < 1 and code == 32


@pytest.mark.parametrize("first, second", [(0.0005, 0.0002), (0.0002, 0.0005)])
def test_the_worst_code_in_either_order(first, second):
    code, share = trust.worst_against_limits({1: first, 255: second})
    assert code == (1 if first > second else 255)
    assert share == pytest.approx(max(first, second) / 0.001)


def test_no_code_to_compare_fails():
    with pytest.raises(MeasureError):
        trust.worst_against_limits({})

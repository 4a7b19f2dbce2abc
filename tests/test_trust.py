# ------------------------------------------------------------------
# test_trust.py: trust sweeps and floating-node operating points
# ------------------------------------------------------------------

import tomllib

import numpy as np
import pytest

from conftest import ROOT
from risprim.measure import trust
from risprim.measure.figures import MeasureError
from risprim.measure.run import Setting
from risprim.sizing.ngspice import corner_lines

NOTE = "Note: Starting dynamic gmin stepping\n"


def log(lead_total, full_total, lead_falls=1, full_falls=1):
    return (NOTE * lead_falls + f"Total iterations = {lead_total}\n{trust.MARKER}\n"
            + NOTE * full_falls + f"Total iterations = {full_total}\n")


# ------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------

def test_clean_sweep_counts_its_own_points():
    assert trust.judged(log(500, 1022), 11) == (0, 2.0)


def test_one_fallback_is_counted():
    assert trust.judged(log(500, 1500, 1, 2), 11)[0] == 1


def test_twenty_one_iterations_a_point_shows():
    assert trust.judged(log(500, 1000 + 21 * 11), 11)[1] == 21


@pytest.mark.parametrize("text", [
    "Total iterations = 5\nTotal iterations = 12\n",
    log(500, 1022) + trust.MARKER,
    log(500, 1022).replace("Total iterations = 1022", "Total iterations = many"),
    log(500, 1022).replace("Total iterations = 500", ""),
    log(500, 900),
    log(500, 1022, 2, 1),
])
def test_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        trust.judged(text, 11)


def test_no_judged_point_fails():
    with pytest.raises(MeasureError):
        trust.judged(log(500, 1000), 0)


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


def test_record_without_node_voltages_fails():
    with pytest.raises(MeasureError):
        trust.rails(["v-sweep", "vout#branch"], np.zeros((2, 2)), 3.3)


# ------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------

def start_up_lines(kit_name):
    """The [spice] init lines of the kit's IDAC configuration."""
    config = tomllib.loads((ROOT / "signoff" / f"idac_{kit_name}.toml").read_text())
    return config.get("spice", {}).get("init", [])


def setting(build_root, kit_name, folder):
    header = folder / "header.spice"
    header.write_text(f"* tt\n{corner_lines(kit_name, 'tt')}\n.param vdd=3.3\n")
    trust.startup(kit_name, folder, start_up_lines(kit_name))
    return Setting(header, build_root / kit_name / "spice" / "idac.spice", folder, 3.3)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_sweep_converges_from_its_neighbour(build_root, kit_name, tmp_path):
    values = trust.trust_sweep(setting(build_root, kit_name, tmp_path), 4)
    assert values["fallbacks"] == 0
    assert values["iterations"] <= trust.MAX_ITERATIONS
    assert values["rail_excess_v"] <= trust.RAIL_SLACK


# Listed miss: with 0 V nodesets on every floating node, gmin stepping and
# the transient operating point still leave them tens of mV apart, since
# their currents lie below abstol (README 9.4).
@pytest.mark.xfail(reason="floating nodes differ by more than 1 mV between the two ways",
                   strict=False)
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("code", [0, 4])
def test_floating_nodes_agree_between_two_ways(build_root, kit_name, code, tmp_path):
    values = trust.operating_points(setting(build_root, kit_name, tmp_path), code)
    assert values["node_difference_v"] <= 1e-3
    assert values["current_difference_lsb"] <= 1e-3

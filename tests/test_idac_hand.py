# ------------------------------------------------------------------
# test_idac_hand.py: IDAC figures against hand figures
# ------------------------------------------------------------------

import pytest
from conftest import ROOT, run_ngspice

from risprim.blocks.idac.params import (BIAS_UNIT, IREF, REPLICA_UNITS, TAIL, UNIT_CURRENT,
                                        design)
from risprim.kit import load
from risprim.measure.compliance import compliance_figures
from risprim.measure.run import Setting, printed
from risprim.measure.supply import supply_figures
from risprim.sizing.ngspice import corner_lines, device_line

VDD = {"tt": 3.3, "ss_hot_low": 3.0, "ff_cold_high": 3.6}


def netlist(kit_name):
    path = ROOT / "build" / kit_name / "spice" / "idac.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make` first")
    return path


def header(folder, kit_name, corner="tt"):
    path = folder / "header.spice"
    path.write_text(f"* {corner}\n{corner_lines(kit_name, corner)}\n.param vdd={VDD[corner]}\n")
    return path


# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------
# Every branch is mirrored from IREF: the IREF diode, VBP's diode
# branch, the reference with its follower and that one's sink, the VBC,
# VCN and VCP diodes, the tail, the two load branches (tail / 2 each
# returned by the folding sinks) and the replica's unit sources.

def hand_overhead(params):
    follower = params.follower.units * BIAS_UNIT if params.follower else 0.0
    reference = params.reference_units * UNIT_CURRENT + follower
    branches = [IREF, IREF, reference, IREF, BIAS_UNIT, BIAS_UNIT, TAIL,
                2 * (2 * BIAS_UNIT - TAIL / 2), REPLICA_UNITS * UNIT_CURRENT]
    return sum(branches) * 1e6


def test_overhead_against_the_branch_sum(tmp_path):
    values = supply_figures(Setting(header(tmp_path, "sg13g2"), netlist("sg13g2"), tmp_path, 3.3,
                                    "tt"))
    assert hand_overhead(design(load("sg13g2"), "reference16")) == pytest.approx(22.0)
    assert values["overhead_ua"] == pytest.approx(hand_overhead(design(load("sg13g2"))),
                                                  rel=0.05)


# ------------------------------------------------------------------
# Output resistance
# ------------------------------------------------------------------
# The compliance bench's small-signal rout at 1.65 V and the slope of
# two DC points 50 mV either side, solved to reltol 1e-9, must agree.
# Their currents differ by about 5 pA, so a looser tolerance reads
# noise: at the bench's own reltol of 1e-5 the slope read 11 GOhm
# against 21 GOhm, and two points 5 mV either side at 1e-7 read 46 to
# 129 GOhm once the bias netlist changed.

def test_rout_of_the_bench_against_two_dc_points(tmp_path):
    bench = compliance_figures(Setting(header(tmp_path, "sg13g2"), netlist("sg13g2"),
                                       tmp_path / "bench", 3.3, "tt"))["rout_mohm"]

    points = f"""* two DC points at 1.6 and 1.7 V, code 255
{header(tmp_path, 'sg13g2').read_text()}
.include {netlist('sg13g2')}
vdd  vdd 0 3.3
iref 0 iref dc 2u
vout out 0 dc 1.65
""" + "\n".join(f"vd{bit} d{bit} 0 3.3" for bit in range(8)) + """
xdut vdd 0 iref out d0 d1 d2 d3 d4 d5 d6 d7 idac
.options klu reltol=1e-9 abstol=1e-15
.control
set num_threads=1
set numdgt=15
dc vout 1.6 1.7 0.1
let slope = 1e-6 * 0.1 / (i(vout)[0] - i(vout)[1])
print slope
.endc
.end
"""
    slope = printed(run_ngspice(points, tmp_path / "points", "sg13g2"), ["slope"])["slope"]
    assert bench > 50
    assert bench == pytest.approx(slope, rel=0.2)


# ------------------------------------------------------------------
# Zero-code current
# ------------------------------------------------------------------
# At code 0 every switch is off and X floats up under MC, so the output
# carries what the 256 off units leak from X. The second simulation runs
# the array alone with X and VBN held at the IDAC's own values: its X
# current must match the output current, and one switch's channel
# leakage times 255 is the lower bound that the design review estimated.

def test_zero_code_current_against_the_array_leakage(tmp_path):
    kit_name, corner = "sky130", "ss_hot_low"
    head = header(tmp_path, kit_name, corner).read_text()
    bits = "\n".join(f"vd{bit} d{bit} 0 0" for bit in range(8))
    deck = f"""* code 0
{head}
.include {netlist(kit_name)}
vdd  vdd 0 {VDD[corner]}
iref 0 iref dc 2u
vout out 0 dc 1.65
{bits}
xdut vdd 0 iref out d0 d1 d2 d3 d4 d5 d6 d7 idac
.options klu
.control
set num_threads=1
op
let zero = -i(vout)
let vx = v(xdut.x)
let vbn = v(xdut.vbn)
print zero vx vbn
.endc
.end
"""
    idac = printed(run_ngspice(deck, tmp_path / "idac", kit_name), ["zero", "vx", "vbn"])

    lines = " ".join(["0"] * 46)
    array = f"""* the array alone at code 0
{head}
.include {netlist(kit_name)}
vx  x   0 {idac["vx"]}
vbn vbn 0 {idac["vbn"]}
xarray x vbn 0 {lines} idac_array
.options klu
.control
set num_threads=1
op
let array = -i(vx)
print array
.endc
.end
"""
    leak = printed(run_ngspice(array, tmp_path / "array", kit_name), ["array"])["array"]

    switch = device_line(kit_name, "nmos", "mwf", "x", "0", "0", "0", 0.42, 1.0)
    single = f"""* one off switch, channel only
{head}
vx x 0 {idac["vx"]}
{switch}
.control
op
let channel = -i(vx)
print channel
.endc
.end
"""
    channel = printed(run_ngspice(single, tmp_path / "switch", kit_name), ["channel"])["channel"]
    assert idac["zero"] > 0 and leak > 0 and channel > 0
    assert idac["zero"] == pytest.approx(leak, rel=0.3)
    assert idac["zero"] > 255 * channel


# ------------------------------------------------------------------
# Codes bench in two parts against operating points from scratch
# ------------------------------------------------------------------
# The codes bench solves the decoder alone and then the IDAC without it
# with its lines at the decoder's levels, one DC point a code. Across
# the row change from code 15 to 16, operating points of the whole
# netlist from scratch, decoder included, must give the same currents.

def test_parted_sweep_against_operating_points_from_scratch(tmp_path):
    from risprim.measure.codes import parted_sweep
    from risprim.measure.trust import cold_currents
    head = header(tmp_path, "sg13g2")
    codes, currents, own = parted_sweep(Setting(head, netlist("sg13g2"), tmp_path / "sweep", 3.3),
                                        14, 17)
    assert list(codes) == [14, 15, 16, 17] and own["fallbacks"] == 0
    assert own["decoder_error_v"] < 1e-3 and own["rail_excess_v"] < 0.1
    cold = cold_currents(Setting(head, netlist("sg13g2"), tmp_path / "cold", 3.3), (15, 16))
    assert currents[1] == pytest.approx(cold[15], rel=1e-6)
    assert currents[2] == pytest.approx(cold[16], rel=1e-6)
    assert currents[2] - currents[1] == pytest.approx(0.5e-6, rel=0.05)

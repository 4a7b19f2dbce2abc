# ------------------------------------------------------------------
# test_idac_benches.py: IDAC benches on stand-in netlists in ngspice
# ------------------------------------------------------------------

import math

import pytest
from conftest import CASES, run_ngspice

from risprim.measure.compliance import compliance_figures
from risprim.measure.loop import loop_figures
from risprim.measure.run import Setting
from risprim.measure.step import step_bench
from risprim.measure.supply import supply_figures
from risprim.measure.units import unit_currents
from risprim.sizing.ngspice import corner_lines

CASE = CASES / "measure"
BEHAVIOURAL = CASE / "behavioural_idac.spice"
HEADER = CASE / "behavioural_header.spice"


# ------------------------------------------------------------------
# Behavioural IDAC
# ------------------------------------------------------------------
# The loop is gmc RX gm2 R2 = 0.1 mS * 100 kOhm * 0.1 mS * 1 MOhm = 1000
# with a pole at X (100 kOhm, 1.59 pF) and one at VG (1 MOhm, 149 pF
# and the cascode's 10 pF gate, which hangs on the probe's load side).

A0 = 1000.0
POLE_VG = 1 / (2 * math.pi * 1e6 * 159e-12)
POLE_X = 1 / (2 * math.pi * 1e5 * 1.59e-12)


def two_pole_margin():
    a, b, c = 1 / (POLE_VG * POLE_X) ** 2, 1 / POLE_VG ** 2 + 1 / POLE_X ** 2, 1 - A0 ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f, 180 - math.degrees(math.atan(f / POLE_VG) + math.atan(f / POLE_X))


def test_probe_on_a_two_pole_loop(tmp_path):
    values = loop_figures(Setting(HEADER, BEHAVIOURAL, tmp_path, 3.3))
    ugb, margin = two_pole_margin()
    for code in ("", "_code1", "_code16", "_code255"):
        assert values[f"pm_deg{code}"] == pytest.approx(margin, abs=1.0)
        assert values[f"dc_gain_db{code}"] == pytest.approx(60.0, abs=0.5)
        assert values[f"ugb_mhz{code}"] == pytest.approx(ugb / 1e6, rel=0.02)
    flat = (tmp_path / "idac_flat.spice").read_text()
    assert "xmc IOUT tian_load X VSS" in flat and "vtian tian_load VG" in flat


# By hand from the behavioural netlist: the loop sets gmc VG = vX / RX
# + Icode with VG = 100 (0.5 - vX), so vX = (5 m - Icode) / 10.01 m,
# and IOUT also sinks 1.65 V / 100 MOhm.

def sink(code):
    icode = 0.5e-6 * code
    return (5e-3 - icode) / 10.01e-3 / 1e5 + icode + 1.65 / 100e6


def test_compliance_bench(tmp_path):
    values = compliance_figures(Setting(HEADER, BEHAVIOURAL, tmp_path, 3.3))
    assert values["rout_mohm"] == pytest.approx(100.0, rel=1e-3)
    assert values["deviation_pct"] == pytest.approx(1.15 / 100e6 / sink(255) * 100, rel=1e-3)


def test_step_bench(tmp_path):
    values = step_bench(Setting(HEADER, BEHAVIOURAL, tmp_path, 3.3))
    vg = {code: 100 * (0.5 - (5e-3 - 0.5e-6 * code) / 10.01e-3) for code in (0, 255)}
    assert values["vg_jump_mv"] == pytest.approx((vg[255] - vg[0]) * 1e3, rel=1e-3)
    assert values["vbn_jump_mv"] == pytest.approx(0.0, abs=1e-3)
    assert 0 < values["settle_us"] < 2.5


# ------------------------------------------------------------------
# IDAC around the built sky130 array
# ------------------------------------------------------------------

@pytest.fixture
def mini(build_root, tmp_path):
    """A sky130 idac of the built array, four reference devices and ideal decoding."""
    netlist, header = tmp_path / "idac.spice", tmp_path / "header.spice"
    netlist.write_text((build_root / "sky130" / "spice" / "idac_array.spice").read_text()
                       + (CASE / "mini_idac.spice").read_text())
    header.write_text(corner_lines("sky130", "tt") + "\n.param vdd=3.3\n")
    return Setting(header, netlist, tmp_path / "run", 3.3)


def test_unit_currents_add_up_to_the_output(mini):
    currents, isink = unit_currents(mini)
    assert sorted(index for index, _ in currents) == list(range(1, 256))
    assert sum(current for _, current in currents) == pytest.approx(isink, rel=1e-4)
    assert all(0.4e-6 < current < 0.6e-6 for _, current in currents)


# The smallest margin is the device held at 0.2 V, so headroom is
# 0.2 V less its vdsat, read here in a second deck of the reference
# and that device alone. The 1 MOhm load draws 3.3 uA at code 0 only.

def test_supply_and_headroom(mini, tmp_path):
    values = supply_figures(mini)
    assert values["overhead_ua_code0"] == pytest.approx(5.3, abs=1e-3)
    assert values["overhead_ua_code255"] == pytest.approx(2.0, abs=1e-3)
    assert values["overhead_ua"] == values["overhead_ua_code0"]

    deck = "\n".join(["* vdsat of the device held at 0.2 V", mini.header.read_text(),
                      "iref 0 vbn dc 2u",
                      "xmr vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 m=4",
                      "xmt hold vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12",
                      "vhold hold 0 dc 0.2", ".control", "op",
                      "print @m.xmt.msky130_fd_pr__nfet_g5v0d10v5[vdsat]", ".endc", ".end", ""])
    stdout = run_ngspice(deck, tmp_path / "vdsat", "sky130")
    vdsat = float(stdout.split("[vdsat] = ")[1].split()[0])
    assert values["headroom_mv"] == pytest.approx((0.2 - vdsat) * 1e3, abs=0.05)

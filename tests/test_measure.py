# ------------------------------------------------------------------
# test_measure.py: IDAC figures on synthetic numbers
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from risprim.measure import figures
from risprim.measure.figures import MeasureError
from risprim.measure.loop import least
from risprim.measure.run import printed, setting, table
from risprim.measure.units import unit_summary

LSB = 0.5e-6


def sweep(unit_lsb, zero=0.0):
    """Code currents of units summed in order, each unit given in LSB."""
    return np.concatenate(([zero], zero + np.cumsum(unit_lsb) * LSB))


def ideal_units():
    return np.ones(255)


# ------------------------------------------------------------------
# INL and DNL
# ------------------------------------------------------------------
# Unit 10 at 1.3 LSB and unit 200 at 0.7 LSB keep the full scale, so
# the end-point LSB stays 0.5 uA: codes 10 to 199 sit 0.3 LSB high,
# and the two steps are 0.3 LSB off.

def test_two_units_off_by_three_tenths():
    units = ideal_units()
    units[9], units[199] = 1.3, 0.7
    result = figures.codes(range(256), sweep(units))
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert result["full_scale_ua"] == pytest.approx(127.5)
    assert result["zero_na"] == pytest.approx(0.0, abs=1e-9)


# One unit (40) 0.3 LSB high raises the full scale to 255.3 units, so
# the end-point LSB is 255.3 / 255 units. INL peaks at code 40 with
# 0.3 (1 - 40/255) / (255.3/255) = 0.3 * 215 / 255.3 LSB, and the DNL
# of step 40 is 1.3 * 255 / 255.3 - 1.

def test_one_unit_high_against_hand_figures():
    units = ideal_units()
    units[39] = 1.3
    result = figures.codes(range(256), sweep(units, zero=-2e-9))
    assert result["inl_lsb"] == pytest.approx(0.3 * 215 / 255.3, rel=1e-6)
    assert result["dnl_lsb"] == pytest.approx(1.3 * 255 / 255.3 - 1, rel=1e-6)
    assert result["full_scale_ua"] == pytest.approx(255.3 * 0.5 - 0.002, rel=1e-9)
    assert result["zero_na"] == pytest.approx(-2.0)


def test_sweep_order_and_float_codes_do_not_matter():
    units = ideal_units()
    units[99] = 1.2
    currents = sweep(units)
    codes = np.arange(256) + 1e-7
    order = np.random.default_rng(1).permutation(256)
    assert figures.codes(codes[order], currents[order]) == figures.codes(range(256), currents)


@pytest.mark.parametrize("first, second", [(0.2, -0.4), (-0.4, 0.2)])
def test_largest_inl_whichever_comes_first(first, second):
    units = ideal_units()
    units[20], units[21] = 1 + first, 1 - first
    units[120], units[121] = 1 + second, 1 - second
    result = figures.codes(range(256), sweep(units))
    assert result["inl_lsb"] == pytest.approx(0.4)
    assert result["dnl_lsb"] == pytest.approx(0.4)


def test_code_just_off_a_whole_number_fails():
    codes = np.arange(256, dtype=float)
    codes[37] = 37.00001
    with pytest.raises(MeasureError, match="no whole code"):
        figures.codes(codes, sweep(ideal_units()))


@pytest.mark.parametrize("change", ["missing", "repeated", "beyond", "nan", "empty", "flat"])
def test_bad_code_sweeps_fail(change):
    codes, currents = list(range(256)), list(sweep(ideal_units()))
    if change == "missing":
        del codes[100], currents[100]
    elif change == "repeated":
        codes[101] = 100
    elif change == "beyond":
        codes[255] = 256
    elif change == "nan":
        currents[7] = math.nan
    elif change == "empty":
        codes, currents = [], []
    elif change == "flat":
        currents = [1e-6] * 256
    with pytest.raises(MeasureError):
        figures.codes(codes, currents)


# ------------------------------------------------------------------
# Unit currents in switching order
# ------------------------------------------------------------------

def test_unit_inl_matches_the_code_sweep():
    units = ideal_units()
    units[39] = 1.3
    pairs = [(index, LSB * units[index - 1]) for index in range(255, 0, -1)]
    assert figures.units(pairs)["inl_lsb"] == pytest.approx(0.3 * 215 / 255.3, rel=1e-6)


def test_unit_summary_spread_by_hand():
    # 127 units at 0.99, 127 at 1.01 and one at 1.00 of 0.5 uA: mean 0.5 uA,
    # sample deviation sqrt(254 * 0.01^2 / 254) = 1 %
    levels = [0.99] * 127 + [1.01] * 127 + [1.0]
    summary = unit_summary([(index, LSB * level) for index, level in enumerate(levels, 1)])
    assert summary["sigma_pct"] == pytest.approx(1.0, rel=1e-9)
    assert summary["unit_count"] == 255


@pytest.mark.parametrize("pairs", [
    [(index, LSB) for index in range(1, 255)],
    [(index, LSB) for index in range(1, 255)] + [(254, LSB)],
    [(index, LSB) for index in range(2, 257)],
    [(index, math.nan if index == 3 else LSB) for index in range(1, 256)],
    [],
])
def test_bad_unit_lists_fail(pairs):
    with pytest.raises(MeasureError):
        figures.units(pairs)


# ------------------------------------------------------------------
# Compliance
# ------------------------------------------------------------------
# A 100 MOhm line through 100 uA at 1.65 V, with a square knee that
# takes 2 uA off at 0.5 V and 2.42 uA at 0.49 V.

def compliance_sweep(rout=100e6):
    voltages = np.round(np.arange(0.40, 3.3001, 0.01), 2)
    knee = 2e-6 * np.clip((0.6 - voltages) / 0.1, 0, None) ** 2
    return voltages, 100e-6 + (voltages - 1.65) / rout - knee


def test_compliance_against_hand_figures():
    result = figures.compliance(*compliance_sweep())
    assert result == {"deviation_pct": pytest.approx((2e-6 + 1.15e-8) / 100e-6 * 100, rel=1e-6)}


def test_point_just_below_the_window_is_left_out():
    voltages, currents = compliance_sweep()
    wider = figures.compliance(voltages, currents, low=0.49)
    assert wider["deviation_pct"] == pytest.approx((2.42e-6 + 1.16e-8) / 100e-6 * 100, rel=1e-6)


def test_compliance_faults():
    voltages, currents = compliance_sweep()
    with pytest.raises(MeasureError, match="does not span"):
        figures.compliance(voltages[voltages > 0.55], currents[voltages > 0.55])
    with pytest.raises(MeasureError, match="sinks"):
        figures.compliance(voltages, -currents)
    with pytest.raises(MeasureError):
        figures.compliance(voltages, currents[:-1])


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

EDGE, TAU, FULL = 100e-9, 200e-9, 127.5e-6
TIMES = np.arange(0, 3001) * 1e-9


def exponential(rising=True):
    after = np.clip(TIMES - EDGE, 0, None)
    decay = np.exp(-after / TAU)
    return FULL * (1 - decay) if rising else 0.1 * FULL + FULL * decay


def final_of(rising=True):
    return FULL if rising else 0.1 * FULL


@pytest.mark.parametrize("rising", [True, False])
def test_settle_of_an_exponential(rising):
    result = figures.settle(TIMES, exponential(rising), EDGE, final_of(rising), FULL / 255)
    assert result["settle_us"] == pytest.approx(TAU * math.log(255) * 1e6, rel=0.01)
    assert result["final_gap_lsb"] < 1e-3


@pytest.mark.parametrize("size, moved", [(0.99, False), (1.01, True)])
def test_late_glitch_just_inside_and_outside_the_band(size, moved):
    currents = np.where(TIMES < EDGE, 0.0, FULL)
    currents[2000] -= size * FULL / 255
    settle = figures.settle(TIMES, currents, EDGE, FULL, FULL / 255)["settle_us"]
    if moved:
        assert 1.900 < settle < 1.901
    else:
        assert settle == 0.0


@pytest.mark.parametrize("gap, fails", [(0.09, False), (0.11, True), (-0.11, True)])
def test_last_sample_against_the_final_operating_point(gap, fails):
    currents = exponential()
    currents[-1] = FULL + gap * FULL / 255
    if fails:
        with pytest.raises(MeasureError, match="ends too soon"):
            figures.settle(TIMES, currents, EDGE, FULL, FULL / 255)
    else:
        assert figures.settle(TIMES, currents, EDGE, FULL, FULL / 255)["final_gap_lsb"] == \
            pytest.approx(abs(gap))


def test_slow_tail_read_against_the_final_value():
    # A record cut short at 1.6 us, with a second slow pole of 0.6 LSB: read
    # against its last sample it settles early, against the final value later.
    tail = 0.6 * FULL / 255 * np.exp(-np.clip(TIMES - EDGE, 0, None) / 1e-6)
    currents = exponential() - tail
    short = TIMES <= 1.6e-6
    against_last = figures.settle(TIMES[short], currents[short], EDGE, currents[short][-1],
                                  FULL / 255)["settle_us"]
    assert against_last == pytest.approx(TAU * math.log(255 / 1.0) * 1e6, rel=0.05)
    with pytest.raises(MeasureError, match="ends too soon"):
        figures.settle(TIMES[short], currents[short], EDGE, FULL, FULL / 255)


def test_settled_at_the_edge_is_zero():
    assert figures.settle(TIMES, np.full(TIMES.size, FULL), EDGE, FULL,
                          FULL / 255)["settle_us"] == 0


def test_settle_faults():
    currents = exponential()
    with pytest.raises(MeasureError):
        figures.settle(TIMES, currents, 4e-6, FULL, FULL / 255)
    with pytest.raises(MeasureError):
        figures.settle(TIMES, currents, EDGE, FULL, 0.0)
    with pytest.raises(MeasureError):
        figures.settle(TIMES, currents, EDGE, math.nan, FULL / 255)
    with pytest.raises(MeasureError):
        figures.settle(TIMES[::-1], currents, EDGE, FULL, FULL / 255)
    currents[5] = math.inf
    with pytest.raises(MeasureError):
        figures.settle(TIMES, currents, EDGE, FULL, FULL / 255)


# ------------------------------------------------------------------
# Recovery of VBN
# ------------------------------------------------------------------

def bias_wave(tau, jump=0.15, final=1.0):
    after = np.clip(TIMES - EDGE, 0, None)
    return final + np.where(TIMES > EDGE, jump * np.exp(-after / tau), 0.0)


@pytest.mark.parametrize("tau", [0.1e-6, 0.27e-6])
def test_recovery_of_an_exponential(tau):
    assert figures.recovery(TIMES, bias_wave(tau), 1.0, EDGE) == pytest.approx(tau * 1e6,
                                                                              rel=1e-3)


def test_recovery_of_a_dip():
    assert figures.recovery(TIMES, bias_wave(0.2e-6, jump=-0.1), 1.0, EDGE) == \
        pytest.approx(0.2, rel=1e-3)


def test_recovery_faults():
    with pytest.raises(MeasureError, match="never comes back"):
        figures.recovery(TIMES, bias_wave(10e-6), 1.0, EDGE)
    with pytest.raises(MeasureError, match="never comes back"):
        figures.recovery(TIMES, bias_wave(0.2e-6), 0.9, EDGE)
    with pytest.raises(MeasureError, match="only 2 samples"):
        figures.recovery(TIMES, bias_wave(1e-9), 1.0, EDGE)
    with pytest.raises(MeasureError):
        figures.recovery(TIMES, bias_wave(0.2e-6)[:-1], 1.0, EDGE)
    with pytest.raises(MeasureError):
        figures.recovery(TIMES, bias_wave(0.2e-6), math.nan, EDGE)
    with pytest.raises(MeasureError, match="no sample after"):
        figures.recovery(TIMES, bias_wave(0.2e-6), 1.0, 5e-6)


# ------------------------------------------------------------------
# Bias jumps
# ------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_jumps_in_either_order(first, second):
    gate = np.where(TIMES <= EDGE, 1.0, 1.2)
    bias = np.full(TIMES.size, 0.9)
    bias[50] += 9e-3            # before the edge, left out
    bias[200] += first
    bias[300] += second
    result = figures.jumps(TIMES, gate, bias, EDGE, 1.2)
    assert result["vg_jump_mv"] == pytest.approx(200.0)
    assert result["vbn_jump_mv"] == pytest.approx(5.0)


def test_jump_faults():
    with pytest.raises(MeasureError):
        figures.jumps(TIMES, np.ones(TIMES.size), np.ones(TIMES.size - 1), EDGE, 1.0)
    with pytest.raises(MeasureError):
        figures.jumps(TIMES, np.ones(TIMES.size), np.ones(TIMES.size), -1.0, 1.0)
    with pytest.raises(MeasureError):
        figures.jumps(TIMES, np.ones(TIMES.size), np.ones(TIMES.size), EDGE, math.inf)


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

FREQUENCIES = np.logspace(0, 10, 201)


def two_pole(a0, p1=1e3, p2=1e6):
    s = 1j * FREQUENCIES
    return a0 / ((1 + s / p1) * (1 + s / p2))


def analytic(a0, p1=1e3, p2=1e6):
    """Unity-gain frequency and phase margin of the two-pole loop."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


def test_two_pole_loop_against_analytic_margin():
    result = figures.loop(FREQUENCIES, two_pole(1000))
    ugb, margin = analytic(1000)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_gain_just_above_one():
    result = figures.loop(FREQUENCIES, two_pole(1.001))
    assert result["ugb_mhz"] > 0 and result["pm_deg"] < 180


@pytest.mark.parametrize("a0, decibels", [(0.999, 20 * math.log10(0.999)), (0.0, -240.0)])
def test_loop_gain_below_one_has_no_crossing(a0, decibels, capsys):
    result = figures.loop(FREQUENCIES, two_pole(a0))
    assert result == {"dc_gain_db": pytest.approx(decibels, abs=1e-4), "ugb_mhz": 0.0,
                      "pm_deg": 180.0}
    assert "no unity-gain crossing" in capsys.readouterr().err


def test_loop_faults():
    with pytest.raises(MeasureError, match="never falls"):
        figures.loop(FREQUENCIES, two_pole(1e6, p1=1e9, p2=1e12))
    with pytest.raises(MeasureError, match="positive feedback"):
        figures.loop(FREQUENCIES, -two_pole(1000))
    with pytest.raises(MeasureError):
        figures.loop(FREQUENCIES[:-1], two_pole(1000))
    with pytest.raises(MeasureError):
        figures.tian([1, 2], [1, 2], [0])


def test_tian_on_a_unilateral_probe():
    # no load current: T is -va / vb
    assert figures.tian([-99], [1], [0])[0] == pytest.approx(99)


@pytest.mark.parametrize("low_code", [1, 255])
def test_least_over_codes_in_either_order(low_code):
    other = 256 - low_code
    per_code = {low_code: {"pm_deg": 50.0, "dc_gain_db": 70.0},
                other: {"pm_deg": 65.0, "dc_gain_db": 45.0}}
    values = least(per_code, ("pm_deg", "dc_gain_db"))
    assert values["pm_deg"] == 50.0 and values["dc_gain_db"] == 45.0
    assert values[f"pm_deg_code{low_code}"] == 50.0


# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

def test_wrdata_table(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(" v-sweep isink\n 0.0 1e-9\n 1.0 5e-7\n")
    assert table(path, 2).tolist() == [[0.0, 1.0], [1e-9, 5e-7]]


@pytest.mark.parametrize("text", ["", " v-sweep isink\n", " v-sweep isink\n 0.0 1e-9\n 1.0 5e-7x\n",
                                  " v-sweep isink\n 0.0 nan\n", " v-sweep isink\n 0.0\n"])
def test_bad_wrdata_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        table(path, 2)
    with pytest.raises(MeasureError, match="no output file"):
        table(tmp_path / "missing.txt", 2)


def test_printed_values():
    stdout = "No. of Data Rows : 1\nsupply0 = 3.3e-06\nvds1 = 4.7e-01\n"
    assert printed(stdout, ["supply0", "vds1"]) == {"supply0": 3.3e-6, "vds1": 0.47}
    with pytest.raises(MeasureError, match="printed no"):
        printed(stdout, ["supply0", "supply255"])
    with pytest.raises(MeasureError, match="twice"):
        printed(stdout + "vds1 = 0.5\n", ["vds1"])
    with pytest.raises(MeasureError):
        printed("vds1 = nan\n", ["vds1"])
    with pytest.raises(MeasureError):
        printed("vds1 = 0.4.7\n", ["vds1"])


def test_setting_needs_every_variable(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "idac.spice"
    header.write_text(".param vdd=3.3\n")
    netlist.write_text("")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_CORNER": "tt"}
    assert setting(environment).vdd == 3.3 and setting(environment).corner == "tt"
    for name, value in [("SIGNOFF_VDD", ""), ("SIGNOFF_VDD", "3.3V"), ("SIGNOFF_CORNER", ""),
                        ("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))]:
        with pytest.raises(MeasureError):
            setting({**environment, name: value})


def test_units_against_codes_refuses_a_netlist_without_the_idac(tmp_path):
    from risprim.measure.codes import units_against_codes
    from risprim.measure.run import Setting
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=3.3\n")
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(MeasureError):
        units_against_codes(Setting(header, netlist, tmp_path / "run", 3.3))

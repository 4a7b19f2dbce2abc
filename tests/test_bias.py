# ------------------------------------------------------------------
# test_bias.py: step records, bias choice and VBN's recovery
# ------------------------------------------------------------------

import json
import re
from dataclasses import replace

import pytest

from risprim.blocks.idac.blocks import bias
from risprim.blocks.idac.params import BIASES, design, follower, follower_vds
from risprim.kit import KitError, load
from risprim.measure import bias_study
from risprim.measure.figures import MeasureError
from risprim.measure.run import Setting
from risprim.measure.step import final_point, step_figures
from risprim.netlist import spice
from risprim.sizing import TableError
from risprim.sizing.ngspice import corner_lines, run

FINAL_HEADER = "vdd isink v(xdut.vg) v(xdut.vbn)"


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------
# Final operating point of the step
# ------------------------------------------------------------------

def test_final_point_by_name(tmp_path):
    path = write(tmp_path / "final.txt", [FINAL_HEADER, "3.3 1.275e-4 2.1 1.05"])
    assert final_point(path) == (1.275e-4, 2.1, 1.05)


@pytest.mark.parametrize("lines, match", [
    (["vdd isink v(xdut.vg)", "3.3 1.275e-4 2.1"], "no v\\(xdut.vbn\\)"),
    ([FINAL_HEADER, "3.3 1.275e-4 2.1 1.05", "3.3 1.275e-4 2.1 1.05"], "2 points"),
    ([FINAL_HEADER, "3.3 1.275e-4 2.1"], "columns"),
    ([FINAL_HEADER, "3.3 1.275e-4 nan 1.05"], "NaN"),
    ([FINAL_HEADER], "no data"),
])
def test_garbled_final_point_fails(tmp_path, lines, match):
    with pytest.raises(MeasureError, match=match):
        final_point(write(tmp_path / "final.txt", lines))


def step_record(tmp_path, columns=4):
    lines = [" ".join(["time", "isink", "v(xdut.vg)", "v(xdut.vbn)"][:columns])]
    for number in range(400):
        time = number * 1e-8
        current = 1.275e-4 if time > 1.5e-7 else 0.0
        lines.append(" ".join(f"{value:.9e}" for value in (time, current, 2.1, 1.05)[:columns]))
    return write(tmp_path / "step.txt", lines)


def test_step_figures_against_the_final_point(tmp_path):
    step_record(tmp_path)
    write(tmp_path / "final.txt", [FINAL_HEADER, "3.3 1.275e-4 2.1 1.05"])
    values = step_figures(tmp_path)
    assert values["settle_us"] == pytest.approx(0.05, abs=0.011)
    assert values["vg_jump_mv"] == pytest.approx(0.0)


def test_step_without_a_final_point_fails(tmp_path):
    step_record(tmp_path)
    with pytest.raises(MeasureError, match="no output file"):
        step_figures(tmp_path)


def test_step_record_without_a_vbn_column_fails(tmp_path):
    step_record(tmp_path, columns=3)
    write(tmp_path / "final.txt", [FINAL_HEADER, "3.3 1.275e-4 2.1 1.05"])
    with pytest.raises(MeasureError, match="columns"):
        step_figures(tmp_path)


# ------------------------------------------------------------------
# Choice of the bias
# ------------------------------------------------------------------

def figures_of(settle, overhead):
    return {"settle_us": settle, "overhead_ua": overhead}


def test_margins_by_hand():
    margins = bias_study.margins(figures_of(1.5, 24.0))
    assert margins == {"settling_margin": pytest.approx(0.25), "overhead_margin": pytest.approx(0.2)}


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_larger_of_the_smaller_margins(order):
    results = {"fast": [figures_of(0.8, 26.4), figures_of(1.0, 26.5)],
               "lean": [figures_of(1.2, 22.2), figures_of(1.45, 22.3)]}
    chosen, least = bias_study.choose(dict(list(results.items())[::order]))
    assert chosen == "lean"
    assert least["lean"] == pytest.approx(1 - 22.3 / 30)
    assert least["fast"] == pytest.approx(1 - 26.5 / 30)


@pytest.mark.parametrize("settle, overhead", [(2.01, 20.0), (1.0, 30.1)])
def test_a_corner_just_past_a_limit_has_a_negative_margin(settle, overhead):
    results = {"over": [figures_of(1.0, 22.0), figures_of(settle, overhead)],
               "inside": [figures_of(1.9, 29.0)]}
    chosen, least = bias_study.choose(results)
    assert least["over"] < 0
    assert chosen == "inside"


def test_limits_of_the_choice_are_the_locked_rows():
    for kit_name in ("sky130", "sg13g2"):
        assert bias_study.row_limit("settling", kit_name) == bias_study.SETTLING_LIMIT == 2.0
        assert bias_study.row_limit("overhead", kit_name) == bias_study.OVERHEAD_LIMIT == 30.0
    with pytest.raises(MeasureError, match="no single row"):
        bias_study.row_limit("inl_monte_carlo_sigma")


def test_choice_without_figures_fails():
    with pytest.raises(MeasureError):
        bias_study.choose({})
    with pytest.raises(MeasureError):
        bias_study.choose({"reference16": []})
    with pytest.raises(KeyError):
        bias_study.choose({"reference16": [{"settle_us": 1.0}]})


def record_files(folder, corners, biases=("reference16", "follower4")):
    for bias in biases:
        for corner in corners:
            run = folder / f"sky130_{bias}_{corner}"
            run.mkdir(parents=True)
            settle = 1.0 if bias == "follower4" else 1.9
            (run / "figures.json").write_text(json.dumps(
                {"kit": "sky130", "bias": bias, "corner": corner, "array": "rc",
                 "settle_us": settle, "overhead_ua": 22.2, "vbn_jump_mv": 90.0}))
            if corner == "tt":
                (run / "codes.json").write_text(json.dumps(
                    {"kit": "sky130", "bias": bias, "corner": corner, "array": "schematic",
                     "inl_lsb": 0.0362, "zero_na": 0.59}))


def test_summary_table_and_choice(tmp_path):
    record_files(tmp_path, bias_study.CORNERS)
    text = bias_study.summary(tmp_path)
    assert text.splitlines()[2] == "| sky130 | reference16 | tt | 1.9 | 90 |  | 22.2 |  | " \
                                   "0.0362 (schematic) |"
    assert text.splitlines()[3].endswith("| 22.2 |  |  |")
    assert text.splitlines()[-1] == "chosen: follower4"


def test_summary_with_a_corner_missing_fails(tmp_path):
    record_files(tmp_path, bias_study.CORNERS[:2])
    with pytest.raises(MeasureError, match="every corner"):
        bias_study.summary(tmp_path)
    with pytest.raises(MeasureError, match="no figures"):
        bias_study.summary(tmp_path / "empty")


# ------------------------------------------------------------------
# Bias netlists
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_reference_current_of_every_bias(kit_name):
    kit = load(kit_name)
    for name, (units, follower) in BIASES.items():
        params = design(kit, name)
        devices = {line.name: line for line in bias(kit, params).devices}
        assert devices["MSR"].multiplier == units
        mirror = devices["MP1"].w * devices["MP1"].multiplier / params.bias_p.w
        into_reference = round(mirror) + (1 if follower else 0)
        assert into_reference == units // 2
        assert ("M1" in devices) == bool(follower)


def test_unknown_bias_fails():
    with pytest.raises(ValueError, match="reference20"):
        design(load("sky130"), "reference20")


# ------------------------------------------------------------------
# Follower M1 at its own VDS
# ------------------------------------------------------------------
# The bias block alone at tt: VBN drives only gates, so its DC point is
# the whole IDAC's.

def bias_point(tmp_path, kit_name):
    kit = load(kit_name)
    netlist = tmp_path / "bias.spice"
    netlist.write_text(spice(bias(kit, design(kit))))
    deck = f"""* bias block at tt
{corner_lines(kit_name, "tt")}
.include {netlist}
vdd vdd 0 {kit.supply:g}
iref 0 iref dc 2u
xb vdd 0 iref vbn vref vbp vcn vcp idac_bias
.control
op
print v(vbn) v(xb.vbr)
.endc
.end
"""
    found = dict(re.findall(r"^(v\(\S+\)) = (\S+)$", run(deck, tmp_path, kit_name), re.M))
    if sorted(found) != ["v(vbn)", "v(xb.vbr)"]:
        pytest.fail(f"VBN and VBR were not printed: {found}")
    return kit, float(found["v(vbn)"]), float(found["v(xb.vbr)"])


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_follower_at_the_vds_of_its_operating_point(tmp_path, kit_name):
    kit, vbn, vbr = bias_point(tmp_path, kit_name)
    assert kit.supply - vbn == pytest.approx(follower_vds(kit), abs=0.01)
    assert abs(vbn - vbr) < 1.5e-3


def test_follower_vds_just_past_the_top_column_fails():
    kit = load("sg13g2")
    vbn = kit.supply - follower_vds(kit)
    follower(replace(kit, supply=vbn + 2.49), 4)
    with pytest.raises(TableError, match="outside"):
        follower(replace(kit, supply=vbn + 2.51), 4)


def test_follower_of_a_garbled_supply_or_kit_fails():
    kit = load("sky130")
    with pytest.raises(ValueError, match="not a number"):
        follower(replace(kit, supply=float("nan")), 4)
    with pytest.raises(KitError, match="nokit"):
        follower(replace(kit, name="nokit"), 4)


# ------------------------------------------------------------------
# VBN's recovery against its hand figure
# ------------------------------------------------------------------
# The gate capacitance on VBN over the conductance that drives it, read
# at the operating point of code 255, against the time constant fitted
# to VBN's tail in the step bench (SG13G2 schematic at tt).

def recovery_pair(tmp_path, kit_name, bias_name):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{corner_lines(kit_name, 'tt')}\n.param vdd=3.3\n")
    path = bias_study.netlist(kit_name, bias_name, tmp_path)
    fitted = bias_study.step_study(Setting(header, path, tmp_path / "step", 3.3), kit_name)
    hand = bias_study.hand_recovery(Setting(header, path, tmp_path / "hand", 3.3))
    return fitted["vbn_tau_us"], hand["vbn_tau_hand_us"]


def test_recovery_of_the_reference_against_its_hand_figure(tmp_path):
    fitted, hand = recovery_pair(tmp_path, "sg13g2", "reference16")
    assert fitted == pytest.approx(hand, rel=0.25)


# Listed miss: with the follower, a jump of VBN by 140 mV nearly cuts M1
# off, so the tail is first drawn by the sink MNF at constant current and
# its fitted time constant is longer than the small-signal one.
@pytest.mark.xfail(reason="the follower's tail on sky130 is large-signal", strict=False)
def test_recovery_of_the_follower_against_its_hand_figure(tmp_path):
    fitted, hand = recovery_pair(tmp_path, "sky130", "follower4")
    assert fitted == pytest.approx(hand, rel=0.25)


# ------------------------------------------------------------------
# test_blocks.py: benches of the IDAC's bias, amplifier and cascode
# ------------------------------------------------------------------

import json
import re

import numpy as np
import pytest

from risprim.kit import KitError
from risprim.measure import blocks
from risprim.measure.figures import MeasureError
from risprim.measure.run import printed, table
from risprim.measure.spice import flatten

from conftest import CASES

BLOCKS = CASES / "blocks"
BIAS_NAMES = ["vbn_v", "vref_v", "vbp_v", "vcn_v", "vcp_v"]


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def test_a_netlist_without_the_block_fails():
    with pytest.raises(MeasureError, match="no netlist defines idac_amplifier"):
        blocks.blocks_of([BLOCKS / "bias_and_cascode.spice"], "sky130",
                         [blocks.BIAS, blocks.AMPLIFIER, blocks.CASCODE])


def test_a_netlist_of_none_of_the_blocks_fails():
    with pytest.raises(MeasureError, match="defines none of"):
        blocks.blocks_of([BLOCKS / "other_cells.spice"], "sky130", [blocks.BIAS])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        blocks.blocks_of([tmp_path / "idac_bias.spice"], "sky130", [blocks.BIAS])


def test_a_block_with_other_ports_fails():
    with pytest.raises(MeasureError, match="has ports IOUT VG VSS"):
        blocks.blocks_of([BLOCKS / "cascode_without_x.spice"], "sky130", [blocks.CASCODE])


def test_a_netlist_of_the_other_kit_fails():
    with pytest.raises(MeasureError, match="models of sg13g2, not of sky130"):
        blocks.blocks_of([BLOCKS / "cascode_sg13g2.spice"], "sky130", [blocks.CASCODE])


def test_an_unknown_kit_fails(tmp_path):
    with pytest.raises(KitError):
        blocks.prepare("nokit", "tt", [BLOCKS / "bias_and_cascode.spice"], tmp_path)


def test_an_unknown_corner_or_bench_fails(tmp_path):
    with pytest.raises(MeasureError, match="no supply"):
        blocks.prepare("sky130", "ss", [BLOCKS / "bias_and_cascode.spice"], tmp_path)
    with pytest.raises(MeasureError, match="no bench loop"):
        blocks.prepare("sky130", "tt", [BLOCKS / "bias_and_cascode.spice"], tmp_path,
                       benches=("bias", "loop"))


def test_a_later_file_replaces_a_block():
    paths = [BLOCKS / "bias_and_cascode.spice", BLOCKS / "extracted_follower.spice"]
    found = blocks.blocks_of(paths, "sky130", [blocks.BIAS, blocks.CASCODE])
    assert found[blocks.BIAS][1] == paths[1]
    assert found[blocks.CASCODE][1] == paths[0]
    found = blocks.blocks_of(paths[::-1], "sky130", [blocks.BIAS])
    assert found[blocks.BIAS][1] == paths[0]


# ------------------------------------------------------------------
# Follower devices
# ------------------------------------------------------------------

def bias_flat(name):
    return flatten((BLOCKS / name).read_text(), blocks.BIAS, "sky130")


def test_follower_units_of_an_extracted_bias():
    devices = blocks.follower_devices(bias_flat("extracted_follower.spice"))
    assert [device.name for device in devices] == ["X0", "X1"]


def test_follower_of_the_schematic_is_one_instance():
    devices = blocks.follower_devices(bias_flat("bias_and_cascode.spice"))
    assert [device.name for device in devices] == ["xM1"]


def test_a_bias_without_a_follower_fails():
    with pytest.raises(MeasureError, match="no NMOS of idac_bias runs from VDD to VBN"):
        blocks.follower_devices(bias_flat("bias_without_follower.spice"))


def test_follower_units_on_mos_lines_fail():
    with pytest.raises(MeasureError, match="M1A, M1B is no subcircuit instance"):
        blocks.follower_devices(bias_flat("bias_mos_lines.spice"))


# ------------------------------------------------------------------
# Amplifier figures
# ------------------------------------------------------------------

SWEEP = np.logspace(-3, 10, 13 * 20 + 1)


def two_pole(gain=1e4, first=100.0, second=20e6, frequencies=SWEEP):
    """VG, VREF and INN of an amplifier of two poles, INN driven by 1 V."""
    s = 1j * frequencies
    open_loop = gain / ((1 + s / first) * (1 + s / second))
    return frequencies, -open_loop, np.zeros_like(s), np.ones_like(s)


def crossing(gain, first, second):
    fine = np.logspace(5, 8, 300001)
    magnitude = gain / np.abs((1 + 1j * fine / first) * (1 + 1j * fine / second))
    at = fine[np.argmin(np.abs(magnitude - 1))]
    return at, 180 - np.degrees(np.arctan(at / first) + np.arctan(at / second))


def test_amplifier_figures_of_two_poles():
    values = blocks.amplifier_figures(*two_pole())
    ugf, pm = crossing(1e4, 100.0, 20e6)
    assert values["dc_gain_db"] == pytest.approx(80.0, abs=1e-3)
    assert values["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(pm, abs=0.05)


def test_the_gain_is_taken_over_both_inputs():
    frequencies, gate, _, negative = two_pole()
    moved = blocks.amplifier_figures(frequencies, gate * 0.75, 0.25 * negative, negative)
    assert moved == pytest.approx(blocks.amplifier_figures(*two_pole()))


@pytest.mark.parametrize("droop, fails", [(0.099, False), (0.101, True)])
def test_a_gain_that_falls_over_the_first_decade(droop, fails):
    frequencies, gate, positive, negative = two_pole()
    decades = np.clip(np.log10(frequencies / frequencies[0]), 0, 1)
    gate = gate * 10 ** (-droop * decades / 20)
    if fails:
        with pytest.raises(MeasureError, match="above the dominant pole"):
            blocks.amplifier_figures(frequencies, gate, positive, negative)
    else:
        assert blocks.amplifier_figures(frequencies, gate, positive, negative)["dc_gain_db"] \
            == pytest.approx(80.0, abs=1e-3)


def test_a_sweep_with_one_point_in_its_first_decade_fails():
    with pytest.raises(MeasureError, match="fewer than two points"):
        blocks.amplifier_figures(*two_pole(frequencies=np.logspace(-3, 10, 7)))


@pytest.mark.parametrize("case, match", [
    ({"gain": 0.5}, "stays below 1"),
    ({"gain": -1e4}, "the other way round"),
])
def test_a_gain_without_a_crossing_or_of_the_wrong_sign_fails(case, match):
    with pytest.raises(MeasureError, match=match):
        blocks.amplifier_figures(*two_pole(**case))


def test_a_gain_that_never_falls_through_one_fails():
    with pytest.raises(MeasureError, match="never falls through 1"):
        blocks.amplifier_figures(*two_pole(gain=1e4, first=1e9, second=1e12))


def test_garbled_ac_columns_fail():
    frequencies, gate, positive, negative = two_pole()
    with pytest.raises(MeasureError, match="differ in length"):
        blocks.amplifier_figures(frequencies, gate[:-1], positive, negative)
    with pytest.raises(MeasureError, match="no differential signal"):
        blocks.amplifier_figures(frequencies, gate, negative, negative)
    gate[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        blocks.amplifier_figures(frequencies, gate, positive, negative)


def record_figures(path):
    record = table(path, 7)
    return blocks.amplifier_figures(record[0], record[1] + 1j * record[2],
                                    record[3] + 1j * record[4], record[5] + 1j * record[6])


def test_amplifier_figures_of_an_ngspice_record():
    values = record_figures(BLOCKS / "amplifier_sg13g2.txt")
    assert values["dc_gain_db"] == pytest.approx(81.52, abs=0.01)
    assert values["ugf_mhz"] == pytest.approx(0.6856, rel=1e-3)
    assert values["pm_deg"] == pytest.approx(87.09, abs=0.01)


def test_an_ngspice_record_with_a_short_row_fails():
    with pytest.raises(MeasureError, match="line 4 has 6 columns"):
        record_figures(BLOCKS / "amplifier_short_row.txt")


@pytest.mark.parametrize("offset, fails", [
    (0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_offset_of_the_loop(offset, fails):
    values = {"offset": offset, "gate": 1.27}
    if fails:
        with pytest.raises(MeasureError, match="does not hold the loop"):
            blocks.held(values)
    else:
        assert blocks.held(values) == {"vg_v": 1.27}


def test_amplifier_output_without_the_offset_fails():
    with pytest.raises(MeasureError, match="printed no offset"):
        printed("gate = 1.27\n", ["offset", "gate"])


# ------------------------------------------------------------------
# Bias figures
# ------------------------------------------------------------------

def bias_values():
    return printed((BLOCKS / "bias_sky130.out").read_text(), BIAS_NAMES)


def test_bias_figures_of_an_ngspice_output():
    values = blocks.bias_figures(bias_values(), 3.3)
    assert list(values) == BIAS_NAMES
    assert values["vref_v"] == pytest.approx(0.43299226497)
    assert values["vcp_v"] == pytest.approx(1.9064575846)


@pytest.mark.parametrize("name, value, fails", [
    ("vref_v", 0.101, False), ("vref_v", 0.099, True),
    ("vbp_v", 3.199, False), ("vbp_v", 3.201, True),
])
def test_a_bias_output_near_a_supply(name, value, fails):
    values = {**bias_values(), name: value}
    if fails:
        with pytest.raises(MeasureError, match=f"{name[:-2].upper()} sits at"):
            blocks.bias_figures(values, 3.3)
    else:
        assert blocks.bias_figures(values, 3.3)[name] == value


def test_bias_output_without_a_figure_fails():
    with pytest.raises(MeasureError, match="printed no vcp_v"):
        printed((BLOCKS / "bias_without_vcp.out").read_text(), BIAS_NAMES)


# ------------------------------------------------------------------
# Follower figures
# ------------------------------------------------------------------

def test_follower_figures_of_an_ngspice_output():
    values = printed((BLOCKS / "follower_sky130.out").read_text(), ["hand0", "conductance"])
    result = blocks.follower_figures(values, 1)
    assert result["follower_us"] == pytest.approx(91.647860676)
    assert result["follower_hand_us"] == pytest.approx(91.608335507)


def test_follower_hand_figure_sums_the_units():
    values = {"hand0": 20e-6, "hand1": 25e-6, "conductance": 40e-6}
    assert blocks.follower_figures(values, 2)["follower_ratio"] == pytest.approx(40 / 45)


def test_follower_output_with_nan_fails():
    with pytest.raises(MeasureError, match="NaN"):
        printed((BLOCKS / "follower_nan.out").read_text(), ["hand0", "conductance"])


def test_a_follower_without_conductance_fails():
    with pytest.raises(MeasureError, match="VBN sees"):
        blocks.follower_figures({"hand0": 90e-6, "conductance": -1e-9}, 1)
    with pytest.raises(KeyError):
        blocks.follower_figures({"hand0": 90e-6, "conductance": 9e-5}, 2)


# ------------------------------------------------------------------
# Schematic against extracted
# ------------------------------------------------------------------

def run_record(figures, kit="sky130", corner="tt"):
    return {"kit": kit, "corner": corner, "figures": figures}


def test_comparison_table():
    text = blocks.comparison(run_record({"dc_gain_db": 80.0, "ugf_mhz": 1.0}),
                             run_record({"dc_gain_db": 79.0, "ugf_mhz": 0.9}))
    assert "| dc_gain_db | 80 | 79 | -1 | -1.25% |" in text
    assert "| ugf_mhz | 1 | 0.9 | -0.1 | -10.00% |" in text
    assert text.splitlines()[-1] == "largest change: ugf_mhz -10.00%"


@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_in_either_order(order):
    schematic = {"pm_deg": 87.0, "vbn_v": 1.0, "ugf_mhz": 1.0}
    extracted = {"pm_deg": 80.0, "vbn_v": 1.05, "ugf_mhz": 0.88}
    rows, largest = blocks.compare(run_record(dict(list(schematic.items())[::order])),
                                   run_record(dict(list(extracted.items())[::order])))
    assert largest[0] == "ugf_mhz"
    assert largest[4] == pytest.approx(-0.12)


@pytest.mark.parametrize("schematic, extracted, match", [
    (run_record({"pm_deg": 87.0}), run_record({"pm_deg": 80.0}, kit="sg13g2"), "kit"),
    (run_record({"pm_deg": 87.0}), run_record({"pm_deg": 80.0}, corner="ss_hot_low"), "corner"),
    (run_record({"pm_deg": 87.0, "vbn_v": 1.0}), run_record({"pm_deg": 80.0}), "vbn_v"),
    (run_record({"vg_v": 0.0}), run_record({"vg_v": 1.2}), "no relative change"),
    (run_record({"vg_v": 1.2}), run_record({"vg_v": float("nan")}), "no finite number"),
    (run_record({}), run_record({}), "no figures"),
])
def test_comparison_of_unequal_runs_fails(schematic, extracted, match):
    with pytest.raises(MeasureError, match=match):
        blocks.compare(schematic, extracted)


def test_comparison_from_the_command_line(tmp_path, capsys):
    for name, value in (("schematic", 1.0), ("extracted", 1.1)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "figures.json").write_text(json.dumps(run_record({"vbn_v": value})))
    assert blocks.main(["--compare", str(tmp_path / "schematic"),
                        str(tmp_path / "extracted" / "figures.json")]) == 0
    assert "largest change: vbn_v +10.00%" in capsys.readouterr().out
    (tmp_path / "extracted" / "figures.json").write_text("{\"kit\": \"sky130\"")
    assert blocks.main(["--compare", str(tmp_path / "schematic"),
                        str(tmp_path / "extracted")]) == 1
    assert "cannot read" in capsys.readouterr().err


# ------------------------------------------------------------------
# Benches on the schematic
# ------------------------------------------------------------------
# The follower's conductance at VBN against gm + gmb of M1: the step
# bench's settling rests on it.

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_follower_conductance_against_the_hand_figure(build_root, tmp_path, kit_name):
    setting = blocks.prepare(kit_name, "tt", [build_root / kit_name / "spice" / "idac.spice"],
                             tmp_path, benches=("follower",))
    values, cpu = blocks.measure(setting, ("follower",))
    assert values["follower_us"] == pytest.approx(values["follower_hand_us"], rel=0.25)
    assert cpu["follower"] > 0


def split(text, name):
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert found, f"idac.spice holds no {name}"
    return found.group(0) + "\n"


def test_benches_on_block_files_and_on_the_whole_netlist(build_root, tmp_path, capsys):
    whole = build_root / "sg13g2" / "spice" / "idac.spice"
    text = whole.read_text()
    files = []
    for name in (blocks.BIAS, blocks.AMPLIFIER, blocks.CASCODE):
        files.append(tmp_path / f"{name}.spice")
        files[-1].write_text(split(text, name))
    arguments = ["--kit", "sg13g2", "--corner", "tt"]
    assert blocks.main([*arguments, "--netlist", str(whole), "--out", str(tmp_path / "whole")]) == 0
    parts = [argument for path in files for argument in ("--netlist", str(path))]
    assert blocks.main([*arguments, *parts, "--out", str(tmp_path / "parts"),
                        "--bench", "bias", "--bench", "amplifier"]) == 0
    printed_lines = capsys.readouterr().out
    whole_record = json.loads((tmp_path / "whole" / "figures.json").read_text())
    parts_record = json.loads((tmp_path / "parts" / "figures.json").read_text())
    assert set(whole_record["figures"]) == {"vg_v", "dc_gain_db", "ugf_mhz", "pm_deg",
                                            *BIAS_NAMES, "follower_us", "follower_hand_us",
                                            "follower_ratio", "mc_triode_mv"}
    assert set(whole_record["cpu_s"]) == set(blocks.BENCHES)
    for name, value in parts_record["figures"].items():
        assert value == pytest.approx(whole_record["figures"][name], rel=1e-6)
    assert "amplifier_cpu_s = " in printed_lines


# ------------------------------------------------------------------
# Cascode
# ------------------------------------------------------------------

def test_cascode_that_sinks_nothing_fails():
    assert blocks.cascode_figures({"mc_triode_mv": 1.0}) == {"mc_triode_mv": 1.0}
    with pytest.raises(MeasureError, match="must sink"):
        blocks.cascode_figures({"mc_triode_mv": 0.0})
    with pytest.raises(MeasureError, match="must sink"):
        blocks.cascode_figures({"mc_triode_mv": float("nan")})


# IR drop from IOUT to X at full scale by hand, in ohms, from the cuts
# alone with Magic's typical extraction values: 4 drain and 5 source
# columns of 14 diffusion contacts, one via1 per drain column and per
# source riser, and four risers of via2 and via3 on each side.
#   sky130: drain 185/56 + 9.3/56 + 4.5/4 + 2 * 3.41/4 = 6.3,
#           source 185/70 + 9.3/70 + 4.5/4 + 2 * 3.41/4 = 5.6
#   sg13g2: drain 17/56 + 3 * 9/4 = 7.05, source 17/70 + 3 * 9/4 = 6.99
CASCODE_OHMS = {"sky130": 6.3 + 5.6, "sg13g2": 7.05 + 6.99}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_cascode_wiring_drop_against_the_hand_figure(build_root, tmp_path, kit_name):
    import shutil
    import subprocess

    from conftest import ROOT

    config = ROOT / "signoff" / f"idac_{kit_name}.toml"
    run = subprocess.run(["signoff", "extract", str(config), "idac_cascode"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    extracted = tmp_path / "idac_cascode.spice"
    shutil.copy(build_root / "extracted" / "idac_cascode.spice", extracted)
    whole = build_root / kit_name / "spice" / "idac.spice"
    drops = []
    for name, paths in (("schematic", [whole]), ("extracted", [whole, extracted])):
        setting = blocks.prepare(kit_name, "tt", paths, tmp_path / name, ["cascode"])
        values, _ = blocks.measure(setting, ["cascode"])
        drops.append(values["mc_triode_mv"])
    hand = blocks.FULL_SCALE * CASCODE_OHMS[kit_name] * 1e3
    assert 0.75 < (drops[1] - drops[0]) / hand < 1.5

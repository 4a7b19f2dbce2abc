# ------------------------------------------------------------------
# test_gradient_inl.py: gradient INL check and its hand calculation
# ------------------------------------------------------------------

import re

import pytest
from conftest import model_line, run_ngspice

from risprim.checks.gradient_inl import (ANGLES, GRADIENT, LIMIT, endpoint_inl, main, meets,
                                         positions_of, unit_errors, worst_inl)
from risprim.kit import load
from risprim.sizing.matching import unit_gm_id
from risprim.primitives.placement import SIDE, Site, centre_out, check_permutation, placement
from risprim.primitives.unit_source import array_tile

PITCH = 12.0


def row_major():
    return [Site(k + 1, k // SIDE, k % SIDE, k // SIDE, k % SIDE, "a") for k in range(SIDE * SIDE)]


# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------

def test_common_centroid_meets_the_limit_at_every_angle():
    for kit_name in ("sky130", "sg13g2"):
        gm_id = unit_gm_id(load(kit_name))
        worst, _ = worst_inl(positions_of(placement(), PITCH, PITCH), gm_id)
        assert worst < LIMIT


def test_sequential_order_exceeds_the_limit_at_30_degrees():
    worst, _ = worst_inl(positions_of(row_major(), PITCH, PITCH), 10.0, angles=[30])
    assert worst > LIMIT


def test_consecutive_units_pair_about_the_centre():
    by_index = {s.index: s for s in placement()}
    for first in range(1, 255, 2):
        a, b = by_index[first], by_index[first + 1]
        assert (a.row + b.row, a.column + b.column) == (SIDE - 1, SIDE - 1)


def test_spare_site_is_the_last():
    spare = [s for s in placement() if s.index == 256]
    assert len(spare) == 1 and spare[0].decoded_column == 15


def test_centre_out_rows():
    assert centre_out()[:4] == [7, 8, 6, 9] and sorted(centre_out()) == list(range(SIDE))


def test_overlapping_placement_is_refused():
    sites = placement()
    sites[0] = Site(1, sites[1].row, sites[1].column, 0, 0, "a")
    with pytest.raises(ValueError):
        check_permutation(sites)


# ------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------
# Gradient along y alone, units in row-major order. Row 0 lies 7.5
# pitches below the centre, so its threshold is lower by
# 0.05 mV/um * 7.5 * 12 um = 4.5 mV and its current higher by
# E = gm/ID * 4.5 mV. Eight full rows at code 128 then give an INL
# near +N E / 4 with N = 256. A flipped sign, a factor of 2 or an
# exchange of x and y all fail the comparison.

def test_signed_inl_at_code_128_against_hand_figure():
    gm_id = 10.0
    first_row = gm_id * GRADIENT * 7.5 * PITCH
    inl = endpoint_inl(unit_errors(positions_of(row_major(), PITCH, PITCH), 90, gm_id))
    assert first_row == pytest.approx(0.045)
    assert inl[128] == pytest.approx(SIDE * SIDE * first_row / 4, rel=0.1)
    across = endpoint_inl(unit_errors(positions_of(row_major(), PITCH, PITCH), 0, gm_id))
    assert abs(across[128]) < 0.1 * inl[128]


# ------------------------------------------------------------------
# Limits, worst-case picking and bad input
# ------------------------------------------------------------------

def test_limit_edges():
    assert meets(LIMIT)
    assert meets(LIMIT - 1e-4)
    assert not meets(LIMIT + 1e-4)
    with pytest.raises(ValueError):
        meets(float("nan"))


def test_worst_angle_found_in_either_order():
    positions = positions_of(row_major(), PITCH, PITCH)
    forward = worst_inl(positions, 10.0, angles=[0, 90])
    backward = worst_inl(positions, 10.0, angles=[90, 0])
    assert forward == backward and forward[1] == 90


def test_empty_or_garbled_positions_fail():
    with pytest.raises(ValueError):
        worst_inl([], 10.0)
    with pytest.raises((TypeError, ValueError)):
        worst_inl([(0.0, "row")], 10.0)
    with pytest.raises(ValueError):
        worst_inl([(0.0, 0.0), (1.0, 0.0)], float("nan"))


def test_every_angle_step_is_run():
    assert list(ANGLES) == list(range(0, 166, 15))


# ------------------------------------------------------------------
# Command line on the drawn array
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_drawn_array_gives_the_placement_figure(build_root, kit_name, capsys):
    kit = load(kit_name)
    assert main(["--kit", kit_name, "--gds",
                 str(build_root / kit_name / "gds" / "idac_array.gds")]) == 0
    out = capsys.readouterr().out
    drawn = float(re.search(r"gradient_inl_lsb = (\S+)", out).group(1))
    pitch_x, pitch_y = array_tile(kit, pins=False).pitch
    placed, _ = worst_inl(positions_of(placement(), pitch_x, pitch_y), unit_gm_id(kit))
    assert drawn == pytest.approx(placed, abs=1e-4)
    assert f"meets {LIMIT} LSB" in out


def test_command_at_one_angle(build_root, capsys):
    gds = str(build_root / "sky130" / "gds" / "idac_array.gds")
    assert main(["--kit", "sky130", "--gds", gds, "--angle", "30"]) == 0
    assert "LSB at 30 deg meets" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        main(["--kit", "sky130", "--gds", gds, "--angle", "31"])


def test_command_needs_the_layout(tmp_path):
    with pytest.raises(SystemExit):
        main(["--kit", "sky130"])
    assert main(["--kit", "sky130", "--gds", str(tmp_path / "none.gds")]) == 2


# ------------------------------------------------------------------
# gm/ID of MS against a fresh simulation
# ------------------------------------------------------------------

DEVICE = {
    "sky130": "sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}",
    "sg13g2": "sg13_hv_nmos w={w}u l={l}u",
}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_unit_gm_id_matches_simulation(tmp_path, kit_name):
    kit = load(kit_name)
    device = DEVICE[kit_name].format(w=kit.unit["source_w"], l=kit.unit["source_l"])
    deck = f"""* gm/ID of MS at 0.5 uA
{model_line(kit_name)}
vd d 0 0.45
vg g 0 0.8
x1 d g 0 0 {device}
.control
dc vg 0.3 1.5 0.001
let id = -i(vd)
let gmid = deriv(id) / id
meas dc gmid_at find gmid when id=0.5e-6
.endc
.end
"""
    found = re.search(r"gmid_at\s*=\s*(\S+)", run_ngspice(deck, tmp_path, kit_name))
    assert found
    assert float(found.group(1)) == pytest.approx(unit_gm_id(kit), rel=0.05)

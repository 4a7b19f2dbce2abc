# ------------------------------------------------------------------
# test_device_match.py: layout devices against the netlist, both kits
# ------------------------------------------------------------------

import subprocess

import pytest
from conftest import CASES, ROOT

from risprim.cells import primitive_cells
from risprim.checks.device_match import (MatchError, compare, expected_devices, read_devices,
                                         spice_number)
from risprim.kit import load
from risprim.primitives import DeviceLine

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


# ------------------------------------------------------------------
# Own comparison
# ------------------------------------------------------------------

def test_four_fingers_read_as_four_devices():
    kit = load("sky130")
    devices = read_devices(CASES / "device_match" / "four_fingers.spice", kit)
    assert devices == [(NFET, 2.0, 1.0)] * 4
    line = DeviceLine("M0", "nmos", 8.0, 1.0, 4, ("D", "G", "S", "B"))
    assert compare(expected_devices(kit, [line]), devices) == []


def test_sg13g2_sizes_in_metres_and_multiplier():
    kit = load("sg13g2")
    devices = read_devices(CASES / "device_match" / "sg13g2_two.spice", kit)
    assert sorted(devices) == sorted([("sg13_hv_nmos", 2.0, 1.0)] + [("sg13_hv_pmos", 0.42, 0.45)] * 2)


def test_width_just_past_tolerance_fails():
    expected = [(NFET, 2.0, 1.0)]
    assert compare(expected, [(NFET, 2.0 * 1.011, 1.0)]) != []
    assert compare(expected, [(NFET, 2.0 * 1.009, 1.0)]) == []
    assert compare(expected, [(NFET, 2.0 * 0.989, 1.0)]) != []


def test_length_just_past_tolerance_fails():
    expected = [(NFET, 2.0, 1.0)]
    assert compare(expected, [(NFET, 2.0, 1.011)]) != []
    assert compare(expected, [(NFET, 2.0, 0.991)]) == []


def test_unequal_devices_in_both_orders():
    expected = [(NFET, 2.0, 1.0), (NFET, 4.0, 1.0)]
    assert compare(expected, [(NFET, 4.0, 1.0), (NFET, 2.0, 1.0)]) == []
    assert compare(expected, [(NFET, 2.0, 1.0), (NFET, 2.0, 1.0)]) != []
    assert compare(list(reversed(expected)), [(NFET, 4.0, 1.0), (NFET, 4.0, 1.0)]) != []


def test_finger_count_differs():
    line = DeviceLine("M0", "nmos", 8.0, 1.0, 4, ("D", "G", "S", "B"))
    expected = expected_devices(load("sky130"), [line])
    assert compare(expected, [(NFET, 2.0, 1.0)] * 3) != []
    assert compare(expected, [(NFET, 4.0, 1.0)] * 2) != []


def test_wrong_model_fails():
    assert compare([(NFET, 2.0, 1.0)], [("sky130_fd_pr__pfet_g5v0d10v5", 2.0, 1.0)]) != []


@pytest.mark.parametrize("case", ["no_width.spice", "unknown_model.spice", "missing.spice"])
def test_garbled_or_missing_input_fails(case):
    with pytest.raises(MatchError):
        read_devices(CASES / "device_match" / case, load("sky130"))


def test_spice_numbers():
    assert spice_number("2u") == pytest.approx(2e-6)
    assert spice_number("0.38p") == pytest.approx(0.38e-12)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(MatchError):
        spice_number("two")


# ------------------------------------------------------------------
# Every test cell on both kits
# ------------------------------------------------------------------
# signoff extract runs the LVS match and fails on any size or wiring
# difference; the finger count is held here, since LVS merges fingers.

CELLS = [(kit, primitive) for kit in ("sky130", "sg13g2")
         for primitive in primitive_cells(load(kit))]


@pytest.mark.parametrize("kit_name,primitive", CELLS,
                         ids=[f"{k}-{p.name}" for k, p in CELLS])
def test_layout_matches_netlist(build_root, kit_name, primitive):
    assert extracted_against_lines(build_root, f"primitives_{kit_name}", kit_name, primitive) == []


def extracted_against_lines(build_root, configuration, kit_name, drawn):
    """Problems of the cell that signoff extract gives against its device lines."""
    kit = load(kit_name)
    config = ROOT / "signoff" / f"{configuration}.toml"
    run = subprocess.run(["signoff", "extract", str(config), drawn.name], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    extracted = read_devices(build_root / "extracted" / f"{drawn.name}.spice", kit)
    return compare(expected_devices(kit, drawn.all_devices()), extracted)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_configuration_lists_every_test_cell(kit_name):
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / f"primitives_{kit_name}.toml").read_text())
    assert config["library"]["cells"] == [p.name for p in primitive_cells(load(kit_name))]


# ------------------------------------------------------------------
# The IDAC's drawn blocks on both kits
# ------------------------------------------------------------------

def drawn_blocks(kit):
    from risprim.blocks.idac.blocks import amplifier, bias, cascode, replica
    from risprim.blocks.idac.params import design

    params = design(kit)
    return [make(kit, params) for make in (bias, amplifier, cascode, replica)]


BLOCKS = [(kit, block) for kit in ("sky130", "sg13g2") for block in drawn_blocks(load(kit))]


@pytest.mark.parametrize("kit_name,block", BLOCKS, ids=[f"{k}-{b.name}" for k, b in BLOCKS])
def test_block_matches_netlist(build_root, kit_name, block):
    assert extracted_against_lines(build_root, f"idac_{kit_name}", kit_name, block) == []


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_idac_configuration_lists_every_block(kit_name):
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / f"idac_{kit_name}.toml").read_text())
    cells = [cell["name"] for cell in config["cell"]]
    assert [b.name for b in drawn_blocks(load(kit_name))] == [c for c in cells if c in
                                                               ("idac_bias", "idac_amplifier",
                                                                "idac_cascode", "idac_replica")]

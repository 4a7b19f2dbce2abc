# ------------------------------------------------------------------
# test_kits.py: kit records and the kit-free generators
# ------------------------------------------------------------------

import os
import re
import subprocess

import pytest
from conftest import ROOT

from risprim.kit import KITS, KitError, load, pdk_root


def test_both_kits_load():
    assert load("sky130").devices["nmos"].model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert load("sg13g2").devices["pmos"].model == "sg13_hv_pmos"


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        load("nokit")


def test_kits_give_the_same_drawing_values():
    sky130, sg13g2 = load("sky130"), load("sg13g2")
    assert set(sky130.geometry) == set(sg13g2.geometry)
    assert set(sky130.devices) == set(sg13g2.devices)


def test_missing_rule_and_layer_are_errors():
    kit = load("sg13g2")
    with pytest.raises(KitError):
        kit.layer("li")
    with pytest.raises(KitError):
        kit.size("nokit_spacing")


def test_snap_to_grid():
    kit = load("sky130")
    assert kit.snap(0.1234) == pytest.approx(0.125)
    assert kit.snap(-0.0126) == pytest.approx(-0.015)


def test_generators_and_checks_name_no_kit():
    pattern = re.compile("|".join(KITS) + r"|ihp|sky130_fd|sg13_")
    for folder in ("draw", "primitives", "checks"):
        for path in (ROOT / "risprim" / folder).glob("*.py"):
            code = "\n".join(line for line in path.read_text().splitlines()
                             if not line.lstrip().startswith("#"))
            assert not pattern.search(code), f"{path.name} names a kit"


# ------------------------------------------------------------------
# Kit folder
# ------------------------------------------------------------------

def test_unset_kit_folder_is_refused(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(KitError, match="PDK_ROOT"):
        pdk_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        pdk_root()


def test_no_project_file_names_the_kit_folder():
    folder = os.environ["PDK_ROOT"].rstrip("/")
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.split()
    assert tracked
    naming = [name for name in tracked
              if (ROOT / name).is_file() and folder in (ROOT / name).read_text(errors="replace")]
    assert naming == []


# ------------------------------------------------------------------
# conftest.py: shared paths for the test suite
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

from risprim.kit import pdk_root

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def build_root():
    """The build folder that `make` fills; the tests never build it themselves."""
    root = ROOT / "build"
    if not (root / "sky130" / "gds").is_dir() or not (root / "sg13g2" / "gds").is_dir():
        pytest.fail("build/ has no layouts: run `make` first")
    return root


# ------------------------------------------------------------------
# ngspice on the kits' models
# ------------------------------------------------------------------

MODELS = {
    "sky130": "{root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
    "sg13g2": "{root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
}


def model_line(kit_name):
    return ".lib " + MODELS[kit_name].format(root=pdk_root())


def run_ngspice(deck, folder, kit_name):
    """Run a deck in batch mode on one thread; its output, or a failed assertion."""
    import shutil
    import subprocess

    (folder / "deck.sp").write_text(deck)
    if kit_name == "sg13g2":
        shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2",
                       OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300, env=environment)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout

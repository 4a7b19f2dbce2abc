# ------------------------------------------------------------------
# conftest.py: shared paths for the test suite
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from risprim.sizing.ngspice import SpiceError, model_lines, run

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

def model_line(kit_name):
    return model_lines(kit_name, "tt")


def run_ngspice(deck, folder, kit_name):
    """Run a deck in batch mode on one thread; its output, or a failed test."""
    try:
        return run(deck, folder, kit_name, timeout=300)
    except SpiceError as error:
        pytest.fail(str(error))

# ------------------------------------------------------------------
# conftest.py: shared paths for the test suite
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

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


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

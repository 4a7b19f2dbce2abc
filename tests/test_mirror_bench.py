# ------------------------------------------------------------------
# test_mirror_bench.py: mirror bench against a hand calculation
# ------------------------------------------------------------------

import re

import pytest
from conftest import ROOT, model_line, run_ngspice

from risprim.kit import load
from risprim.netlist import spice
from risprim.primitives.mirror import MirrorParams, centroid_pattern, mirror

def run_bench(kit_name, params, folder):
    """The mirror bench on the schematic of a mirror drawn with params."""
    primitive = mirror(load(kit_name), params, "mirror_1to4")
    title, body = (ROOT / "benches" / "mirror.sp").read_text().split("\n", 1)
    deck = "\n".join([title, model_line(kit_name), spice(primitive), body.replace("{vdd}", "3.3")])
    found = re.search(r"^ratio_error_pct = (\S+)", run_ngspice(deck, folder, kit_name), re.M)
    assert found
    return float(found.group(1))


# ------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------
# A mirror drawn 2:10 gives five times its input where the bench
# expects four, so the error must read 100 * (5 / 4 - 1) = 25 %.
# Dropping the factor 4 would print 400 %, a factor of 2 in either
# current 150 % or 37.5 %.

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_known_ratio_error(tmp_path, kit_name):
    error = run_bench(kit_name, MirrorParams("nmos", 4.0, 2.0, reference=2, output=10), tmp_path)
    assert error == pytest.approx(25.0, abs=0.5)


def test_drawn_ratio_is_met_on_the_schematic(tmp_path):
    error = run_bench("sky130", MirrorParams("nmos", 4.0, 2.0, reference=1, output=4), tmp_path)
    assert error < 1.0


# ------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------

@pytest.mark.parametrize("reference,output", [(1, 4), (2, 4), (4, 2), (2, 10), (1, 16)])
def test_patterns_share_their_centroid(reference, output):
    pattern = centroid_pattern(reference, output)
    assert pattern == pattern[::-1]
    assert pattern.count("R") == reference and pattern.count("O") == output


def test_two_odd_counts_are_refused():
    with pytest.raises(ValueError):
        centroid_pattern(1, 3)

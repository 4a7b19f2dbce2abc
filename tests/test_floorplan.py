# ------------------------------------------------------------------
# test_floorplan.py: block places and the IDAC's estimated area
# ------------------------------------------------------------------

import json

import pytest

from risprim.blocks.idac.decoder import decoder
from risprim.blocks.idac.floorplan import (BLOCKS, FloorplanError, _no_overlap, decoder_area,
                                           plan, size_of)
from risprim.kit import load

SIZES = {"idac_array": (258.5, 131.7), "idac_bias": (219.4, 51.8),
         "idac_amplifier": (181.6, 40.1), "idac_cascode": (12.0, 10.7),
         "idac_replica": (123.3, 12.3)}


def test_plan_holds_every_block_without_overlap():
    places, (left, bottom, right, upper) = plan(SIZES, 3700.0)
    assert set(BLOCKS) <= set(places)
    area = (right - left) * (upper - bottom)
    assert area > sum(w * h for w, h in SIZES.values()) + 3700.0
    bias = places["idac_bias"]
    assert (bias[2], bias[3]) == (51.8, 219.4)


@pytest.mark.parametrize("first,second", [((0, 0, 10, 10), (9, 9, 5, 5)),
                                          ((9, 9, 5, 5), (0, 0, 10, 10))])
def test_overlap_fails_in_either_order(first, second):
    with pytest.raises(FloorplanError, match="overlaps"):
        _no_overlap({"a": first, "b": second})
    _no_overlap({"a": first, "b": (100, 100, 1, 1)})


def test_touching_blocks_pass():
    _no_overlap({"a": (0, 0, 10, 10), "b": (10, 0, 5, 5)})


def test_decoder_area_by_hand(build_root):
    kit = load("sky130")
    cells = json.loads((build_root / "sky130" / "cells.json").read_text())
    lines = decoder(kit).all_devices()
    counts = {kind: sum(l.multiplier for l in lines if l.kind == kind) for kind in ("nmos", "pmos")}
    each = {kind: cells[f"{kind}_w2_l0p5_f1"]["width_um"] * cells[f"{kind}_w2_l0p5_f1"]["height_um"]
            for kind in counts}
    hand = 2 * sum(counts[kind] * each[kind] for kind in counts)
    assert decoder_area(kit, cells) == pytest.approx(hand)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FloorplanError, match="no layout"):
        size_of(tmp_path / "idac_bias.gds")

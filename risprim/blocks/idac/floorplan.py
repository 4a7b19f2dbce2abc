# ------------------------------------------------------------------
# floorplan.py: where the IDAC's blocks go, and its area
# ------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from risprim.blocks.idac.decoder import decoder
from risprim.kit import load

# Space between blocks for the joining wires (um)
GAP = 5.0

# The decoder is not drawn yet. Its area is taken as its devices, each
# at the size of the project's own one-finger 5 V test cell of its
# kind, twice over for its wiring.
DECODER_WIRING = 2.0
DECODER_CELLS = {"nmos": "nmos_w2_l0p5_f1", "pmos": "pmos_w2_l0p5_f1"}

BLOCKS = ("idac_array", "idac_bias", "idac_amplifier", "idac_cascode", "idac_replica")


class FloorplanError(ValueError):
    pass


def size_of(gds):
    """(width, height) of a layout's top cell, um."""
    if not Path(gds).is_file():
        raise FloorplanError(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty():
        raise FloorplanError(f"{gds} is empty")
    return box.width(), box.height()


def decoder_area(kit, cells):
    """Estimated area of the decoder from its device count, um2."""
    total = 0.0
    for line in decoder(kit).all_devices():
        record = cells[DECODER_CELLS[line.kind]]
        total += record["width_um"] * record["height_um"] * line.multiplier
    return DECODER_WIRING * total


def plan(sizes, decoder_um2):
    """Lower-left corner and size of every block, and the bounding box.

    The array sits in the middle. The row decoder lies along its left
    edge, where the row lines leave, and the column decoder along its
    bottom edge beside the C pins. The bias is turned a quarter turn and
    stands at the right edge, where VBN enters, with its reference row
    facing the array. Above the X bar at the top stand the amplifier, from
    the left edge, with the replica on top of it, and MC on the bar just
    right of the amplifier.
    """
    width, height = sizes["idac_array"]
    row_decoder = (decoder_um2 / 2 / height, height)
    column_decoder = (width, decoder_um2 / 2 / width)
    x0 = row_decoder[0] + GAP
    y0 = column_decoder[1] + GAP
    places = {
        "idac_decoder (rows)": (0.0, y0) + row_decoder,
        "idac_decoder (columns)": (x0, 0.0) + column_decoder,
        "idac_array": (x0, y0, width, height),
    }
    bias_w, bias_h = sizes["idac_bias"]
    places["idac_bias"] = (x0 + width + GAP, y0, bias_h, bias_w)
    top = y0 + height + GAP
    amplifier_w, amplifier_h = sizes["idac_amplifier"]
    places["idac_amplifier"] = (0.0, top, amplifier_w, amplifier_h)
    cascode_w, cascode_h = sizes["idac_cascode"]
    places["idac_cascode"] = (amplifier_w + GAP, top, cascode_w, cascode_h)
    replica_w, replica_h = sizes["idac_replica"]
    places["idac_replica"] = (0.0, top + amplifier_h + GAP, replica_w, replica_h)
    left = min(x for x, _, _, _ in places.values())
    bottom = min(y for _, y, _, _ in places.values())
    right = max(x + w for x, _, w, _ in places.values())
    upper = max(y + h for _, y, _, h in places.values())
    _no_overlap(places)
    return places, (left, bottom, right, upper)


def _no_overlap(places):
    items = list(places.items())
    for index, (name, (x, y, w, h)) in enumerate(items):
        for other, (u, v, p, q) in items[index + 1:]:
            if x < u + p and u < x + w and y < v + q and v < y + h:
                raise FloorplanError(f"{name} overlaps {other}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Floorplan and area of the IDAC.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    kit = load(args.kit)
    root = Path(args.build) / kit.name
    cells_file = root / "cells.json"
    if not cells_file.is_file():
        raise FloorplanError(f"no {cells_file}: run make layouts first")
    cells = json.loads(cells_file.read_text())
    sizes = {name: size_of(root / "gds" / f"{name}.gds") for name in BLOCKS}
    places, (left, bottom, right, upper) = plan(sizes, decoder_area(kit, cells))
    print(f"| block | x | y | width | height | area |")
    print(f"|---|---|---|---|---|---|")
    for name, (x, y, w, h) in places.items():
        print(f"| {name} | {x:.1f} | {y:.1f} | {w:.1f} | {h:.1f} | {w * h:,.0f} |")
    print(f"idac {right - left:.1f} x {upper - bottom:.1f} um, "
          f"{(right - left) * (upper - bottom):,.0f} um2")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        sys.exit(1)

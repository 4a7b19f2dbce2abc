# ------------------------------------------------------------------
# build.py: writes every layout and netlist of both kits
# ------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import asdict
from pathlib import Path

from risprim.blocks.idac.decoder import decoder
from risprim.blocks.idac.top import idac
from risprim.cells import primitive_cells
from risprim.kit import KITS, load
from risprim.netlist import spice


def build_kit(kit_name, root):
    kit = load(kit_name)
    gds = root / kit_name / "gds"
    netlists = root / kit_name / "spice"
    gds.mkdir(parents=True, exist_ok=True)
    netlists.mkdir(parents=True, exist_ok=True)

    record = {}
    cells = primitive_cells(kit)
    for primitive in cells:
        primitive.canvas.write(gds / f"{primitive.name}.gds")
        (netlists / f"{primitive.name}.spice").write_text(spice(primitive))
        box = primitive.canvas.bbox()
        record[primitive.name] = {
            "ports": list(primitive.ports),
            "devices": [asdict(line) for line in primitive.devices],
            "width_um": round(box.width, 3),
            "height_um": round(box.height, 3),
        }
    (root / kit_name / "cells.json").write_text(json.dumps(record, indent=1) + "\n")

    # IDAC blocks drawn, the top cell schematic only
    array = next(cell for cell in cells if cell.name == "idac_array")
    top = idac(kit, array, decoder(kit))
    for _, block, _ in top.instances:
        if block.canvas is not None:
            block.canvas.write(gds / f"{block.name}.gds")
            (netlists / f"{block.name}.spice").write_text(spice(block))
    (netlists / f"{top.name}.spice").write_text(spice(top))
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build risprim layouts and netlists.")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--kit", action="append", choices=KITS, help="kit (default: both)")
    args = parser.parse_args(argv)
    root = Path(args.out)
    for kit_name in args.kit or KITS:
        record = build_kit(kit_name, root)
        print(f"{kit_name}: {len(record)} cells in {root / kit_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

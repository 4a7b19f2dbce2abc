# ------------------------------------------------------------------
# ring_closure.py: closed p-tap rings around the whole array
# ------------------------------------------------------------------
# Extraction cannot see a guard ring, so this check reads the layout:
# it merges the p-tap diffusion and counts the pieces that have a hole
# holding every channel diffusion of the cell, dummy edge included. The
# array's own taps are open rows and never count.

import argparse
import sys
from pathlib import Path

import klayout.db as db

from risprim.kit import load


class RingError(ValueError):
    pass


def regions(layout, cell, kit):
    """p-tap and channel diffusion of the cell, flattened and merged."""
    def grab(name):
        layer, datatype = kit.layer(name)
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    nmos, pmos = kit.devices["nmos"], kit.devices["pmos"]
    well = grab(pmos.well)
    ptap = grab(nmos.tap)
    for layer, _, _ in nmos.tap_implants:
        ptap &= grab(layer)
    ptap -= well
    ntap = grab(pmos.tap) & well
    for layer, _, _ in pmos.implants:
        ntap -= grab(layer)
    channel = grab(nmos.diffusion) - ptap - ntap
    if pmos.diffusion != nmos.diffusion:
        channel += grab(pmos.diffusion)
    return ptap.merged(), channel.merged()


def closed_rings(layout, cell, kit):
    """Number of p-tap pieces whose holes enclose all channel diffusion."""
    ptap, channel = regions(layout, cell, kit)
    if channel.is_empty():
        raise RingError(f"{cell.name} holds no channel diffusion")
    target = channel.bbox()
    count = 0
    for polygon in ptap.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (db.Region(target) - inside).is_empty():
                count += 1
                break
    return count


def check(path, kit_name, top=None):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path} cannot be read: {error}") from None
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise RingError(f"{path} has no cell {top}")
    return closed_rings(layout, cell, load(kit_name))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count closed guard rings around the array.")
    parser.add_argument("layout")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        count = check(args.layout, args.kit, args.top)
    except RingError as error:
        print(f"ring closure: {error}")
        return 2
    print(f"ring_closure_count = {count}")
    if count == 0:
        print("no closed tap ring encloses the array and its dummy edge")
        return 1
    if count > 1:
        print(f"{count} closed tap rings enclose the array, where one is drawn")
        return 1
    print("one closed tap ring encloses the array and its dummy edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())

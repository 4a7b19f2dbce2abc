#!/usr/bin/env python3
# ------------------------------------------------------------------
# standin_array.py: unrouted 16 x 16 array of units for timing
# ------------------------------------------------------------------
# Writes a layout of 256 array units on their pitch, every port labelled
# apart, its schematic, and a sign-off configuration to extract it with
# R and C. Nothing here is signed off; the run only times extraction
# and simulation of a netlist of the IDAC array's size.

import sys
from pathlib import Path

import klayout.db as db

from risprim.draw import Canvas
from risprim.kit import load
from risprim.netlist import spice
from risprim.primitives.unit_source import array_tile

SIDE = 16


def net(port, index):
    """Every unit's ports apart, but one VSS, since all taps share the substrate."""
    return "VSS" if port == "VSS" else f"{port}_{index}"


def build(kit_name, folder):
    kit = load(kit_name)
    unit = array_tile(kit, "a", "unit_array").primitive
    box = unit.canvas.bbox()
    pitch_x = kit.snap(box.width + 1.0)
    pitch_y = kit.snap(box.height + 1.0)

    top = Canvas(kit, "standin", layout=unit.canvas.layout)
    ports = []
    for row in range(SIDE):
        for column in range(SIDE):
            index = row * SIDE + column
            dx, dy = column * pitch_x, row * pitch_y
            top.place(unit.canvas, dx, dy)
            for name in unit.ports:
                if name == "VSS" and index:
                    continue
                port = unit.canvas.ports[name]
                label = net(name, index)
                top.pin(label, port.metal, port.box.moved(dx, dy))
                ports.append(label)

    folder.mkdir(parents=True, exist_ok=True)
    top.layout.write(str(folder / "standin.gds"), db.SaveLayoutOptions())
    lines = [spice(unit), f".SUBCKT standin {' '.join(ports)}"]
    for index in range(SIDE * SIDE):
        nets = " ".join(net(name, index) for name in unit.ports)
        lines.append(f"xu{index} {nets} unit_array")
    lines.append(".ENDS")
    (folder / "standin.spice").write_text("\n".join(lines) + "\n")
    (folder / "standin.toml").write_text(
        f'include = "signoff/primitives_{kit_name}.limits.toml"\n\n'
        f'[[cell]]\nname = "standin"\nlayout = "{folder}/standin.gds"\n'
        f'schematic = "{folder}/standin.spice"\nparasitics = "rc"\n')
    return pitch_x, pitch_y


if __name__ == "__main__":
    kit_name = sys.argv[1]
    folder = Path(sys.argv[2] if len(sys.argv) > 2 else f"build/budget/{kit_name}")
    print(kit_name, build(kit_name, folder))

# ------------------------------------------------------------------
# diff_pair.py: common-centroid differential pair generator
# ------------------------------------------------------------------

from dataclasses import dataclass, replace

from risprim.draw import Box, Canvas, enclosing
from risprim.primitives import Primitive
from risprim.primitives.mos import oxide_and_well
from risprim.primitives.row import unit_row

PORTS = ("DA", "DB", "GA", "GB", "S", "B")

# Room between rows and between the m3 lines of the cross-quad, so that
# the via stacks that join the rows clear every other wire.
ROW_GAP = 1.0
BUS_PITCH = 1.2
GATES = {"A": "GA", "B": "GB"}
DRAINS = {"A": "DA", "B": "DB"}

# ------------------------------------------------------------------
# Arrangements
# ------------------------------------------------------------------
# Each letter is one unit of two fingers. ABBA keeps both centroids
# on one row; the cross-quad puts them at the middle of two rows.

ARRANGEMENTS = {
    "abba": ("ABBA",),
    "cross": ("AB", "BA"),
}


@dataclass(frozen=True)
class PairParams:
    kind: str           # "nmos" or "pmos"
    unit_w: float       # width of one unit of two fingers, um
    l: float
    arrangement: str = "abba"
    units: int = 1      # units of each device per letter


def diff_pair(kit, params, name):
    """Two matched devices with a common source, in one row or as a cross-quad."""
    rows = [pattern.replace("A", "A" * params.units).replace("B", "B" * params.units)
            for pattern in ARRANGEMENTS[params.arrangement]]
    canvas = Canvas(kit, name)
    device = kit.devices[params.kind]
    if len(rows) == 1:
        row = unit_row(canvas, params.kind, params.unit_w, params.l, rows[0], GATES, DRAINS)
        for port in PORTS:
            canvas.pin(port, *row.points[port][0])
        return Primitive(name, kit, canvas, PORTS, row.devices)

    drawn, devices, y0 = [], [], 0.0
    for index, pattern in enumerate(rows):
        if drawn:
            y0 = _next_row(canvas, params, pattern)
        row = unit_row(canvas, params.kind, params.unit_w, params.l, pattern, GATES, DRAINS,
                       y0=y0, prefix=str(index), own_wells=False)
        drawn.append(row)
        devices += row.devices
    oxide_and_well(canvas, device, [r.diffusion for r in drawn] + [r.tap for r in drawn])
    buses = _buses(canvas, drawn, PORTS)
    for port in PORTS:
        canvas.pin(port, "m3", buses[port])
    return Primitive(name, kit, canvas, PORTS, _merged(devices))


def _next_row(canvas, params, pattern):
    """Diffusion height of the next row, so that its tap clears the row below."""
    kit = canvas.kit
    probe = Canvas(kit, "probe")
    row = unit_row(probe, params.kind, params.unit_w, params.l, pattern, GATES, DRAINS,
                   own_wells=False)
    below = row.diffusion.y0 - probe.bbox().y0
    top = canvas.bbox().y1
    gap = max(kit.size("m1_space"), kit.size("poly_diff_space"), kit.size("diff_space"))
    return kit.snap(top + gap + ROW_GAP + below)


def _buses(canvas, rows, nets):
    """One vertical m3 line per net at the left, reached from every row."""
    kit = canvas.kit
    left = min(r.diffusion.x0 for r in rows) - BUS_PITCH
    buses = {}
    for order, net in enumerate(nets):
        x = kit.snap(left - order * BUS_PITCH)
        ys = []
        for row in rows:
            for metal, box in row.points[net]:
                half = box.height / 2
                canvas.rect(metal, Box(x - 0.2, box.cy - half, box.x0 + 0.01, box.cy + half))
                pads = canvas.via(metal, "m3", x, box.cy, vertical=False)
                ys.append(pads["m3"])
        buses[net] = canvas.rect("m3", enclosing(ys))
    return buses


def _merged(devices):
    """One device line per drain and gate net, fingers summed over the rows."""
    merged = {}
    for line in devices:
        if line.name.startswith("MD"):
            merged[line.name] = line
            continue
        key = line.nets
        if key in merged:
            old = merged[key]
            merged[key] = replace(old, w=old.w + line.w, fingers=old.fingers + line.fingers)
        else:
            merged[key] = replace(line, name=f"M{line.name[-1]}")
    return list(merged.values())

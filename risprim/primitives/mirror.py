# ------------------------------------------------------------------
# mirror.py: ratioed current mirror generator
# ------------------------------------------------------------------

from dataclasses import dataclass

from risprim.draw import Box, Canvas
from risprim.primitives import Primitive
from risprim.primitives.row import unit_row


@dataclass(frozen=True)
class MirrorParams:
    kind: str           # "nmos" or "pmos"
    unit_w: float       # width of one unit of two fingers, um
    l: float
    reference: int = 1  # units of the diode-connected input
    output: int = 4     # units of the output


def centroid_pattern(reference, output):
    """A palindrome of R and O units, so that both centroids sit at the middle."""
    if reference % 2 and output % 2:
        raise ValueError("a single row cannot centre two odd unit counts")
    half_r, half_o = reference // 2, output // 2
    half = []
    while half_r or half_o:
        if half_o >= half_r and half_o:
            half.append("O")
            half_o -= 1
        if half_r:
            half.append("R")
            half_r -= 1
    middle = "R" if reference % 2 else ("O" if output % 2 else "")
    return "".join(half) + middle + "".join(reversed(half))


def mirror(kit, params, name):
    """Reference and output units interdigitated in one row, gates common, with dummies."""
    canvas = Canvas(kit, name)
    pattern = centroid_pattern(params.reference, params.output)
    row = unit_row(canvas, params.kind, params.unit_w, params.l, pattern,
                   gate_of={"R": "DR", "O": "DR"}, drain_of={"R": "DR", "O": "DO"},
                   source="S", body="B", straps=["S", "DO", "DR"])

    # diode: the gate bar drops onto the reference strap, the top one
    gate = next(box for metal, box in row.points["DR"] if metal == "m1")
    strap = next(box for metal, box in row.points["DR"] if metal == "m2")
    joint = canvas.via("m1", "m2", strap.cx, gate.cy, vertical=False)["m2"]
    canvas.rect("m2", Box(joint.x0, strap.y0, joint.x1, joint.y1))

    for port in ("DR", "DO", "S"):
        metal, box = next(p for p in row.points[port] if p[0] == "m2")
        canvas.pin(port, metal, box)
    canvas.pin("B", *row.points["B"][0])
    return Primitive(name, kit, canvas, ("DR", "DO", "S", "B"), row.devices)

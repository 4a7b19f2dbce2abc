# ------------------------------------------------------------------
# dummy_edge.py: dummy gate strip around an array core
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

from risprim.draw import Box, Canvas, turned
from risprim.primitives import DeviceLine, Primitive
from risprim.primitives.guard_ring import frame, guard_ring
from risprim.primitives.mos import draw_strip, gate_bar

NET = "VSS"

# Contact pairs of the p-tap ring around an edged core, um apart. The
# ring collects no DC current, and a contact at every pitch would put
# thousands of nodes into the extracted VSS network.
RING_PITCH = 8.0


@dataclass
class DummyEdge:
    inner: Box          # core that the strip clears
    outer: Box          # outer edge of the strip; every drawn shape lies inside
    diffusion: Box      # bounding box of the dummy diffusion
    bus: list           # m1 bus on the outer edge: bottom, top, left, right
    devices: list       # one DeviceLine per dummy
    length: float       # gate length
    finger: float       # gate width
    pitch: float


@dataclass(frozen=True)
class _Section:
    """Depths across the strip, measured outward from the core, um."""
    clear: float        # core to the gate endcaps
    endcap: float
    finger: float
    bus_width: float
    piece: float        # length of one dummy's diffusion


def _section(kit, device, width, length):
    probe = Canvas(kit, "probe")
    strip = draw_strip(probe, device, 1.0, [length])
    bar, metal = gate_bar(probe, strip, above=False)
    below = strip.diffusion.y0 - min(bar.y0, metal.y0)
    clear = kit.snap(kit.size("ring_space"))
    endcap = kit.size("poly_endcap")
    finger = kit.grid * math.floor((width - clear - endcap - below) / kit.grid + 1e-6)
    if finger < device.min_w:
        raise ValueError(f"a {width} um dummy edge leaves no room for a gate on {kit.name}")
    bus_width = width - (clear + endcap + finger) - (strip.diffusion.y0 - metal.y1)
    return _Section(clear, endcap, finger, bus_width, strip.diffusion.width)


# ------------------------------------------------------------------
# One side
# ------------------------------------------------------------------

def _side(canvas, name, section, width, span, zone, length, pitch):
    """Strip along x from 0 to span, the core above y = 0 and the bus at y = -width.

    Dummies are centred in zone (x0, x1); returns the cell, its bus and its
    diffusion boxes.
    """
    kit = canvas.kit
    device = kit.devices["nmos"]
    side = Canvas(kit, name, layout=canvas.layout)
    top = -(section.clear + section.endcap)
    bottom = top - section.finger
    bus = side.rect("m1", Box(0.0, -width, span, -width + section.bus_width))

    count = int(math.floor((zone[1] - zone[0] - section.piece) / pitch + 1e-9)) + 1
    start = kit.snap((zone[0] + zone[1]) / 2 - (section.piece + (count - 1) * pitch) / 2)
    diffusions = []
    for index in range(max(count, 0)):
        strip = draw_strip(side, device, section.finger, [length], start + index * pitch, bottom,
                           cuts=1)
        gate_bar(side, strip, above=False, cuts=1)
        for column in strip.columns:
            side.rect("m1", Box(column.x0, bus.y0, column.x1, column.y1))
        diffusions.append(strip.diffusion)
    return side, bus, diffusions


# ------------------------------------------------------------------
# Dummy edge
# ------------------------------------------------------------------

def dummy_edge(canvas, inner, width=4.0, length=None, pitch=None):
    """Single-gate NMOS dummies in a strip of the given width around inner, every terminal on m1.

    The bottom and top sides run over the corners, and their dummies stop
    short of the buses of the left and right sides, which cross them there.
    length defaults to the array unit's source length, and pitch to the
    closest that the diffusion spacing allows.
    """
    kit = canvas.kit
    device = kit.devices["nmos"]
    length = length or kit.unit["source_l"]
    width = kit.snap(width)
    inner = Box(*[kit.snap(v) for v in (inner.x0, inner.y0, inner.x1, inner.y1)])
    outer = inner.grown(width)
    section = _section(kit, device, width, length)
    closest = section.piece + kit.size("diff_space")
    pitch = kit.grid * math.ceil((pitch or closest) / kit.grid - 1e-6)
    if pitch < closest - 1e-9:
        raise ValueError(f"dummy pitch {pitch} um is below {closest:.3f} um on {kit.name}")

    # sides
    margin = section.bus_width + kit.size("m1_space")
    across = outer.width
    along = outer.height
    name = canvas.cell.name
    flat, flat_bus, flat_diffusions = _side(canvas, f"{name}_edge_x", section, width, across,
                                            (margin, across - margin), length, pitch)
    upright, upright_bus, upright_diffusions = _side(canvas, f"{name}_edge_y", section, width,
                                                     along, (width, along - width), length, pitch)
    placements = (
        (flat, flat_bus, flat_diffusions, 0, outer.x0, inner.y0),
        (flat, flat_bus, flat_diffusions, 2, outer.x1, inner.y1),
        (upright, upright_bus, upright_diffusions, 3, inner.x0, outer.y1),
        (upright, upright_bus, upright_diffusions, 1, inner.x1, outer.y0),
    )
    buses, diffusion, devices = [], None, []
    for side, bus, diffusions, turns, dx, dy in placements:
        canvas.place_turned(side, dx, dy, turns)
        buses.append(turned(bus, turns, dx, dy))
        for box in diffusions:
            box = turned(box, turns, dx, dy)
            diffusion = box if diffusion is None else diffusion.union(box)
            devices.append(DeviceLine(f"MD{len(devices)}", "nmos", section.finger, length, 1,
                                      (NET, NET, NET, NET)))

    # implants as one frame, so that the sides merge at the corners
    near = section.clear + section.endcap
    far = near + section.finger
    for layer, dx, dy in device.implants:
        enclosure = max(dx, dy)
        for box in frame(inner.grown(far + enclosure), inner.grown(near - enclosure)):
            canvas.rect(layer, box)

    # The marker covers the core too, so that the core's own markers merge with it.
    canvas.rect(kit.thick_oxide, outer.grown(kit.size("oxide_enclosure")))
    return DummyEdge(inner, outer, diffusion, buses, devices, length, section.finger, pitch)


# ------------------------------------------------------------------
# Test cell
# ------------------------------------------------------------------

def dummy_edge_cell(kit, inner_size, name, width=4.0):
    """The dummy edge around an empty box, inside a p-tap ring, all on VSS."""
    canvas = Canvas(kit, name)
    core_width, core_height = inner_size
    edge = dummy_edge(canvas, Box(0.0, 0.0, core_width, core_height), width)
    ring = guard_ring(canvas, edge.diffusion, "p", NET, pitch=RING_PITCH)

    # m1 from the bus across to the ring
    bottom, top, left, right = edge.bus
    for box in frame(ring.outer, Box(left.x1, bottom.y1, right.x0, top.y0)):
        canvas.rect("m1", box)
    canvas.pin(NET, "m1", ring.metals[0])
    return Primitive(name, kit, canvas, (NET,), edge.devices)


def edged_cell(kit, core, name, width=4.0):
    """A core cell inside the dummy edge and its p-tap ring, with the core's pins.

    The edge keeps 0.2 um clear of the core's outline, so that the
    n-tip implant of the dummies keeps its spacing from the core's own,
    and each side is made long enough for one dummy gate at least.
    """
    canvas = Canvas(kit, name, layout=core.canvas.layout)
    canvas.place(core.canvas)
    inner = core.canvas.bbox().grown(0.2)
    shortest = kit.unit["source_l"] + 1.0
    inner = inner.grown(max(0.0, (shortest - inner.width) / 2),
                        max(0.0, (shortest - inner.height) / 2))
    edge = dummy_edge(canvas, inner, width)
    ring = guard_ring(canvas, edge.diffusion, "p", NET, pitch=RING_PITCH)
    bottom, top, left, right = edge.bus
    for box in frame(ring.outer, Box(left.x1, bottom.y1, right.x0, top.y0)):
        canvas.rect("m1", box)
    for port in core.ports:
        found = core.canvas.ports[port]
        canvas.pin(port, found.metal, found.box)
    return Primitive(name, kit, canvas, core.ports, core.devices + edge.devices)

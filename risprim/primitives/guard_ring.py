# ------------------------------------------------------------------
# guard_ring.py: closed tap ring generator
# ------------------------------------------------------------------

from dataclasses import dataclass

from risprim.draw import Box, Canvas
from risprim.primitives import Primitive
from risprim.primitives.mos import cell_name, draw_strip, gate_bar, mos

BODY = {"p": "nmos", "n": "pmos"}      # device whose body each ring taps
PORT = {"p": "B", "n": "W"}


@dataclass
class Ring:
    outer: Box          # outer edge of the tap
    inner: Box          # inner edge of the tap
    taps: list          # tap sides: bottom, top, left, right
    metals: list        # m1 sides in the same order
    net: str


def frame(outer, inner):
    """Four boxes between two nested boxes; bottom and top run over the corners."""
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0),
            Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, outer.y0, inner.x0, outer.y1),
            Box(inner.x1, outer.y0, outer.x1, outer.y1)]


# ------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------

def clearance(kit):
    """Enclosed diffusion to the ring's tap.

    Besides ring_space, the tap keeps the poly-contact spacing from the
    contacts of a gate bar drawn beyond the diffusion.
    """
    probe = Canvas(kit, "probe")
    strip = draw_strip(probe, kit.devices["nmos"], 1.0, [1.0])
    gate_bar(probe, strip, above=True)
    reach = probe.bbox([kit.stack[0].cut]).y1 - strip.diffusion.y1
    return kit.snap(max(kit.size("ring_space"), reach + kit.size("poly_contact_diff_space")))


def guard_ring(canvas, inner, kind, net, pitch=None):
    """Tap ring around inner, the box of the diffusion that it encloses.

    Every layer of the ring (tap, contact metals, m1) is one closed loop.
    The n-well and the thick-oxide marker are drawn as solid boxes over the
    ring and everything inside it, so that they merge with those of the
    enclosed devices. pitch spaces the contacts in pairs that far apart,
    with the lower contact metals only over each pair; without it the
    contacts run the whole ring.
    """
    if kind not in BODY:
        raise ValueError(f"ring kind {kind!r} is neither 'p' nor 'n'")
    kit = canvas.kit
    device = kit.devices[BODY[kind]]
    width = kit.size("tap_width")
    edge = Box(*[kit.snap(v) for v in (inner.x0, inner.y0, inner.x1, inner.y1)])
    edge = edge.grown(clearance(kit))
    outer = edge.grown(width)

    # tap
    taps = [canvas.rect(device.tap, box) for box in frame(outer, edge)]

    # contacts: rows along the bottom and top over the corners, columns between
    enclosure = kit.size("tap_contact_enclosure")
    half = kit.size("contact") / 2
    corner = width + max(level.space for level in kit.stack)
    for y in (outer.y0 + width / 2, outer.y1 - width / 2):
        _contact_run(canvas, Box(outer.x0 + enclosure, y - half, outer.x1 - enclosure, y + half),
                     False, pitch)
    for x in (outer.x0 + width / 2, outer.x1 - width / 2):
        _contact_run(canvas, Box(x - half, outer.y0 + corner, x + half, outer.y1 - corner),
                     True, pitch)

    # contact metals and m1
    for level in kit.stack:
        if pitch and level is not kit.stack[-1]:
            continue
        metals = [canvas.rect(level.metal, box) for box in frame(outer, edge)]

    # implants, well and thick oxide
    for layer, dx, dy in device.tap_implants:
        for tap in taps:
            canvas.rect(layer, tap.grown(dx, dy))
    oxide = outer.grown(kit.size("oxide_enclosure"))
    if device.well:
        well = canvas.rect(device.well, outer.grown(kit.size("well_enclosure")))
        oxide = oxide.union(well)
    canvas.rect(kit.thick_oxide, oxide)
    return Ring(outer, edge, taps, metals, net)


def _contact_run(canvas, area, vertical, pitch):
    """Contacts along one side of a ring, whole or in pairs at the pitch."""
    if not pitch:
        canvas.contacts(area, vertical=vertical)
        return
    start, length = (area.y0, area.height) if vertical else (area.x0, area.width)
    count = max(1, int(length // pitch))
    step = length / count
    for index in range(count):
        low = start + index * step
        if vertical:
            piece = Box(area.x0, low, area.x1, low + step)
        else:
            piece = Box(low, area.y0, low + step, area.y1)
        canvas.contacts(piece, vertical=vertical, most=2)


# ------------------------------------------------------------------
# Test cells
# ------------------------------------------------------------------

def guard_ring_cell(kit, inner_size, kind, name):
    """The ring alone around an empty box of inner_size (w, h), its m1 a pin."""
    canvas = Canvas(kit, name)
    width, height = inner_size
    port = PORT.get(kind)
    ring = guard_ring(canvas, Box(0.0, 0.0, width, height), kind, port)
    canvas.pin(port, kit.stack[-1].metal, ring.metals[0])
    return Primitive(name, kit, canvas, (port,), [])


def ringed_mos(kit, params, kind, name=None):
    """A MOS unit inside a ring of its own body tap, joined to its B pin on m1."""
    if BODY.get(kind) != params.kind:
        raise ValueError(f"a {kind!r} ring does not tap the body of a {params.kind}")
    unit = mos(kit, params, name or f"{cell_name(params)}_ring")
    canvas = unit.canvas
    device = kit.devices[params.kind]
    ring = guard_ring(canvas, canvas.bbox([device.diffusion, device.tap]), kind, "B")

    # body tap metal down to the ring's bottom side
    body = canvas.ports["B"].box
    metal = kit.stack[-1].metal
    canvas.rect(metal, Box(body.x0, ring.metals[0].y0, body.x1, body.y1))
    return unit

# ------------------------------------------------------------------
# mos.py: 5 V MOS unit layout generator
# ------------------------------------------------------------------

from dataclasses import dataclass

from risprim.draw import Box, Canvas, enclosing
from risprim.primitives import DeviceLine, Primitive


@dataclass(frozen=True)
class MosParams:
    kind: str           # "nmos" or "pmos"
    w: float            # total width, um
    l: float
    fingers: int = 1
    dummies: bool = False   # one shorted gate at each end of the diffusion


@dataclass
class Strip:
    """A diffusion crossed by gates, with a contact column on every region."""
    diffusion: Box
    gates: list         # poly boxes over the diffusion
    columns: list       # m1 boxes, one per source or drain region


# ------------------------------------------------------------------
# Diffusion strip
# ------------------------------------------------------------------

def region_width(kit):
    return kit.size("contact") + 2 * kit.size("contact_gate_space")


def end_width(kit):
    return max(kit.size("diff_contact_enclosure") + kit.size("contact")
               + kit.size("contact_gate_space"), kit.size("diff_overhang"))


def draw_strip(canvas, device, width, lengths, x0=0.0, y0=0.0, cuts=None):
    """Diffusion of one finger width with gates of the given lengths, left to right.

    cuts caps the contacts of each source or drain column.
    """
    kit = canvas.kit
    inner = region_width(kit)
    outer = end_width(kit)
    enclosure = kit.size("diff_contact_enclosure")
    endcap = kit.size("poly_endcap")

    total = 2 * outer + sum(lengths) + inner * (len(lengths) - 1)
    diffusion = canvas.rect(device.diffusion, Box(x0, y0, x0 + total, y0 + width))

    gates, centres = [], [x0 + outer - kit.size("contact_gate_space") - kit.size("contact") / 2]
    x = x0 + outer
    for index, length in enumerate(lengths):
        gates.append(canvas.rect("poly", Box(x, y0 - endcap, x + length, y0 + width + endcap)))
        x += length
        if index < len(lengths) - 1:
            centres.append(x + inner / 2)
            x += inner
    centres.append(x + kit.size("contact_gate_space") + kit.size("contact") / 2)

    columns = []
    for centre in centres:
        area = Box(centre - kit.size("contact") / 2, y0 + enclosure,
                   centre + kit.size("contact") / 2, y0 + width - enclosure)
        columns.append(canvas.contacts(area, vertical=True, most=cuts))
    return Strip(diffusion, gates, columns)


def gate_bar(canvas, strip, gates=None, above=True, inset=0.0, clear=False, lower=0.0, cuts=None):
    """Poly bar joining gates beyond one edge of the diffusion, contacted to m1.

    inset keeps the contacts that far in from the bar's ends, to leave room
    for a wire rising beside a single-gate pad. clear moves the bar beyond
    the endcaps of gates that it does not join, and lower moves it that
    much further out. cuts caps its contacts.
    """
    kit = canvas.kit
    gates = strip.gates if gates is None else gates
    enclosure = kit.size("poly_contact_enclosure")
    size = kit.size("contact")
    offset = max(kit.size("poly_endcap"),
                 kit.size("poly_contact_diff_space") - enclosure)
    if clear:
        offset = max(offset, kit.size("poly_endcap") + kit.size("poly_space"))
    offset += lower
    height = size + 2 * enclosure
    left = gates[0].x0
    right = max(gates[-1].x1, left + height)
    if above:
        bar = Box(left, strip.diffusion.y1 + offset, right, strip.diffusion.y1 + offset + height)
    else:
        bar = Box(left, strip.diffusion.y0 - offset - height, right, strip.diffusion.y0 - offset)
    canvas.rect("poly", bar)
    for gate in gates:
        if above:
            canvas.rect("poly", Box(gate.x0, gate.y1 - 0.01, gate.x1, bar.y0 + 0.01))
        else:
            canvas.rect("poly", Box(gate.x0, bar.y1 - 0.01, gate.x1, gate.y0 + 0.01))
    area = bar.grown(-enclosure)
    if inset > enclosure:
        area = Box(bar.x0 + inset, area.y0, bar.x1 - inset, area.y1)
    metal = canvas.contacts(area, vertical=False, most=cuts)
    if kit.size("npc_enclosure") > 0:
        canvas.rect("npc", canvas.last_cuts.grown(kit.size("npc_enclosure")))
    return bar, metal


def tap_row(canvas, device, x0, x1, y_centre):
    """Body tap of the device's well, as a horizontal row contacted to m1."""
    kit = canvas.kit
    half = kit.size("tap_width") / 2
    tap = canvas.rect(device.tap, Box(x0, y_centre - half, x1, y_centre + half))
    enclosure = kit.size("tap_contact_enclosure")
    metal = canvas.contacts(Box(x0 + enclosure, y_centre - kit.size("contact") / 2,
                                x1 - enclosure, y_centre + kit.size("contact") / 2),
                            vertical=False)
    # every metal of the stack runs the full length, so that rows abut
    for level in kit.stack:
        half_metal = max(level.size / 2 + level.side, level.width / 2)
        metal = canvas.rect(level.metal, Box(x0, y_centre - half_metal, x1, y_centre + half_metal))
    for layer, dx, dy in device.tap_implants:
        canvas.rect(layer, tap.grown(dx, dy))
    return tap, metal


def tap_metal_half(kit):
    """Half height of the m1 over a tap row's contacts."""
    stack_m1 = kit.stack[-1]
    return max(kit.size("contact") / 2 + stack_m1.side, stack_m1.width / 2)


def below_pad(kit, bar):
    """Highest tap edge that clears a poly pad below the diffusion and its contacts."""
    contact_bottom = bar.y0 + kit.size("poly_contact_enclosure")
    return min(bar.y0 - kit.size("poly_diff_space"),
               contact_bottom - kit.size("poly_contact_diff_space"))


def strip_above_tap(kit, low):
    """Bottom of a strip's diffusion over a tap row at the origin.

    low is how far the strip's contact metals reach below its diffusion.
    """
    half = kit.size("tap_width") / 2
    return max(2 * half + kit.size("diff_tap_space"),
               half + tap_metal_half(kit) + kit.size("m1_space") - low)


def tap_centre_below(kit, diffusion, lowest_m1, tap_limit):
    """Centre of a body tap row below a strip, clear of its m1, diffusion and poly."""
    half = kit.size("tap_width") / 2
    return min(lowest_m1 - kit.size("m1_space") - tap_metal_half(kit),
               diffusion.y0 - kit.size("diff_tap_space") - half,
               tap_limit - half)


def implants(canvas, device, diffusion_boxes):
    """Implants of one device type as one box over all of the given diffusions.

    One box lets strips closer than the implant spacing merge.
    """
    channel = enclosing(diffusion_boxes)
    for layer, dx, dy in device.implants:
        canvas.rect(layer, channel.grown(dx, dy))


def oxide_and_well(canvas, device, boxes):
    """One n-well where the device needs it, and one thick-oxide box, over all boxes."""
    kit = canvas.kit
    everything = enclosing(boxes)
    oxide = everything.grown(kit.size("oxide_enclosure"))
    if device.well:
        well = everything.grown(kit.size("well_enclosure"))
        canvas.rect(device.well, well)
        oxide = oxide.union(well)
    canvas.rect(kit.thick_oxide, oxide)


def wells(canvas, device, diffusion_boxes, tap_boxes):
    """Implants over the diffusion, the n-well where needed, and the thick-oxide marker."""
    implants(canvas, device, diffusion_boxes)
    oxide_and_well(canvas, device, diffusion_boxes + tap_boxes)


def metal_extent(kit, device, width, lengths):
    """Lowest and highest metal edge of a strip's contact columns, relative to its diffusion."""
    probe = Canvas(kit, "probe")
    strip = draw_strip(probe, device, width, lengths)
    metals = [level.metal for level in kit.stack]
    box = probe.bbox(metals)
    return box.y0 - strip.diffusion.y0, box.y1 - strip.diffusion.y1


# ------------------------------------------------------------------
# MOS unit
# ------------------------------------------------------------------

def mos(kit, params, name=None):
    """One MOS device with its fingers, gate bar, source and drain straps and body tap.

    With dummies, one more gate of the same length stands at each end of the
    diffusion, tied to the source, and its outer region takes the net of the
    region beside it, so that LVS sees a shorted device.
    """
    device = kit.devices[params.kind]
    if params.l < device.min_l or params.w / params.fingers < device.min_w:
        raise ValueError(f"{params} is below the {kit.name} minimum size")
    name = name or cell_name(params)
    canvas = Canvas(kit, name)
    finger = params.w / params.fingers
    extra = 1 if params.dummies else 0
    lengths = [params.l] * (params.fingers + 2 * extra)
    strip = draw_strip(canvas, device, finger, lengths)
    gates = strip.gates[extra:len(strip.gates) - extra]
    regions = strip.columns[extra:len(strip.columns) - extra]

    # gate
    lower = bar_clearance(kit, device, finger, lengths, extra)
    _, gate_metal = gate_bar(canvas, strip, gates=gates, above=True, lower=lower)

    # sources on even regions, drains on odd ones
    sources = regions[0::2]
    drains = regions[1::2]
    if params.dummies:
        sources = [strip.columns[0]] + sources
        (sources if len(regions) % 2 else drains).append(strip.columns[-1])

    # source strap below, joined by the dummy gates
    m1_space = kit.size("m1_space")
    strap_top = min(c.y0 for c in drains) - m1_space
    strap = Box(sources[0].x0, strap_top - 0.3, max(c.x1 for c in sources), strap_top)
    tap_limit = strip.gates[0].y0 - kit.size("poly_diff_space")
    for dummy in (strip.gates[:extra] + strip.gates[len(strip.gates) - extra:]):
        bar, pad = gate_bar(canvas, strip, gates=[dummy], above=False)
        strap = strap.union(Box(pad.x0, min(strap.y0, pad.y0), pad.x1, strap.y1))
        tap_limit = min(tap_limit, below_pad(kit, bar))
    canvas.rect("m1", strap)
    for column in sources:
        canvas.rect("m1", Box(column.x0, strap.y0, column.x1, column.y1))

    # drains strapped on m2 across the diffusion
    pads = [canvas.via("m1", "m2", c.cx, strip.diffusion.cy) for c in drains]
    drain_strap = enclosing(pad["m2"] for pad in pads)
    canvas.rect("m2", drain_strap)

    # body tap below the source strap
    y_tap = tap_centre_below(kit, strip.diffusion, strap.y0, tap_limit)
    tap, tap_metal = tap_row(canvas, device, strip.diffusion.x0, strip.diffusion.x1, y_tap)
    wells(canvas, device, [strip.diffusion], [tap])

    # pins
    canvas.pin("D", "m2", drain_strap)
    canvas.pin("G", "m1", gate_metal)
    canvas.pin("S", "m1", strap)
    canvas.pin("B", "m1", tap_metal)

    lines = [DeviceLine("M0", params.kind, params.w, params.l, params.fingers, ("D", "G", "S", "B"))]
    if params.dummies:
        right = "D" if params.fingers % 2 else "S"
        lines.append(DeviceLine("MDL", params.kind, finger, params.l, 1, ("S", "S", "S", "B")))
        lines.append(DeviceLine("MDR", params.kind, finger, params.l, 1, (right, "S", right, "B")))
    return Primitive(name, kit, canvas, ("D", "G", "S", "B"), lines)


def bar_clearance(kit, device, finger, lengths, extra):
    """How much further out the gate bar must sit to clear the contact columns on m1.

    A narrow finger's columns are stretched to the minimum metal area and
    can reach past the diffusion towards the bar.
    """
    probe = Canvas(kit, "probe")
    strip = draw_strip(probe, device, finger, lengths)
    _, metal = gate_bar(probe, strip, gates=strip.gates[extra:len(strip.gates) - extra], above=True)
    need = max(column.y1 for column in strip.columns) + kit.size("m1_space") - metal.y0
    return kit.snap(need + kit.grid) if need > 0 else 0.0


def cell_name(params):
    def number(value):
        return f"{value:g}".replace(".", "p")
    suffix = "_d" if params.dummies else ""
    return f"{params.kind}_w{number(params.w)}_l{number(params.l)}_f{params.fingers}{suffix}"

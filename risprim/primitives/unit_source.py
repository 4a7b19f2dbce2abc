# ------------------------------------------------------------------
# unit_source.py: cascoded unit current source generator
# ------------------------------------------------------------------

from dataclasses import dataclass

from risprim.draw import Box, Canvas
from risprim.primitives import DeviceLine, Primitive
from risprim.primitives.mos import (below_pad, draw_strip, gate_bar, implants, metal_extent,
                                    oxide_and_well, region_width, strip_above_tap, tap_centre_below,
                                    tap_row, wells)

# Space between the MS diffusions of neighbouring tiles: the n-tip
# implant over each (0.185 um beyond it on sky130) must keep 0.7 um.
ARRAY_SPACE = 1.1


@dataclass(frozen=True)
class UnitParams:
    source_w: float             # MS
    source_l: float
    cascode_l: float = 0.0      # MK, same width as MS; 0 leaves it out
    switches: bool = False      # MWF, MWA and MWC of the array unit
    switch_w: float = 0.42
    switch_l: float = 1.0


def array_unit(kit):
    sizes = kit.unit
    return UnitParams(sizes["source_w"], sizes["source_l"], switches=True,
                      switch_w=sizes["switch_w"], switch_l=sizes["switch_l"])


def reference_unit(kit):
    sizes = kit.unit
    return UnitParams(sizes["source_w"], sizes["source_l"], cascode_l=sizes["cascode_l"])


def unit_source(kit, params, name):
    """MS over a body tap, with MK in the same diffusion when a cascode length is given."""
    device = kit.devices["nmos"]
    canvas = Canvas(kit, name)
    lengths = [params.source_l] + ([params.cascode_l] if params.cascode_l else [])

    # tap row and MS strip
    tap_half = kit.size("tap_width") / 2
    low, _ = metal_extent(kit, device, params.source_w, lengths)
    y_strip = strip_above_tap(kit, low)
    strip = draw_strip(canvas, device, params.source_w, lengths, 0.0, y_strip)

    # gate pads of MS and MK
    pads = [gate_bar(canvas, strip, gates=[gate], above=True) for gate in strip.gates]

    diffusions = [strip.diffusion]
    ports = {"VBN": ("m1", pads[0][1])}
    devices = [DeviceLine("MS", "nmos", params.source_w, params.source_l, 1,
                          ("N" if params.cascode_l else "D", "VBN", "VSS", "VSS"))]
    drain_column = strip.columns[1]
    if params.cascode_l:
        ports["VBC"] = ("m1", pads[1][1])
        devices.append(DeviceLine("MK", "nmos", params.source_w, params.cascode_l, 1,
                                  ("D", "VBC", "N", "VSS")))
        drain_column = strip.columns[2]

    ports["D"] = ("m1", drain_column)

    # source to the tap
    right = max(box.x1 for box in diffusions)
    tap, tap_metal = tap_row(canvas, device, 0.0, right, tap_half)
    source = strip.columns[0]
    canvas.rect("m1", Box(source.x0, tap_metal.y1 - 0.01, source.x1, source.y0 + 0.01))
    ports["VSS"] = ("m1", tap_metal)
    wells(canvas, device, diffusions, [tap])

    order = [p for p in ("D", "VBN", "VBC", "VSS") if p in ports]
    for port in order:
        metal, box = ports[port]
        canvas.pin(port, metal, box)
    return Primitive(name, kit, canvas, tuple(order), devices)


# ------------------------------------------------------------------
# Array tile
# ------------------------------------------------------------------
# The array form of the unit, drawn as a tile that abuts on its pitch.
# Bottom to top: the body tap (VSS), MS, the VBN strap, the N link,
# the switch strip N0 C M A X F N1, the gate pads, the four m2 row
# tracks (F and A of the left-half row, then of the right-half row),
# and the via stacks of C and X to their m3 column tracks. MWC joins N0
# and M, MWA M and X, MWF X and N1, so N1 sits straight above the MS
# drain.

TRACKS = ("F_a", "A_a", "F_b", "A_b")

# MS carries 0.5 uA, so two cuts per contact run are plenty, and every
# further cut adds nodes to the extracted RC network of the array.
SOURCE_CUTS = 2

# width of the m3 VSS column, which carries 16 units' current (um)
VSS_COLUMN = 1.0


@dataclass
class Tile:
    primitive: Primitive
    pitch: tuple            # (x, y), um
    tracks: dict            # m2 row track name -> Box across the tile
    columns: dict           # m3 column track name (X, C, VSS) -> Box along the tile
    source: Box             # MS's diffusion


def array_tile(kit, half="a", name=None, params=None, layout=None, pins=True):
    """The array unit as a tile; its F and A pads rise to the tracks of its half row.

    A tile placed in the array carries no pins, because the array's
    flattened layout must hold no label but its own.
    """
    params = params or array_unit(kit)
    device = kit.devices["nmos"]
    name = name or f"unit_tile_{half}"
    canvas = Canvas(kit, name, layout)
    m1_space, m2_space = kit.size("m1_space"), kit.size("m2_space")
    stack_m1 = kit.stack[-1]
    via1 = kit.vias[0]

    # MS over the tap row, with the tile's side margin
    margin = kit.snap(kit.size("diff_space") / 2 + ARRAY_SPACE / 2)
    tap_half = kit.size("tap_width") / 2
    low, _ = metal_extent(kit, device, params.source_w, [params.source_l])
    y_strip = strip_above_tap(kit, low)
    strip = draw_strip(canvas, device, params.source_w, [params.source_l], margin, y_strip,
                       cuts=SOURCE_CUTS)
    pitch_x = kit.snap(strip.diffusion.x1 + margin)
    source, drain = strip.columns

    # VBN strap, its contacts kept clear of the N drop at the drain
    inset = kit.snap(m1_space + 2 * stack_m1.end + kit.size("contact"))
    vbn_bar, vbn = gate_bar(canvas, strip, above=True, inset=inset, cuts=SOURCE_CUTS)

    # N link band and the switch strip above it
    link_y0 = vbn.y1 + m1_space
    link_y1 = link_y0 + stack_m1.width + 0.06
    lengths = [params.switch_l] * 3
    sw_low, _ = metal_extent(kit, device, params.switch_w, lengths)
    y_switch = kit.snap(max(link_y1 + m1_space - sw_low,
                            vbn_bar.y1 + kit.size("poly_space") + kit.size("poly_endcap")))
    probe = Canvas(kit, "probe")
    sample = draw_strip(probe, device, params.switch_w, lengths)
    last_offset = sample.columns[-1].cx - sample.diffusion.x0
    x_switch = kit.snap(drain.cx - last_offset)
    switch = draw_strip(canvas, device, params.switch_w, lengths, x_switch, y_switch)
    n0, _, x_region, n1 = switch.columns
    if x_switch < margin:
        raise ValueError("the switch strip does not fit over MS")

    # N: drop from N1 to the MS drain, link from N0 to N1
    canvas.rect("m1", Box(drain.x0, drain.y1 - 0.01, drain.x1, n1.y0 + 0.01))
    canvas.rect("m1", Box(n0.x0, link_y0, n1.x1, link_y1))
    canvas.rect("m1", Box(n0.x0, link_y0, n0.x1, n0.y0 + 0.01))

    # gate pads, kept clear of the X riser between A and F
    column_half = (x_region.x1 - x_region.x0) / 2
    pad_inset = m1_space + column_half + stack_m1.end - region_width(kit) / 2
    pads = {}
    for gate, port in zip(switch.gates, ("C", "A", "F")):
        _, pads[port] = gate_bar(canvas, switch, gates=[gate], above=True, inset=pad_inset)
    pad_top = max(p.y1 for p in pads.values())

    # m2 row tracks
    via_pad = via1.size + 2 * max(via1.side, via1.end)
    track_pitch = kit.snap(via_pad + m2_space + 0.04)
    tracks = {}
    y = kit.snap(pad_top + m1_space + via_pad / 2)
    for track in TRACKS:
        tracks[track] = canvas.rect("m2", Box(0.0, y - via_pad / 2, pitch_x, y + via_pad / 2))
        y += track_pitch

    # F and A rise to their own half's tracks
    for port in ("F", "A"):
        target = tracks[f"{port}_{half}"]
        pad = pads[port]
        canvas.rect("m1", Box(pad.cx - stack_m1.width, pad.y0, pad.cx + stack_m1.width, target.cy))
        canvas.via("m1", "m2", pad.cx, target.cy, vertical=False, lengthen=False)

    # C and X rise above the tracks to their m3 stacks
    stack_half = max(level.size / 2 + max(level.side, level.end, level.below_side, level.below_end)
                     for level in kit.vias[:2])
    stack_y = kit.snap(tracks[TRACKS[-1]].y1 + m2_space + stack_half)
    tops = {}
    for port, x in (("C", pads["C"].cx), ("X", x_region.cx)):
        bottom = pads[port].y0 if port == "C" else x_region.y0
        canvas.rect("m1", Box(x - stack_m1.width, bottom, x + stack_m1.width, stack_y))
        tops[port] = canvas.via("m1", "m3", x, stack_y, vertical=False)

    # VBN strap on m2 across the tile
    vbn_track = canvas.via("m1", "m2", vbn.x0 + via_pad, vbn.cy, vertical=False, lengthen=False)
    vbn_track = canvas.rect("m2", Box(0.0, vbn_track["m2"].y0, pitch_x, vbn_track["m2"].y1))

    # body tap, source down to it, and its m3 stack
    # The tap is an island under the VSS stack with two cuts. A tap row
    # that abutted across the array would tie the VSS columns into a mesh,
    # which the extracted RC network of the array cannot afford.
    span = kit.size("contact") + kit.size("contact_space") / 2 + kit.size("tap_contact_enclosure")
    tap, tap_metal = tap_row(canvas, device, source.cx - span, source.cx + span, tap_half)
    canvas.rect("m1", Box(source.x0, tap_metal.y1 - 0.01, source.x1, source.y0 + 0.01))
    vss_stack = canvas.via("m1", "m3", source.cx, tap_metal.cy, vertical=False)
    implants(canvas, device, [strip.diffusion, switch.diffusion])
    oxide_and_well(canvas, device, [strip.diffusion, switch.diffusion, tap])

    # tile height: every metal clears the next tile's lowest shape of the same metal
    pitch_y = 0.0
    for level in list(kit.stack) + list(kit.vias[:2]):
        box = canvas.bbox([level.metal])
        space = kit.size("m1_space") if level.metal in ("li", "m1") else m2_space
        pitch_y = max(pitch_y, box.y1 + space - box.y0)
    pitch_y = kit.snap(pitch_y + 0.05)

    # m3 column tracks along the tile
    columns = {}
    for port, x, pad in (("X", x_region.cx, tops["X"]["m3"]), ("C", pads["C"].cx, tops["C"]["m3"]),
                         ("VSS", source.cx, vss_stack["m3"])):
        half_width = (pad.x1 - pad.x0) / 2
        if port == "VSS":
            half_width = max(half_width, VSS_COLUMN / 2)
        columns[port] = canvas.rect("m3", Box(x - half_width, 0.0, x + half_width, pitch_y))

    tracks["VBN"] = vbn_track
    if pins:
        canvas.pin("X", "m3", columns["X"])
        canvas.pin("F", "m2", tracks[f"F_{half}"])
        canvas.pin("A", "m2", tracks[f"A_{half}"])
        canvas.pin("C", "m3", columns["C"])
        canvas.pin("VBN", "m2", vbn_track)
        canvas.pin("VSS", "m1", tap_metal)
    devices = [
        DeviceLine("MS", "nmos", params.source_w, params.source_l, 1, ("N", "VBN", "VSS", "VSS")),
        DeviceLine("MWC", "nmos", params.switch_w, params.switch_l, 1, ("M", "C", "N", "VSS")),
        DeviceLine("MWA", "nmos", params.switch_w, params.switch_l, 1, ("X", "A", "M", "VSS")),
        DeviceLine("MWF", "nmos", params.switch_w, params.switch_l, 1, ("N", "F", "X", "VSS")),
    ]
    primitive = Primitive(name, kit, canvas, ("X", "F", "A", "C", "VBN", "VSS"), devices)
    return Tile(primitive, (pitch_x, pitch_y), tracks, columns, strip.diffusion)


# ------------------------------------------------------------------
# Reference row
# ------------------------------------------------------------------
# Units drawn as the array draws MS (same width, length, orientation
# and contact runs), side by side on one tap row, with one dummy unit
# at each end. Every net leaves on the right: the MS gates (G) and the
# MK gates (C) on m2 straps over the gate pads, the node between MS and
# MK (N) and the drains (D) on m2 straps across the diffusion, and VSS
# on the tap row.

def reference_row(kit, units, name, cascode=True, dummies=1):
    device = kit.devices["nmos"]
    sizes = kit.unit
    canvas = Canvas(kit, name)
    via1 = kit.vias[0]
    pad = via1.size + 2 * max(via1.side, via1.end)
    lengths = [sizes["source_l"]] + ([sizes["cascode_l"]] if cascode else [])
    width = sizes["source_w"]
    margin = kit.snap(kit.size("diff_space") / 2 + ARRAY_SPACE / 2)

    # strips, well above the tap so that the dummies' pads fit below
    strips, y_strip = [], 10.0
    for index in range(units + 2 * dummies):
        x0 = strips[-1].diffusion.x1 + 2 * margin if strips else margin
        strips.append(draw_strip(canvas, device, width, lengths, x0, y_strip, cuts=SOURCE_CUTS))
    active = strips[dummies:len(strips) - dummies]
    ends = strips[:dummies] + strips[len(strips) - dummies:]

    # gate pads above the active units, below the dummies
    gate_pads = [[gate_bar(canvas, strip, gates=[gate], above=True)[1] for gate in strip.gates]
                 for strip in active]
    lowest, tap_limit, pad_tops = y_strip, y_strip, []
    for strip in ends:
        tops = []
        for gate in strip.gates:
            bar, metal = gate_bar(canvas, strip, gates=[gate], above=False)
            lowest = min(lowest, metal.y0)
            tap_limit = min(tap_limit, below_pad(kit, bar))
            tops.append(metal.y1)
        pad_tops.append(max(tops))
    y_tap = tap_centre_below(kit, strips[0].diffusion, lowest, tap_limit)
    tap, tap_metal = tap_row(canvas, device, strips[0].diffusion.x0, strips[-1].diffusion.x1, y_tap)

    # dummies: pads and every column down to the tap; sources of the units likewise
    for strip, pad_top in zip(ends, pad_tops):
        first, last = strip.columns[0], strip.columns[-1]
        canvas.rect("m1", Box(first.x0, tap_metal.y1 - kit.grid, last.x1, pad_top))
        for column in strip.columns:
            canvas.rect("m1", Box(column.x0, tap_metal.y1 - kit.grid, column.x1, column.y1))
    for strip in active:
        source = strip.columns[0]
        canvas.rect("m1", Box(source.x0, tap_metal.y1 - kit.grid, source.x1, source.y0 + kit.grid))

    # straps beside the diffusion's middle: N below, D above, each
    # reached on an m2 jog from the middle of its short contact column
    right = strips[-1].diffusion.x1
    middle = kit.snap(y_strip + width / 2)
    offset = kit.snap(pad + kit.size("m2_space") + 0.1) if cascode else 0.0
    ports = {}
    columns = {"N": (1, -offset), "D": (2, offset)} if cascode else {"D": (1, 0.0)}
    for port, (column, shift) in columns.items():
        y = middle + shift
        for strip in active:
            via = canvas.via("m1", "m2", strip.columns[column].cx, middle, vertical=False,
                             lengthen=False)["m2"]
            canvas.rect("m2", Box(via.x0, min(y, middle) - pad / 2, via.x1, max(y, middle) + pad / 2))
        first = active[0].columns[column]
        ports[port] = canvas.rect("m2", Box(first.cx - pad / 2, y - pad / 2, right, y + pad / 2))

    # straps over the gate pads: G on the pads, C above on m1 risers
    y_gate = kit.snap(gate_pads[0][0].cy)
    vias = [canvas.via("m1", "m2", pads[0].cx, y_gate, vertical=False)["m2"] for pads in gate_pads]
    ports["G"] = canvas.rect("m2", Box(vias[0].x0, y_gate - pad / 2, right, y_gate + pad / 2))
    if cascode:
        y_cascode = kit.snap(y_gate + pad + kit.size("m2_space") + 0.2)
        for pads in gate_pads:
            mk = pads[1]
            canvas.rect("m1", Box(mk.cx - via1.size / 2 - via1.below_side, mk.y0,
                                  mk.cx + via1.size / 2 + via1.below_side, y_cascode))
            canvas.via("m1", "m2", mk.cx, y_cascode, vertical=True, lengthen=False)
        ports["C"] = canvas.rect("m2", Box(gate_pads[0][1].cx - pad / 2, y_cascode - pad / 2,
                                           right, y_cascode + pad / 2))
    wells(canvas, device, [strip.diffusion for strip in strips], [tap])

    for port, box in ports.items():
        canvas.pin(port, "m2", box)
    canvas.pin("VSS", "m1", tap_metal)
    order = tuple(ports) + ("VSS",)

    devices = []
    for _ in active:
        devices.append(DeviceLine("MS", "nmos", width, lengths[0], 1,
                                  ("N" if cascode else "D", "G", "VSS", "VSS")))
        if cascode:
            devices.append(DeviceLine("MK", "nmos", width, lengths[1], 1, ("D", "C", "N", "VSS")))
    for _ in ends:
        devices.append(DeviceLine("MSD", "nmos", width, lengths[0], 1, ("VSS",) * 4))
        if cascode:
            devices.append(DeviceLine("MKD", "nmos", width, lengths[1], 1, ("VSS",) * 4))
    return Primitive(name, kit, canvas, order, devices)

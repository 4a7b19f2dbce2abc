# ------------------------------------------------------------------
# unit_source.py: cascoded unit current source generator
# ------------------------------------------------------------------

from dataclasses import dataclass

from risprim.draw import Box, Canvas
from risprim.primitives import DeviceLine, Primitive
from risprim.primitives.mos import (draw_strip, gate_bar, metal_extent, region_width, tap_row,
                                    wells)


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
    """MS over a body tap, with MK in the same diffusion and the switch strip above."""
    device = kit.devices["nmos"]
    canvas = Canvas(kit, name)
    m1_space = kit.size("m1_space")
    lengths = [params.source_l] + ([params.cascode_l] if params.cascode_l else [])

    # tap row and MS strip
    tap_half = kit.size("tap_width") / 2
    low, _ = metal_extent(kit, device, params.source_w, lengths)
    stack_m1 = kit.stack[-1]
    tap_metal_half = max(kit.size("contact") / 2 + stack_m1.side, stack_m1.width / 2)
    y_strip = max(2 * tap_half + kit.size("diff_tap_space"),
                  tap_half + tap_metal_half + m1_space - low)
    strip = draw_strip(canvas, device, params.source_w, lengths, 0.0, y_strip)

    # gate pads of MS and MK
    pads = []
    for gate in strip.gates:
        pads.append(gate_bar(canvas, strip, gates=[gate], above=True))
    top = max(bar.y1 for bar, _ in pads)

    diffusions = [strip.diffusion]
    ports = {"VBN": ("m1", pads[0][1])}
    devices = [DeviceLine("MS", "nmos", params.source_w, params.source_l, 1,
                          ("N" if params.cascode_l or params.switches else "D", "VBN", "VSS", "VSS"))]
    drain_column = strip.columns[1]
    if params.cascode_l:
        ports["VBC"] = ("m1", pads[1][1])
        devices.append(DeviceLine("MK", "nmos", params.source_w, params.cascode_l, 1,
                                  ("D", "VBC", "N", "VSS")))
        drain_column = strip.columns[2]

    if params.switches:
        switch_pins, switch_box, switch_devices = _switch_strip(canvas, device, params, strip, top,
                                                                drain_column)
        ports.update(switch_pins)
        diffusions.append(switch_box)
        devices += switch_devices
    elif params.cascode_l:
        ports["D"] = ("m1", drain_column)
    else:
        ports["D"] = ("m1", drain_column)

    # source to the tap
    right = max(box.x1 for box in diffusions)
    tap, tap_metal = tap_row(canvas, device, 0.0, right, tap_half)
    source = strip.columns[0]
    canvas.rect("m1", Box(source.x0, tap_metal.y1 - 0.01, source.x1, source.y0 + 0.01))
    ports["VSS"] = ("m1", tap_metal)
    wells(canvas, device, diffusions, [tap])

    order = [p for p in ("X", "D", "F", "A", "C", "VBN", "VBC", "VSS") if p in ports]
    for port in order:
        metal, box = ports[port]
        canvas.pin(port, metal, box)
    return Primitive(name, kit, canvas, tuple(order), devices)


def _switch_strip(canvas, device, params, strip, top, drain_column):
    """MWF beside the series pair MWA and MWC: regions N, X, M, N under gates F, A, C."""
    kit = canvas.kit
    lengths = [params.switch_l] * 3
    low, _ = metal_extent(kit, device, params.switch_w, lengths)
    clearance = max([kit.size("m1_space")] + [level.width for level in kit.stack])
    y0 = max(top + kit.size("poly_space") + kit.size("poly_endcap"),
             top + clearance - low + 0.1)

    probe = Canvas(kit, "probe")
    length = draw_strip(probe, device, params.switch_w, lengths).diffusion.width
    last_centre = probe.bbox(["m1"]).x1 - (kit.stack[-1].side + kit.size("contact") / 2)
    x0 = kit.snap(drain_column.cx - last_centre)
    switch = draw_strip(canvas, device, params.switch_w, lengths, x0, y0)

    column_half = (switch.columns[1].x1 - switch.columns[1].x0) / 2
    inset = kit.size("m1_space") + column_half + kit.stack[-1].end - region_width(kit) / 2
    pins = {}
    for gate, port in zip(switch.gates, ("F", "A", "C")):
        _, metal = gate_bar(canvas, switch, gates=[gate], above=True, inset=inset)
        pins[port] = ("m1", metal)

    # X rises between the F and A pads
    x_column = switch.columns[1]
    x_top = max(metal.y1 for _, metal in pins.values())
    pins["X"] = ("m1", canvas.rect("m1", Box(x_column.x0, x_column.y0, x_column.x1, x_top)))

    # N joins both outer regions and the MS drain on m2
    ends = [switch.columns[0], switch.columns[3]]
    vias = [canvas.via("m1", "m2", c.cx, c.cy) for c in ends]
    below = canvas.via("m1", "m2", drain_column.cx, drain_column.cy)
    canvas.rect("m2", vias[0]["m2"].union(vias[1]["m2"]))
    canvas.rect("m2", Box(below["m2"].x0, below["m2"].y0, below["m2"].x1, vias[1]["m2"].y1))

    devices = [
        DeviceLine("MWF", "nmos", params.switch_w, params.switch_l, 1, ("X", "F", "N", "VSS")),
        DeviceLine("MWA", "nmos", params.switch_w, params.switch_l, 1, ("X", "A", "M", "VSS")),
        DeviceLine("MWC", "nmos", params.switch_w, params.switch_l, 1, ("M", "C", "N", "VSS")),
    ]
    return pins, switch.diffusion, devices

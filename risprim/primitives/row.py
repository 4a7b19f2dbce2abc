# ------------------------------------------------------------------
# row.py: interdigitated row of two-finger units
# ------------------------------------------------------------------

from dataclasses import dataclass, field

from risprim.draw import Box, enclosing
from risprim.primitives import DeviceLine
from risprim.primitives.mos import (below_pad, draw_strip, gate_bar, implants, tap_centre_below,
                                    tap_row, wells)


@dataclass
class Row:
    """Where each net of a drawn row can be reached, by metal."""
    points: dict = field(default_factory=dict)     # net -> [(metal, Box)]
    devices: list = field(default_factory=list)
    diffusion: Box = None
    tap: Box = None

    def add(self, net, metal, box):
        self.points.setdefault(net, []).append((metal, box))


def row_devices(kind, unit_w, l, pattern, gate_of, drain_of, source, body, dummies, prefix=""):
    """Device lines of a row: one multi-finger device per letter, plus the dummies."""
    lines = []
    for letter in sorted(set(pattern), key=pattern.index):
        count = pattern.count(letter)
        lines.append(DeviceLine(f"M{prefix}{letter}", kind, unit_w * count, l, 2 * count,
                                (drain_of[letter], gate_of[letter], source, body)))
    if dummies:
        for side in ("L", "R"):
            lines.append(DeviceLine(f"MD{prefix}{side}", kind, unit_w / 2, l, 1,
                                    (source, body, source, body)))
    return lines


def unit_row(canvas, kind, unit_w, l, pattern, gate_of, drain_of, source="S", body="B",
             dummies=True, x0=0.0, y0=0.0, prefix="", straps=None, own_wells=True):
    """A row of units, each two fingers sharing a drain between two source regions.

    Units of one letter share a gate net (gate_of) and a drain net
    (drain_of). The first gate net is strapped above the diffusion and a
    second one below it. Sources and drains are strapped on m2 across the
    diffusion, bottom to top in the order of straps (default: the source,
    then the drains). Dummy gates at both ends are tied to the body, and
    the body tap runs below the row. Without own_wells the caller draws
    the well and the thick-oxide box over several rows.
    """
    kit = canvas.kit
    device = kit.devices[kind]
    gate_list = [gate_of[c] for c in pattern]
    gate_nets = sorted(set(gate_list), key=gate_list.index)
    if len(gate_nets) > 2:
        raise ValueError("a row straps at most two gate nets")
    finger = unit_w / 2
    extra = 1 if dummies else 0
    lengths = [l] * (2 * len(pattern) + 2 * extra)
    strip = draw_strip(canvas, device, finger, lengths, x0, y0)
    row = Row(diffusion=strip.diffusion)

    # gates, two per unit
    gates = strip.gates[extra:len(strip.gates) - extra]
    two = len(gate_nets) == 2
    for index, net in enumerate(gate_nets):
        mine = [g for k, g in enumerate(gates) if gate_of[pattern[k // 2]] == net]
        _, metal = gate_bar(canvas, strip, gates=mine, above=(index == 0), clear=two)
        row.add(net, "m1", metal)

    # source and drain regions on m2 straps across the diffusion
    regions = strip.columns[extra:len(strip.columns) - extra]
    nets = [source if i % 2 == 0 else drain_of[pattern[i // 2]] for i in range(len(regions))]
    if dummies:
        regions = [strip.columns[0]] + regions + [strip.columns[-1]]
        nets = [source] + nets + [source]
    drains = [drain_of[c] for c in pattern]
    straps = straps or [source] + sorted(set(drains), key=drains.index)
    height = strip.diffusion.height
    for order, net in enumerate(straps):
        y = kit.snap(strip.diffusion.y0 + height * (2 * order + 1) / (2 * len(straps)))
        pads = [canvas.via("m1", "m2", column.cx, y, lengthen=False)["m2"]
                for column, owner in zip(regions, nets) if owner == net]
        row.add(net, "m2", canvas.stretch("m2", enclosing(pads)))

    # dummy gates to the body tap below
    tap_limit = strip.gates[0].y0 - kit.size("poly_diff_space")
    dummy_pads = []
    # with a gate strap below, the dummy pads sit lower still, so that the
    # strap can leave the row sideways on m1 above them
    lower = 0.0
    if two:
        lower = (kit.size("contact") + 2 * kit.size("poly_contact_enclosure")
                 + kit.size("m1_space") + 0.1)
    for dummy in strip.gates[:extra] + strip.gates[len(strip.gates) - extra:]:
        bar, pad = gate_bar(canvas, strip, gates=[dummy], above=False, clear=two, lower=lower)
        dummy_pads.append(pad)
        tap_limit = min(tap_limit, below_pad(kit, bar))
    lowest_metal = min([box.y0 for net in row.points for metal, box in row.points[net]
                        if metal == "m1"] + [p.y0 for p in dummy_pads] + [strip.diffusion.y0])
    y_tap = tap_centre_below(kit, strip.diffusion, lowest_metal, tap_limit)
    tap, tap_metal = tap_row(canvas, device, strip.diffusion.x0, strip.diffusion.x1, y_tap)
    for pad in dummy_pads:
        canvas.rect("m1", Box(pad.x0, tap_metal.y1 - 0.01, pad.x1, pad.y1))
    row.add(body, "m1", tap_metal)
    row.tap = tap
    if own_wells:
        wells(canvas, device, [strip.diffusion], [tap])
    else:
        implants(canvas, device, [strip.diffusion])

    row.devices = row_devices(kind, unit_w, l, pattern, gate_of, drain_of, source, body, dummies,
                              prefix)
    return row

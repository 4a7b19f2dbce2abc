# ------------------------------------------------------------------
# assembly.py: parts in rows, joined on m3 risers and m4 tracks
# ------------------------------------------------------------------

from dataclasses import dataclass, field, replace

import klayout.db as db

from risprim.draw import Box, Canvas
from risprim.primitives import Primitive
from risprim.primitives.guard_ring import clearance, guard_ring

# Space between the slots of one row (um). It holds the n-well of a
# PMOS part clear of its neighbour's well and N diffusion on both kits.
GAP = 3.0

# Room between a row's tallest part and its channel, and between
# channels and the spines at the left (um)
CLEAR = 1.0


@dataclass
class Part:
    """A drawn primitive and the block net on each of its ports."""
    name: str
    primitive: Primitive
    nets: dict                  # port -> block net
    names: dict = field(default_factory=dict)  # device line name -> block device name
    ring: str = ""              # "n" or "p": a tap ring around the part and its risers
    ring_net: str = ""
    risers: dict = field(default_factory=dict)  # port -> risers side by side, for large currents


@dataclass
class Riser:
    net: str
    x: float
    y: float                    # where it leaves its lead


def riser_pitch(kit):
    """Centre spacing of parallel m3 risers, and of m4 tracks."""
    widest = max(level.size + 2 * max(level.side, level.end, level.below_side, level.below_end)
                 for level in kit.vias[1:])
    return kit.snap(widest + kit.size("m3_space") + 0.1)


def copy_shapes(canvas, part_canvas, dx, dy):
    """Every drawn shape of a part, moved, into canvas; pins and labels stay behind."""
    kit = canvas.kit
    skipped = {spec for pair in kit.pins.values() for spec in pair}
    layout = part_canvas.layout
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        spec = (info.layer, info.datatype)
        if spec in skipped:
            continue
        region = db.Region(part_canvas.cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        region.move(canvas.dbu(dx), canvas.dbu(dy))
        canvas.cell.shapes(canvas.layer_index(spec)).insert(region)


# ------------------------------------------------------------------
# Leads
# ------------------------------------------------------------------
# Every port leaves its part to the right on its own metal, at its own
# height, to a riser in the slot beside the part. A part must leave that
# band clear of other metal of the same layer.

def _clear_band(part, port, right):
    kit = part.primitive.kit
    canvas = part.primitive.canvas
    pin = canvas.ports[port]
    space = kit.size("m1_space") if pin.metal in ("li", "m1") else kit.size("m2_space")
    region = canvas.region(pin.metal).merged()
    own = db.Region(db.Box(*[canvas.dbu(v) for v in (pin.box.x0, pin.box.y0,
                                                      pin.box.x1, pin.box.y1)]))
    others = region - region.interacting(own)
    band = Box(pin.box.x1, pin.box.y0 - space + kit.grid, right + 1.0,
               pin.box.y1 + space - kit.grid)
    probe = db.Region(db.Box(*[canvas.dbu(v) for v in (band.x0, band.y0, band.x1, band.y1)]))
    if not (others & probe).is_empty():
        raise ValueError(f"port {port} of part {part.name} has no clear way out to the right")


def _ring_margin(kit):
    """Room that a tap ring takes around what it encloses."""
    return kit.snap(clearance(kit) + kit.size("tap_width") + kit.grid)


def _stack(canvas, metal, x, y):
    """Vias from a lead's metal up to m3; the m3 pad is left to the riser."""
    if metal != "m2":
        canvas.via(metal, "m2", x, y, vertical=False)
    canvas.via("m2", "m3", x, y, vertical=False, lengthen=False)


def _order(canvas, ports):
    """Thick leads first, so that no via pad wider than its lead sits beside another lead."""
    return sorted(ports, key=lambda port: (-canvas.ports[port].box.height,
                                           canvas.ports[port].box.cy))


# ------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------

def assemble(kit, name, ports, rows):
    """Rows of parts, bottom to top, each row under a channel of m4 net tracks.

    Ports of every part rise on m3 in the slot to the right of the part to
    the track of their net in the channel above the row. A net that
    appears in more than one row joins its tracks as _spines says. Each
    block port is pinned on one of its tracks.
    """
    canvas = Canvas(kit, name)
    pitch = riser_pitch(kit)
    devices, channels = [], []
    y_row = 0.0
    for row in rows:
        x, top, risers = 0.0, y_row, []
        for part in row:
            box = part.primitive.canvas.bbox()
            margin = _ring_margin(kit) if part.ring else 0.0
            x_part, y_part = kit.snap(x + margin), kit.snap(y_row + margin)
            dx, dy = kit.snap(x_part - box.x0), kit.snap(y_part - box.y0)
            copy_shapes(canvas, part.primitive.canvas, dx, dy)
            devices += _devices(part)

            x_riser = kit.snap(x_part + box.width + pitch)
            missing = [port for port in part.nets if port not in part.primitive.canvas.ports]
            if missing:
                raise ValueError(f"part {part.name} has no port {', '.join(missing)}")
            order = _order(part.primitive.canvas, part.nets)
            for port in order:
                _clear_band(part, port, box.x1)
            for port in order:
                pin = part.primitive.canvas.ports[port]
                lead = pin.box.moved(dx, dy)
                count = part.risers.get(port, 1)
                last = kit.snap(x_riser + (count - 1) * pitch)
                canvas.rect(pin.metal, Box(lead.x1 - kit.grid, lead.y0, last, lead.y1))
                for _ in range(count):
                    _stack(canvas, pin.metal, x_riser, lead.cy)
                    risers.append(Riser(part.nets[port], x_riser, lead.cy))
                    x_riser = kit.snap(x_riser + pitch)
            right = x_riser
            top = max(top, y_part + box.height)

            if part.ring:
                inner = Box(x_part, y_part, right - pitch / 2, y_part + box.height)
                ring = guard_ring(canvas, inner, part.ring, part.ring_net)
                if ring.outer.x0 < x - kit.grid or ring.outer.y0 < y_row - kit.grid:
                    raise ValueError(f"the ring of part {part.name} reaches out of its slot")
                corner = kit.snap(ring.outer.x0 + kit.size("tap_width") / 2)
                side = ring.metals[1]
                _stack(canvas, kit.stack[-1].metal, corner, side.cy)
                risers.append(Riser(part.ring_net, corner, side.cy))
                right = max(right, ring.outer.x1)
                top = max(top, ring.outer.y1)
            x = kit.snap(right + GAP)
        channel = _channel(canvas, risers, kit.snap(top + CLEAR), pitch)
        channels.append(channel)
        y_row = kit.snap(channel["top"] + CLEAR)

    _spines(canvas, channels, pitch)
    for port in ports:
        track = next((c["tracks"][port] for c in channels if port in c["tracks"]), None)
        if track is None:
            raise ValueError(f"block {name} has no part on its port {port}")
        canvas.pin(port, "m4", track)
    return Primitive(name, kit, canvas, tuple(ports), merged(devices))


def _channel(canvas, risers, y0, pitch):
    """One m4 track per net over the risers below, each riser joined to its track."""
    kit = canvas.kit
    nets = sorted({riser.net for riser in risers})
    tracks, y = {}, kit.snap(y0 + pitch / 2)
    half = (pitch - kit.size("m3_space") - 0.1) / 2
    for net in nets:
        mine = [riser for riser in risers if riser.net == net]
        low = min(riser.x for riser in mine) - half
        high = max(riser.x for riser in mine) + half
        tracks[net] = canvas.stretch("m4", Box(low, y - half, high, y + half))
        for riser in mine:
            canvas.rect("m3", Box(riser.x - half, riser.y, riser.x + half, y))
            canvas.via("m3", "m4", riser.x, y, vertical=False, lengthen=False)
        y = kit.snap(y + pitch)
    return {"tracks": tracks, "top": y - pitch / 2, "half": half, "risers": risers}


def _spines(canvas, channels, pitch):
    """Join the tracks of a net that lie in more than one channel.

    Where it can, a riser of the net in the upper row runs on down to the
    net's track in the channel below, which keeps the join short. Where
    another riser stands in its way, the tracks meet on an m3 spine at
    the left of the rows.
    """
    kit = canvas.kit
    nets = sorted({net for c in channels for net in c["tracks"]})
    x_spine = -CLEAR
    for net in nets:
        rows = [index for index, channel in enumerate(channels) if net in channel["tracks"]]
        spine = []
        for below, above in zip(rows, rows[1:]):
            if not _drop(canvas, channels, net, below, above, pitch):
                spine += [below, above]
        if not spine:
            continue
        x_spine = kit.snap(x_spine - pitch)
        ends = []
        for index in sorted(set(spine)):
            channel = channels[index]
            track = channel["tracks"][net]
            half = channel["half"]
            joined = canvas.rect("m4", Box(x_spine - half, track.y0, track.x0 + kit.grid, track.y1))
            channel["tracks"][net] = joined.union(track)
            canvas.via("m3", "m4", x_spine, track.cy, vertical=False, lengthen=False)
            ends.append(track.cy)
        canvas.rect("m3", Box(x_spine - half, min(ends), x_spine + half, max(ends)))


def _drop(canvas, channels, net, below, above, pitch):
    """Run a riser of net in row above down to its track in channel below, if nothing is in the way."""
    kit = canvas.kit
    half = channels[below]["half"]
    between = [riser for channel in channels[below + 1:above] for riser in channel["risers"]]
    lower = channels[below]["risers"]
    for riser in sorted(channels[above]["risers"], key=lambda r: r.x):
        if riser.net != net:
            continue
        if any(abs(other.x - riser.x) < pitch for other in between):
            continue
        if any(abs(other.x - riser.x) < pitch and other.net != net for other in lower):
            continue
        track = channels[below]["tracks"][net]
        reach = Box(min(track.x0, riser.x - half), track.y0, max(track.x1, riser.x + half), track.y1)
        channels[below]["tracks"][net] = canvas.rect("m4", reach)
        canvas.via("m3", "m4", riser.x, track.cy, vertical=False, lengthen=False)
        canvas.rect("m3", Box(riser.x - half, track.cy, riser.x + half, riser.y))
        return True
    return False


# ------------------------------------------------------------------
# Device lines
# ------------------------------------------------------------------

def _devices(part):
    lines = []
    single = len(part.primitive.devices) == 1
    for line in part.primitive.all_devices():
        name = part.names.get(line.name) or (part.name if single else f"{part.name}{line.name[1:]}")
        nets = tuple(part.nets[net] if net in part.nets
                     else net if net in part.nets.values() else _internal(part, net)
                     for net in line.nets)
        lines.append(replace(line, name=name, nets=nets))
    return lines


def _internal(part, net):
    return f"{part.name}_{net}"


def merged(lines):
    """One line per device of equal kind, finger size, length and nets, multipliers summed."""
    kept = {}
    for line in lines:
        key = (line.kind, round(line.w / line.fingers, 6), line.l, line.fingers, line.nets)
        if key in kept:
            old = kept[key]
            kept[key] = replace(old, multiplier=old.multiplier + line.multiplier)
        else:
            kept[key] = line
    return list(kept.values())



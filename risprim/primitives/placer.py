# ------------------------------------------------------------------
# placer.py: common-centroid unit array with its own router
# ------------------------------------------------------------------

from dataclasses import dataclass

from risprim.draw import Box, Canvas, enclosing
from risprim.primitives import Primitive
from risprim.primitives.dummy_edge import RING_PITCH, dummy_edge, frame
from risprim.primitives.guard_ring import guard_ring
from risprim.primitives.placement import SIDE, placement
from risprim.primitives.unit_source import array_tile

# ------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------
# Row F_15 is never full and column C_15 never on (code 255 is the
# largest), so both are tied to VSS and site 256 never conducts.

ROW_LINES = [f"{kind}_{row}" for kind in ("F", "A") for row in range(SIDE)]
PORTS = (("X", "VBN", "VSS") + tuple(f"F_{i}" for i in range(SIDE - 1))
         + tuple(f"A_{i}" for i in range(SIDE)) + tuple(f"C_{j}" for j in range(SIDE - 1)))
TIED = {f"F_{SIDE - 1}": "VSS", f"C_{SIDE - 1}": "VSS"}

# The m4 VSS bar carries the full-scale current of 127.5 uA to the pin,
# so it is drawn wide (um) to hold the VSS rise of the far columns.
VSS_BAR = 4.0


# ------------------------------------------------------------------
# Decoder lines of the sites
# ------------------------------------------------------------------
# The router and the instance nets both read these maps, so that the
# drawn wiring and the netlist can only change together.

def row_lines(sites):
    """Decoded row (F and A) of every physical half row, keyed (row, half)."""
    lines = {}
    for site in sites:
        _claim(lines, (site.row, site.half), site.decoded_row, "half row")
    return _checked(lines, 2 * SIDE, 2, "half rows")


def column_lines(sites):
    """Decoded column (C) of every physical column."""
    lines = {}
    for site in sites:
        _claim(lines, site.column, site.decoded_column, "column")
    return _checked(lines, SIDE, 1, "columns")


def _claim(lines, place, line, what):
    if lines.setdefault(place, line) != line:
        raise ValueError(f"{what} {place} holds decoded lines {lines[place]} and {line}")


def _checked(lines, places, share, what):
    if len(lines) != places:
        raise ValueError(f"the sites fill {len(lines)} {what}, not {places}")
    for line in range(SIDE):
        count = list(lines.values()).count(line)
        if count != share:
            raise ValueError(f"decoded line {line} takes {count} {what}, where {share} are needed")
    return lines


@dataclass
class Array:
    primitive: Primitive
    sites: list             # placement.Site for every tile
    pitch: tuple            # tile pitch (x, y), um
    core: Box               # the tiles
    unit_centres: dict      # thermometer index -> centre of MS's diffusion (x, y), um


def unit_array(kit, name="idac_array", sites=None):
    """255 units and the spare site on a 16 x 16 core, the dummy edge, the guard ring and the lines."""
    sites = sites or placement()
    rows, columns = row_lines(sites), column_lines(sites)
    canvas = Canvas(kit, name)
    tiles = {half: array_tile(kit, half, f"{name}_unit_{half}", layout=canvas.layout, pins=False)
             for half in "ab"}
    pitch_x, pitch_y = tiles["a"].pitch
    core = Box(0.0, 0.0, SIDE * pitch_x, SIDE * pitch_y)

    # tiles
    instances, centres = [], {}
    for site in sites:
        tile = tiles[site.half]
        dx, dy = site.column * pitch_x, site.row * pitch_y
        canvas.place(tile.primitive.canvas, dx, dy)
        row, column = rows[site.row, site.half], columns[site.column]
        nets = {"X": "X", "VBN": "VBN", "VSS": "VSS", "F": f"F_{row}", "A": f"A_{row}",
                "C": f"C_{column}"}
        nets = {port: TIED.get(net, net) for port, net in nets.items()}
        instances.append((f"U{site.index}", tile.primitive, nets))
        centres[site.index] = (dx + tile.source.cx, dy + tile.source.cy)

    # dummy edge and guard ring
    inner = tiles["a"].primitive.canvas.bbox()
    inner = Box(core.x0 + inner.x0, core.y0 + inner.y0,
                core.x1 - pitch_x + inner.x1, core.y1 - pitch_y + inner.y1).grown(0.2)
    edge = dummy_edge(canvas, inner)
    ring = guard_ring(canvas, edge.diffusion, "p", "VSS", pitch=RING_PITCH)
    bottom, top, left, right = edge.bus
    for box in frame(ring.outer, Box(left.x1, bottom.y1, right.x0, top.y0)):
        canvas.rect("m1", box)
    outline = ring.outer

    ports = _route(canvas, tiles["a"], core, outline, rows, columns)
    for port in PORTS:
        metal, box = ports[port]
        canvas.pin(port, metal, box)
    primitive = Primitive(name, kit, canvas, PORTS, list(edge.devices), instances)
    return Array(primitive, sites, (pitch_x, pitch_y), core, centres)


# ------------------------------------------------------------------
# Router
# ------------------------------------------------------------------

def _route(canvas, tile, core, outline, rows, columns):
    """Row lines to the left channel, columns down, X up, VBN right, VSS on m4 below.

    rows and columns are the maps of row_lines and column_lines.
    """
    kit = canvas.kit
    pitch_x, pitch_y = tile.pitch
    m3 = kit.vias[1]
    line_width = m3.size + 2 * m3.side
    line_pitch = kit.snap(line_width + kit.size("m3_space") + 0.1)
    clear = 1.0
    ports = {}

    # left channel: one m3 line per decoded row line, joining its half rows
    x_line = kit.snap(outline.x0 - clear - line_width / 2)
    for order, net in enumerate(ROW_LINES):
        kind, row = net.split("_")
        row = int(row)
        x = x_line - order * line_pitch
        ends = sorted((physical, f"{kind}_{half}") for (physical, half), line in rows.items()
                      if line == row)
        pads = []
        for physical, track in ends:
            box = tile.tracks[track]
            y = physical * pitch_y + box.cy
            canvas.rect("m2", Box(x - line_width / 2, y - box.height / 2, core.x0 + 0.01,
                                  y + box.height / 2))
            pads.append(canvas.via("m2", "m3", x, y, vertical=True, lengthen=False)["m3"])
        ports[TIED.get(net, net)] = ("m3", canvas.rect("m3", enclosing(pads)))
    channel_left = x_line - (len(ROW_LINES) - 1) * line_pitch - line_width / 2

    # columns: C down to the pins, X up to its bar, VSS down to the m4 bar
    y_vss = kit.snap(outline.y0 - clear - VSS_BAR / 2)
    y_pins = kit.snap(y_vss - VSS_BAR / 2 - clear - line_width / 2)
    y_x = kit.snap(outline.y1 + clear + line_width / 2)
    x_columns = []
    for column in range(SIDE):
        dx = column * pitch_x
        c = tile.columns["C"].moved(dx, 0.0)
        c = canvas.rect("m3", Box(c.x0, y_pins - line_width, c.x1, core.y0 + 0.01))
        net = TIED.get(f"C_{columns[column]}", f"C_{columns[column]}")
        if net == "VSS":
            canvas.via("m3", "m4", c.cx, y_vss, vertical=False)
        else:
            ports[net] = ("m3", Box(c.x0, y_pins - line_width, c.x1, y_pins))
        x = tile.columns["X"].moved(dx, 0.0)
        canvas.rect("m3", Box(x.x0, core.y1 - 0.01, x.x1, y_x + line_width / 2))
        x_columns.append(x)
        v = tile.columns["VSS"].moved(dx, 0.0)
        canvas.rect("m3", Box(v.x0, y_vss - line_width / 2, v.x1, core.y0 + 0.01))
        canvas.via("m3", "m4", v.cx, y_vss, vertical=False)
    ports["X"] = ("m3", canvas.rect("m3", Box(x_columns[0].x0, y_x - line_width / 2,
                                               x_columns[-1].x1, y_x + line_width / 2)))

    # VSS bar on m4, reaching the F_15 line in the channel
    tied = [box for net, (metal, box) in ports.items() if net == "VSS"]
    left = min([channel_left] + [b.x0 for b in tied])
    for box in tied:
        canvas.rect("m3", Box(box.x0, y_vss - line_width / 2, box.x1, box.y1))
        canvas.via("m3", "m4", box.cx, y_vss, vertical=False)
    vss = canvas.rect("m4", Box(left, y_vss - VSS_BAR / 2, core.x1, y_vss + VSS_BAR / 2))
    ports["VSS"] = ("m4", vss)

    # VBN on the right, joining every row's strap
    x_vbn = kit.snap(outline.x1 + clear + line_width / 2)
    pads = []
    for row in range(SIDE):
        box = tile.tracks["VBN"]
        y = row * pitch_y + box.cy
        canvas.rect("m2", Box(core.x1 - 0.01, y - box.height / 2, x_vbn + line_width / 2,
                              y + box.height / 2))
        pads.append(canvas.via("m2", "m3", x_vbn, y, vertical=True, lengthen=False)["m3"])
    ports["VBN"] = ("m3", canvas.rect("m3", pads[0].union(pads[-1])))
    return ports

# ------------------------------------------------------------------
# __init__.py: klayout.db drawing helpers in micrometres
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

import klayout.db as db


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


def enclosing(boxes):
    """The smallest box around all of the given boxes."""
    boxes = list(boxes)
    if not boxes:
        raise ValueError("no box to enclose")
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


@dataclass
class Port:
    name: str
    metal: str
    box: Box


class Canvas:
    """One cell of a layout, drawn in um on the kit's grid."""

    def __init__(self, kit, name, layout=None):
        self.kit = kit
        self.layout = layout or db.Layout()
        self.layout.dbu = kit.dbu
        self.cell = self.layout.create_cell(name)
        self.ports = {}
        self._index = {}

    # ------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------

    def layer_index(self, spec):
        if spec not in self._index:
            layer, datatype = spec
            self._index[spec] = self.layout.layer(layer, datatype)
        return self._index[spec]

    def dbu(self, value):
        return int(round(value / self.kit.dbu))

    def rect(self, layer, box):
        spec = self.kit.layer(layer) if isinstance(layer, str) else layer
        snapped = [self.kit.snap(v) for v in (box.x0, box.y0, box.x1, box.y1)]
        if snapped[2] <= snapped[0] or snapped[3] <= snapped[1]:
            raise ValueError(f"empty {layer} box {box}")
        self.cell.shapes(self.layer_index(spec)).insert(
            db.Box(*[self.dbu(v) for v in snapped]))
        return Box(*snapped)

    def region(self, layer):
        spec = self.kit.layer(layer) if isinstance(layer, str) else layer
        return db.Region(self.cell.begin_shapes_rec(self.layer_index(spec)))

    def bbox(self, layers=None):
        box = None
        for spec, index in self._index.items():
            if layers is not None and spec not in [self.kit.layer(n) for n in layers]:
                continue
            found = self.cell.dbbox_per_layer(index)
            if found.empty():
                continue
            here = Box(found.left, found.bottom, found.right, found.top)
            box = here if box is None else box.union(here)
        return box

    def place(self, other, dx=0.0, dy=0.0, mirror_x=False):
        """Instance another canvas's cell at an offset (um)."""
        rotation = db.Trans.M0 if mirror_x else db.Trans.R0
        trans = db.Trans(rotation, self.dbu(dx), self.dbu(dy))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))

    # ------------------------------------------------------------------
    # Cuts and contacts
    # ------------------------------------------------------------------

    def cut_row(self, layer, size, space, x0, x1, y):
        """Cuts of one size centred on y, as many as fit between x0 and x1."""
        return self._cuts(layer, size, space, x0, x1, y, vertical=False)

    def cut_column(self, layer, size, space, x, y0, y1):
        """Cuts of one size centred on x, as many as fit between y0 and y1."""
        return self._cuts(layer, size, space, y0, y1, x, vertical=True)

    def _cuts(self, layer, size, space, low, high, across, vertical):
        count = max(1, int(math.floor((high - low + space) / (size + space) + 1e-9)))
        span = count * size + (count - 1) * space
        start = self.kit.snap((low + high) / 2 - span / 2)
        placed = []
        for i in range(count):
            near = start + i * (size + space)
            if vertical:
                box = Box(across - size / 2, near, across + size / 2, near + size)
            else:
                box = Box(near, across - size / 2, near + size, across + size / 2)
            placed.append(self.rect(layer, box))
        return placed

    def contacts(self, area, vertical=True, most=None):
        """Contact run from diffusion or poly up to m1 inside area; returns the m1 box.

        most caps the first cuts at that many, centred in the area. The span
        of the first cuts is kept in last_cuts for marker layers.
        """
        metal = None
        self.last_cuts = None
        if most:
            first = self.kit.stack[0]
            half = (most * first.size + (most - 1) * first.space) / 2
            if vertical and area.height > 2 * half:
                area = Box(area.x0, area.cy - half, area.x1, area.cy + half)
            elif not vertical and area.width > 2 * half:
                area = Box(area.cx - half, area.y0, area.cx + half, area.y1)
        for level in self.kit.stack:
            if metal is not None:
                area = Box(max(area.x0, metal.x0), max(area.y0, metal.y0),
                           min(area.x1, metal.x1), min(area.y1, metal.y1))
            if vertical:
                cuts = self.cut_column(level.cut, level.size, level.space, area.cx, area.y0, area.y1)
            else:
                cuts = self.cut_row(level.cut, level.size, level.space, area.x0, area.x1, area.cy)
            span = cuts[0].union(cuts[-1])
            self.last_cuts = self.last_cuts or span
            if vertical:
                metal_box = span.grown(level.side, level.end)
            else:
                metal_box = span.grown(level.end, level.side)
            metal_box = self._widen(metal_box, level.width, vertical)
            metal_box = self._lengthen(metal_box, level.area, vertical)
            metal = self.rect(level.metal, metal_box)
        return metal

    def via(self, lower, upper, x, y, vertical=True, lengthen=True):
        """One via between two metals, centred on (x, y); returns the pad boxes by metal.

        Pads are stretched to the metals' minimum area unless lengthen is
        False, for pads that the caller joins into longer wires.
        """
        names = ["m1"] + [v.metal for v in self.kit.vias]
        first, last = names.index(lower), names.index(upper)
        x, y = self.kit.snap(x), self.kit.snap(y)
        pads = {}
        for level in self.kit.vias[first:last]:
            cut = Box(x - level.size / 2, y - level.size / 2, x + level.size / 2, y + level.size / 2)
            self.rect(level.cut, cut)
            below = names[names.index(level.metal) - 1]
            for metal, side, end in ((below, level.below_side, level.below_end),
                                     (level.metal, level.side, level.end)):
                pad = cut.grown(side, end) if vertical else cut.grown(end, side)
                pads[metal] = pads[metal].union(pad) if metal in pads else pad
        for metal, pad in pads.items():
            if lengthen:
                pad = self._lengthen(pad, self._level(metal).area, vertical)
            pads[metal] = self.rect(metal, pad)
        return pads

    def stretch(self, metal, box, vertical=False):
        """Draw a wire stretched along its run to the metal's minimum area."""
        return self.rect(metal, self._lengthen(box, self._level(metal).area, vertical))

    def _lengthen(self, box, area, vertical):
        """Stretch a metal along its run until it meets the minimum area."""
        if box.width * box.height >= area:
            return box
        if vertical:
            extra = self.kit.snap(area / box.width - box.height + 2 * self.kit.grid) / 2
            return Box(box.x0, box.y0 - extra, box.x1, box.y1 + extra)
        extra = self.kit.snap(area / box.height - box.width + 2 * self.kit.grid) / 2
        return Box(box.x0 - extra, box.y0, box.x1 + extra, box.y1)

    def _level(self, metal):
        for level in self.kit.stack + self.kit.vias:
            if level.metal == metal:
                return level
        raise ValueError(f"no cut lands on {metal}")

    @staticmethod
    def _widen(box, width, vertical):
        if vertical and box.width < width:
            extra = (width - box.width) / 2
            return Box(box.x0 - extra, box.y0, box.x1 + extra, box.y1)
        if not vertical and box.height < width:
            extra = (width - box.height) / 2
            return Box(box.x0, box.y0 - extra, box.x1, box.y1 + extra)
        return box

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    def pin(self, name, metal, box):
        pin_layer, label_layer = self.kit.pins[metal]
        self.rect(pin_layer, box)
        text = db.Text(name, db.Trans(self.dbu(box.cx), self.dbu(box.cy)))
        self.cell.shapes(self.layer_index(label_layer)).insert(text)
        self.ports[name] = Port(name, metal, box)

    def write(self, path):
        self.layout.write(str(path))

    # ------------------------------------------------------------------
    # Turned instances
    # ------------------------------------------------------------------

    def place_turned(self, other, dx=0.0, dy=0.0, turns=0):
        """Instance another canvas's cell turned by quarter turns anticlockwise, then moved (um)."""
        trans = db.Trans(turns % 4, False, self.dbu(dx), self.dbu(dy))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))


def turned(box, turns=0, dx=0.0, dy=0.0):
    """A box as place_turned puts it: turned about the origin, then moved."""
    corners = [(box.x0, box.y0), (box.x1, box.y1)]
    for _ in range(turns % 4):
        corners = [(-y, x) for x, y in corners]
    xs = [x + dx for x, _ in corners]
    ys = [y + dy for _, y in corners]
    return Box(min(xs), min(ys), max(xs), max(ys))

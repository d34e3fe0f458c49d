import math

try:
    import pya as db
except ImportError:
    import klayout.db as db

from zebwire.tech import Tech

GRID = 0.005


class LengthError(ValueError):
    """A length that is not a finite number of um."""


def lengths(name, **values):
    """Refuse any value that is not a finite int or float in um, such as the kit's string '2u'."""
    for key, um in values.items():
        if isinstance(um, bool) or not isinstance(um, (int, float)) or not math.isfinite(um):
            raise LengthError(f"{name}: {key} = {um!r} is not a length in um; give a number such as 2.0")


def snap(um, up=False):
    steps = um / GRID
    steps = math.ceil(steps - 1e-9) if up else round(steps)
    return round(steps * GRID, 6)


class Box:
    """An axis-aligned box in microns."""

    def __init__(self, left, bottom, right, top):
        if right < left or top < bottom:
            raise ValueError(f"box ({left}, {bottom}, {right}, {top}) is inverted")
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @classmethod
    def of(cls, dbox):
        return cls(dbox.left, dbox.bottom, dbox.right, dbox.top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def dbox(self):
        return db.DBox(self.left, self.bottom, self.right, self.top)

    def __repr__(self):
        return f"Box({self.left:g}, {self.bottom:g}, {self.right:g}, {self.top:g})"


class Drawing:
    """Shapes of one cell, with layers looked up by the kit's names."""

    def __init__(self, layout, cell, tech=None):
        self.layout = layout
        self.cell = cell
        self.tech = tech or Tech()

    def index(self, name, purpose="drawing"):
        layer, datatype = self.tech.layer(name, purpose)
        return self.layout.layer(layer, datatype)

    def rect(self, name, box, purpose="drawing"):
        self.cell.shapes(self.index(name, purpose)).insert(box.dbox())
        return box

    def pin(self, name, box, net):
        """A port: the pin shape and its label on the metal's pin purpose, and the metal under it.

        The label is repeated on the metal's text purpose, the only labels that the kit's LVS
        deck reads, because signoff extracts a cell with an inductor2 by that deck.
        """
        self.rect(name, box)
        self.rect(name, box, "pin")
        x, y = box.center
        for purpose in ("pin", "text"):
            self.cell.shapes(self.index(name, purpose)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def vias(self, via, box):
        """The most cuts of via that fit in box, centred; the caller leaves the metal enclosures
        outside box.

        The cut pitch keeps the array space rule for three or more neighbours, so arrays of any
        size pass.
        """
        size, space = self.via_rules(via)
        count_x = max(0, int((box.width + space + 1e-9) // (size + space)))
        count_y = max(0, int((box.height + space + 1e-9) // (size + space)))
        if count_x == 0 or count_y == 0:
            raise ValueError(f"{via} does not fit in {box}")
        used_x = count_x * size + (count_x - 1) * space
        used_y = count_y * size + (count_y - 1) * space
        x0 = snap(box.left + (box.width - used_x) / 2)
        y0 = snap(box.bottom + (box.height - used_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(via, Box(x, y, x + size, y + size))
        return count_x * count_y

    def via_rules(self, via):
        if via == "Via1":
            return self.tech.rule("V1_a"), self.tech.rule("V1_b1")
        if via in ("Via2", "Via3", "Via4"):
            return self.tech.rule("Vn_a"), self.tech.rule("Vn_b1")
        if via in ("TopVia1", "TopVia2"):
            key = "TV1" if via == "TopVia1" else "TV2"
            return self.tech.rule(f"{key}_a"), self.tech.rule(f"{key}_b")
        raise ValueError(f"no via rules for {via}")


def region(layout, cell, tech, name, purpose="drawing"):
    layer, datatype = tech.layer(name, purpose)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def boxes(layout, cell, tech, name, purpose="drawing", merged=True):
    """Shapes of a layer as Box objects in microns, bottom to top then left to right."""
    found = []
    shapes = region(layout, cell, tech, name, purpose)
    for polygon in (shapes.merged() if merged else shapes).each():
        found.append(Box.of(polygon.bbox().to_dtype(layout.dbu)))
    return sorted(found, key=lambda box: (round(box.bottom, 4), round(box.left, 4)))

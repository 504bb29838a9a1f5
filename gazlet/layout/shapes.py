"""Rectangles on the drawing grid"""

from dataclasses import dataclass

import klayout.db as db

from gazlet import tech


def snap(microns):
    """Return a length in um as whole nm on the drawing grid."""
    nanometres = round(microns * 1000)
    if abs(microns * 1000 - nanometres) > 1e-6 or nanometres % tech.GRID_NM:
        raise ValueError(f"{microns} um is off the {tech.GRID_NM} nm drawing grid")
    return nanometres


@dataclass(frozen=True)
class Box:
    """An axis-aligned box in nm."""

    left: int
    bottom: int
    right: int
    top: int

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return ((self.left + self.right) // 2, (self.bottom + self.top) // 2)

    def grown(self, x, y=None):
        y = x if y is None else y
        return Box(self.left - x, self.bottom - y, self.right + x, self.top + y)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def mirrored(self):
        """Return the box mirrored about the x axis."""
        return Box(self.left, -self.top, self.right, -self.bottom)


class Drawing:
    """One top cell in its own layout, drawn in nm on the grid."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.boxes = {}

    def layer(self, name):
        number, datatype = tech.LAYERS.get(name) or name
        return self.layout.layer(number, datatype)

    def rect(self, layer, box):
        """Draw box on a named layer and keep it for later queries."""
        for edge in (box.left, box.bottom, box.right, box.top):
            if edge % tech.GRID_NM:
                raise ValueError(f"{self.name}: {layer} edge {edge} nm is off the {tech.GRID_NM} nm grid")
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        self.cell.shapes(self.layer(layer)).insert(db.Box(box.left, box.bottom, box.right, box.top))
        self.boxes.setdefault(layer, []).append(box)
        return box

    def text(self, layer_pair, string, x, y):
        self.cell.shapes(self.layout.layer(*layer_pair)).insert(db.Text(string, x, y))

    def labels(self):
        """Return each label text of the top cell with the (layer, datatype) pairs it sits on."""
        found = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                found.setdefault(shape.text.string, []).append((info.layer, info.datatype))
        return found

    def extent(self, layers=None):
        """Return the box around every shape, or around those of the named layers."""
        chosen = [box for name, boxes in self.boxes.items() if layers is None or name in layers for box in boxes]
        if not chosen:
            raise ValueError(f"{self.name}: nothing drawn on {layers}")
        whole = chosen[0]
        for box in chosen[1:]:
            whole = whole.union(box)
        return whole

    def place(self, other, dx=0, dy=0):
        """Copy another drawing's shapes into this cell, flat, moved by (dx, dy) nm."""
        for name, boxes in other.boxes.items():
            for box in boxes:
                self.rect(name, Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy))
        for layer_index in other.layout.layer_indexes():
            info = other.layout.get_info(layer_index)
            for shape in other.cell.shapes(layer_index).each(db.Shapes.STexts):
                moved = shape.text.moved(dx, dy)
                self.cell.shapes(self.layout.layer(info.layer, info.datatype)).insert(moved)

    def mirror(self):
        """Mirror every shape about the x axis."""
        flip = db.Trans(db.Trans.M0)
        self.cell.transform(flip)
        self.boxes = {name: [box.mirrored() for box in boxes] for name, boxes in self.boxes.items()}

    def merge(self):
        """Merge touching shapes on each drawn layer, so that rings and straps are one polygon."""
        for name in self.boxes:
            shapes = self.cell.shapes(self.layer(name))
            region = db.Region(shapes)
            region.merge()
            shapes.clear(db.Shapes.SBoxes | db.Shapes.SPolygons)
            shapes.insert(region)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.merge()
        self.layout.write(str(path))
        return path

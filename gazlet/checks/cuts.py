"""Cut census of a drawn cell"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gazlet import tech

# Cut layers from the bottom, each with the conductors it may join below and above. The first
# lower layer that a cut overlaps is the one it joins, so that a via3 over a capm joins the MiM's
# top plate to met4 and not the met3 plate under it.
JOINS = {
    "licon": (("diffusion", "tap", "poly"), ("li",)),
    "mcon": (("li",), ("met1",)),
    "via1": (("met1",), ("met2",)),
    "via2": (("met2",), ("met3",)),
    "via3": (("capm", "met3"), ("met4",)),
}
CUT_LAYERS = tuple(JOINS)

# Metals and their label layers
METALS = ("li", "met1", "met2", "met3", "met4")

# Name of every net that no label names
UNLABELLED = "(unlabelled)"


class CensusError(ValueError):
    """A GDS file that cannot be read, or a drawing whose cuts cannot be counted."""


@dataclass(frozen=True)
class Join:
    """The cuts of one layer that join the same two shapes, and the net they carry.

    boxes holds the (left, bottom, right, top) of each cut in nm.
    """

    cut: str
    lower: str
    upper: str
    net: str
    boxes: tuple

    @property
    def count(self):
        return len(self.boxes)


@dataclass(frozen=True)
class Census:
    """Every join of a cell, and the drawn area of each metal of each net in nm²."""

    cell: str
    joins: tuple
    areas: dict

    def counts(self):
        """Return the cuts of each layer on each net, as {net: {cut layer: count}}."""
        found = {}
        for join in self.joins:
            layers = found.setdefault(join.net, {})
            layers[join.cut] = layers.get(join.cut, 0) + join.count
        return found

    def holding(self, cut, left, bottom):
        """Return the join that holds the cut of a layer whose lower left corner is (left, bottom) in nm."""
        for join in self.joins:
            if join.cut == cut and any(box[:2] == (left, bottom) for box in join.boxes):
                return join
        raise CensusError(f"{self.cell}: no {cut} has its lower left corner at ({left}, {bottom}) nm")


def read(path):
    """Read a GDS file and return its layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise CensusError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CensusError(f"{path}: not a readable GDS file ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CensusError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def regions(layout, cell):
    """Return the merged, flattened region of each conductor and cut layer of a cell.

    Diffusion is split at every gate, so that a source and a drain are separate shapes, and poly at
    every res_xhigh_po body marker, so that the two heads of a resistor are too.
    """
    def merged(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

    found = {name: merged(name) for name in ("tap", "capm", *METALS, *CUT_LAYERS)}
    poly = merged("poly")
    found["diffusion"] = merged("diff") - poly
    found["poly"] = poly - merged("poly_resistor")
    return found


def overlapping(polygons, box):
    """Return the indices of the polygons that share area with a box."""
    probe = db.Region(box)
    return [index for index, polygon in enumerate(polygons)
            if polygon.bbox().overlaps(box) and not (db.Region(polygon) & probe).is_empty()]


def count(layout, cell):
    """Return the census of a cell: each group of cuts that join the same two shapes, with its net.

    A cut that joins no shape or two shapes on one side, and a net that carries two different
    labels, raise CensusError.
    """
    found = regions(layout, cell)
    polygons = {name: list(region.each()) for name, region in found.items() if name not in CUT_LAYERS}
    name = cell.name

    # Group the cuts by the two shapes they join
    groups = {}
    for cut, (below, above) in JOINS.items():
        for polygon in found[cut].each():
            box = polygon.bbox()
            ends = []
            for side, layers in (("below", below), ("above", above)):
                hits = [(layer, index) for layer in layers for index in overlapping(polygons[layer], box)]
                hits = [hit for hit in hits if hit[0] == hits[0][0]] if hits else hits
                if len(hits) != 1:
                    raise CensusError(f"{name}: the {cut} at {box} joins {len(hits)} shapes {side} it, not one")
                ends.append(hits[0])
            groups.setdefault((cut, *ends), []).append((box.left, box.bottom, box.right, box.top))

    # Join the shapes into nets
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, lower, upper in groups:
        parent[root(lower)] = root(upper)

    # Name each net from the labels on its metals
    labels = {}
    for metal in METALS:
        layer = layout.layer(*tech.LABEL_LAYERS[metal])
        for shape in cell.each_shape(layer):
            if not shape.is_text():
                continue
            text = shape.text
            point = db.Point(text.x, text.y)
            owners = [index for index, polygon in enumerate(polygons[metal]) if polygon.inside(point)]
            if len(owners) != 1:
                raise CensusError(f"{name}: label {text.string} at ({text.x}, {text.y}) lies on "
                                  f"{len(owners)} {metal} shapes, not one")
            labels.setdefault(root((metal, owners[0])), set()).add(text.string)
    for names in labels.values():
        if len(names) > 1:
            raise CensusError(f"{name}: one net carries the labels {', '.join(sorted(names))}")

    def net_of(node):
        names = labels.get(root(node))
        return next(iter(names)) if names else UNLABELLED

    joins = tuple(Join(cut, lower[0], upper[0], net_of(upper), tuple(boxes))
                  for (cut, lower, upper), boxes in sorted(groups.items()))

    # Sum the drawn metal of each net
    areas = {}
    for metal in METALS:
        for index, polygon in enumerate(polygons[metal]):
            layers = areas.setdefault(net_of((metal, index)), {})
            layers[metal] = layers.get(metal, 0) + polygon.area()
    return Census(name, joins, areas)


def drawn(drawing):
    """Return the census of a Drawing that is not written yet."""
    return count(drawing.layout, drawing.cell)


def table(censuses):
    """Return the TOML text of the cut counts of each net of each cell, in the cells' order."""
    lines = []
    for census in censuses:
        lines += ["", f"[{census.cell}]"]
        for net, layers in sorted(census.counts().items()):
            fields = ", ".join(f"{cut} = {layers[cut]}" for cut in CUT_LAYERS if cut in layers)
            lines.append(f'"{net}" = {{ {fields} }}')
    return "\n".join(lines) + "\n"


def grid_table():
    """Return the table of every grid cell, drawn in memory, under a header that names its generator."""
    from gazlet import grid

    header = ["# Cuts of each net of each grid cell, as gazlet.grid draws them.",
              "# Written by `python3 -m gazlet.checks.cuts --grid > tests/cases/cuts.toml`; do not edit.",
              "# tests/cases/test_cuts.py fails when a drawing's count moves away from this table. Write it",
              "# again with the same command once you have checked that the change is meant."]
    return "\n".join(header) + "\n" + table(drawn(grid.draw(cell)) for cell in grid.cells())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the cuts of each net of each cell.")
    parser.add_argument("gds", nargs="*", type=Path, help="GDS files, one top cell each")
    parser.add_argument("--grid", action="store_true", help="print the table of every grid cell instead")
    arguments = parser.parse_args(argv)
    if arguments.grid == bool(arguments.gds):
        parser.error("give GDS files or --grid, not both and not neither")

    # Count the grid, drawn in memory
    if arguments.grid:
        print(grid_table(), end="")
        return 0

    # Count each file
    censuses = []
    for path in arguments.gds:
        try:
            censuses.append(count(*read(path)))
        except CensusError as error:
            print(f"cuts: {error}", file=sys.stderr)
            return 2
    print(table(censuses).lstrip("\n"), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

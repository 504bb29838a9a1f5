"""Floorplan picture of a built cell"""

import argparse
import io
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from gazlet import tech  # noqa: E402
from gazlet.checks import cuts  # noqa: E402

# Layers of the picture, bottom first, with their legend names and colours
LAYERS = [
    ("dnwell", "deep n-well", "#6a3d9a"),
    ("nwell", "n-well", "#b8860b"),
    ("diff", "diffusion", "#2ca02c"),
    ("poly", "poly", "#d62728"),
    ("poly_resistor", "poly resistor", "#ff7f0e"),
    ("met1", "met1", "#1f77b4"),
    ("met2", "met2", "#e377c2"),
    ("met3", "met3", "#17becf"),
    ("met4", "met4", "#8c564b"),
    ("capm", "capm (MiM)", "#7f7f7f"),
]

# Fill and outline opacity
FILL = 0.18
OUTLINE = 0.7

# Width of the picture in inches at its resolution, about 1000 pixels
WIDTH = 10.0
DPI = 100

# Offsets of a pin's name from its place, in points, tried in turn
OFFSETS = [(3, 3), (3, -11), (3, 13), (3, -21), (-3, 3), (-3, -11), (3, 23), (3, -31), (-3, 13), (-3, -21)]

# Colours of the written PNG
COLOURS = 256

# Least and greatest height of the plot area, in inches
HEIGHTS = (2.5, 9.0)


def polygons(layout, cell, layer):
    """Return the merged polygons of one layer of a cell and all below it, in um, with the shapes read."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer])))
    count = region.count()
    region.merge()
    scale = layout.dbu
    found = []
    for polygon in region.each():
        hull = [(point.x * scale, point.y * scale) for point in polygon.each_point_hull()]
        holes = [[(point.x * scale, point.y * scale) for point in polygon.each_point_hole(index)]
                 for index in range(polygon.holes())]
        found.append((hull, holes))
    return found, count


def path_of(found):
    """Return one matplotlib path of many polygons with their holes.

    KLayout gives each hull clockwise and each hole counter-clockwise, so the holes stay open
    under either fill rule.
    """
    from matplotlib.path import Path as Outline

    vertices, codes = [], []
    for hull, holes in found:
        for ring in (hull, *holes):
            vertices += [*ring, ring[0]]
            codes += [Outline.MOVETO] + [Outline.LINETO] * (len(ring) - 1) + [Outline.CLOSEPOLY]
    return Outline(vertices, codes)


def pins(layout, cell):
    """Return (name, x, y) in um of each label of the top cell on a label layer, once each."""
    found = set()
    for layer in tech.LABEL_LAYERS.values():
        for shape in cell.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                text = shape.text
                found.add((text.string, text.x * layout.dbu, text.y * layout.dbu))
    return sorted(found)


def shown(path):
    """Return a path as the stamp names it, relative to the repository where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_pin(axis, renderer, name, x, y, placed):
    """Write a pin's name beside its place, at the first offset where it covers no name placed before.

    Return the extent of the name in pixels. Pins of a bus or a row of phases lie close together,
    so the offsets step up and down past each other before a name is let overlap, at the first one.
    """
    def write(dx, dy):
        return axis.annotate(name, (x, y), xytext=(dx, dy), textcoords="offset points", fontsize=7,
                             ha="left" if dx > 0 else "right",
                             bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.7,
                                   "linewidth": 0})

    # Try each offset in turn
    for dx, dy in OFFSETS:
        text = write(dx, dy)
        extent = text.get_window_extent(renderer)
        if not any(extent.overlaps(other) for other in placed):
            return extent
        text.remove()

    # Fall back to the first offset
    return write(*OFFSETS[0]).get_window_extent(renderer)


def draw(layers, labels, box, out, title, source):
    """Draw the layers and the pin labels of a cell and write the PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, PathPatch
    from PIL import Image

    # Size the plot area to the cell's shape
    left, bottom, right, top = box
    width, height = max(right - left, 1e-3), max(top - bottom, 1e-3)
    plot_width = WIDTH * 0.72
    plot_height = min(max(plot_width * height / width, HEIGHTS[0]), HEIGHTS[1])
    figure = plt.figure(figsize=(WIDTH, plot_height + 1.3), dpi=DPI)
    axis = figure.add_axes((0.07, 0.7 / (plot_height + 1.3), 0.72, plot_height / (plot_height + 1.3)))

    # Fill each layer and outline it
    handles = []
    for _, legend, colour, found in layers:
        if not found:
            continue
        # Add the patch as a plain artist: add_patch would walk every vertex for the limits, which
        # takes seconds on a large cell, and the limits are set from the cell's box instead.
        axis.add_artist(PathPatch(path_of(found), facecolor=matplotlib.colors.to_rgba(colour, FILL),
                                  edgecolor=matplotlib.colors.to_rgba(colour, OUTLINE), linewidth=0.4))
        handles.append(Patch(facecolor=matplotlib.colors.to_rgba(colour, FILL * 2),
                             edgecolor=colour, linewidth=0.6, label=legend))

    # Frame the cell in um with a little margin
    margin = 0.03 * max(width, height)
    axis.set_xlim(left - margin, right + margin)
    axis.set_ylim(bottom - margin, top + margin)
    axis.set_aspect("equal", adjustable="box")

    # Write each pin's name at its place
    renderer = figure.canvas.get_renderer()
    placed = []
    for name, x, y in labels:
        axis.plot(x, y, marker="+", color="black", markersize=4, markeredgewidth=0.6)
        placed.append(write_pin(axis, renderer, name, x, y, placed))

    # Label the plot and stamp it
    axis.set_xlabel("x (um)", fontsize=8)
    axis.set_ylabel("y (um)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_title(title, fontsize=10)
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False)
    figure.text(0.01, 0.01, f"Drawn by doc/scripts/floorplan.py from {source}", fontsize=6)

    # Write the picture with a palette of 256 colours, which keeps a large cell's PNG small. Pillow
    # comes with matplotlib.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as picture:
        picture.convert("RGB").quantize(colors=COLOURS).save(out, format="PNG", optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the floorplan of a GDS file's top cell as a PNG.")
    parser.add_argument("gds", type=Path, help="GDS file with one top cell")
    parser.add_argument("png", type=Path, help="picture to write")
    parser.add_argument("--title", help="title above the plot; the cell's name by default")
    arguments = parser.parse_args(argv)

    # Check the plotting library first
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("floorplan: matplotlib is missing; install the doc extra with pip install -e '.[doc]'",
              file=sys.stderr)
        return 2

    # Check the output folder before the work
    if not arguments.png.resolve().parent.is_dir():
        print(f"floorplan: no folder {arguments.png.parent} to write {arguments.png.name} in", file=sys.stderr)
        return 2

    # Read the cell
    started = time.monotonic()
    print(f"reading {arguments.gds}", flush=True)
    try:
        layout, cell = cuts.read(arguments.gds)
    except cuts.CensusError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 2

    # Merge each layer
    layers = []
    for name, legend, colour in LAYERS:
        found, count = polygons(layout, cell, name)
        print(f"{name}: {count} shapes merged into {len(found)} polygons", flush=True)
        layers.append((name, legend, colour, found))
    if not any(found for *_, found in layers):
        print(f"floorplan: {arguments.gds} holds no shape on any layer of the picture", file=sys.stderr)
        return 2
    labels = pins(layout, cell)
    print(f"{len(labels)} pin labels", flush=True)

    # Draw the picture
    bbox = cell.dbbox()
    draw(layers, labels, (bbox.left, bbox.bottom, bbox.right, bbox.top), arguments.png,
         arguments.title or cell.name, shown(arguments.gds))
    size = arguments.png.stat().st_size
    print(f"wrote {arguments.png} ({size / 1024:.0f} KB) in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

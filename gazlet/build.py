"""Build layouts, schematics and bench decks"""

import argparse
import sys
from pathlib import Path

from gazlet import grid
from gazlet.benches import mos as mos_bench


def build(root):
    """Write every grid cell's GDS and SPICE, and the bench decks, under root."""
    cells = grid.cells()
    for number, cell in enumerate(cells, 1):
        print(f"[{number}/{len(cells)}] {cell.name}", flush=True)
        grid.draw(cell).write(root / "gds" / f"{cell.name}.gds")
        schematic = root / "spice" / f"{cell.name}.spice"
        schematic.parent.mkdir(parents=True, exist_ok=True)
        schematic.write_text(grid.schematic(cell))

    # Bench decks
    bench = root / "bench" / "mos.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(mos_bench.deck())
    print(f"wrote {len(cells)} cells and {bench}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build"), help="build folder")
    arguments = parser.parse_args(argv)
    build(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

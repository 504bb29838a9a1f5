"""Build layouts, schematics and bench decks"""

import argparse
import sys
from pathlib import Path

from gazlet import grid, schematics
from gazlet.benches import mimcap as mimcap_bench
from gazlet.benches import mirror as mirror_bench
from gazlet.benches import mos as mos_bench
from gazlet.benches import pair as pair_bench
from gazlet.benches import resistor as resistor_bench
from gazlet.benches import switch as switch_bench
from gazlet.blocks import channel as channel_layout
from gazlet.primitives.mimcap import MimArray
from gazlet.primitives.mirror import Mirror

# Bench decks by bench name, as signoff/primitives.toml names them
BENCHES = {
    "mos": mos_bench.deck,
    "mirror": mirror_bench.deck,
    "pair": pair_bench.deck,
    "switch": switch_bench.deck,
    "resistor": resistor_bench.deck,
    "mimcap": mimcap_bench.deck,
}


def build(root):
    """Write every grid cell's GDS and SPICE, the bench decks and the channel and OTA netlists under root."""
    cells = grid.cells()
    for number, cell in enumerate(cells, 1):
        print(f"[{number}/{len(cells)}] {cell.name}", flush=True)
        grid.draw(cell).write(root / "gds" / f"{cell.name}.gds")
        schematic = root / "spice" / f"{cell.name}.spice"
        schematic.parent.mkdir(parents=True, exist_ok=True)
        schematic.write_text(grid.schematic(cell))

        # Unit pattern of a mirror
        if isinstance(cell, Mirror):
            print(f"    units {cell.pattern} (A reference, B output), "
                  f"centroid error {cell.centroid_error:.3f} um", flush=True)

        # Unit pattern of a MiM array
        if isinstance(cell, MimArray):
            print(f"    units {' '.join(cell.grid)} (rows from the bottom), "
                  f"worst centroid error {cell.centroid_error:.3f} um", flush=True)

    # Bench decks
    for name, deck in BENCHES.items():
        bench = root / "bench" / f"{name}.sp"
        bench.parent.mkdir(parents=True, exist_ok=True)
        bench.write_text(deck())
    print(f"wrote {len(cells)} cells and {len(BENCHES)} bench decks under {root / 'bench'}", flush=True)

    # Channel netlist and its bench decks
    schematics.build(root)

    # Channel layout, from the same parameter file as its schematic
    path = root / "gds" / f"{channel_layout.CELL}.gds"
    drawing = channel_layout.draw(schematics.read_parameters(channel_layout.PARAMETERS))
    drawing.write(path)
    extent = drawing.extent()
    print(f"drew {path}: {extent.width / 1000:.1f} x {extent.height / 1000:.1f} um", flush=True)

    # OTA netlist and its bench decks
    schematics.build(root, cell="gazlet_azota", parameters=schematics.BLOCKS / "azota.toml", benches="azota_")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build"), help="build folder")
    arguments = parser.parse_args(argv)
    build(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Held step with and without dummies"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from gazlet import grid
from gazlet.benches import models
from gazlet.benches import switch as bench
from gazlet.primitives import switch

# Grid points of the switch
CELLS = grid.SWITCHES

# Typical corner of the locked limits
CORNER = {"process": "tt", "vdd": 1.8, "temp": 27}

# Dummy instance lines of the schematic
DUMMY = re.compile(r"^XD\S* .*\n", re.M)


def without_dummies(cell, text):
    """Return a copy of the schematic text with the dummy instances removed, under its own name."""
    bare, removed = DUMMY.subn("", text)
    if removed != cell.devices - 2:
        raise ValueError(f"{cell.name}: expected {cell.devices - 2} dummy lines, found {removed}")
    header = f".subckt {cell.name} "
    if header not in bare:
        raise ValueError(f"schematic of {cell.name} has no line starting with {header.strip()!r}")
    return bare.replace(header, f".subckt {cell.name}_bare ")


def deck(cells):
    """Return the study deck: the bench's stimulus and measures on each schematic, drawn and bare."""
    lines = models.header(CORNER, "held step study")
    lines += bench.stimulus()
    measures = []
    for index, cell in enumerate(cells):
        lines += bench.instance(f"drawn{index}", cell.name)
        lines += bench.instance(f"bare{index}", f"{cell.name}_bare")
        measures += bench.measure(f"drawn{index}", f"drawn{index}_mv")
        measures += bench.measure(f"bare{index}", f"bare{index}_mv")
    for cell in cells:
        text = switch.schematic(cell)
        lines += [text.rstrip("\n"), without_dummies(cell, text).rstrip("\n")]
    lines += bench.control(measures)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def steps(output, cells):
    """Return (with dummies, without dummies, ratio) in mV for each cell from the ngspice output."""
    results = []
    for index, _ in enumerate(cells):
        drawn, bare = models.figure(output, f"drawn{index}_mv"), models.figure(output, f"bare{index}_mv")
        if drawn == 0:
            raise RuntimeError(f"drawn{index}_mv is exactly 0 mV, so the ratio has no meaning")
        results.append((drawn, bare, bare / drawn))
    return results


def run(folder, cells):
    """Run the study deck once in folder and return the ngspice output."""
    return models.run(folder, "held_step", deck(cells))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, help="also write the study deck here")
    arguments = parser.parse_args(argv)

    # Check the kit first, so that a missing PDK_ROOT fails before any run
    models.kit_models()
    if arguments.deck:
        arguments.deck.write_text(deck(CELLS))
    print(f"held step on 1 pF at {CORNER['process']}, {CORNER['temp']} C, schematic of each grid point "
          f"with and without its dummies", flush=True)

    # Simulate both grid points in one run
    with tempfile.TemporaryDirectory(prefix="held_step_") as work:
        output = run(Path(work), CELLS)
    print(f"{'cell':28} {'with dummies mV':>16} {'without mV':>11} {'ratio':>8}")
    for cell, (drawn, bare, ratio) in zip(CELLS, steps(output, CELLS)):
        print(f"{cell.name:28} {drawn:16.5f} {bare:11.5f} {ratio:8.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

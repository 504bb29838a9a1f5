"""Single cuts deleted from the grid"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from gazlet import tech
from gazlet.checks import cuts


@dataclass(frozen=True)
class Fault:
    """One cut of a built grid cell, named by its layer and the lower left corner of its box in nm."""

    name: str
    cell: str
    cut: str
    left: int
    bottom: int
    bench: str
    figure: str


# The three deleted cuts that passed every gate in a random layout fault draw over the grid
FAULTS = [
    Fault("mirror_licon", "gazlet_nmirror_w2_l1_1to2", "licon", 4880, -1160, "mirror", "ratio_error_pct"),
    Fault("resistor_mcon", "gazlet_xres_w0p69_l5_s3", "mcon", -890, 6290, "resistor", "r_error_pct"),
    Fault("mimcap_via2", "gazlet_mimcap_u4p85_3x3_g3", "via2", 2725, -400, "mimcap", "cap_error_pct"),
]


def find(name):
    for fault in FAULTS:
        if fault.name == name:
            return fault
    raise ValueError(f"no fault {name!r}; the faults are {', '.join(fault.name for fault in FAULTS)}")


def describe(fault, gds):
    """Return one line on the cut: the shapes it joins, its net and how many cuts join them."""
    census = cuts.count(*cuts.read(gds))
    join = census.holding(fault.cut, fault.left, fault.bottom)
    total = census.counts()[join.net][fault.cut]
    return (f"{fault.name}: the {fault.cut} at ({fault.left / 1000:.3f}, {fault.bottom / 1000:.3f}) um in "
            f"{fault.cell} is one of {join.count} that join its {join.lower} shape to its {join.upper} shape "
            f"on net {join.net}, which has {total} {fault.cut} in all")


def remove(fault, gds, out):
    """Write a copy of a cell's GDS without the fault's cut; refuse unless exactly one cut matches."""
    layout, cell = cuts.read(gds)
    if cell.name != fault.cell:
        raise ValueError(f"{gds} holds {cell.name}, not {fault.cell}")
    shapes = cell.shapes(layout.layer(*tech.LAYERS[fault.cut]))
    matches = [shape for shape in shapes.each() if (shape.bbox().left, shape.bbox().bottom) == (fault.left, fault.bottom)]
    if len(matches) != 1:
        raise ValueError(f"{gds}: {len(matches)} {fault.cut} shapes at ({fault.left}, {fault.bottom}) nm, not one")
    shapes.erase(matches[0])
    layout.write(str(out))
    return out


def figures(log, cell, figure):
    """Return every value of a figure that a bench run log prints for one cell, in order.

    The bench decks echo "cell NAME" before each cell's figures. A cell that the log does not
    name, or names with no value of the figure, raises ValueError.
    """
    text = Path(log).read_text()
    parts = re.split(r"^cell (\S+)\s*$", text, flags=re.M)
    found = [parts[index + 1] for index in range(1, len(parts) - 1, 2) if parts[index] == cell]
    if len(found) != 1:
        raise ValueError(f"{log} names cell {cell} {len(found)} times, not once")
    values = []
    for value in re.findall(rf"^{re.escape(figure)} = (\S+)\s*$", found[0], re.M):
        try:
            number = float(value)
        except ValueError as error:
            raise ValueError(f"{log}: {figure} = {value!r} for {cell} is not a number") from error
        if not math.isfinite(number):
            raise ValueError(f"{log}: {figure} = {value} for {cell}")
        values.append(number)
    if not values:
        raise ValueError(f"{log} prints no {figure} for {cell}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    describe_parser = commands.add_parser("describe", help="say what each cut joins, from the built GDS files")
    describe_parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of the built GDS files")
    remove_parser = commands.add_parser("remove", help="write a copy of a cell's GDS without the fault's cut")
    remove_parser.add_argument("fault", choices=[fault.name for fault in FAULTS])
    remove_parser.add_argument("gds", type=Path)
    remove_parser.add_argument("out", type=Path)
    figure_parser = commands.add_parser("figure", help="print a fault cell's figures from a bench run log")
    figure_parser.add_argument("fault", choices=[fault.name for fault in FAULTS])
    figure_parser.add_argument("log", type=Path)
    arguments = parser.parse_args(argv)

    # Describe every cut
    if arguments.command == "describe":
        for fault in FAULTS:
            print(describe(fault, arguments.gds / f"{fault.cell}.gds"), flush=True)
        return 0

    # Remove one cut from a copy
    fault = find(arguments.fault)
    if arguments.command == "remove":
        remove(fault, arguments.gds, arguments.out)
        print(f"{fault.name}: wrote {arguments.out} without the {fault.cut} at ({fault.left}, {fault.bottom}) nm")
        return 0

    # Print the cell's figures
    values = figures(arguments.log, fault.cell, fault.figure)
    print(f"{fault.name}: {fault.cell} {fault.figure} = {' '.join(f'{value:.6g}' for value in values)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

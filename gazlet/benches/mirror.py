"""Current mirror ratio bench"""

from gazlet import benches, grid

# Input current for each reference unit, in A
UNIT_CURRENT = 10e-6


def input_current(cell):
    return UNIT_CURRENT * cell.reference_units


def instance(prefix, index, cell, subcircuit):
    """Return the lines that feed one mirror's input and hold its output at the input's voltage.

    An ideal bench follower holds OUT at the voltage of IN, so that both devices see the same VDS,
    and a zero-volt source in series reads the output current flowing into the cell.
    """
    node = f"{prefix}{index}"
    current = f"{input_current(cell):g}"
    if cell.type == "n":
        rail = "0"
        lines = [f"I{node}_in vdd {node}_in {current}",
                 f"V{node}_sense {node}_drive {node}_out 0"]
    else:
        rail = "vdd"
        lines = [f"I{node}_in {node}_in 0 {current}",
                 f"V{node}_sense {node}_out {node}_drive 0"]
    return lines + [f"E{node}_follow {node}_drive 0 {node}_in 0 1",
                    f"X{node} {node}_in {node}_out {rail} {rail} {subcircuit}"]


def measure(index, cell):
    """Return the lines that print the ratio error of one mirror and of its schematic."""
    expected = f"{cell.ratio * input_current(cell):g}"
    return [f"let reference_ratio_error_pct = 100 * (i(vreference{index}_sense) / {expected} - 1)",
            f"let ratio_error_pct = 100 * (i(vcell{index}_sense) / {expected} - 1)",
            "print reference_ratio_error_pct",
            "print ratio_error_pct"]


def deck(cells=None):
    """Write the bench deck for every current mirror of the grid."""
    cells = grid.MIRRORS if cells is None else cells
    return benches.deck("mirror bench: output current of each extracted mirror against the ratio times its input",
                        "gazlet.benches.mirror", cells, grid.schematic, instance, measure)

"""Differential pair offset bench"""

from gazlet import benches, grid
from gazlet.primitives import pair as pair_primitive

# Drain current of each finger at balance, in A
FINGER_CURRENT = 5e-6

# Drop across each bench load at balance, in V
LOAD_DROP = 0.4

# Input common mode of each pair type, in V. At the grid points each keeps the tail node 0.1 V or
# more inside the rails and every device saturated at the three corners.
COMMON_MODE = {"n": 1.0, "p": 0.5}

# Gain of the bench loop that balances the drains
LOOP_GAIN = 1e4


def instance(prefix, index, cell, subcircuit):
    """Return the lines that bias one copy of a pair and balance its drains with a bench loop.

    GA sits at the common mode. An ideal bench amplifier drives GB from the drain difference, so
    that at the operating point both loads carry the same current and GA - GB is the input offset.
    """
    node = f"{prefix}{index}"
    tail = f"{2 * cell.fingers * FINGER_CURRENT:g}"
    load = f"{LOAD_DROP / (cell.fingers * FINGER_CURRENT):g}"

    # Tail source and loads
    if cell.type == "n":
        body = "0"
        lines = [f"I{node}_tail {node}_s 0 {tail}",
                 f"R{node}_a vdd {node}_da {load}",
                 f"R{node}_b vdd {node}_db {load}"]
    else:
        body = "vdd"
        lines = [f"I{node}_tail vdd {node}_s {tail}",
                 f"R{node}_a {node}_da 0 {load}",
                 f"R{node}_b {node}_db 0 {load}"]

    # Inputs, GB closed by the loop
    common_mode = f"{COMMON_MODE[cell.type]:g}"
    lines += [f"V{node}_ga {node}_ga 0 {common_mode}",
              f"E{node}_loop {node}_loop 0 {node}_db {node}_da {LOOP_GAIN:g}",
              f"V{node}_gb {node}_gb {node}_loop {common_mode}"]
    ports = {"DA": f"{node}_da", "DB": f"{node}_db", "GA": f"{node}_ga", "GB": f"{node}_gb",
             "S": f"{node}_s", "B": body}
    return lines + [f"X{node} {' '.join(ports[port] for port in cell.ports)} {subcircuit}"]


def measure(index, cell):
    """Return the lines that print the offset of one pair and of its schematic."""
    return [f"let reference_offset_mv = 1000 * (v(reference{index}_ga) - v(reference{index}_gb))",
            f"let offset_mv = 1000 * (v(cell{index}_ga) - v(cell{index}_gb))",
            "print reference_offset_mv",
            "print offset_mv"]


def deck(cells=None):
    """Write the bench deck for every pair of the grid, or for the pairs given."""
    cells = grid.PAIRS if cells is None else cells
    return benches.deck("pair bench: input offset of each extracted common-centroid pair with equal bench loads",
                        "gazlet.benches.pair", cells, pair_primitive.schematic, instance, measure,
                        kind=pair_primitive.Pair)

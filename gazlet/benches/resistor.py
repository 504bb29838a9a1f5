"""Segmented resistor bench"""

from gazlet import benches, grid
from gazlet.primitives import resistor

# Voltage from P to N, in V
BIAS = 0.1


def instance(prefix, index, cell, subcircuit):
    """Return the lines that hold one copy of a resistor at the bias, with N and B on ground."""
    node = f"{prefix}_p{index}"
    ports = {"P": node, "N": "0", "B": "0"}
    nets = " ".join(ports[port] for port in cell.ports)
    return [f"V{prefix}_p{index} {node} 0 {BIAS:g}",
            f"X{prefix}{index} {nets} {subcircuit}"]


def measure(index, cell):
    """Return the lines that print both resistances of one cell and their difference in percent."""
    return [f"let r_cell_ohm = {BIAS:g} / abs(i(vcell_p{index}))",
            f"let r_reference_ohm = {BIAS:g} / abs(i(vreference_p{index}))",
            "let r_error_pct = 100 * (r_cell_ohm / r_reference_ohm - 1)",
            "print r_cell_ohm r_reference_ohm",
            "print r_error_pct"]


def deck(cells=None):
    """Write the bench deck for every segmented resistor of the grid, or for a list of them."""
    cells = grid.RESISTORS if cells is None else cells
    return benches.deck("resistor bench: resistance of each extracted segmented resistor against its own schematic devices",
                        "gazlet.benches.resistor", cells, resistor.schematic, instance, measure, kind=resistor.Resistor)

"""MOS drain current bench"""

from gazlet import benches, grid

# Bias of every device, as |VGS| and |VDS| in volts
BIAS = 0.9


def instance(prefix, index, cell, subcircuit):
    """Return the lines that bias one copy of a cell and sense its drain current."""
    drain, gate = f"{prefix}_d{index}", f"{prefix}_g{index}"
    source, bias = ("0", f"{BIAS}") if cell.type == "n" else ("vdd", f"{{vdd-{BIAS}}}")
    ports = {"D": drain, "G": gate, "S": source, "B": source, "W": "vdd"}
    nets = " ".join(ports[port] for port in cell.ports)
    return [f"V{prefix}_d{index} {drain} 0 {bias}",
            f"V{prefix}_g{index} {gate} 0 {bias}",
            f"X{prefix}{index} {nets} {subcircuit}"]


def measure(index, cell):
    """Return the lines that print the drain current error of one cell."""
    return [f"let id_cell = abs(i(vcell_d{index}))",
            f"let id_reference = abs(i(vreference_d{index}))",
            "let id_error_pct = 100 * (id_cell - id_reference) / id_reference",
            "print id_cell id_reference",
            "print id_error_pct"]


def deck(cells=None):
    """Write the bench deck for every MOS array, ring and island cell of the grid."""
    cells = [*grid.MOS, *grid.RINGS, *grid.ISLANDS] if cells is None else cells
    return benches.deck("mos bench: drain current of each extracted MOS array, ring and island cell against its own schematic devices",
                        "gazlet.benches.mos", cells, grid.schematic, instance, measure)

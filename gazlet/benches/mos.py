"""MOS drain current bench"""

from gazlet import grid

# Bias of every device, as |VGS| and |VDS| in volts
BIAS = 0.9


def reference_name(cell):
    return f"reference_{cell.name}"


def reference(cell):
    """Return the cell's own schematic under a name that signoff does not replace."""
    text = grid.schematic(cell)
    return text.replace(f".subckt {cell.name} ", f".subckt {reference_name(cell)} ")


def instance(prefix, index, cell, subcircuit):
    """Return the lines that bias one copy of a cell and sense its drain current."""
    drain, gate = f"{prefix}_d{index}", f"{prefix}_g{index}"
    source, bias = ("0", f"{BIAS}") if cell.type == "n" else ("vdd", f"{{vdd-{BIAS}}}")
    ports = {"D": drain, "G": gate, "S": source, "B": source, "W": "vdd"}
    nets = " ".join(ports[port] for port in cell.ports)
    return [f"V{prefix}_d{index} {drain} 0 {bias}",
            f"V{prefix}_g{index} {gate} 0 {bias}",
            f"X{prefix}{index} {nets} {subcircuit}"]


def deck(cells=None):
    """Write the bench deck for every MOS array and ring cell of the grid."""
    cells = cells or [*grid.MOS, *grid.RINGS]
    lines = ["* mos bench: drain current of each extracted MOS array and ring cell against its own schematic devices",
             "* Written by gazlet.benches.mos from gazlet.grid; do not edit.",
             "Vdd vdd 0 {vdd}"]
    for index, cell in enumerate(cells):
        lines.append(f"* {cell.name}")
        lines += instance("cell", index, cell, cell.name)
        lines += instance("reference", index, cell, reference_name(cell))
    for cell in cells:
        lines.append(reference(cell).rstrip("\n"))
    lines += [".control", "op"]
    for index, cell in enumerate(cells):
        lines += [f"echo cell {cell.name}",
                  f"let id_cell = abs(i(vcell_d{index}))",
                  f"let id_reference = abs(i(vreference_d{index}))",
                  "let id_error_pct = 100 * (id_cell - id_reference) / id_reference",
                  "print id_cell id_reference",
                  "print id_error_pct"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"

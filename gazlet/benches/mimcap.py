"""MiM array capacitance bench"""

import math

from gazlet import benches, grid
from gazlet.primitives import mimcap

# Test frequency, in Hz
FREQUENCY = 1e6

# Drive amplitude of the AC source, in V
AMPLITUDE = 1


def node(prefix, index, group):
    """Return the bench name of one group's copy of a cell."""
    return f"{prefix}{index}_{group.lower()}"


def instance(prefix, index, cell, subcircuit):
    """Return one copy of a cell for each live group, that group's top port driven and every other port at 0 V.

    Each group has its own copy, so that the source of one group sees no other group's source.
    """
    lines = []
    for group in cell.names:
        copy = node(prefix, index, group)
        top, _ = mimcap.group_ports(group)
        ports = [f"{copy}_top" if port == top else "0" for port in cell.ports]
        lines += [f"V{copy} {copy}_top 0 DC 0 AC {AMPLITUDE:g}",
                  f"X{copy} {' '.join(ports)} {subcircuit}"]
    return lines


def capacitance(copy):
    """Return the expression of a copy's capacitance in fF, from the current its source delivers.

    An ngspice source's current flows into its positive node, so the charging current is the negative.
    """
    return f"-1e15 * imag(i(v{copy})) / ({2 * math.pi * FREQUENCY:.9g} * {AMPLITUDE:g})"


def measure(index, cell):
    """Return the lines that print each live group's capacitance, extracted and from the schematic, and their error."""
    lines = []
    for group in cell.names:
        extracted, reference = node("cell", index, group), node("reference", index, group)
        lines += [f"echo group {group}, {cell.unit_counts[group]} units",
                  f"let cap_extracted_ff = {capacitance(extracted)}",
                  f"let cap_schematic_ff = {capacitance(reference)}",
                  "let cap_error_pct = 100 * (cap_extracted_ff / cap_schematic_ff - 1)",
                  "print cap_extracted_ff",
                  "print cap_schematic_ff",
                  "print cap_error_pct"]
    return lines


def deck(cells=None):
    """Write the bench deck for every MiM array of the grid, or for a list of them."""
    cells = grid.MIMCAPS if cells is None else cells
    return benches.deck(f"mimcap bench: capacitance of each live group of each extracted MiM array at {FREQUENCY:g} Hz",
                        "gazlet.benches.mimcap", cells, mimcap.schematic, instance, measure,
                        analysis=f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", sources=(), kind=mimcap.MimArray)

"""Bench decks for the signed-off grid"""


def reference_name(cell):
    """Return the name under which a bench holds a cell's own schematic."""
    return f"reference_{cell.name}"


def reference(cell, schematic):
    """Return a cell's schematic text renamed, so that signoff does not replace it with the extraction.

    Only the cell's own .subckt line is renamed. Inner subcircuits keep their names, which start
    with the cell's name and so never clash with another cell's.
    """
    header = f".subckt {cell.name} "
    if header not in schematic:
        raise ValueError(f"schematic of {cell.name} has no line starting with {header.strip()!r}")
    return schematic.replace(header, f".subckt {reference_name(cell)} ")


def deck(title, writer, cells, schematic, instance, measure, analysis="op", sources=("Vdd vdd 0 {vdd}",), kind=None):
    """Return a bench deck that runs each cell, extracted, beside its own schematic devices.

    instance(prefix, index, cell, subcircuit) returns the lines that bias one copy, where prefix is
    "cell" for the extracted cell and "reference" for the schematic. measure(index, cell) returns the
    control lines that print the cell's figures after the analysis. sources are the bench's shared
    sources, the supply first. With kind, every cell must be of that class.
    """
    if not cells:
        raise ValueError(f"{writer}: no cells to measure")
    for cell in cells:
        if kind is not None and not isinstance(cell, kind):
            raise TypeError(f"{writer}: {getattr(cell, 'name', cell)!r} is not a {kind.__name__}, so the bench cannot bias it")
    lines = [f"* {title}",
             f"* Written by {writer}; do not edit.",
             *sources]
    for index, cell in enumerate(cells):
        lines.append(f"* {cell.name}")
        lines += instance("cell", index, cell, cell.name)
        lines += instance("reference", index, cell, reference_name(cell))

    # Schematic devices under their bench names
    for cell in cells:
        lines.append(reference(cell, schematic(cell)).rstrip("\n"))

    # Analysis and figures
    lines += [".control", "set num_threads=1", analysis]
    for index, cell in enumerate(cells):
        lines.append(f"echo cell {cell.name}")
        lines += measure(index, cell)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"

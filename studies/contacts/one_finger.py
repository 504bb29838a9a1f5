"""Contact loss of one-finger arrays"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

from gazlet import grid
from gazlet.benches import models
from gazlet.layout.contacts import count
from gazlet.primitives import mos
from gazlet.primitives.mos import MosArray
from gazlet.tech import RULES

# Kit folders below PDK_ROOT, which Magic's rc file reads too
TECH = "sky130A/libs.tech/magic/sky130A.tech"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# One-finger cells of the signed-off grid
CELLS = ["gazlet_nfet_w1_l0p15_f1", "gazlet_pfet_w1_l0p15_f1"]

# Wider and longer single fingers, drawn for this study only
MORE = [MosArray(f"study_nfet_w{w:g}_l{l:g}_f1".replace(".", "p"), "n", w, l, 1)
        for w, l in ((1.5, 0.15), (2.0, 0.15), (3.0, 0.15), (4.0, 0.15), (1.0, 0.5), (1.0, 1.0))]

# Contact resistance of one licon in Magic's sky130A extraction, in ohms
LICON_OHMS = {"n": 185.0, "p": 585.0}

# Bias of the mos bench, in volts
BIAS = 0.9

# Corner of the worst mos figure
CORNER = {"process": "ff", "res": "low", "cap": "low", "temp": -20}

# Lines of the extract section to make nearly lossless, one set per part of the path.
# A value of 1 milliohm stands for zero, because extresist refuses a zero resistance.
PARTS = {
    "licon": [r"contact ndc,nsc", r"contact pdc,psc"],
    "diffusion": [r"resist \(\*ndiff,nsd\)/active", r"resist \(\*pdiff,\*psd\)/active"],
    "li": [r"resist \(allli\)/locali"],
    "mcon": [r"contact mcon"],
    "met1": [r"resist \(allm1\)/metal1"],
    "via1 and met2": [r"contact m2c", r"resist \(allm2\)/metal2"],
}

# Magic script with the settings of the sign-off's resistance extraction
EXTRACT = """\
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o {cell}.spice
quit -noprompt
"""


def kit(relative):
    """Return a path under PDK_ROOT, which must be set."""
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("set PDK_ROOT to the folder that holds sky130A")
    return Path(os.environ["PDK_ROOT"]) / relative


def lossless_tech(folder, part):
    """Write a copy of the Magic tech file with one part of the path nearly lossless; return its rc file."""
    text = kit(TECH).read_text()
    if part is not None:
        for pattern in PARTS[part]:
            text, changed = re.subn(rf"^(\s*{pattern}\s+)\d+", r"\g<1>1", text, flags=re.M)
            if changed == 0:
                raise RuntimeError(f"no line of the tech file matches {pattern!r}")
    tech = folder / "sky130A.tech"
    tech.write_text(text)
    original = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
    rc_text = kit(MAGICRC).read_text()
    if original not in rc_text:
        raise RuntimeError(f"{kit(MAGICRC)} no longer loads {original}")
    rc = folder / "magicrc"
    rc.write_text(rc_text.replace(original, str(tech)))
    return rc


def extract(folder, drawing, rc):
    """Extract one drawing with wire resistance and return the netlist text."""
    gds = folder / f"{drawing.name}.gds"
    drawing.write(gds)
    script = folder / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds, cell=drawing.name))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    netlist = folder / f"{drawing.name}.spice"
    if result.returncode or not netlist.exists():
        raise RuntimeError(f"magic failed on {drawing.name}:\n{result.stdout[-2000:]}")
    return netlist.read_text()


def port_resistance(netlist, port):
    """Return the resistance from a port to its device terminal PORT.t0, solving the extracted network."""
    resistors = []
    for line in netlist.splitlines():
        if not line.startswith("R"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"unreadable resistor line: {line!r}")
        first, second, value = fields[1], fields[2], float(fields[3])
        if first.split(".")[0] == port and second.split(".")[0] == port:
            resistors.append((first, second, value))
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)})
    terminal = f"{port}.t0"
    if port not in nodes or terminal not in nodes:
        raise ValueError(f"no resistor path from {port} to {terminal}")

    # Solve the conductance matrix with the port grounded and 1 A into the terminal
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        if value <= 0:
            raise ValueError(f"resistor {first} {second} of {value} ohm")
        i, j = index[first], index[second]
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value
    kept = [number for number in range(len(nodes)) if number != index[port]]
    current = numpy.zeros(len(kept))
    current[kept.index(index[terminal])] = 1.0
    voltages = numpy.linalg.solve(conductance[numpy.ix_(kept, kept)], current)
    return float(voltages[kept.index(index[terminal])])


def drain_current(folder, name, deck_lines):
    """Run one operating point and return the drain source's current in A."""
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck_lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.search(r"^i\(vd\) = ([0-9.eE+-]+)", result.stdout, re.M)
    if result.returncode or not found:
        raise RuntimeError(f"ngspice failed on {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return abs(float(found.group(1)))


def drain_current_error(folder, array, netlist):
    """Simulate the extracted array against its schematic devices; return the error in percent."""
    found = re.search(r"^\.subckt \S+ (.*)$", netlist, re.M)
    ports = found.group(1).split() if found else []
    if sorted(ports) != ["B", "D", "G", "S"]:
        raise RuntimeError(f"{array.name}: expected ports D G S B, found {ports}")
    extracted = re.sub(r"^\.subckt \S+ ", ".subckt extracted ", netlist, flags=re.M)
    reference = mos.schematic(array).replace(f".subckt {array.name} ", ".subckt reference ")
    source, bias = ("0", f"{BIAS}") if array.type == "n" else ("vdd", f"{1.8 - BIAS:g}")
    nets = {"D": "d", "G": "g", "S": source, "B": source}
    common = models.header(CORNER, "one-finger study")
    common += [extracted, reference, "Vdd vdd 0 1.8", f"Vd d 0 {bias}", f"Vg g 0 {bias}"]
    control = [".control", "set num_threads=1", "op", "print i(vd)", ".endc", ".end"]

    # Run the extracted cell and the schematic devices apart, each on its own drain source
    cell = drain_current(folder, "extracted", common + [f"X1 {' '.join(nets[port] for port in ports)} extracted"] + control)
    schematic = drain_current(folder, "reference", common + [f"X1 d g {source} {source} reference"] + control)
    return 100 * (cell - schematic) / schematic


def licons_per_side(array, rule=None):
    """Return the licons in one source or drain column under a count rule, the drawn one by default."""
    height = round(array.w * 1000) - 2 * RULES["licon_diff_enclosure_end"]
    return (rule or mos.column_contacts)(height)


def full_column(height):
    """Return as many licons as fit in a column, the count before the odd-count rule."""
    return count(height, RULES["licon_size"], RULES["licon_space"])


def run(work, array, part=None, rule=None):
    """Extract and simulate one array; return R(S), R(D) and the drain current error."""
    label = "_".join(filter(None, [part, rule and rule.__name__])) or "as_drawn"
    folder = work / array.name / label.replace(" ", "_")
    folder.mkdir(parents=True)
    rc = lossless_tech(folder, part)

    # Draw with the study's count rule in place of the primitive's, then restore it
    drawn_rule = mos.column_contacts
    mos.column_contacts = rule or drawn_rule
    try:
        drawing = mos.draw(array)
    finally:
        mos.column_contacts = drawn_rule
    netlist = extract(folder, drawing, rc)
    return (port_resistance(netlist, "S"), port_resistance(netlist, "D"),
            drain_current_error(folder, array, netlist))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="copy the run folders here")
    arguments = parser.parse_args(argv)
    cells = {cell.name: cell for cell in grid.cells()}
    work = Path(tempfile.mkdtemp(prefix="one_finger_"))
    print(f"corner {CORNER['process']}, {CORNER['temp']} C, |VGS| = |VDS| = {BIAS} V", flush=True)

    # Take each part of the path out in turn, on the grid's one-finger cells
    print(f"{'cell':26} {'lossless part':15} {'R(S) ohm':>9} {'R(D) ohm':>9} {'Id error %':>11}")
    for name in CELLS:
        array = cells[name]
        drawn = run(work, array)
        print(f"{name:26} {'none':15} {drawn[0]:9.1f} {drawn[1]:9.1f} {drawn[2]:11.3f}", flush=True)
        for part in PARTS:
            source, drain, error = run(work, array, part)
            print(f"{name:26} {part:15} {source:9.1f} {drain:9.1f} {error:11.3f}", flush=True)
            if part == "licon":
                contacts = licons_per_side(array)
                calculated = LICON_OHMS[array.type] / contacts
                print(f"{name:26} licon share of R(S) {drawn[0] - source:.1f} ohm, "
                      f"calculated {LICON_OHMS[array.type]:g} / {contacts} = {calculated:.1f} ohm", flush=True)

    # Compare single fingers with every licon that fits and with the odd-count rule
    print(f"{'cell':26} {'column':>12} {'licons':>6} {'R(S) ohm':>9} {'R(D) ohm':>9} {'Id error %':>11}")
    for array in MORE:
        for rule, words in ((full_column, "all that fit"), (mos.column_contacts, "odd count")):
            source, drain, error = run(work, array, rule=rule)
            print(f"{array.name:26} {words:>12} {licons_per_side(array, rule):6d} "
                  f"{source:9.1f} {drain:9.1f} {error:11.3f}", flush=True)

    if arguments.keep:
        shutil.copytree(work, arguments.keep, dirs_exist_ok=True)
    shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())

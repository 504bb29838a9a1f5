"""Bench reach of the pair and resistor rows"""

import argparse
import re
import sys
import tempfile
import time
from pathlib import Path

from gazlet import benches, grid
from gazlet.benches import models
from gazlet.benches import pair as pair_bench
from gazlet.benches import resistor as resistor_bench
from gazlet.primitives import pair, resistor
from gazlet.primitives.resistor import Resistor

# Grid points of both rows
PAIRS = grid.PAIRS
RESISTORS = grid.RESISTORS

# Typical corner of the locked limits
CORNER = {"process": "tt", "vdd": 1.8, "temp": 27}

# Extra series resistance in the DA drain, in ohm
SERIES_OHMS = (0, 10, 100)

# Largest ratio either way between the simulated and calculated offset slopes
FACTOR = 1.5

# Largest difference between the simulated and calculated resistance change, as a part of the change
TOLERANCE = 0.1

# Model card of sky130_fd_pr__res_xhigh_po in continuous/models_resistors.spice, lengths in um
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
HEAD_OHM_UM = 188.2
HEAD_WIDTH = 1.41
CROWDING_SLOPE = 0.0672
CROWDING_WIDTH = 0.69

# Temperature coefficients of the card's heads about 25 C. Keep them, because at w = 0.69 um the
# heads that a segment adds and the body length it loses nearly cancel. Leave out the body's, which
# ngspice 45 does not apply to the voltage-dependent body resistor.
NOMINAL_TEMP = 25
HEAD_TC = (-4.3e-4, -1.3e-5)

# Kit parameters of the card at tt, with the file below continuous/ that sets each
CARD_PARAMETERS = {
    "sheet": ("parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs"),
    "head_factor": ("parameters_res_nom.spice", "sw_poly_head_res"),
    "polycd": ("parameters_fet_tt.spice", "sw_polycd"),
}

# Corner factor that the models header sets
CORNER_FACTOR = float(re.search(r"\bcorner_factor=(\S+)", models.PARAMETERS).group(1))

# Number in a kit parameter line
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Pair

def pair_prefix(ohms):
    return f"ohm{ohms}_"


def series_instance(ohms, index, cell):
    """Return the pair bench lines for one schematic copy with ohms in series between DA and the bench.

    The bench's load and loop stay on the bench node NODE_da, and the cell's DA port moves to
    NODE_da_cell. For 0 ohm the series element is a 0 V source, because ngspice raises a zero
    resistor to 1e-12 ohm, which spoils the solution.
    """
    node = f"{pair_prefix(ohms)}{index}"
    lines = pair_bench.instance(pair_prefix(ohms), index, cell, benches.reference_name(cell))
    found = [number for number, line in enumerate(lines) if line.startswith(f"X{node} ")]
    if len(found) != 1:
        raise ValueError(f"pair bench wrote {len(found)} instance lines of X{node}, not one")
    words = lines[found[0]].split()
    position = 1 + cell.ports.index("DA")
    if words[position] != f"{node}_da":
        raise ValueError(f"X{node} has {words[position]} on DA, not the bench node {node}_da")
    words[position] = f"{node}_da_cell"

    # Put the series element in front of the cell
    if ohms:
        series = f"R{node}_series {node}_da {node}_da_cell {ohms:g}"
    else:
        series = f"V{node}_series {node}_da {node}_da_cell 0"
    return [*lines[:found[0]], series, " ".join(words), *lines[found[0] + 1:]]


def fingers_of_a(cell, text):
    """Return the instance names of device A's fingers, those from DA to S gated by GA, in a pair schematic."""
    names = re.findall(r"^(X\S+) DA GA S B ", text, re.M)
    if len(names) != cell.fingers:
        raise ValueError(f"{cell.name}: found {len(names)} fingers of device A in the schematic, not {cell.fingers}")
    return names


def device_a(ohms, index, cell, quantity):
    """Return the ngspice sum of one operating-point quantity over the fingers of device A."""
    node = f"{pair_prefix(ohms)}{index}"
    return " + ".join(f"@m.x{node}.{name.lower()}.m{cell.model}[{quantity}]"
                      for name in fingers_of_a(cell, pair.schematic(cell)))


def pair_deck(cells):
    """Return the pair deck: every schematic at every series resistance, and device A at 0 ohm."""
    lines = models.header(CORNER, "pair bench reach")
    lines.append("Vdd vdd 0 {vdd}")
    for index, cell in enumerate(cells):
        lines.append(f"* {cell.name}")
        for ohms in SERIES_OHMS:
            lines += series_instance(ohms, index, cell)
    for cell in cells:
        lines.append(benches.reference(cell, pair.schematic(cell)).rstrip("\n"))

    # Print each offset, and device A's operating point without series resistance
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    for index, cell in enumerate(cells):
        lines.append(f"echo cell {cell.name}")
        for ohms in SERIES_OHMS:
            node = f"{pair_prefix(ohms)}{index}"
            lines += [f"let offset{index}_r{ohms}_mv = 1000 * (v({node}_ga) - v({node}_gb))",
                      f"print offset{index}_r{ohms}_mv"]
        for quantity in ("id", "gm", "gds"):
            lines += [f"let {quantity}{index} = {device_a(0, index, cell, quantity)}",
                      f"print {quantity}{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_figures(output, cells):
    """Return, for each pair, its offsets by series resistance and device A's (id, gm, gds)."""
    results = []
    for index, _ in enumerate(cells):
        offsets = {ohms: models.figure(output, f"offset{index}_r{ohms}_mv") for ohms in SERIES_OHMS}
        device = tuple(models.figure(output, f"{quantity}{index}") for quantity in ("id", "gm", "gds"))
        results.append((offsets, device))
    return results


def simulated_slope(offsets):
    """Return the offset slope in mV per ohm between the smallest and largest series resistance."""
    low, high = min(SERIES_OHMS), max(SERIES_OHMS)
    return (offsets[high] - offsets[low]) / (high - low)


def hand_slope(current, gm, gds, kind):
    """Return the offset slope in mV per ohm from device A's drain current, gm and gds.

    Resistance in series with DA takes I * R off device A's drain-source voltage, and the bench loop
    answers with more gate drive on A to keep both currents equal. So offset_mv, which is GA - GB,
    rises for the n pair and falls for the p pair.
    """
    if gm <= 0 or gds <= 0:
        raise RuntimeError(f"device A has gm = {gm:g} S and gds = {gds:g} S, and both must be positive")
    sign = 1 if kind == "n" else -1
    return sign * 1000 * abs(current) * gds / gm


def factor_apart(simulated, calculated):
    """Return how many times the larger slope is the smaller; infinite for opposite signs or a zero."""
    if simulated * calculated <= 0:
        return float("inf")
    ratio = simulated / calculated
    return max(ratio, 1 / ratio)


def slopes_agree(simulated, calculated):
    return factor_apart(simulated, calculated) <= FACTOR


# Resistor

def swapped(cell):
    """Return the same total body in the other segment count, under its own name.

    An even count halves, to segments of twice the length, and an odd count doubles, to segments of
    half the length. An even count whose doubled length would pass the generator's longest segment
    doubles as well.
    """
    if cell.segments % 2 or 2 * cell.length > resistor.LENGTH_LIMITS[1]:
        segments, length = 2 * cell.segments, cell.length / 2
    else:
        segments, length = cell.segments // 2, 2 * cell.length
    return Resistor(f"{cell.name}_swapped", cell.w, length, segments)


def resistor_deck(cells):
    """Return the resistor deck: each schematic as written beside its swapped copy, at the bench's bias."""
    lines = models.header(CORNER, "resistor bench reach")
    for index, cell in enumerate(cells):
        copy = swapped(cell)
        lines.append(f"* {cell.name} in {cell.segments} segments and in {copy.segments}")
        lines += resistor_bench.instance("written", index, cell, cell.name)
        lines += resistor_bench.instance("swapped", index, copy, copy.name)
    for cell in cells:
        lines += [resistor.schematic(cell).rstrip("\n"), resistor.schematic(swapped(cell)).rstrip("\n")]

    # Print both resistances and the change
    bias = f"{resistor_bench.BIAS:g}"
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    for index, cell in enumerate(cells):
        lines += [f"echo cell {cell.name}",
                  f"let written{index}_ohm = {bias} / abs(i(vwritten_p{index}))",
                  f"let swapped{index}_ohm = {bias} / abs(i(vswapped_p{index}))",
                  f"let change{index}_pct = 100 * (swapped{index}_ohm / written{index}_ohm - 1)",
                  f"print written{index}_ohm",
                  f"print swapped{index}_ohm",
                  f"print change{index}_pct"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_figures(output, cells):
    """Return (written ohm, swapped ohm, change %) for each resistor from the ngspice output."""
    return [tuple(models.figure(output, name) for name in (f"written{index}_ohm", f"swapped{index}_ohm",
                                                           f"change{index}_pct"))
            for index, _ in enumerate(cells)]


def kit_parameter(text, name):
    """Return a parameter of a kit parameter file at the header's corner factor.

    The kit writes each as {NOMINAL+corner_factor*STEP} followed by a Monte Carlo term, which the
    header switches off.
    """
    pattern = rf"^\.param\s+{re.escape(name)}\s*=\s*\{{({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\}}"
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"found {len(found)} readable lines of .param {name}, not one")
    nominal, step = found[0]
    return float(nominal) + CORNER_FACTOR * float(step)


def kit_card(continuous):
    """Return the card parameters at tt, read from the kit's continuous model folder."""
    card = {}
    for key, (file, name) in CARD_PARAMETERS.items():
        path = Path(continuous) / file
        if not path.is_file():
            raise RuntimeError(f"no kit parameter file {path}")
        card[key] = kit_parameter(path.read_text(), name)
    return card


def segment_ohms(w, length, card, temp):
    """Return the resistance of one segment from the model card: a head at each end and the body.

    The body's voltage and substrate terms are left out. At 0.1 V across a grid resistor they move
    it by less than 30 ppm.
    """
    effective_length = length - LENGTH_LOSS
    effective_width = w - WIDTH_LOSS + 2 * card["polycd"]
    crowded_width = effective_width - CROWDING_SLOPE * max(CROWDING_WIDTH - w, 0)
    head = HEAD_OHM_UM / (crowded_width + HEAD_WIDTH) * card["head_factor"]
    body = card["sheet"] * effective_length / crowded_width

    # Scale the heads to the temperature
    step = temp - NOMINAL_TEMP
    head *= 1 + HEAD_TC[0] * step + HEAD_TC[1] * step ** 2
    return 2 * head + body


def hand_change(cell, card, temp):
    """Return the calculated resistances of a resistor and its swapped copy, and the change in percent."""
    copy = swapped(cell)
    written = cell.segments * segment_ohms(cell.w, cell.length, card, temp)
    other = copy.segments * segment_ohms(copy.w, copy.length, card, temp)
    return written, other, 100 * (other / written - 1)


def change_apart(simulated, calculated):
    """Return the difference of two changes as a part of the simulated one; infinite for a zero change."""
    if simulated == 0:
        return float("inf")
    return abs(calculated - simulated) / abs(simulated)


def changes_agree(simulated, calculated):
    return change_apart(simulated, calculated) <= TOLERANCE


# Run

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    # Read the card first, so that a missing kit fails before any run
    card = kit_card(models.kit_models() / "continuous")
    temp = CORNER["temp"]
    print(f"bench reach at {CORNER['process']}, {temp} C, on the schematics of the pair and resistor grid points",
          flush=True)
    started = time.monotonic()
    failures = []

    # Run both decks
    with tempfile.TemporaryDirectory(prefix="bench_reach_") as work:
        print(f"running the pair deck: {len(PAIRS)} pairs at {', '.join(map(str, SERIES_OHMS))} ohm in series "
              f"with DA", flush=True)
        pairs = pair_figures(models.run(work, "pair_reach", pair_deck(PAIRS)), PAIRS)
        print(f"running the resistor deck: {len(RESISTORS)} resistors and their swapped copies", flush=True)
        resistors = resistor_figures(models.run(work, "resistor_reach", resistor_deck(RESISTORS)), RESISTORS)

    # Check each pair's slope against the formula
    slopes = []
    for cell, (offsets, (current, gm, gds)) in zip(PAIRS, pairs):
        simulated = simulated_slope(offsets)
        calculated = hand_slope(current, gm, gds, cell.type)
        slopes.append((simulated, calculated))
        print(f"{cell.name}: device A carries {abs(current) * 1e6:.4f} uA at gm {gm * 1e6:.3f} uS and "
              f"gds {gds * 1e6:.4f} uS, so the calculated slope is {calculated:.4e} mV/ohm against "
              f"{simulated:.4e} mV/ohm simulated, {factor_apart(simulated, calculated):.3f} times apart", flush=True)
        if not slopes_agree(simulated, calculated):
            failures.append(f"{cell.name}: simulated and calculated slopes are "
                            f"{factor_apart(simulated, calculated):.3f} times apart, more than {FACTOR:g}")

    # Check each resistor's change against the card
    changes = []
    for cell, (written, other, change) in zip(RESISTORS, resistors):
        copy = swapped(cell)
        card_written, card_other, calculated = hand_change(cell, card, temp)
        changes.append((copy, written, other, change, calculated))
        print(f"{cell.name}: the card gives {card_written:.2f} ohm in {cell.segments} segments of {cell.length:g} um "
              f"and {card_other:.2f} ohm in {copy.segments} of {copy.length:g} um, a change of {calculated:.5f} % "
              f"against {change:.5f} % simulated, {100 * change_apart(change, calculated):.1f} % of it apart",
              flush=True)
        if not changes_agree(change, calculated):
            failures.append(f"{cell.name}: simulated and calculated changes differ by "
                            f"{100 * change_apart(change, calculated):.1f} % of the change, more than "
                            f"{100 * TOLERANCE:g} %")

    # Print the pair table
    print()
    columns = "".join(f"{f'{ohms} ohm mV':>14}" for ohms in SERIES_OHMS)
    print(f"{'pair':26}{columns}{'mV/ohm':>13}{'calculated':>13}")
    for cell, (offsets, _), (simulated, calculated) in zip(PAIRS, pairs, slopes):
        values = "".join(f"{offsets[ohms]:14.4e}" for ohms in SERIES_OHMS)
        print(f"{cell.name:26}{values}{simulated:13.4e}{calculated:13.4e}")

    # Print the resistor table
    print()
    print(f"{'resistor':26}{'swapped to':>12}{'written ohm':>14}{'swapped ohm':>14}{'change %':>11}{'calculated %':>14}")
    for cell, (copy, written, other, change, calculated) in zip(RESISTORS, changes):
        print(f"{cell.name:26}{f'{copy.segments} x {copy.length:g} um':>12}{written:14.2f}{other:14.2f}"
              f"{change:11.5f}{calculated:14.5f}")
    print(f"\ntook {time.monotonic() - started:.1f} s", flush=True)

    # Fail on any check that disagrees
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

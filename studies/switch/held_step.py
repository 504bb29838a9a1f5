"""Held step against dummies and clock skew"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from gazlet import grid
from gazlet.benches import models
from gazlet.benches import switch as bench
from gazlet.primitives import switch

# Grid points of the switch
CELLS = grid.SWITCHES

# Typical corner of the locked limits
CORNER = {"process": "tt", "vdd": 1.8, "temp": 27}

# Dummy instance lines of the schematic
DUMMY = re.compile(r"^XD\S* .*\n", re.M)

# Skews of CLKB against CLK in ps, positive where CLKB comes late
SKEWS = (-100, -50, 0, 50, 100)

# Largest share of the exact-complement step by which the pulse-made CLKB may miss it at 0 ps
AGREEMENT = 0.02

# Bench lines that make the two clock phases
BENCH_CLOCKS = ("Vclk ", "* CLKB is the exact complement of CLK", "Eclkb ")

# Scale suffixes of the bench's times, in ps
SCALES = {"p": 1, "n": 10**3, "u": 10**6}


def without_dummies(cell, text):
    """Return a copy of the schematic text with the dummy instances removed, under its own name."""
    bare, removed = DUMMY.subn("", text)
    if removed != cell.devices - 2:
        raise ValueError(f"{cell.name}: expected {cell.devices - 2} dummy lines, found {removed}")
    header = f".subckt {cell.name} "
    if header not in bare:
        raise ValueError(f"schematic of {cell.name} has no line starting with {header.strip()!r}")
    return bare.replace(header, f".subckt {cell.name}_bare ")


def signed(skew):
    """Return a skew in ps with its sign, and 0 without one."""
    return f"{skew:+d}" if skew else "0"


def picoseconds(time):
    """Return a bench time such as 100n in whole ps."""
    value = float(time[:-1]) * SCALES[time[-1]]
    if value != round(value):
        raise ValueError(f"{time} is not a whole number of ps")
    return round(value)


def clocks(skew):
    """Return the clock lines with CLKB made by a pulse source of its own, skew ps late against CLK.

    CLK is the bench's own source. CLKB falls from {vdd} to 0 and rises back, and each of its edges
    starts skew ps after the matching edge of CLK. A positive skew makes CLKB late, so the pfet
    opens after the nfet, and a negative skew makes it early. At 0 ps CLKB is the bench's exact
    complement, with the same levels, edges and width.
    """
    [clk] = [line for line in bench.stimulus() if line.startswith("Vclk ")]
    delay = picoseconds(bench.CLOSE) + skew
    return [clk,
            f"* CLKB late by {signed(skew)} ps against CLK",
            f"Vclkb clkb 0 PULSE({{vdd}} 0 {delay}p {bench.EDGE} {bench.EDGE} {bench.WIDTH} {bench.PERIOD})"]


def stimulus(skew):
    """Return the bench's supply and input, then the clock lines for a skew in ps."""
    lines = bench.stimulus()
    kept = [line for line in lines if not line.startswith(BENCH_CLOCKS)]
    if len(kept) != len(lines) - len(BENCH_CLOCKS):
        raise RuntimeError(f"the bench's clock lines are no longer {BENCH_CLOCKS}, so the skew would replace others")
    return kept + clocks(skew)


def deck(cells, skew=None):
    """Return the study deck: the bench's stimulus and measures on each schematic, drawn and bare.

    Without a skew CLKB is the bench's exact complement of CLK. With a skew in ps it comes from
    the pulse source of clocks(skew). A skewed deck keeps the bare copies, which it does not report,
    so that at 0 ps it differs from the study deck in CLKB alone.
    """
    title = "held step study" if skew is None else f"held step study with CLKB late by {signed(skew)} ps"
    lines = models.header(CORNER, title)
    lines += bench.stimulus() if skew is None else stimulus(skew)
    measures = []
    for index, cell in enumerate(cells):
        lines += bench.instance(f"drawn{index}", cell.name)
        lines += bench.instance(f"bare{index}", f"{cell.name}_bare")
        measures += bench.measure(f"drawn{index}", f"drawn{index}_mv")
        measures += bench.measure(f"bare{index}", f"bare{index}_mv")
    for cell in cells:
        text = switch.schematic(cell)
        lines += [text.rstrip("\n"), without_dummies(cell, text).rstrip("\n")]
    lines += bench.control(measures)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def steps(output, cells):
    """Return (with dummies, without dummies, ratio) in mV for each cell from the ngspice output."""
    results = []
    for index, _ in enumerate(cells):
        drawn, bare = models.figure(output, f"drawn{index}_mv"), models.figure(output, f"bare{index}_mv")
        if drawn == 0:
            raise RuntimeError(f"drawn{index}_mv is exactly 0 mV, so the ratio has no meaning")
        results.append((drawn, bare, bare / drawn))
    return results


def held(output, cells):
    """Return the held step with dummies in mV of each cell from the output of one skewed run."""
    return [models.figure(output, f"drawn{index}_mv") for index, _ in enumerate(cells)]


def compare(cells, exact, pulsed):
    """Return (cell, exact, pulsed, difference as a share of exact) for the two CLKB sources at 0 ps."""
    return [(cell, first, second, abs(second - first) / abs(first))
            for cell, first, second in zip(cells, exact, pulsed, strict=True)]


def check(rows):
    """Refuse rows of compare() where the pulse-made CLKB misses the exact complement by more than AGREEMENT."""
    misses = [f"{cell.name} {pulsed:.5f} mV against {exact:.5f} mV ({100 * share:.1f} %)"
              for cell, exact, pulsed, share in rows if not share <= AGREEMENT]
    if misses:
        raise RuntimeError(f"the pulse-made CLKB at 0 ps misses the exact complement by more than "
                           f"{100 * AGREEMENT:g} % of its step, so its levels or sense are wrong: " + "; ".join(misses))


def run(folder, cells, skew=None):
    """Run the study deck for a skew once in folder and return the ngspice output."""
    name = "held_step" if skew is None else f"held_step_clkb{signed(skew)}ps"
    return models.run(folder, name, deck(cells, skew))


def skewed_path(path, skew):
    """Return the path of a skew's deck beside the study deck."""
    return path.with_name(f"{path.stem}_clkb{signed(skew)}ps{path.suffix}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", type=Path, help="also write the study deck here, and each skew's deck beside it")
    arguments = parser.parse_args(argv)

    # Check the kit first, so that a missing PDK_ROOT fails before any run
    models.kit_models()
    if arguments.deck:
        arguments.deck.write_text(deck(CELLS))
        for skew in SKEWS:
            skewed_path(arguments.deck, skew).write_text(deck(CELLS, skew))
    print(f"held step on 1 pF at {CORNER['process']}, {CORNER['temp']} C, schematic of each grid point "
          f"with and without its dummies", flush=True)

    # Simulate both grid points in one run
    with tempfile.TemporaryDirectory(prefix="held_step_") as work:
        output = run(Path(work), CELLS)
    results = steps(output, CELLS)
    print(f"{'cell':28} {'with dummies mV':>16} {'without mV':>11} {'ratio':>8}")
    for cell, (drawn, bare, ratio) in zip(CELLS, results):
        print(f"{cell.name:28} {drawn:16.5f} {bare:11.5f} {ratio:8.1f}", flush=True)

    # Run each skew on its own, because every bench copy hangs on the nets clk and clkb
    listed = ", ".join(signed(skew) for skew in SKEWS)
    print(f"\nCLKB from a pulse source of its own, one run for each skew of {listed} ps", flush=True)
    skewed = {}
    with tempfile.TemporaryDirectory(prefix="held_step_skew_") as work:
        for skew in SKEWS:
            skewed[skew] = held(run(Path(work), CELLS, skew), CELLS)
            print(f"CLKB late by {signed(skew)} ps: done", flush=True)

    # Compare the two sources at 0 ps
    rows = compare(CELLS, [drawn for drawn, _, _ in results], skewed[0])
    print(f"\nheld step with dummies at 0 ps, exact complement against pulse source, limit {100 * AGREEMENT:g} %")
    print(f"{'cell':28} {'exact mV':>10} {'pulse mV':>10} {'difference %':>13}")
    for cell, exact, pulsed, share in rows:
        print(f"{cell.name:28} {exact:10.5f} {pulsed:10.5f} {100 * share:13.2f}", flush=True)
    try:
        check(rows)
    except RuntimeError as error:
        return f"FAIL: {error}"

    # Print the skew table
    print(f"\nheld step with dummies in mV at {CORNER['process']}, {CORNER['temp']} C, "
          f"CLKB late by +N ps against CLK, early by -N ps")
    print(f"{'cell':28}" + "".join(f"{signed(skew) + ' ps':>10}" for skew in SKEWS))
    for index, cell in enumerate(CELLS):
        print(f"{cell.name:28}" + "".join(f"{skewed[skew][index]:10.5f}" for skew in SKEWS), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

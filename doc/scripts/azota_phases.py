"""Phase diagram of the OTA's clock generator"""

import argparse
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gazlet.benches import models  # noqa: E402

# Phases in the order of the diagram, and the nets of the cell's probe ports
PHASES = ["clk", "zero_a", "select_a", "amplify_a", "amplify_b", "select_b", "zero_b"]
PORTS = ("inp out out clk ibias vdd 0 amplify_a amplify_a_bar amplify_b amplify_b_bar zero_a zero_a_bar "
         "zero_b zero_b_bar select_a select_a_bar select_b select_b_bar hold_a hold_b")

# Clock of the picture: edges at 0.1 us and 0.6 us. The generator's sequence after an edge takes
# about 150 ns, so a 1 MHz clock shows the same edges as the nominal 20 kHz one.
RISE = 0.1e-6
FALL = 0.6e-6
WINDOW = 160e-9


def deck(corner, netlist, data):
    """Return the run of one period of a 1 MHz clock, the OTA as a follower, phases written to data."""
    lines = [*models.header(corner, "OTA phase diagram"),
             f".include {netlist}",
             f"Xdut {PORTS} gazlet_azota",
             "Vdd vdd 0 {vdd}",
             "Ibias vdd ibias 5u",
             "Vinp inp 0 0.9",
             "Cload out 0 10p",
             f"Vclk clk 0 pulse(0 {{vdd}} {RISE:g} 1n 1n {FALL - RISE - 1e-9:g} 1u)",
             ".control",
             "set num_threads=1",
             "tran 0.05n 0.8u 0 0.2n",
             f"wrdata {data} " + " ".join(f"v({phase})" for phase in PHASES),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def read(data):
    """Return the time and each phase's voltage from a wrdata file."""
    rows = [[float(word) for word in line.split()] for line in Path(data).read_text().splitlines() if line.strip()]
    if not rows:
        raise RuntimeError(f"{data} holds no data")
    time = [row[0] for row in rows]
    return time, {phase: [row[2 * index + 1] for row in rows] for index, phase in enumerate(PHASES)}


def draw(time, phases, out, corner_name):
    """Draw the phases after each clock edge, stacked, and write the PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 4.2), sharey=True)
    for axis, edge, title in zip(axes, (RISE, FALL), ("clk rises: half a takes over", "clk falls: half b takes over")):
        for row, phase in enumerate(PHASES):
            offset = (len(PHASES) - 1 - row) * 1.3
            points = [(1e9 * (t - edge), offset + v / 1.8) for t, v in zip(time, phases[phase])
                      if -10e-9 <= t - edge <= WINDOW]
            axis.plot([p[0] for p in points], [p[1] for p in points], linewidth=1.2,
                      color="black" if phase == "clk" else "tab:blue")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("ns after the clock edge", fontsize=8)
        axis.set_xlim(-10, 1e9 * WINDOW)
        axis.tick_params(labelsize=7)
        axis.grid(axis="x", linewidth=0.3)
    axes[0].set_yticks([(len(PHASES) - 1 - row) * 1.3 + 0.5 for row in range(len(PHASES))])
    axes[0].set_yticklabels(PHASES, fontsize=8)
    figure.text(0.01, 0.01, f"Simulated at {corner_name} by doc/scripts/azota_phases.py on build/spice/gazlet_azota.spice",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/spice/gazlet_azota.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/azota_phases.png")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    # Find the corner
    limits = tomllib.loads((ROOT / "signoff/azota.limits.toml").read_text())
    corner = next((entry for entry in limits["corner"] if entry["name"] == arguments.corner), None)
    if corner is None:
        print(f"no corner {arguments.corner} in signoff/azota.limits.toml", file=sys.stderr)
        return 2
    if not arguments.netlist.is_file():
        print(f"no netlist {arguments.netlist}; run make cells first", file=sys.stderr)
        return 2

    # Run one period and draw it
    with tempfile.TemporaryDirectory() as folder:
        data = Path(folder) / "phases.txt"
        print(f"running one clock period at {arguments.corner}", flush=True)
        models.run(folder, "phases", deck(corner, arguments.netlist.resolve(), data))
        time, phases = read(data)
    draw(time, phases, arguments.out, arguments.corner)
    print(f"wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

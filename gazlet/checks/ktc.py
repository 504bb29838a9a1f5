"""kT/C source of the OTA's hold capacitor"""

import argparse
import math
import sys
from collections import Counter
from pathlib import Path

from gazlet import schematics
from gazlet.benches import models
from gazlet.checks import channel
from gazlet.sizing.tables import BOLTZMANN

# Repository files
NETLIST = channel.ROOT / "build" / "spice" / "gazlet_azota.spice"
SIZES = channel.ROOT / "gazlet" / "blocks" / "azota.toml"
LIMITS = channel.ROOT / "signoff" / "azota.limits.toml"

# Corners and tolerance
CORNERS = ("tt", "ss_hot", "ff_cold")
TOLERANCE = 0.10

# Switch cell and its ports
SWITCH = "gazlet_azota_switch"
SWITCH_PORTS = ("in", "clk", "clkb", "out", "vdd", "vss")
OUT = SWITCH_PORTS.index("out")

# Passed level and its margin, V
LEVEL = 0.9
LEVEL_MARGIN = 10e-3

# Admittance probe frequency
PROBE_FREQUENCY = 1e6

# Noise sweep in points a decade, start and stop. The switch's RC corner must lie BAND_MARGIN
# times inside either end.
SWEEP = (20, 1e3, 1e12)
BAND_MARGIN = 1000

# Sample time over the switch's RC. The source holds each draw for one sample time, and the
# hold node is read at the end of it, where it has settled to within e^-50.
FOLLOW = 50

# Samples, skipped start samples and time steps a sample
SAMPLES = 4000
SKIP = 2
STEPS = 20

# Seed of the draws. ngspice 45 draws trnoise from a pool that no seed reaches, so two runs of
# one deck differ. The check uses a Gaussian trrandom source instead, which holds each draw
# and repeats under .option seed.
SEED = 1

# Instance multipliers a MiM unit may carry at 1
MULTIPLIERS = ("mf", "m")


# Inputs

def read_sizes(path=SIZES):
    """Return the OTA's parameter file; raise InputError when it is missing or garbled."""
    try:
        return schematics.read_parameters(path)
    except schematics.SchematicError as error:
        raise channel.InputError(str(error)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise channel.InputError(f"{path}: unreadable ({error})") from None


def read_netlist(path=NETLIST):
    """Return the text of the OTA netlist; raise InputError when it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise channel.InputError(f"no OTA netlist {path}; write it with python3 -m gazlet.build --out build")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise channel.InputError(f"{path}: unreadable ({error})") from None


def size_of(name, parameters, source):
    """Return (w, l) of a kit instance in um."""
    return tuple(channel.number(parameters.get(key, "").strip("'{}"), f"{source}: {name} {key}") for key in "wl")


def switch_devices(found, source):
    """Return (model, w, l) of each transistor of the switch; refuse a switch with other ports or devices."""
    if SWITCH not in found:
        raise channel.InputError(f"{source}: no .subckt {SWITCH}")
    ports, instances = found[SWITCH]
    if tuple(ports) != SWITCH_PORTS:
        raise channel.InputError(f"{source}: {SWITCH} has ports {' '.join(ports)}, not {' '.join(SWITCH_PORTS)}")
    devices = []
    for name, _, model, parameters in instances:
        if model not in (channel.NFET, channel.PFET):
            raise channel.InputError(f"{source}: {name} in {SWITCH} is {model}, not a kit transistor")
        devices.append((model, *size_of(name, parameters, source)))
    if not devices:
        raise channel.InputError(f"{source}: {SWITCH} holds no transistor")
    return devices


def hold_units(found, source):
    """Return (units, w, l) of the MiM units from a switch's out node to vss.

    The units must be equal, on one node of one subcircuit and without a multiplier, so that the
    deck can repeat them unit by unit.
    """
    groups = Counter()
    for cell, (_, instances) in found.items():
        outs = {nodes[OUT] for _, nodes, target, _ in instances if target == SWITCH and len(nodes) == len(SWITCH_PORTS)}
        for name, nodes, target, parameters in instances:
            if target != channel.MIM or len(nodes) != 2 or not outs & set(nodes):
                continue
            hold, other = nodes if nodes[0] in outs else nodes[::-1]
            if other not in ("vss", "0"):
                raise channel.InputError(f"{source}: {name} in {cell} runs from {hold} to {other}, not to vss")
            for key in MULTIPLIERS:
                if key in parameters and channel.number(parameters[key], f"{source}: {name} {key}") != 1:
                    raise channel.InputError(f"{source}: {name} in {cell} has {key}={parameters[key]}, not 1")
            groups[(cell, hold, size_of(name, parameters, source))] += 1
    if not groups:
        raise channel.InputError(f"{source}: no {channel.MIM} unit on the out node of a {SWITCH}")
    if len(groups) > 1:
        shown = ", ".join(f"{units} of {w:g} by {l:g} um on {hold} in {cell}"
                          for (cell, hold, (w, l)), units in groups.items())
        raise channel.InputError(f"{source}: more than one hold capacitor: {shown}")
    ((_, _, (w, l)), units), = groups.items()
    return units, w, l


def circuit(text, source, sizes):
    """Return the switch and hold sizes of the parameter file once the netlist is found to hold them.

    The result maps switch_width, switch_length, switch_dummy_width, mim_unit and hold_units to
    their values. A netlist whose switch or hold capacitor has other sizes raises InputError.
    """
    found = channel.subcircuits(text, source)
    values = {name: channel.size(sizes, name)
              for name in ("switch_width", "switch_length", "switch_dummy_width", "mim_unit")}
    values["hold_units"] = channel.count(sizes, "hold_units")

    # Match the switch's transistors
    widths = (values["switch_width"], values["switch_dummy_width"])
    for model, w, l in switch_devices(found, source):
        if not math.isclose(l, values["switch_length"]) or not any(math.isclose(w, width) for width in widths):
            raise channel.InputError(f"{source}: a {model} of {SWITCH} is {w:g} by {l:g} um, not "
                                     f"{widths[0]:g} or {widths[1]:g} by {values['switch_length']:g} um")

    # Match the hold capacitor
    units, w, l = hold_units(found, source)
    unit = values["mim_unit"]
    if units != values["hold_units"] or not (math.isclose(w, unit) and math.isclose(l, unit)):
        raise channel.InputError(f"{source}: the hold capacitor is {units} units of {w:g} by {l:g} um, not "
                                 f"{values['hold_units']} units of {unit:g} by {unit:g} um")
    return values


def options_of(argv):
    """Parse the command line: files, run folder, corners and sample count."""
    parser = argparse.ArgumentParser(description="Compare a kT/C trrandom source on the OTA's hold capacitor "
                                                 "with .noise of its switch.")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help=f"OTA netlist ({NETLIST.relative_to(channel.ROOT)})")
    parser.add_argument("--parameters", type=Path, default=SIZES,
                        help=f"OTA parameter file ({SIZES.relative_to(channel.ROOT)})")
    parser.add_argument("--limits", type=Path, default=LIMITS,
                        help=f"limits file with the corners ({LIMITS.relative_to(channel.ROOT)})")
    parser.add_argument("--runs", type=Path, default=channel.RUNS,
                        help=f"folder of the run folders ({channel.RUNS.relative_to(channel.ROOT)})")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help=f"comma-separated corners of the limits file ({','.join(CORNERS)})")
    parser.add_argument("--samples", default=str(SAMPLES), help=f"drawn samples of each transient ({SAMPLES})")
    options = parser.parse_args(argv)
    options.corners = [name.strip() for name in options.corners.split(",") if name.strip()]
    return options


def sample_count(text):
    """Return the sample count of the command line, a whole count of at least 100."""
    try:
        value = int(text)
    except ValueError:
        raise channel.InputError(f"--samples {text!r} is not a whole count") from None
    if value < 100:
        raise channel.InputError(f"--samples {value} is too few for an rms")
    return value


# Decks

def deck(corner, netlist, values, sample=None):
    """Return the lines of the switch closed onto the hold capacitor, from a level source.

    sample, (rms in V, sample time in s), puts a Gaussian trrandom source in series with the level;
    without it the series source stays at 0 V. A probe current source into the hold node carries
    the ac run's drive.
    """
    drawn = f" trrandom(2 {sample[1]:.6g} 0 {sample[0]:.6g} 0)" if sample else ""
    unit = schematics.number(values["mim_unit"])
    lines = [f".option seed={SEED}" if line.startswith(".option seed=") else line
             for line in channel.header(corner, "kT/C check: OTA switch closed onto its hold capacitor")]
    return [*lines,
            f".include {Path(netlist).resolve()}",
            "* Supply and the switch's closed phase",
            "Vdd vdd 0 {vdd}",
            "Vclk clk 0 {vdd}",
            "Vclkb clkb 0 0",
            "* Level, then the kT/C source in series",
            f"Vlevel level 0 dc {LEVEL:g} ac 0",
            f"Vsample in level dc 0{drawn}",
            "* Switch onto the hold capacitor, unit by unit as the cell has it",
            f"Xswitch in clk clkb hold vdd 0 {SWITCH}",
            *(f"Xhold_{index} hold 0 {channel.MIM} W={unit} L={unit}" for index in range(1, values["hold_units"] + 1)),
            "* Admittance probe",
            "Iprobe 0 hold dc 0 ac 1"]


def small_signal_deck(corner, netlist, values):
    """Return the lines of the operating point, the hold node's admittance and .noise at the hold node.

    With 1 A into the hold node, 1/v(hold) is its admittance G + jwC. C holds the MiM units and
    the switch's capacitance on the hold side, all that the sampled noise charges, and G is the
    switch's conductance. The 1 kHz density gives the switch's noise against 4kT/R.
    """
    per_decade, start, stop = SWEEP
    omega = 2 * math.pi * PROBE_FREQUENCY
    commands = ["op",
                "let level_hold = v(hold)",
                "print level_hold",
                f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                "let admittance = 1 / v(hold)",
                f"let hold_c = imag(admittance) / {omega:.9g}",
                "let hold_g = real(admittance)",
                "print hold_c",
                "print hold_g",
                "alter iprobe acmag = 0",
                "alter vlevel acmag = 1",
                f"noise v(hold) vlevel dec {per_decade} {start:g} {stop:g}",
                "print onoise_total",
                "setplot previous",
                "let low_density = onoise_spectrum[0]",
                "print low_density"]
    return deck(corner, netlist, values) + channel.control(*commands)


def transient_deck(corner, netlist, values, sigma, sample_time, samples):
    """Return the lines of the transient with the kT/C source, which prints the hold node's rms.

    The hold node and the drawn samples are read at the sample instants, where ngspice puts a
    breakpoint, from the SKIP-th on. The drawn rms is taken about zero, the hold node's about its
    mean.
    """
    last = SKIP + samples - 1
    commands = [f"tran {sample_time:.6g} {(last + 1) * sample_time:.6g} 0 {sample_time / STEPS:.6g}",
                "let points = length(time)",
                "print points",
                "linearize v(hold) v(in) v(level)",
                f"let held = v(hold)[{SKIP},{last}]",
                f"let drawn = v(in)[{SKIP},{last}] - v(level)[{SKIP},{last}]",
                "let samples = length(held)",
                "let mean_hold = mean(held)",
                "let rms_transient = sqrt(mean((held - mean_hold) * (held - mean_hold)))",
                "let rms_drawn = sqrt(mean(drawn * drawn))",
                "print samples",
                "print mean_hold",
                "print rms_transient",
                "print rms_drawn"]
    return deck(corner, netlist, values, (sigma, sample_time)) + channel.control(*commands)


# Runs

def small_signal_figures(output):
    """Return the level, C, G, .noise rms and 1 kHz density of the hold node as ngspice printed them."""
    level = channel.figure(output, "level_hold")
    if abs(level - LEVEL) > LEVEL_MARGIN:
        raise channel.SimulationError(f"the hold node sits at {level:.4g} V, not at {LEVEL:g} V, "
                                      "so the switch is not closed")
    return {"level": level,
            "c": channel.positive(channel.figure(output, "hold_c"), "hold capacitance"),
            "g": channel.positive(channel.figure(output, "hold_g"), "switch conductance"),
            "noise": channel.positive(channel.figure(output, "onoise_total"), ".noise rms at the hold node"),
            "density": channel.positive(channel.figure(output, "low_density"), "noise density at the hold node")}


def transient_figures(output, samples):
    """Return the time points, the hold node's mean and rms and the drawn rms as ngspice printed them."""
    counted = channel.figure(output, "samples")
    if counted != samples:
        raise channel.SimulationError(f"the transient gave {counted:g} samples, not {samples}")
    return {"points": channel.positive(channel.figure(output, "points"), "transient time points"),
            "mean": channel.figure(output, "mean_hold"),
            "transient": channel.positive(channel.figure(output, "rms_transient"), "transient rms at the hold node"),
            "drawn": channel.positive(channel.figure(output, "rms_drawn"), "drawn rms of the trrandom source")}


def ktc(capacitance, corner):
    """Return sqrt(kT/C) in V at a corner's temperature."""
    temperature = channel.positive(channel.kelvin(corner), f"temperature of {corner.get('name')}")
    return math.sqrt(BOLTZMANN * temperature / channel.positive(capacitance, "hold capacitance"))


def measure(corner, netlist, values, folder, samples):
    """Run one corner and print its figures; return (transient rms, .noise rms) in V."""
    name = corner["name"]
    per_decade, start, stop = SWEEP

    # Run op, ac and .noise
    print(f"{name}: small-signal run, op, ac at {PROBE_FREQUENCY:g} Hz and .noise from {start:g} to {stop:g} Hz",
          flush=True)
    found = small_signal_figures(channel.run(folder / name / "noise", "noise",
                                             small_signal_deck(corner, netlist, values)))

    # Check the band
    tau = found["c"] / found["g"]
    pole = 1 / (2 * math.pi * tau)
    if stop < BAND_MARGIN * pole or start > pole / BAND_MARGIN:
        raise channel.SimulationError(f"{name}: the switch's corner at {pole:.4g} Hz is not {BAND_MARGIN} times "
                                      f"inside the .noise sweep from {start:g} to {stop:g} Hz")

    # Work out kT/C and the switch's noise
    sigma = ktc(found["c"], corner)
    factor = found["density"] ** 2 * found["g"] / (4 * BOLTZMANN * channel.kelvin(corner))
    print(f"{name}: hold node at {found['level']:.6f} V, C {found['c'] * 1e12:.4f} pF, "
          f"switch {1 / found['g'] / 1e3:.3f} kOhm, RC {tau * 1e9:.2f} ns, corner {pole / 1e6:.2f} MHz; "
          f"switch noise at {start:g} Hz {factor:.3f} of 4kT/R", flush=True)

    # Run the transient with the kT/C source
    sample_time = float(f"{FOLLOW * tau:.3g}")
    print(f"{name}: transient run, {samples} samples of {sigma * 1e6:.2f} uV rms every {sample_time * 1e6:.3g} us, "
          f"seed {SEED}", flush=True)
    held = transient_figures(channel.run(folder / name / "transient", "transient",
                                         transient_deck(corner, netlist, values, sigma, sample_time, samples)), samples)
    print(f"{name}: {held['points']:.0f} time points; drawn {held['drawn'] * 1e6:.2f} uV rms "
          f"({held['drawn'] / sigma:.4f} of kT/C), hold node {held['transient'] * 1e6:.2f} uV rms about "
          f"{held['mean']:.6f} V ({held['transient'] / held['drawn']:.4f} of the drawn)", flush=True)

    # Print the corner's figures
    print(f"{name}: C {found['c'] * 1e12:.4f} pF, kT/C {sigma * 1e6:.2f} uV, .noise {found['noise'] * 1e6:.2f} uV, "
          f"transient {held['transient'] * 1e6:.2f} uV, transient/.noise {held['transient'] / found['noise']:.4f}, "
          f"kT/C/.noise {sigma / found['noise']:.4f}", flush=True)
    return held["transient"], found["noise"]


# Comparisons

def compare(transient, noise, tolerance=TOLERANCE, corner="tt"):
    """Return the Verdict of the transient rms against the .noise rms, both in V."""
    return channel.relative(f"kT/C source at {corner}", transient, noise, tolerance, "uV", scale=1e6)


def worst(figures):
    """Return the corner whose transient rms lies furthest from its .noise rms, and that ratio.

    figures maps a corner name to (transient rms, .noise rms).
    """
    if not figures:
        raise channel.InputError("no corner to judge")
    ratios = {name: channel.number(transient, f"transient rms at {name}")
              / channel.positive(noise, f".noise rms at {name}")
              for name, (transient, noise) in figures.items()}
    name = max(ratios, key=lambda name: abs(ratios[name] - 1))
    return name, ratios[name]


def judge(figures, tolerance=TOLERANCE):
    """Return the Verdict of every corner, in order, and the line that names the worst one."""
    verdicts = [compare(transient, noise, tolerance, name) for name, (transient, noise) in figures.items()]
    name, ratio = worst(figures)
    return verdicts, f"worst corner {name}: transient/.noise {ratio:.4f}"


def check(argv):
    """Run the check on its corners and return True when every corner passes."""
    options = options_of(argv)
    samples = sample_count(options.samples)
    sizes = read_sizes(options.parameters)
    values = circuit(read_netlist(options.netlist), str(options.netlist), sizes)
    corners = channel.read_corners(options.limits, names=options.corners)
    print(f"switch {values['switch_width']:g}/{values['switch_length']:g} um with {values['switch_dummy_width']:g} um "
          f"dummies onto {values['hold_units']} MiM units of {values['mim_unit']:g} um; "
          f"corners {', '.join(corner['name'] for corner in corners)}", flush=True)
    folder = options.runs / "ktc"
    figures = {corner["name"]: measure(corner, options.netlist, values, folder, samples) for corner in corners}
    verdicts, line = judge(figures)
    passed = channel.report(verdicts)
    print(line, flush=True)
    return passed


def main(argv=None):
    """Run the check with command-line options and return its exit status."""
    return channel.main("ktc", check, argv)


if __name__ == "__main__":
    sys.exit(main())

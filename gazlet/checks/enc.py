"""Noise ENC against the hand formula"""

import math
import re
import sys

import numpy as np

from gazlet.benches import noise
from gazlet.checks import channel
from gazlet.checks.gain import DELAY, MAX_STEP, STEP, STOP
from gazlet.sizing import chain as model
from gazlet.sizing import device

# Corners and tolerances
CORNERS = ("tt", "ss_hot")
TOLERANCE = 0.30
NETWORK_TOLERANCE = 0.10

# The channel is swept as the signoff noise bench sweeps it, and the resistor network over
# the formula's own band.
SWEEP = (20, 100.0, 1e9)
NETWORK_SWEEP = (20, 1.0, 1e12)

# Formula's grid over the channel sweep, 50 points a decade
BAND = np.logspace(math.log10(SWEEP[1]), math.log10(SWEEP[2]), round(50 * math.log10(SWEEP[2] / SWEEP[1])) + 1)

# Ideal shaper gain
SHAPER_GAIN = 1e6

# Formula resistors
ROLES = ("rf", "rpz", "rc", "rs", "rb")

# Budget terms and headings: the input device first, the resistors last
INPUT_TERMS = (("device_white", "input white"), ("device_flicker", "input 1/f"))
RESISTOR_TERMS = (("rf", "Rf"), ("rpz", "Rpz"), ("rc", "Rc"), ("rs", "Rs"), ("rb", "Rb"))

# Integrated generator noise
GENERATOR = re.compile(r"^(onoise_total\S*) = (\S+)\s*$", re.M)


# Channel run

def body_sources(netlist):
    """Return the lines of one lumped 4kT/R source per resistor, across its end ports.

    The body of a chain is its segment count times one segment's body, as the signoff noise bench
    writes it; the heads are plain resistors that ngspice already gives their noise.
    """
    lines = [noise.MODEL_LINE]
    for role, (first, second, segments) in sorted(netlist.resistors().items()):
        bodies = {}
        for segment in segments:
            key = (segment.value("w"), segment.value("l"))
            bodies[key] = bodies.get(key, 0) + 1
        body = "+".join(f"{number}*{noise.body_resistance(w, l)[1:-1]}" for (w, l), number in sorted(bodies.items()))
        lines += [f"Rnoise_{role} noise_{role} 0 {noise.NOISE_MODEL} r={{{body}}}",
                  f"Vnoise_{role} noise_{role} 0 0",
                  f"Fnoise_{role} {first} {second} Vnoise_{role} 1"]
    return lines


def deck(corner, netlist, blocks=()):
    """Return the lines of the channel run: operating point, .noise at out, then the 10 fC pulse.

    The operating point of the first device of each amplifier group is printed too.
    """
    fingers = netlist.input_fingers()
    per_decade, start, stop = SWEEP
    lines = [*channel.header(corner, "ENC check: noise and pulse at 5 pF"),
             *body_sources(netlist),
             *channel.frame(clock=False, stimulus=f"dc 0 ac 1 {channel.charge_pulse(DELAY)}")]
    commands = ["op",
                *channel.levels(),
                *channel.total("gm_input", fingers, "gm"),
                *channel.total("cgg_input", fingers, "cgg"),
                *channel.total("id_input", fingers, "id"),
                *channel.operating_commands(blocks),
                f"noise v(out) iin dec {per_decade} {start:g} {stop:g} 1",
                "setplot noise2",
                "print all",
                f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
                f"meas tran base find v(out) at={DELAY - 5e-9:g}",
                f"meas tran low min v(out) from={DELAY:g} to={STOP:g}",
                f"let peak_per_electron = (base - low) / {channel.CHARGE / model.ELECTRON:.9g}",
                "print peak_per_electron"]
    return lines + channel.control(*commands)


def generators(output):
    """Return {name: integrated rms at out} of every noise generator that ngspice printed."""
    found = {}
    for name, value in GENERATOR.findall(output):
        found[name.lower()] = channel.number(value, name)
    if "onoise_total" not in found:
        raise channel.SimulationError("ngspice printed no onoise_total")
    return found


def split(found, netlist, blocks=()):
    """Return the measured output noise in V rms by budget line, with the rest of the channel as 'other'.

    The input device's 1/f part is the sum of its fingers' 1/f generators and its white part the
    rest of their noise. Every other group of the amplifier blocks is the sum of its devices'
    generators. A resistor is its lumped body source and the heads of its segments.
    """
    powers = {term: 0.0 for term, _ in headings(blocks)}
    for finger in netlist.input_fingers():
        base = f"onoise_total.m.x1.{'.'.join(finger.path)}.m{finger.model}"
        if base not in found:
            raise channel.SimulationError(f"ngspice printed no {base}")
        flicker = found.get(f"{base}.1overf", 0.0)
        powers["device_flicker"] += flicker ** 2
        powers["device_white"] += max(found[base] ** 2 - flicker ** 2, 0.0)
    for block in blocks:
        for group in block.groups:
            if group is block.input_group():
                continue
            for device in group.devices:
                name = f"onoise_total.m.x1.{'.'.join(device.path)}.m{device.model}"
                if name not in found:
                    raise channel.SimulationError(f"ngspice printed no {name}")
                powers[group.name] += found[name] ** 2
    for role, (_, _, segments) in netlist.resistors().items():
        if role not in powers:
            continue
        body = f"onoise_total_rnoise_{role}"
        if body not in found:
            raise channel.SimulationError(f"ngspice printed no {body}")
        powers[role] += found[body] ** 2
        for segment in segments:
            for head in ("rend1", "rend2"):
                powers[role] += found.get(f"onoise_total_r.x1.{'.'.join(segment.path)}.{head}", 0.0) ** 2
    total = found["onoise_total"] ** 2
    powers["other"] = max(total - sum(powers.values()), 0.0)
    return {term: math.sqrt(value) for term, value in powers.items()}


# Resistor network of the formula

def network_deck(corner, gm, cgg, chain, passives, sizes):
    """Return the lines of the formula's resistor network, segment by segment, with ideal amplifiers.

    Every segment is a plain resistor of the measured segment value with half its body
    capacitance at either end, so Rpz, Rc, Rs and Rb carry their body capacitance too, which the
    formula leaves out. A transconductance of the input device's gm drives pre, as in the
    formula's single-stage preamplifier, and an ideal inverting amplifier holds sum.
    """
    per_decade, start, stop = NETWORK_SWEEP
    lines = [f"* ENC check: resistor network of the formula at {corner['name']}",
             f".temp {corner['temp']:g}",
             f"Cin in 0 {channel.CDET + cgg:.9g}",
             "Iin in 0 dc 0 ac 1",
             f"Cf in pre {chain.cf:.9g}",
             f"Gpre pre 0 in 0 {gm:.9g}",
             f"Cc pre pz {chain.cc:.9g}",
             f"Cs sum out {chain.cs:.9g}",
             f"Eshaper out 0 0 sum {SHAPER_GAIN:g}"]
    ends = {"rf": ("in", "pre"), "rpz": ("pre", "pz"), "rc": ("pz", "sum"), "rs": ("sum", "out"), "rb": ("sum", "0")}
    for role in ROLES:
        kind, counted = channel.COUNTS[role]
        segments = channel.count(sizes, counted)
        resistance, body = passives.resistance[kind], passives.body[kind]
        nodes = [ends[role][0], *(f"{role}{index}" for index in range(1, segments)), ends[role][1]]
        for index, (left, right) in enumerate(zip(nodes, nodes[1:]), 1):
            lines += [f"R{role}_{index} {left} {right} {resistance:.9g}",
                      f"C{role}_{index}a {left} 0 {body / 2:.9g}",
                      f"C{role}_{index}b {right} 0 {body / 2:.9g}"]
    commands = [f"noise v(out) iin dec {per_decade} {start:g} {stop:g} 1", "setplot noise2", "print all"]
    return lines + channel.control(*commands)


def network_split(found):
    """Return the network's output noise in V rms by resistor, from its segments' generators."""
    powers = {role: 0.0 for role in ROLES}
    for name, value in found.items():
        match = re.fullmatch(r"onoise_total_r(rf|rpz|rc|rs|rb)_\d+", name)
        if match:
            powers[match.group(1)] += value ** 2
    if not all(powers.values()):
        raise channel.SimulationError("the resistor network run printed no noise for "
                                      + ", ".join(role for role, value in powers.items() if not value))
    return {role: math.sqrt(value) for role, value in powers.items()}


# Comparisons

def compare(measured, expected, tolerance=TOLERANCE, corner="tt"):
    """Return the Verdict of the measured ENC against the formula, both in electrons rms."""
    return channel.relative(f"ENC at {corner}", measured, expected, tolerance, "e-")


def compare_network(measured, expected, tolerance=NETWORK_TOLERANCE, corner="tt"):
    """Return the Verdict of the formula's resistor terms against .noise of their network, in V rms at out."""
    return channel.relative(f"resistor terms at {corner}", measured, expected, tolerance, "uV", scale=1e6)


def headings(blocks=()):
    """Return the budget terms and their headings: the input device, each other amplifier group, the resistors."""
    groups = tuple((group.name, group.name.replace("_", " ")) for block in blocks for group in block.groups
                   if group is not block.input_group())
    return INPUT_TERMS + groups + RESISTOR_TERMS


def budget(label, terms, total, other=None, blocks=()):
    """Return one budget line in electrons rms."""
    cells = [f"{heading} {terms[term]:.0f}" for term, heading in headings(blocks)]
    if other is not None:
        cells.append(f"other {other:.0f}")
    return f"{label}: " + ", ".join(cells) + f", total {total:.0f} e-"


def by_block(terms, blocks):
    """Return the terms in electrons rms summed in quadrature by block.

    The blocks are the input device, the rest of each amplifier, the resistors and, where terms
    holds it, the measured rest of the channel.
    """
    parts = {"input device": [term for term, _ in INPUT_TERMS]}
    for block in blocks:
        parts[f"{block.role} devices"] = [group.name for group in block.groups if group is not block.input_group()]
    parts["resistors"] = [term for term, _ in RESISTOR_TERMS]
    if "other" in terms:
        parts["other"] = ["other"]
    return {part: math.sqrt(sum(terms[term] ** 2 for term in names)) for part, names in parts.items()}


def block_line(label, measured, expected):
    """Return the line of the measured against the formula's terms by block, in electrons rms."""
    cells = [f"{part} {value:.0f}/{expected[part]:.0f}" if part in expected else f"{part} {value:.0f}/-"
             for part, value in measured.items()]
    return f"{label}: " + ", ".join(cells) + " e-"


def measure(corner, netlist, sizes, folder, blocks):
    """Run one corner and print its figures; return its verdicts."""
    name = corner["name"]

    # Run passives and channel
    passives, output = channel.parallel([
        lambda: channel.measure_passives(corner, sizes, folder / name / "passives"),
        lambda: channel.run(folder / name / "noise", "noise", deck(corner, netlist, blocks), netlist)])
    chain = channel.chain(sizes, passives)

    # Read device and ENC
    channel.sane(output, corner, f"{name} noise run")
    gm = channel.positive(channel.figure(output, "gm_input"), "gm of the input device")
    cgg = channel.positive(channel.figure(output, "cgg_input"), "Cgg of the input device")
    current = channel.positive(channel.figure(output, "id_input"), "drain current of the input device")
    peak = channel.positive(channel.figure(output, "peak_per_electron"), "pulse peak per electron")
    found = generators(output)
    measured = found["onoise_total"] / peak
    print(f"{name}: input device {current * 1e6:.1f} uA, gm {gm * 1e3:.3f} mS, Cgg {cgg * 1e15:.1f} fF; "
          f"noise at out {found['onoise_total'] * 1e6:.1f} uV rms, gain {peak / model.ELECTRON * 1e-12:.3f} mV/fC",
          flush=True)
    parts = split(found, netlist, blocks)
    measured_terms = {term: value / peak for term, value in parts.items()}
    print(budget(f"{name} measured, lumped body sources", measured_terms, measured, measured_terms["other"],
                 blocks), flush=True)

    # Look up gamma and 1/f
    width = channel.size(sizes, "input_width") * channel.count(sizes, "input_fingers")
    length = channel.size(sizes, "input_length")
    try:
        figures = device.Transistor("nfet", name).point(length, current / width)
    except (ValueError, StopIteration) as error:
        raise channel.InputError(f"no table figures for the input nfet at L = {length:g} um: {error}") from None
    flicker = figures["flicker_w"] / width
    print(f"{name}: tables at {current / width * 1e6:.3f} uA/um, L = {length:g} um: gamma {figures['gamma']:.3f}, "
          f"1/f {math.sqrt(flicker / model.FLICKER_REFERENCE) * 1e9:.1f} nV/rtHz at 1 kHz, "
          f"slope {figures['slope']:.3f}",
          flush=True)

    # Run the other amplifier devices alone at their bias points
    points = channel.operating_points(output, blocks)
    noise = channel.measure_noise(corner, blocks, points, folder / name / "devices")
    print(f"{name}: lone devices at their bias points, gamma and 1/f at 1 kHz: "
          + ", ".join(f"{group} {values['gamma']:.2f} {math.sqrt(values['flicker']) * 1e12:.2f} pA/rtHz"
                      for group, values in noise.items()), flush=True)
    amplifiers = channel.amplifiers(blocks, points, passives.unit, channel.size(sizes, "capacitor_side"), noise)
    model_gm = channel.input_gm(amplifiers)

    # Work out the formula over the channel sweep
    temperature = channel.kelvin(corner)
    try:
        expected, terms = model.enc(model_gm, 0.0, figures["gamma"], flicker, temperature, channel.CDET, chain.cf,
                                    chain.tau, chain.resistors, slope=figures["slope"], rf_segments=chain.rf_segments,
                                    frequencies=BAND, **amplifiers)
        formula_peak = model.gain(model_gm, 0.0, channel.CDET, chain.cf, chain.tau, chain.resistors,
                                  rf_segments=chain.rf_segments, **amplifiers)
    except ValueError as error:
        raise channel.InputError(f"the chain model refuses the amplifier models: {error}") from None
    print(f"{name}: formula gain {formula_peak / model.ELECTRON * 1e-12:.3f} mV/fC with the amplifier models",
          flush=True)
    print(budget(f"{name} formula, amplifier models", terms, expected, blocks=blocks), flush=True)
    print(block_line(f"{name} by block, measured/formula", {**by_block(measured_terms, blocks), "total": measured},
                     {**by_block(terms, blocks), "total": expected}), flush=True)

    # Run the resistor network
    arguments = (gm, cgg, figures["gamma"], flicker, temperature, channel.CDET, chain.cf, chain.tau, chain.resistors)
    powers = model.output_power(*arguments, slope=figures["slope"], rf_segments=chain.rf_segments, single_stage=True)
    formula_resistors = math.sqrt(sum(powers[role] for role in ROLES))
    text = network_deck(corner, gm, cgg, chain, passives, sizes)
    network_output = channel.run(folder / name / "network", "network", text)
    network = generators(network_output)
    by_role = network_split(network)
    measured_resistors = network["onoise_total"]
    print(f"{name} resistor terms at out, network against formula: "
          + ", ".join(f"{role} {by_role[role] * 1e6:.1f}/{math.sqrt(powers[role]) * 1e6:.1f}" for role in ROLES)
          + f", total {measured_resistors * 1e6:.1f}/{formula_resistors * 1e6:.1f} uV rms", flush=True)
    return [compare(measured, expected, corner=name),
            compare_network(measured_resistors, formula_resistors, corner=name)]


def check(argv):
    """Run the check and return True when it passes."""
    options = channel.arguments("Compare the channel's noise ENC with the hand formula.", argv, CORNERS)
    netlist = channel.read_netlist(options.netlist)
    sizes = channel.read_sizes()
    corners = channel.read_corners(names=options.corners)
    blocks = channel.blocks(netlist)
    folder = options.runs / "enc"
    verdicts = []
    for corner in corners:
        verdicts += measure(corner, netlist, sizes, folder, blocks)
    return channel.report(verdicts)


def main(argv=None):
    """Run the check with command-line options and return its exit status."""
    return channel.main("enc", check, argv)


if __name__ == "__main__":
    sys.exit(main())

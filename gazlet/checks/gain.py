"""Pulse gain against the amplifier models"""

import math
import sys

from gazlet.checks import channel
from gazlet.sizing import chain as model

# Corners and tolerance
CORNERS = ("tt",)
TOLERANCE = 0.10

# Pulse timing
DELAY = 200e-9
BASELINE = 195e-9
STOP = 1.2e-6
STEP = 0.1e-9
MAX_STEP = 0.25e-9

# Volts per coulomb to mV/fC
MV_PER_FC = 1e-12


def deck(corner, netlist, blocks):
    """Return the lines of the pulse run: the amplifiers' operating point, then a 10 fC pulse."""
    fingers = netlist.input_fingers()
    lines = [*channel.header(corner, "gain check: 10 fC pulse at 5 pF"),
             *channel.frame(clock=netlist.clocked, stimulus=channel.charge_pulse(DELAY))]
    commands = ["op",
                *channel.levels(),
                *channel.total("gm_input", fingers, "gm"),
                *channel.total("cgg_input", fingers, "cgg"),
                *channel.total("id_input", fingers, "id"),
                *channel.operating_commands(blocks),
                f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
                f"meas tran base find v(out) at={BASELINE:g}",
                f"meas tran low min v(out) from={DELAY:g} to={STOP:g}",
                f"meas tran low_at min_at v(out) from={DELAY:g} to={STOP:g}",
                f"let gain_mv_fc = (base - low) * 1e3 / {channel.CHARGE * 1e15:g}",
                f"let peaking_ns = (low_at - {DELAY:g}) * 1e9",
                "print gain_mv_fc", "print peaking_ns"]
    return lines + channel.control(*commands)


def formula(gm, cgg, chain, cdet=channel.CDET, single_stage=True, amplifiers=None):
    """Return the chain model's pulse gain in mV/fC and its peaking time in ns.

    Without amplifier models the preamplifier is the input device's gm and Cgg (single_stage) or
    ideal, and the shaper is ideal. amplifiers, {role: Amplifier} of the operating point, replaces
    both; its input device must have the given gm and brings its own gate capacitance.
    """
    if amplifiers is not None:
        per_electron, moment = model.pulse(gm, 0.0, cdet, chain.cf, chain.tau, chain.resistors,
                                           rf_segments=chain.rf_segments, **amplifiers)
    else:
        per_electron, moment = model.pulse(gm, cgg, cdet, chain.cf, chain.tau, chain.resistors,
                                           rf_segments=chain.rf_segments, single_stage=single_stage)
    return per_electron / model.ELECTRON * MV_PER_FC, moment * 1e9


def compare(measured, expected, tolerance=TOLERANCE, corner="tt"):
    """Return the Verdict of a measured gain against the formula, both in mV/fC."""
    return channel.relative(f"gain at {corner}", measured, expected, tolerance, "mV/fC")


def describe(name, amplifiers, blocks):
    """Print the figures of the amplifier models that set the pulse: capacitances and the shaper's bandwidth."""
    preamplifier, shaper = amplifiers["preamplifier"], amplifiers["shaper"]
    pair = next(placement.device for placement in shaper.devices if placement.nodes[1] == "sum")
    miller = sum(value for first, second, value in shaper.capacitors)
    gate = preamplifier.capacitance("in")
    print(f"{name}: preamplifier model: {preamplifier.capacitance('pre') * 1e15:.1f} fF at pre, "
          f"input device gates {gate * 1e15:.1f} fF with overlaps, "
          f"{sum(len(group.devices) for block in blocks for group in block.groups)} transistors in "
          f"{sum(len(block.groups) for block in blocks)} groups", flush=True)
    print(f"{name}: shaper model: pair gm {pair.gm * 1e3:.3f} mS, Miller {miller * 1e12:.3f} pF, "
          f"gm/(2 pi C) {pair.gm / (2 * math.pi * miller) / 1e6:.1f} MHz, "
          f"{shaper.capacitance('out') * 1e15:.1f} fF at out with the Miller capacitor", flush=True)


def measure(corner, netlist, sizes, folder, blocks):
    """Run one corner and print its figures; return (measured, formula) in mV/fC."""
    name = corner["name"]

    # Run passives and pulse
    passives, output = channel.parallel([
        lambda: channel.measure_passives(corner, sizes, folder / name / "passives"),
        lambda: channel.run(folder / name / "pulse", "pulse", deck(corner, netlist, blocks), netlist)])
    chain = channel.chain(sizes, passives)
    print(f"{name}: MiM unit {passives.unit * 1e15:.2f} fF, Cf {chain.cf * 1e15:.1f} fF, "
          f"Rs/Rc {chain.resistors.rs / chain.resistors.rc:.3f}, tau {chain.tau * 1e9:.2f} ns, "
          f"Rf {chain.resistors.rf / 1e6:.3f} MOhm, Rpz {chain.resistors.rpz / 1e6:.3f} MOhm", flush=True)

    # Read device and pulse
    channel.sane(output, corner, f"{name} pulse run")
    gm = channel.positive(channel.figure(output, "gm_input"), "gm of the input device")
    cgg = channel.positive(channel.figure(output, "cgg_input"), "Cgg of the input device")
    current = channel.figure(output, "id_input")
    measured = channel.figure(output, "gain_mv_fc")
    peaking = channel.figure(output, "peaking_ns")
    print(f"{name}: input device {current * 1e6:.1f} uA, gm {gm * 1e3:.3f} mS, Cgg {cgg * 1e15:.1f} fF", flush=True)
    print(f"{name}: measured gain {measured:.3f} mV/fC, peaking {peaking:.1f} ns after the charge", flush=True)

    # Build the amplifier models
    points = channel.operating_points(output, blocks)
    amplifiers = channel.amplifiers(blocks, points, passives.unit, channel.size(sizes, "capacitor_side"))
    describe(name, amplifiers, blocks)

    # Work out the formulas
    loop = gm * chain.resistors.rc * chain.cf / (channel.CDET + cgg + chain.cf)
    ideal, _ = formula(gm, cgg, chain, single_stage=False)
    loaded, _ = formula(gm, cgg, chain)
    gm_model = channel.input_gm(amplifiers)
    try:
        preamplifier, _ = formula(gm_model, 0.0, chain, amplifiers={"preamplifier": amplifiers["preamplifier"]})
        expected, moment = formula(gm_model, 0.0, chain, amplifiers=amplifiers)
    except ValueError as error:
        raise channel.InputError(f"the chain model refuses the amplifier models: {error}") from None
    step = 1 / chain.cf * chain.resistors.rs / chain.resistors.rc * MV_PER_FC
    print(f"{name}: Q/Cf*Rs/Rc {step:.3f} mV/fC, peak factor {ideal / step:.4f} with ideal amplifiers, "
          f"{loaded / step:.4f} with the loaded preamplifier (loop gain gm*Rc*Cf/(Cdet+Cgg+Cf) = {loop:.2f}), "
          f"{preamplifier / step:.4f} with the preamplifier model and an ideal shaper, "
          f"{expected / step:.4f} with both amplifier models", flush=True)
    print(f"{name}: formula gain {expected:.3f} mV/fC, peaking {moment:.1f} ns "
          f"(ideal amplifiers {ideal:.3f}, loaded preamplifier {loaded:.3f})", flush=True)
    return measured, expected


def check(argv):
    """Run the check on its corners and return True when every corner passes."""
    options = channel.arguments("Compare the channel's pulse gain with the chain model and its amplifier models.",
                                argv, CORNERS)
    netlist = channel.read_netlist(options.netlist)
    sizes = channel.read_sizes()
    corners = channel.read_corners(names=options.corners)
    blocks = channel.blocks(netlist)
    folder = options.runs / "gain"
    verdicts = []
    for corner in corners:
        measured, expected = measure(corner, netlist, sizes, folder, blocks)
        verdicts.append(compare(measured, expected, corner=corner["name"]))
    return channel.report(verdicts)


def main(argv=None):
    """Run the check with command-line options and return its exit status."""
    return channel.main("gain", check, argv)


if __name__ == "__main__":
    sys.exit(main())

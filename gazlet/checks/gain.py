"""Pulse gain against the loaded preamplifier"""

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


def deck(corner, netlist):
    """Return the lines of the pulse run: the input device's operating point, then a 10 fC pulse."""
    fingers = netlist.input_fingers()
    lines = [*channel.header(corner, "gain check: 10 fC pulse at 5 pF"),
             *channel.frame(clock=netlist.clocked, stimulus=channel.charge_pulse(DELAY))]
    commands = ["op",
                *channel.levels(),
                *channel.total("gm_input", fingers, "gm"),
                *channel.total("cgg_input", fingers, "cgg"),
                *channel.total("id_input", fingers, "id"),
                f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
                f"meas tran base find v(out) at={BASELINE:g}",
                f"meas tran low min v(out) from={DELAY:g} to={STOP:g}",
                f"meas tran low_at min_at v(out) from={DELAY:g} to={STOP:g}",
                f"let gain_mv_fc = (base - low) * 1e3 / {channel.CHARGE * 1e15:g}",
                f"let peaking_ns = (low_at - {DELAY:g}) * 1e9",
                "print gain_mv_fc", "print peaking_ns"]
    return lines + channel.control(*commands)


def formula(gm, cgg, chain, cdet=channel.CDET, single_stage=True):
    """Return the chain model's pulse gain in mV/fC for the input device's gm and Cgg."""
    per_electron = model.gain(gm, cgg, cdet, chain.cf, chain.tau, chain.resistors,
                              rf_segments=chain.rf_segments, single_stage=single_stage)
    return per_electron / model.ELECTRON * MV_PER_FC


def compare(measured, expected, tolerance=TOLERANCE, corner="tt"):
    """Return the Verdict of a measured gain against the formula, both in mV/fC."""
    return channel.relative(f"gain at {corner}", measured, expected, tolerance, "mV/fC")


def measure(corner, netlist, sizes, folder):
    """Run one corner and print its figures; return (measured, formula) in mV/fC."""
    name = corner["name"]

    # Run passives and pulse
    passives, output = channel.parallel([
        lambda: channel.measure_passives(corner, sizes, folder / name / "passives"),
        lambda: channel.run(folder / name / "pulse", "pulse", deck(corner, netlist), netlist)])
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

    # Work out the formulas
    loop = gm * chain.resistors.rc * chain.cf / (channel.CDET + cgg + chain.cf)
    ideal = formula(gm, cgg, chain, single_stage=False)
    expected = formula(gm, cgg, chain)
    step = 1 / chain.cf * chain.resistors.rs / chain.resistors.rc * MV_PER_FC
    print(f"{name}: Q/Cf*Rs/Rc {step:.3f} mV/fC, peak factor {ideal / step:.4f} with ideal amplifiers, "
          f"{expected / step:.4f} with the loaded preamplifier (loop gain gm*Rc*Cf/(Cdet+Cgg+Cf) = {loop:.2f})",
          flush=True)
    print(f"{name}: formula gain {expected:.3f} mV/fC (ideal amplifiers {ideal:.3f})", flush=True)
    return measured, expected


def check(argv):
    """Run the check on its corners and return True when every corner passes."""
    options = channel.arguments("Compare the channel's pulse gain with the loaded-preamplifier formula.",
                                argv, CORNERS)
    netlist = channel.read_netlist(options.netlist)
    sizes = channel.read_sizes()
    corners = channel.read_corners(names=options.corners)
    folder = options.runs / "gain"
    verdicts = []
    for corner in corners:
        measured, expected = measure(corner, netlist, sizes, folder)
        verdicts.append(compare(measured, expected, corner=corner["name"]))
    return channel.report(verdicts)


def main(argv=None):
    return channel.main("gain", check, argv)


if __name__ == "__main__":
    sys.exit(main())

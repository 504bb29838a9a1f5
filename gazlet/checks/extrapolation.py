"""Baseline extrapolation against full settling"""

import math
import sys

from gazlet.checks import channel

# Corner, seed and tolerance
CORNER = "tt"
SEED = 1
TOLERANCE = 0.05e-3

# These follow the baseline bench, xschem/channel_baseline.sch, which lets its servo go after
# one clock period and averages three whole periods 100 us apart at 1 us steps.
PERIOD = 50e-6
RELEASE = 50e-6
STEP = 1e-6
WINDOWS = ((100e-6, 150e-6), (200e-6, 250e-6), (300e-6, 350e-6))

# Servo of the baseline bench, 1 mS about vref and bound at 1 uA
SERVO = "Bservo 0 blr I = 'time < 50u ? servo_limit*tanh((v(out)-v(vref))*1m/servo_limit) : 0'"
SERVO_LIMIT = ".param servo_limit=1u"

# Start of the baseline bench's operating point
START_LEVELS = {"in": 0.575, "pre": 0.575, "pz": 1.1, "sum": 1.109, "out": 1.1, "blr": 1.261, "blrf": 1.261,
                "blrb": 1.246, "ibias": 0.664}
START_OPTIONS = ".options noopiter rshunt=1e15\n.options klu"

# Bench's bend threshold
BEND = 1e-3

# Settling span and period limit
SETTLING = 10
MINIMUM_SETTLING = 8
MOST_PERIODS = 400

# Same-sample tolerance on blr
SAME_SAMPLE = 1e-6


def deck(corner, stop, clocked, seed=SEED):
    """Return the lines of one baseline run of the mismatch sample to stop.

    The run prints the held blr at time 0, the mean of out - vref over each window of the
    bench that lies inside the run, and over the last whole clock period.
    """
    lines = [*channel.header(corner, "extrapolation check: baseline of one mismatch sample", seed=seed),
             *channel.frame(clock=clocked, levels=START_LEVELS, options=START_OPTIONS),
             "* Servo of the baseline bench: holds out at vref through blr for one clock period",
             SERVO, SERVO_LIMIT]
    commands = [f"tran {STEP:g} {stop:.9g} 0 {STEP:g}",
                *channel.levels(first=True),
                "let offset = v(out) - v(vref)",
                "let held_blr = v(blr)[0]", "print held_blr"]
    for index, (begin, end) in enumerate(WINDOWS):
        if end <= stop:
            commands += [f"meas tran window{index} avg offset from={begin:.9g} to={end:.9g}",
                         f"let window_{index} = window{index}", f"print window_{index}"]
    commands += [f"meas tran last avg offset from={stop - PERIOD:.9g} to={stop:.9g}",
                 "let last_period = last", "print last_period"]
    return lines + channel.control(*commands)


def extrapolate(first, second, third, bend=BEND):
    """Return the final baseline from three equally spaced window means, as the baseline bench works it out.

    Aitken's formula gives third - step_second^2 / (step_second - step_first). The bench keeps
    the third window where the steps bend by no more than bend times their sum, or where the
    second step is not smaller than the first.
    """
    first, second, third = (channel.number(value, name) for value, name in
                            ((first, "first window"), (second, "second window"), (third, "third window")))
    step_first, step_second = second - first, third - second
    curve = step_second - step_first
    if abs(curve) > bend * (abs(step_first) + abs(step_second)) and abs(step_second) < abs(step_first):
        return third - step_second * step_second / curve
    return third


def time_constant(first, second, third, spacing):
    """Return the decay time of the window means, spacing apart; raise InputError unless they decay."""
    step_first, step_second = second - first, third - second
    if step_first == 0 or not 0 < step_second / step_first < 1:
        raise channel.InputError(f"window steps of {step_first * 1e6:.3f} and {step_second * 1e6:.3f} uV "
                                 "do not decay, so they give no time constant")
    return -spacing / math.log(step_second / step_first)


def compare(extrapolated, settled, tolerance=TOLERANCE):
    """Return the Verdict of the extrapolated baseline against the fully settled one, both as out - vref in V."""
    extrapolated = channel.number(extrapolated, "extrapolated baseline")
    settled = channel.number(settled, "settled baseline")
    tolerance = channel.positive(tolerance, "tolerance")
    difference = extrapolated - settled
    shown = (f"extrapolated {extrapolated * 1e3:+.4f} mV against {settled * 1e3:+.4f} mV settled, "
             f"{difference * 1e3:+.4f} mV")
    if abs(difference) <= tolerance:
        return channel.Verdict(True, f"PASS extrapolation: {shown} (within {tolerance * 1e3:g} mV)")
    return channel.Verdict(False, f"FAIL extrapolation: {shown}, {(abs(difference) - tolerance) * 1e3:.4f} mV "
                                  f"past the {tolerance * 1e3:g} mV tolerance")


def settling_stop(tau, settling=SETTLING, most=MOST_PERIODS):
    """Return the end of the settling run: whole clock periods after the release that span settling time constants."""
    periods = math.ceil(settling * channel.positive(tau, "time constant") / PERIOD)
    if periods > most:
        raise channel.InputError(f"{settling} time constants of {tau * 1e6:.0f} us take {periods} clock periods, "
                                 f"more than the {most} that the check runs")
    return RELEASE + periods * PERIOD


def check(argv):
    """Run the check and return True when it passes."""
    options = channel.arguments("Compare the baseline bench's extrapolation with a fully settled run.", argv)
    netlist = channel.read_netlist(options.netlist)
    (corner,) = channel.read_corners(names=[CORNER])
    folder = options.runs / "extrapolation"
    print(f"{CORNER}, mismatch seed {SEED}: servo until {RELEASE * 1e6:g} us, windows "
          + ", ".join(f"{begin * 1e6:g}-{end * 1e6:g} us" for begin, end in WINDOWS), flush=True)

    # Extrapolate as the bench
    stop = WINDOWS[-1][1]
    output = channel.run(folder / "bench", "baseline", deck(corner, stop, netlist.clocked), netlist)
    channel.sane(output, corner, "held operating point of the bench's span")
    held = channel.figure(output, "held_blr")
    means = [channel.figure(output, f"window_{index}") for index in range(len(WINDOWS))]
    extrapolated = extrapolate(*means)
    spacing = WINDOWS[1][0] - WINDOWS[0][0]
    tau = time_constant(*means, spacing)
    print(f"window means {', '.join(f'{mean * 1e3:+.4f}' for mean in means)} mV; extrapolated baseline "
          f"{extrapolated * 1e3:+.4f} mV; loop time constant {tau * 1e6:.0f} us", flush=True)

    # Settle the same sample
    end = settling_stop(tau)
    constants = (end - RELEASE) / tau
    if constants < MINIMUM_SETTLING:
        raise channel.InputError(f"the settling run spans {constants:.1f} time constants, "
                                 f"fewer than {MINIMUM_SETTLING}")
    output = channel.run(folder / "settled", "baseline", deck(corner, end, netlist.clocked), netlist)
    channel.sane(output, corner, "held operating point of the settling run")
    if abs(channel.figure(output, "held_blr") - held) > SAME_SAMPLE:
        raise channel.SimulationError("the two runs held blr at different levels, so they are not the same sample")
    settled = channel.figure(output, "last_period")
    print(f"settled baseline {settled * 1e3:+.4f} mV over the last clock period to {end * 1e3:.2f} ms, "
          f"{constants:.1f} time constants after the release", flush=True)
    return channel.report([compare(extrapolated, settled)])


def main(argv=None):
    """Run the check with command-line options and return its exit status."""
    return channel.main("extrapolation", check, argv)


if __name__ == "__main__":
    sys.exit(main())

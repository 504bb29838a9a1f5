"""BLR loop gain against the standing shift"""

import sys

from gazlet.checks import channel

# Corners and allowed residual
CORNERS = ("tt", "ss_hot", "ff_cold")
RESIDUAL = 0.1e-3

# The small-signal run is slow enough that Cblr and the low-pass draw no real current.
FREQUENCY = 0.01


def balance_deck(corner):
    """Return the lines of the closed-loop operating point, which prints the level of every port."""
    lines = [*channel.header(corner, "loop gain check: closed-loop operating point"), *channel.frame(clock=False)]
    return lines + channel.control("op", *channel.levels())


def shift_deck(corner):
    """Return the lines of the open BLR: blrb held at vref, so that Rb carries no current.

    out - vref is then the standing shift of the pole-zero current plus the shaper's offset.
    """
    lines = [*channel.header(corner, "loop gain check: standing shift with Rb at vref"),
             *channel.frame(clock=False),
             "* Hold blrb at vref",
             f"Vblrb blrb 0 {channel.VREF:g}"]
    commands = ["op", *channel.levels(), f"let shift = v(out) - {channel.VREF:g}", "print shift"]
    return lines + channel.control(*commands)


def gain_deck(corner, blr):
    """Return the lines of the transconductor's DC gain with out at vref and blr held at its level.

    With both held, one small-signal run gives the transconductance (blr's current per volt at
    out) and a second the output conductance (blr's current per volt at blr). The real parts
    leave out Cblr and the low-pass. Each figure is printed in the plot of its own run, where
    its vector lives.
    """
    lines = [*channel.header(corner, "loop gain check: transconductor gain at the channel's operating point"),
             *channel.frame(clock=False),
             "* Hold out at vref and blr at its closed-loop level",
             f"Vout out 0 dc {channel.VREF:g} ac 1",
             f"Vblr blr 0 dc {blr:.9g} ac 0"]
    commands = ["op",
                *channel.levels(),
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                "let transconductance = real(i(vblr))",
                "print transconductance",
                "alter vout acmag = 0",
                "alter vblr acmag = 1",
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                "let conductance = -real(i(vblr))",
                "print conductance"]
    return lines + channel.control(*commands)


def need(shifts, residual=RESIDUAL):
    """Return the loop gain that leaves residual of the worst shift, and the corner of that shift.

    shifts maps a corner name to out - vref with the BLR open, in V.
    """
    if not shifts:
        raise channel.InputError("no corner shift to judge")
    values = {name: channel.number(value, f"shift at {name}") for name, value in shifts.items()}
    worst = max(values, key=lambda name: abs(values[name]))
    return abs(values[worst]) / channel.positive(residual, "residual"), worst


def judge(gains, shifts, residual=RESIDUAL):
    """Return the Verdict of every corner's loop gain against the need of the worst shift.

    gains maps a corner name to A*Rs/Rb. The comparison is exact: the lowest loop gain must
    reach the need.
    """
    if not gains:
        raise channel.InputError("no corner loop gain to judge")
    values = {name: channel.number(value, f"loop gain at {name}") for name, value in gains.items()}
    required, worst_shift = need(shifts, residual)
    lowest = min(values, key=lambda name: values[name])
    shown = (f"lowest loop gain {values[lowest]:.4g} at {lowest} against {required:.4g}, "
             f"which the worst shift of {abs(shifts[worst_shift]) * 1e3:.3f} mV at {worst_shift} needs "
             f"for {residual * 1e3:g} mV at out")
    if values[lowest] >= required:
        return channel.Verdict(True, f"PASS loop gain: {shown}")
    return channel.Verdict(False, f"FAIL loop gain: {shown}, short by a factor {required / values[lowest]:.3g}")


def measure(corner, netlist, sizes, folder):
    """Run one corner and print its figures; return (loop gain, shift)."""
    name = corner["name"]

    # Run closed and open loop
    balance, shifted = channel.parallel([
        lambda: channel.run(folder / name / "balance", "balance", balance_deck(corner), netlist),
        lambda: channel.run(folder / name / "shift", "shift", shift_deck(corner), netlist)])
    found = channel.sane(balance, corner, f"{name} closed-loop operating point")
    blr, out = found["blr"], found["out"]
    channel.sane(shifted, corner, f"{name} operating point with blrb at vref")
    shift = channel.figure(shifted, "shift")
    print(f"{name}: closed loop out - vref {(out - channel.VREF) * 1e6:.1f} uV, blr {blr:.4f} V; "
          f"open loop (blrb at vref) out - vref {shift * 1e3:.3f} mV", flush=True)

    # Measure the transconductor
    output = channel.run(folder / name / "gain", "gain", gain_deck(corner, blr), netlist)
    channel.sane(output, corner, f"{name} operating point with out and blr held")
    transconductance = channel.figure(output, "transconductance")
    conductance = channel.figure(output, "conductance")
    if transconductance <= 0 or conductance <= 0:
        raise channel.SimulationError(f"{name}: transconductance {transconductance:g} S and output conductance "
                                      f"{conductance:g} S; both must be positive")
    ratio = channel.count(sizes, "shaper_feedback_segments") / channel.count(sizes, "restorer_resistor_segments")
    gain = transconductance / conductance
    loop = gain * ratio
    print(f"{name}: transconductor gm {transconductance * 1e9:.2f} nS, output conductance {conductance * 1e12:.3f} pS, "
          f"DC gain {gain:.4g} ({channel.decibels(gain):.1f} dB); Rs/Rb {ratio:.4f}; loop gain {loop:.4g}", flush=True)
    return loop, shift


def check(argv):
    """Run the check and return True when it passes."""
    options = channel.arguments("Compare the BLR loop gain with the worst standing shift.", argv, CORNERS)
    netlist = channel.read_netlist(options.netlist)
    sizes = channel.read_sizes()
    corners = channel.read_corners(names=options.corners)
    folder = options.runs / "loopgain"
    gains, shifts = {}, {}
    for corner in corners:
        gains[corner["name"]], shifts[corner["name"]] = measure(corner, netlist, sizes, folder)
    required, worst = need(shifts)
    print(f"need: {required:.4g} for {RESIDUAL * 1e3:g} mV of the worst shift ({worst})", flush=True)
    for name, loop in gains.items():
        print(f"{name}: loop gain {loop:.4g} against {required:.4g}", flush=True)
    return channel.report([judge(gains, shifts)])


def main(argv=None):
    """Run the check with command-line options and return its exit status."""
    return channel.main("loopgain", check, argv)


if __name__ == "__main__":
    sys.exit(main())

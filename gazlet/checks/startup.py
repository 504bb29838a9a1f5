"""BLR start-up from an offset baseline"""

import sys

from gazlet.checks import channel

# Corners of the starts
CORNERS = ("tt", "ss_hot", "ff_cold")

# Start offset and return band
START = 20e-3
BAND = 1e-3

# Allowed start error
START_ERROR = 2e-3

# Run length, steps and hold
STOP = 8e-3
STEP = 1e-6
MAX_STEP = 2e-6
HOLD = 1e-3

# Full steering drive at out
STEER = 0.2

# Search step below blr
SEARCH_STEP = 0.07


def balance_deck(corner):
    """Return the lines of the closed-loop operating point, which prints the level of every port."""
    lines = [*channel.header(corner, "startup check: closed-loop operating point"), *channel.frame(clock=False)]
    return lines + channel.control("op", *channel.levels())


def seed(corner, levels, blr):
    """Return the start levels for blr held at a level: the closed-loop ones, with blrf and blrb moved as far.

    With blr held below its level and no start at all, ngspice's gmin stepping at tt settled on
    sum at -56 V and out at 2.3 V, so the start takes the channel's own closed-loop levels. blrb
    stays between the rails, which the buffer cannot leave.
    """
    values = dict(channel.BENCH_LEVELS)
    values.update(levels)
    values["blrb"] = min(max(levels["blrb"] + blr - levels["blr"], 0.0), channel.positive(corner["vdd"], "vdd"))
    values["blr"] = values["blrf"] = blr
    return values


def search_deck(corner, levels, blr):
    """Return the lines of one operating point with blr held, which gives the slope of out against blr."""
    lines = [*channel.header(corner, "startup check: out with blr held below its level"),
             *channel.frame(clock=False, levels=seed(corner, levels, blr)),
             "* Hold blr",
             f"Vhold blr 0 {blr:.9g}"]
    return lines + channel.control("op", *channel.levels())


def range_deck(corner):
    """Return the lines that find the blr range: out held STEER above, then below, vref, with blr free."""
    lines = [*channel.header(corner, "startup check: ends of the transconductor's output range"),
             *channel.frame(clock=False),
             "* Steer the transconductor with out",
             f"Vout out 0 {channel.VREF + STEER:.6g}"]
    commands = ["op", "let blr_high = v(blr)", "print blr_high",
                f"alter vout dc = {channel.VREF - STEER:.6g}",
                "op", "let blr_low = v(blr)", "print blr_low"]
    return lines + channel.control(*commands)


def run_deck(corner, levels, blr, label, clocked):
    """Return the lines of the start-up run: blr held at a level for the operating point, then let go."""
    lines = [*channel.header(corner, f"startup check: {label}"),
             *channel.frame(clock=clocked, levels=seed(corner, levels, blr)),
             "* Hold blr for the operating point; .ic lets go at the first time step",
             f".ic v(blr)={blr:.9g}"]
    commands = [f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
                *channel.levels(first=True),
                "set wr_singlescale", "set wr_vecnames",
                "wrdata startup.txt v(out)"]
    return lines + channel.control(*commands)


def settling(times, values, target=channel.VREF, band=BAND):
    """Return the time from which values stay within band of target to the end, or None if the last one is out.

    The time is that of the first sample after the last one outside the band.
    """
    if len(times) != len(values) or len(times) < 2:
        raise channel.InputError(f"{len(times)} times and {len(values)} values; need as many of each, two or more")
    for index in range(len(times) - 1, -1, -1):
        value = channel.number(values[index], "baseline sample")
        if abs(value - target) > band:
            if index == len(times) - 1:
                return None
            return channel.number(times[index + 1], "sample time")
    return channel.number(times[0], "sample time")


def judge(times, stop=STOP, hold=HOLD):
    """Return the Verdict of every start: each must settle with the band held for the last hold of the run.

    times maps a start's label to its settling time in s, or None for one that never settled.
    The line names the slowest start.
    """
    if not times:
        raise channel.InputError("no start to judge")
    stop, hold = channel.positive(stop, "run length"), channel.positive(hold, "hold time")
    unsettled = [label for label, time in times.items() if time is None]
    if unsettled:
        return channel.Verdict(False, f"FAIL startup: {', '.join(unsettled)} still more than {BAND * 1e3:g} mV "
                                      f"from vref at the end of the {stop * 1e3:g} ms run")
    values = {label: channel.number(time, f"settling time of {label}") for label, time in times.items()}
    slowest = max(values, key=lambda label: values[label])
    limit = stop - hold
    shown = f"slowest start {slowest} within {BAND * 1e3:g} mV of vref after {values[slowest] * 1e3:.3f} ms"
    if values[slowest] <= limit:
        return channel.Verdict(True, f"PASS startup: {shown} (limit {limit * 1e3:g} ms, the band held for "
                                     f"{hold * 1e3:g} ms to the end of the run)")
    return channel.Verdict(False, f"FAIL startup: {shown}, {(values[slowest] - limit) * 1e3:.3f} ms past the "
                                  f"{limit * 1e3:g} ms that leaves the band held for {hold * 1e3:g} ms")


def start(corner, levels, blr, label, netlist, folder, expected=None):
    """Run one start and print its figures; return its settling time or None."""
    run_folder = folder / label
    output = channel.run(run_folder, "startup", run_deck(corner, levels, blr, label, netlist.clocked), netlist)
    channel.sane(output, corner, f"{label} start")
    times, values = channel.read_columns(run_folder / "startup.txt", ["v(out)"])
    offset = values[0] - channel.VREF
    if expected is not None and abs(offset - expected) > START_ERROR:
        raise channel.SimulationError(f"{label}: out started {offset * 1e3:.2f} mV from vref, "
                                      f"not {expected * 1e3:g} mV")
    time = settling(times, values)
    end = values[-1] - channel.VREF
    shown = "never" if time is None else f"after {time * 1e3:.3f} ms"
    print(f"{label}: blr held at {blr:.4f} V, out started {offset * 1e3:+.2f} mV from vref, within "
          f"{BAND * 1e3:g} mV {shown}, {end * 1e6:+.1f} uV at {times[-1] * 1e3:g} ms", flush=True)
    return time


def prepare(corner, netlist, folder):
    """Find the closed-loop levels and the blr level that starts out 20 mV above vref; print them."""
    name = corner["name"]
    balance = channel.run(folder / name / "balance", "balance", balance_deck(corner), netlist)
    levels = channel.sane(balance, corner, f"{name} closed-loop operating point")

    # Interpolate the start level
    held = levels["blr"] - SEARCH_STEP
    search = channel.run(folder / name / "search", "search", search_deck(corner, levels, held), netlist)
    out = channel.sane(search, corner, f"{name} operating point with blr held")["out"]
    slope = (levels["out"] - out) / SEARCH_STEP
    if slope >= 0:
        raise channel.SimulationError(f"{name}: out moved {(out - levels['out']) * 1e3:+.2f} mV with blr "
                                      f"{SEARCH_STEP * 1e3:g} mV lower; it must rise")
    blr = levels["blr"] + (channel.VREF + START - levels["out"]) / slope
    print(f"{name}: blr {levels['blr']:.4f} V at the closed-loop point, out moves {slope * 1e3:.1f} mV/V "
          f"with it, {blr:.4f} V puts out 20 mV above vref", flush=True)
    return levels, blr


def check(argv):
    """Run the check and return True when it passes."""
    options = channel.arguments("Start the channel with out 20 mV from vref and blr at the ends of its range.",
                                argv, CORNERS)
    netlist = channel.read_netlist(options.netlist)
    corners = channel.read_corners(names=options.corners)
    folder = options.runs / "startup"

    # Find starts and the blr range at each corner
    jobs = [lambda corner=corner: prepare(corner, netlist, folder) for corner in corners]
    jobs += [lambda corner=corner: channel.run(folder / corner["name"] / "range", "range", range_deck(corner), netlist)
             for corner in corners]
    results = channel.parallel(jobs)
    prepared, ranges = results[:len(corners)], results[len(corners):]
    ends = {}
    for corner, output in zip(corners, ranges):
        high, low = channel.figure(output, "blr_high"), channel.figure(output, "blr_low")
        if not -channel.MARGIN <= low < high <= corner["vdd"] + channel.MARGIN:
            raise channel.SimulationError(f"{corner['name']}: blr range {low:.4g} to {high:.4g} V is not one "
                                          "that a device can hold")
        print(f"{corner['name']}: blr range {low:.4f} to {high:.4f} V, the op levels of blr with out held "
              f"{STEER * 1e3:g} mV below and above vref", flush=True)
        ends[corner["name"]] = (low, high)

    # Run every start
    levels = {corner["name"]: found for corner, (found, _) in zip(corners, prepared)}
    starts = [(f"{corner['name']} +20 mV", corner, blr, START) for corner, (_, blr) in zip(corners, prepared)]
    for corner in corners:
        low, high = ends[corner["name"]]
        starts += [(f"{corner['name']} blr at {low:.3f} V", corner, low, None),
                   (f"{corner['name']} blr at {high:.3f} V", corner, high, None)]
    times = channel.parallel([lambda item=item: start(item[1], levels[item[1]["name"]], item[2],
                                                      item[0].replace(" ", "_").replace("+", ""),
                                                      netlist, folder, item[3])
                              for item in starts])
    return channel.report([judge({label: time for (label, *_), time in zip(starts, times)})])


def main(argv=None):
    """Run the check with command-line options and return its exit status."""
    return channel.main("startup", check, argv)


if __name__ == "__main__":
    sys.exit(main())

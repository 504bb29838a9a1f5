"""OTA bench measurements on ideal waveforms"""

import math
import re
import subprocess

import pytest


# Supply and mid-supply, V
VDD = 1.8
MID = 0.9

# Delay of each phase edge after a rising clk edge, ns. At a falling edge the halves swap.
# Every gap that must not overlap is 10 ns or more, and select_a leads amplify_b by 10 ns.
DELAYS = {"zero_a": 10, "select_a": 20, "amplify_b": 30, "select_b": 30, "amplify_a": 40, "zero_b": 40}

# Phases that are high while clk is low, before the first edge at 25 us
HIGH_AT_START = {"amplify_b", "zero_a", "select_b"}

# Nominal figures of the clock bench, ns
GAP = 10
PRECHARGE = 10

# Length of each half's zero phase in the settle bench, us. Half a nulls from 50.04 to 75.01 us.
ZERO_PHASE = 24.97


@pytest.fixture(scope="module")
def decks(azota_build):
    """Return each bench deck's text by bench name."""
    return {name: (azota_build / "bench" / f"azota_{name}.sp").read_text() for name in ("offset", "clock", "settle")}


def control(deck):
    """Return a deck's .options lines before its .control section and the section itself, unchanged."""
    lines = deck.splitlines()
    start = lines.index(".control")
    end = lines.index(".endc")
    options = [line for line in lines[:start] if line.lower().startswith(".option")]
    section = lines[start:end + 1]

    # Add one thread only where the bench leaves it out
    if "set num_threads=1" not in section:
        section.insert(1, "set num_threads=1")
    return "\n".join([*options, *section])


def pwl(name, node, points):
    """Return a PWL voltage source line from (ns, V) points."""
    text = " ".join(f"{time:.4f}n {level:.9g}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def steps(high, edges, level=VDD):
    """Return the points of a logic waveform that toggles at each edge, ns, with 1 ns transitions."""
    points = [(0.0, level if high else 0.0)]
    for edge in sorted(edges):
        points.append((edge - 0.5, level if high else 0.0))
        high = not high
        points.append((edge + 0.5, level if high else 0.0))
    return points


def swapped(phase):
    """Return the same phase of the other half."""
    return phase[:-1] + {"a": "b", "b": "a"}[phase[-1]]


def phases(stop, shifts=None, complement_shifts=None, stuck=None, high=None):
    """Return the sources of the twelve phases up to stop, ns.

    shifts moves a phase and its complement at one clk edge, {(phase, edge in ns): ns}, and
    complement_shifts moves the complement alone. stuck, {phase: edge in ns}, holds a phase and
    its complement from that clk edge on. high sets a phase's high level, V.
    """
    shifts, complement_shifts, stuck, high = shifts or {}, complement_shifts or {}, stuck or {}, high or {}
    clock = [(edge, True) for edge in range(25000, stop, 50000)]
    clock += [(edge, False) for edge in range(50000, stop, 50000)]
    lines = []
    for phase, delay in DELAYS.items():
        true_edges, complement_edges = [], []
        for edge, rising in sorted(clock):
            if edge >= stuck.get(phase, math.inf):
                continue
            time = edge + (delay if rising else DELAYS[swapped(phase)])
            true_edges.append(time + shifts.get((phase, edge), 0))
            complement_edges.append(time + shifts.get((phase, edge), 0) + complement_shifts.get((phase, edge), 0))
        starts_high = phase in HIGH_AT_START
        lines.append(pwl(f"V{phase}", phase, steps(starts_high, true_edges, high.get(phase, VDD))))
        lines.append(pwl(f"V{phase}_bar", f"{phase}_bar", steps(not starts_high, complement_edges)))
    return lines


def run(folder, name, deck, elements):
    """Run a bench's control section on ideal sources; return the printed figures and the output."""
    section = control(deck)

    # Check that the sources drive every node the measurement reads
    driven = {line.split()[1] for line in elements}
    read = set(re.findall(r"\bv\((\w+)\)", section))
    assert read <= driven, f"no source drives {sorted(read - driven)}"
    assert "Vdd vdd 0 1.8" in elements

    # Write and run the deck
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f"* {name} on ideal sources", *elements, section, ".end", ""]))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)

    # Collect the printed name = value lines
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, result.stdout + result.stderr


def printed(figures, output, names):
    """Return the named figures, each printed once as a finite number."""
    missing = [name for name in names if name not in figures]
    assert not missing, f"ngspice printed no {missing}:\n{output[-2000:]}"
    assert all(len(figures[name]) == 1 and math.isfinite(figures[name][0]) for name in names), figures
    return [figures[name][0] for name in names]


# Offset bench

def follower(offset_a_mv, offset_b_mv):
    """Return inp and out of the follower: out - inp is each half's offset late in its last active
    phase and 2 mV elsewhere, so that a window in the wrong place shows."""
    error = [(0.0, 2e-3), (144500.0, 2e-3), (144501.0, offset_a_mv * 1e-3), (149950.0, offset_a_mv * 1e-3),
             (149951.0, 2e-3), (169500.0, 2e-3), (169501.0, offset_b_mv * 1e-3), (174950.0, offset_b_mv * 1e-3),
             (174951.0, 2e-3), (175000.0, 2e-3)]

    # Ramp inp slowly, so that the bench must subtract it
    inp = [(time, 0.85 + 0.1 * time / 175000) for time, _ in error]
    out = [(time, level + shift) for (time, level), (_, shift) in zip(inp, error)]
    return [pwl("Vinp", "inp", inp), pwl("Vout", "out", out)]


def offset_bench(decks, folder, name, offset_a_mv, offset_b_mv, **options):
    elements = ["Vdd vdd 0 1.8", *follower(offset_a_mv, offset_b_mv), *phases(175000, **options)]
    return run(folder, name, decks["offset"], elements)


@pytest.mark.parametrize("offset_a_mv, offset_b_mv, expected", [(0.4, -0.4, 0.16), (-0.4, 0.4, 0.16),
                                                                (0.1, 0.3, 0.05), (0.3, 0.1, 0.05)])
def test_offset_squares_each_half(decks, tmp_path, offset_a_mv, offset_b_mv, expected):
    """Check that opposite offsets do not cancel and that unequal halves give the same figure in either order."""
    print(f"offset bench with half a at {offset_a_mv} mV and half b at {offset_b_mv} mV", flush=True)
    figures, output = offset_bench(decks, tmp_path, "offset", offset_a_mv, offset_b_mv)
    a, b, square = printed(figures, output, ["offset_a_mv", "offset_b_mv", "offset_sq_mv2"])
    print(f"printed {a:.4f} mV, {b:.4f} mV and {square:.5f} mV^2", flush=True)
    assert a == pytest.approx(offset_a_mv, abs=1e-5)
    assert b == pytest.approx(offset_b_mv, abs=1e-5)
    assert square == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("case, options", [
    ("half a low from 125 us", {"stuck": {"amplify_a": 125000}}),
    ("half b low from 150 us", {"stuck": {"amplify_b": 150000}}),
    ("half a high at 1.61 V", {"high": {"amplify_a": 1.61}}),
    ("half b high at 1.61 V", {"high": {"amplify_b": 1.61}}),
], ids=["a_low", "b_low", "a_at_1v61", "b_at_1v61"])
def test_offset_needs_each_half_active(decks, tmp_path, case, options):
    """Check that no figure comes out when an amplify phase is below 90 % of vdd in its window."""
    print(f"offset bench with {case}", flush=True)
    figures, output = offset_bench(decks, tmp_path, "inactive", 0.4, -0.4, **options)
    print(f"printed {sorted(figures)}", flush=True)
    assert not {"offset_a_mv", "offset_b_mv", "offset_sq_mv2"} & set(figures)
    assert "a half was not active in its measuring window" in output


@pytest.mark.parametrize("phase", ["amplify_a", "amplify_b"])
def test_offset_takes_a_phase_just_above_the_limit(decks, tmp_path, phase):
    """Check that an amplify phase high at 1.63 V, just above 90 % of vdd, still gives the figures."""
    print(f"offset bench with {phase} high at 1.63 V", flush=True)
    figures, output = offset_bench(decks, tmp_path, "limit", 0.1, 0.3, high={phase: 1.63})
    square, = printed(figures, output, ["offset_sq_mv2"])
    print(f"printed {square:.5f} mV^2", flush=True)
    assert square == pytest.approx(0.05, abs=1e-5)


# Clock bench

def supply(current_points):
    """Return a current source that draws a PWL current, (ns, A), from vdd."""
    text = " ".join(f"{time:.4f}n {current:.9g}" for time, current in current_points)
    return f"Iload vdd 0 pwl({text})"


def clock_bench(decks, folder, name, **options):
    elements = ["Vdd vdd 0 1.8", supply([(0, 10e-6)]), *phases(125100, **options)]
    return run(folder, name, decks["clock"], elements)


def test_clock_nominal_schedule(decks, tmp_path):
    """Check both figures on the schedule that every other clock case starts from."""
    print("clock bench with every gap at 10 ns or more", flush=True)
    figures, output = clock_bench(decks, tmp_path, "nominal")
    gap, precharge = printed(figures, output, ["nonoverlap_ns", "precharge_ns"])
    print(f"printed {gap:.3f} ns and {precharge:.3f} ns", flush=True)
    assert gap == pytest.approx(GAP, abs=0.01)
    assert precharge == pytest.approx(PRECHARGE, abs=0.01)


# Each phase edge of a rising clk edge moved 7 ns towards the phase it must not overlap
RISING = {"zero_a": 7, "select_a": -7, "amplify_b": 7, "select_b": 7, "amplify_a": -7, "zero_b": -7}
EDGES = [(phase, shift, edge) for phase, shift in RISING.items() for edge in (25000, 75000)]
EDGES += [(swapped(phase), shift, edge) for phase, shift in RISING.items() for edge in (50000, 100000)]


@pytest.mark.parametrize("phase, shift, edge", EDGES)
def test_clock_smallest_gap_at_each_edge(decks, tmp_path, phase, shift, edge):
    """Check that a 3 ns gap at any phase edge of any of the four clk edges is the figure."""
    print(f"clock bench with {phase} moved {shift} ns at {edge / 1000:g} us", flush=True)
    figures, output = clock_bench(decks, tmp_path, "short", shifts={(phase, edge): shift})
    gap, = printed(figures, output, ["nonoverlap_ns"])
    print(f"printed {gap:.3f} ns", flush=True)
    assert gap == pytest.approx(3, abs=0.01)


@pytest.mark.parametrize("case, phase, edge, shift, complement_shift", [
    ("zero_a_bar rises 1 ns after zero_a falls", "zero_a", 25000, 0, 1),
    ("zero_a falls 1 ns after zero_a_bar rises", "zero_a", 25000, 1, -1),
    ("amplify_b_bar falls 1 ns before amplify_b rises", "amplify_b", 100000, 0, -1),
    ("amplify_b rises 1 ns before amplify_b_bar falls", "amplify_b", 100000, -1, 1),
], ids=["off_complement_late", "off_true_late", "on_complement_early", "on_true_early"])
def test_clock_takes_the_later_off_and_the_earlier_on(decks, tmp_path, case, phase, edge, shift, complement_shift):
    """Check that a phase is on from the first edge of the pair to the last."""
    print(f"clock bench where {case}", flush=True)
    figures, output = clock_bench(decks, tmp_path, "complement", shifts={(phase, edge): shift},
                                  complement_shifts={(phase, edge): complement_shift})
    gap, = printed(figures, output, ["nonoverlap_ns"])
    print(f"printed {gap:.3f} ns", flush=True)
    assert gap == pytest.approx(GAP - 1, abs=0.01)


@pytest.mark.parametrize("phase, edge", [("amplify_a", 75000), ("zero_a", 50000)])
def test_clock_overlap_is_negative(decks, tmp_path, phase, edge):
    """Check that a phase turning on 2 ns before its partner turns off gives -2 ns."""
    print(f"clock bench with {phase} on 12 ns early at {edge / 1000:g} us", flush=True)
    figures, output = clock_bench(decks, tmp_path, "overlap", shifts={(phase, edge): -12})
    gap, = printed(figures, output, ["nonoverlap_ns"])
    print(f"printed {gap:.3f} ns", flush=True)
    assert gap == pytest.approx(-2, abs=0.01)


@pytest.mark.parametrize("phase, edge", [("amplify_b", 75000), ("amplify_a", 100000)])
def test_clock_shortest_precharge(decks, tmp_path, phase, edge):
    """Check that a 6 ns precharge at a rising or at a falling edge, against 10 ns elsewhere, is the figure."""
    print(f"clock bench with {phase} off 4 ns early at {edge / 1000:g} us", flush=True)
    figures, output = clock_bench(decks, tmp_path, "precharge", shifts={(phase, edge): -4})
    gap, precharge = printed(figures, output, ["nonoverlap_ns", "precharge_ns"])
    print(f"printed {gap:.3f} ns and {precharge:.3f} ns", flush=True)
    assert precharge == pytest.approx(6, abs=0.01)
    assert gap == pytest.approx(GAP, abs=0.01)


def test_clock_power_over_two_periods(decks, tmp_path):
    """Check the mean power from 25 to 125 us: 10 uA in the first period and 30 uA in the second, 36 uW.

    The 100 uA drawn before 24.5 us lies outside the window and must not count.
    """
    print("clock bench drawing 10 uA and then 30 uA from vdd", flush=True)
    current = [(0, 100e-6), (24500, 100e-6), (24600, 10e-6), (74999.5, 10e-6), (75000.5, 30e-6)]
    elements = ["Vdd vdd 0 1.8", supply(current), *phases(125100)]
    figures, output = run(tmp_path, "power", decks["clock"], elements)
    power, = printed(figures, output, ["power_uw"])
    print(f"printed {power:.4f} uW", flush=True)
    assert power == pytest.approx(36, rel=1e-4)


@pytest.mark.parametrize("case, stuck", [
    ("zero_a stuck from 25 us", {"zero_a": 25000}),
    ("amplify_a stuck from 100 us", {"amplify_a": 100000}),
    ("every phase stuck", dict.fromkeys(DELAYS, 0)),
], ids=["zero_a_from_25u", "amplify_a_from_100u", "every_phase"])
def test_clock_missing_edge_gives_no_figure(decks, tmp_path, case, stuck):
    """Check that a phase that stops switching at a clk edge leaves the bench without a gap figure."""
    print(f"clock bench with {case}, complements included", flush=True)
    figures, output = clock_bench(decks, tmp_path, "stuck", stuck=stuck)
    print(f"printed {figures}", flush=True)
    assert "nonoverlap_ns" not in figures, f"the bench printed nonoverlap_ns = {figures['nonoverlap_ns'][0]}"


# Settle bench

def hold(node, start, end, tau_us, first_mv):
    """Return a hold node that a kick moves between 30 and 40 us and that decays in its zero phase.

    The decay starts at start, ns, with tau_us and is sampled every 50 ns up to end, ns. first_mv
    sets the deviation 1 us into the phase.
    """
    kick = first_mv * 1e-3 * math.exp(1 / tau_us)
    points = [(0.0, MID), (30000.0, MID), (40000.0, MID + kick)]
    time = float(start)
    while time <= end:
        points.append((time, MID + kick * math.exp(-(time - start) / (tau_us * 1000))))
        time += 50
    points.append((end + 500.0, points[-1][1]))
    return pwl(f"V{node}", node, points)


def settle_bench(decks, folder, name, tau_a_us, tau_b_us, first_a_mv=5, first_b_mv=5, stuck=None):
    # Take each half's zero phase from the schedule: half a 50.04 to 75.01 us, half b 75.04 to 100.01 us
    elements = ["Vdd vdd 0 1.8", hold("hold_a", 50040, 75000, tau_a_us, first_a_mv),
                hold("hold_b", 75040, 100000, tau_b_us, first_b_mv), *phases(100500, stuck=stuck)]
    return run(folder, name, decks["settle"], elements)


@pytest.mark.parametrize("tau_a_us, tau_b_us", [(1.5, 2.0), (2.0, 1.5)])
def test_settle_times_each_half(decks, tmp_path, tau_a_us, tau_b_us):
    """Check each half's time constant and that the slower half sets the count in either order."""
    print(f"settle bench with tau {tau_a_us} us in half a and {tau_b_us} us in half b", flush=True)
    figures, output = settle_bench(decks, tmp_path, "settle", tau_a_us, tau_b_us)
    tau_a, tau_b, count = printed(figures, output, ["tau_a_us", "tau_b_us", "time_constants"])
    print(f"printed {tau_a:.4f} us, {tau_b:.4f} us and {count:.3f} time constants", flush=True)
    assert tau_a == pytest.approx(tau_a_us, rel=0.02)
    assert tau_b == pytest.approx(tau_b_us, rel=0.02)
    assert count == pytest.approx(ZERO_PHASE / max(tau_a_us, tau_b_us), rel=0.02)
    assert count == pytest.approx(ZERO_PHASE / max(tau_a, tau_b), rel=1e-4)


@pytest.mark.parametrize("case, first_a_mv, first_b_mv, kicked", [
    ("hold_a without a step", 0, 5, False),
    ("hold_b without a step", 5, 0, False),
    ("hold_a at 1.9 mV", 1.9, 5, False),
    ("hold_b at 1.9 mV", 5, 1.9, False),
    ("hold_a at 2.1 mV", 2.1, 5, True),
    ("hold_b at 2.1 mV", 5, 2.1, True),
], ids=["a_flat", "b_flat", "a_1m9", "b_1m9", "a_2m1", "b_2m1"])
def test_settle_needs_a_kick_of_2_mv(decks, tmp_path, case, first_a_mv, first_b_mv, kicked):
    """Check that the figures come out only when each hold node is 2 mV or more off 1 us into its phase."""
    print(f"settle bench with {case} 1 us into its zero phase", flush=True)
    figures, output = settle_bench(decks, tmp_path, "kick", 2.0, 2.0, first_a_mv, first_b_mv)
    print(f"printed {sorted(figures)}", flush=True)
    if kicked:
        count, = printed(figures, output, ["time_constants"])
        assert count == pytest.approx(ZERO_PHASE / 2.0, rel=0.02)
    else:
        assert not {"tau_a_us", "tau_b_us", "time_constants"} & set(figures)
        assert "a kick did not move its hold node by 2 mV" in output


@pytest.mark.parametrize("phase, edge", [("zero_a", 50000), ("zero_a", 75000), ("zero_b", 100000)])
def test_settle_missing_zero_edge_gives_no_count(decks, tmp_path, phase, edge):
    """Check that a zero phase without its start or its end leaves the bench without a count."""
    print(f"settle bench with {phase} stuck from {edge / 1000:g} us", flush=True)
    figures, output = settle_bench(decks, tmp_path, "stuck", 1.5, 2.0, stuck={phase: edge})
    print(f"printed {sorted(figures)}", flush=True)
    assert "time_constants" not in figures

"""Baseline extrapolation check of the channel"""

import math
import re
import time

import pytest

from gazlet.checks import channel, extrapolation

# Decay of the cases
FINAL, DISTANCE, RATIO = -2.8e-3, 2.5e-3, 0.85


def windows(final=FINAL, distance=DISTANCE, ratio=RATIO):
    return [final + distance * ratio ** index for index in range(3)]


def test_aitken_recovers_the_end_of_an_exponential_decay():
    assert extrapolation.extrapolate(*windows()) == pytest.approx(FINAL, abs=1e-12)


def test_time_constant_of_the_decay():
    tau = extrapolation.time_constant(*windows(), 100e-6)
    assert tau == pytest.approx(-100e-6 / math.log(RATIO))


@pytest.mark.parametrize("means", [[0.1e-3, 0.2e-3, 0.4e-3], [0.1e-3, 0.2e-3, 0.3e-3], [0.3e-3, 0.2e-3, 0.05e-3]])
def test_steps_that_do_not_shrink_keep_the_last_window(means):
    assert extrapolation.extrapolate(*means) == means[2]


def test_bend_on_either_side_of_the_bench_threshold():
    """Keep the last window at a bend of 0.999e-3 of the steps' sum, extrapolate at 1.001e-3."""
    for share, kept in ((0.999e-3, True), (1.001e-3, False)):
        step = 1e-4
        ratio = (1 - share) / (1 + share)
        means = [0.0, step, step + step * ratio]
        result = extrapolation.extrapolate(*means)
        assert (result == means[2]) is kept


def test_decay_that_does_not_shrink_gives_no_time_constant():
    with pytest.raises(channel.InputError):
        extrapolation.time_constant(0.1e-3, 0.2e-3, 0.4e-3, 100e-6)
    with pytest.raises(channel.InputError):
        extrapolation.time_constant(0.1e-3, 0.1e-3, 0.1e-3, 100e-6)


@pytest.mark.parametrize("difference, passed", [(0.04999e-3, True), (0.05001e-3, False), (-0.04999e-3, True),
                                                (-0.05001e-3, False)])
def test_agreement_on_either_side_of_the_tolerance(difference, passed):
    verdict = extrapolation.compare(FINAL + difference, FINAL)
    print(verdict.line, flush=True)
    assert verdict.passed is passed


@pytest.mark.parametrize("means", [(float("nan"), 0.0, 0.0), ("first", 0.0, 0.0)])
def test_garbled_windows_are_refused(means):
    with pytest.raises(channel.InputError):
        extrapolation.extrapolate(*means)
    with pytest.raises(channel.InputError):
        extrapolation.compare(means[0], FINAL)


def test_settling_run_spans_whole_periods_and_its_count_is_bounded():
    stop = extrapolation.settling_stop(600e-6)
    periods = (stop - extrapolation.RELEASE) / extrapolation.PERIOD
    assert periods == pytest.approx(round(periods)) and stop - extrapolation.RELEASE >= 10 * 600e-6
    with pytest.raises(channel.InputError, match="clock periods"):
        extrapolation.settling_stop(extrapolation.MOST_PERIODS * extrapolation.PERIOD)


def test_timing_and_servo_match_the_baseline_bench(root):
    """Hold the check to the servo, start, run and windows of xschem/channel_baseline.sch."""
    text = (root / "xschem" / "channel_baseline.sch").read_text()
    function = re.search(r'name=Bservo VAR=I FUNC="(.*?)"', text).group(1)
    assert extrapolation.SERVO.endswith(f"I = {function}")
    start = channel.start(extrapolation.START_LEVELS, extrapolation.START_OPTIONS)
    bench = " ".join(line for line in text.splitlines() if line.startswith((".options", ".nodeset")))
    assert " ".join(" ".join(start).split()) == " ".join(bench.split())
    assert f"tran 1u {extrapolation.WINDOWS[-1][1] * 1e6:g}u 0 1u" in text
    for name, (begin, end) in zip(("first", "second", "third"), extrapolation.WINDOWS):
        assert f"meas tran {name} avg offset from={begin * 1e6:g}u to={end * 1e6:g}u" in text
    bend = re.search(r"abs\(bend\) (?:>|gt) (\S+) \* \(abs\(step_first\) \+ abs\(step_second\)\)\) and "
                     r"\(abs\(step_second\) lt abs\(step_first\)\)", text).group(1)
    assert float(bend) == extrapolation.BEND


def test_missing_netlist_exits_with_2(tmp_path):
    assert extrapolation.main(["--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path)]) == 2


@pytest.mark.real
def test_channel_extrapolation(tmp_path):
    """Run the check on the built channel netlist: one mismatch sample at tt."""
    start = time.monotonic()
    status = extrapolation.main(["--runs", str(tmp_path)])
    print(f"extrapolation check exited with {status} after {time.monotonic() - start:.0f} s", flush=True)
    assert status == 0

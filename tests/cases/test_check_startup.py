"""Start-up check of the channel"""

import time

import pytest

from gazlet.checks import channel, startup

# Settling case times
TIMES = [0.0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3]


def test_settling_time_is_the_first_sample_after_the_last_one_outside():
    values = [1.12, 1.105, 1.1011, 1.1009, 1.1002, 1.1001]
    assert startup.settling(TIMES, values) == 3e-3


def test_settling_counts_the_band_edge_as_inside():
    values = [1.12, 1.1 + startup.BAND * 1.001, 1.1 + startup.BAND * 0.999, 1.1, 1.1, 1.1]
    assert startup.settling(TIMES, values) == 2e-3


def test_baseline_that_leaves_the_band_again_is_timed_from_its_last_exit():
    values = [1.12, 1.1005, 1.1, 1.0985, 1.1, 1.1]
    assert startup.settling(TIMES, values) == 4e-3


def test_baseline_outside_at_the_end_never_settles():
    values = [1.12, 1.1, 1.1, 1.1, 1.1, 1.1011]
    assert startup.settling(TIMES, values) is None


def test_garbled_waveform_is_refused():
    with pytest.raises(channel.InputError):
        startup.settling(TIMES, [1.1] * 5)
    with pytest.raises(channel.InputError):
        startup.settling(TIMES, [1.1, float("nan"), 1.1, 1.1, 1.1, 1.1])


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_slowest_start_is_named_in_either_order(order):
    times = {"tt": 1.7e-3, "ss_hot": 2.3e-3}
    verdict = startup.judge({name: times[name] for name in order})
    print(verdict.line, flush=True)
    assert verdict.passed and "slowest start ss_hot" in verdict.line


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_one_slow_start_fails_in_either_order(order):
    limit = startup.STOP - startup.HOLD
    times = {"tt": 1.7e-3, "ss_hot": limit * 1.0001}
    verdict = startup.judge({name: times[name] for name in order})
    print(verdict.line, flush=True)
    assert not verdict.passed and "ss_hot" in verdict.line


def test_start_just_inside_the_limit_passes():
    assert startup.judge({"tt": (startup.STOP - startup.HOLD) * 0.9999}).passed


def test_start_that_never_settles_fails():
    verdict = startup.judge({"tt": 1.7e-3, "ff_cold": None})
    print(verdict.line, flush=True)
    assert not verdict.passed and "ff_cold" in verdict.line


def test_no_start_is_refused():
    with pytest.raises(channel.InputError):
        startup.judge({})


def test_missing_netlist_exits_with_2(tmp_path):
    assert startup.main(["--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path)]) == 2


@pytest.mark.real
def test_channel_startup(tmp_path):
    """Run the check on the built channel netlist: three corners and both ends of the blr range."""
    start = time.monotonic()
    status = startup.main(["--runs", str(tmp_path)])
    print(f"startup check exited with {status} after {time.monotonic() - start:.0f} s", flush=True)
    assert status == 0

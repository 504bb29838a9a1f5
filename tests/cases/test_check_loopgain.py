"""BLR loop-gain check of the channel"""

import time

import pytest

from gazlet.checks import channel, loopgain

# Case shifts and their need
SHIFTS = {"tt": 36e-3, "ss_hot": -42e-3, "ff_cold": 30e-3}
NEED = 420.0


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_worst_shift_sets_the_need_in_either_order(order):
    required, worst = loopgain.need({name: SHIFTS[name] for name in order})
    assert worst == "ss_hot"
    assert required == pytest.approx(NEED)


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_cold"), ("ff_cold", "ss_hot", "tt")])
def test_lowest_loop_gain_is_judged_in_either_order(order):
    gains = {"tt": 4000.0, "ss_hot": NEED * 0.9999, "ff_cold": 5000.0}
    verdict = loopgain.judge({name: gains[name] for name in order}, SHIFTS)
    print(verdict.line, flush=True)
    assert not verdict.passed
    assert "at ss_hot" in verdict.line and "short by a factor" in verdict.line


def test_loop_gain_equal_to_the_need_passes():
    gains = {"tt": 4000.0, "ss_hot": NEED * 1.0001, "ff_cold": NEED}
    assert loopgain.judge(gains, SHIFTS).passed


def test_loop_gain_just_below_the_need_fails():
    assert not loopgain.judge({"tt": NEED * 0.9999}, SHIFTS).passed


@pytest.mark.parametrize("gains, shifts", [({}, SHIFTS), ({"tt": 500.0}, {}), ({"tt": "high"}, SHIFTS),
                                           ({"tt": 500.0}, {"tt": float("nan")})])
def test_missing_or_garbled_figures_are_refused(gains, shifts):
    with pytest.raises(channel.InputError):
        loopgain.judge(gains, shifts)


def test_missing_netlist_exits_with_2(tmp_path):
    assert loopgain.main(["--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path)]) == 2


@pytest.mark.real
def test_channel_loop_gain(tmp_path):
    """Run the check on the built channel netlist at the three corners."""
    start = time.monotonic()
    status = loopgain.main(["--runs", str(tmp_path)])
    print(f"loop gain check exited with {status} after {time.monotonic() - start:.0f} s", flush=True)
    assert status == 0

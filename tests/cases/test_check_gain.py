"""Gain check of the channel"""

import time

import pytest

from gazlet.checks import channel, gain
from gazlet.sizing import chain as model

# Tolerance case gain, mV/fC
EXPECTED = 5.0


@pytest.mark.parametrize("factor, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_gain_on_either_side_of_the_tolerance(factor, passed):
    verdict = gain.compare(EXPECTED * factor, EXPECTED)
    print(verdict.line, flush=True)
    assert verdict.passed is passed
    assert verdict.line.startswith("PASS" if passed else "FAIL")


def test_failed_gain_says_by_how_much():
    line = gain.compare(4.0, EXPECTED).line
    print(line, flush=True)
    assert "-20.0 %" in line and "10.0 points past the 10 % tolerance" in line


@pytest.mark.parametrize("measured, expected", [(float("nan"), EXPECTED), ("garbled", EXPECTED), (4.9, 0.0),
                                                (4.9, float("inf"))])
def test_garbled_gain_is_refused(measured, expected):
    with pytest.raises(channel.InputError):
        gain.compare(measured, expected)


def test_formula_gives_q_over_cf_times_rs_over_rc_over_e_with_ideal_amplifiers():
    """Check the formula's scale on an ideal chain: Cf 200 fF, Rs/Rc 3.2 and tau 30 ns peak at 1/e."""
    resistors = model.Resistors.from_ratios(200e-15, 2e-6, 0.6e-12, 30e-9, 3.2, 0.3)
    built = channel.Chain(cf=200e-15, cc=0.6e-12, cs=30e-9 / resistors.rs, tau=30e-9, resistors=resistors,
                          rf_segments=None)
    ideal, _ = gain.formula(2e-3, 150e-15, built, single_stage=False)
    loaded, _ = gain.formula(2e-3, 150e-15, built)
    print(f"ideal {ideal:.3f} mV/fC, loaded {loaded:.3f} mV/fC", flush=True)
    assert ideal == pytest.approx(3.2 / 0.2 / 2.718281828, rel=0.01)
    assert loaded < ideal


def test_formula_with_a_bare_input_device_model_is_the_loaded_preamplifier():
    """An input device model without gds or capacitance, plus its Cgg at in, is the single-stage preamplifier."""
    resistors = model.Resistors.from_ratios(200e-15, 2e-6, 0.6e-12, 30e-9, 3.2, 0.3)
    built = channel.Chain(cf=200e-15, cc=0.6e-12, cs=30e-9 / resistors.rs, tau=30e-9, resistors=resistors,
                          rf_segments=None)
    gates = ((150e-15, 0.0, -150e-15, 0.0), (0.0,) * 4, (-150e-15, 0.0, 150e-15, 0.0), (0.0,) * 4)
    amplifiers = {"preamplifier": model.Amplifier((model.Placement(
        model.INPUT, model.Transistor(2e-3, 0.0, 0.0, gates), ("pre", "in", None, None)),))}
    loaded, loaded_time = gain.formula(2e-3, 150e-15, built)
    modeled, modeled_time = gain.formula(2e-3, 0.0, built, amplifiers=amplifiers)
    print(f"loaded {loaded:.4f} mV/fC at {loaded_time:.1f} ns, model {modeled:.4f} mV/fC at {modeled_time:.1f} ns",
          flush=True)
    assert modeled == pytest.approx(loaded, rel=1e-9) and modeled_time == pytest.approx(loaded_time)


def test_missing_netlist_exits_with_2(tmp_path):
    assert gain.main(["--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path)]) == 2


def test_garbled_netlist_exits_with_2(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt gazlet_channel in out\n.ends\n")
    assert gain.main(["--netlist", str(path), "--runs", str(tmp_path)]) == 2


def test_unknown_corner_exits_with_2(tmp_path):
    assert gain.main(["--corners", "nokit", "--runs", str(tmp_path)]) == 2


@pytest.mark.real
def test_channel_gain_at_tt(tmp_path):
    """Run the check on the built channel netlist at tt."""
    start = time.monotonic()
    status = gain.main(["--runs", str(tmp_path)])
    print(f"gain check exited with {status} after {time.monotonic() - start:.0f} s", flush=True)
    assert status == 0

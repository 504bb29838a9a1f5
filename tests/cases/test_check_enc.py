"""ENC check of the channel"""

import math
import time
from pathlib import Path

import pytest

from gazlet.checks import channel, enc

# Small channel netlists, without and with amplifier blocks
SMALL = Path(__file__).resolve().parent / "check_channel_small.spice"
AMPLIFIERS = Path(__file__).resolve().parent / "check_channel_amplifiers.spice"

# Tolerance case figures
EXPECTED_ENC = 800.0
EXPECTED_NOISE = 300e-6


@pytest.fixture
def small():
    return channel.read_netlist(SMALL)


@pytest.mark.parametrize("factor, passed", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False)])
def test_enc_on_either_side_of_the_tolerance(factor, passed):
    verdict = enc.compare(EXPECTED_ENC * factor, EXPECTED_ENC)
    print(verdict.line, flush=True)
    assert verdict.passed is passed


@pytest.mark.parametrize("factor, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_resistor_terms_on_either_side_of_the_tolerance(factor, passed):
    verdict = enc.compare_network(EXPECTED_NOISE * factor, EXPECTED_NOISE)
    print(verdict.line, flush=True)
    assert verdict.passed is passed


@pytest.mark.parametrize("measured, expected", [(float("nan"), EXPECTED_ENC), (900.0, -1.0), ("e-", EXPECTED_ENC)])
def test_garbled_enc_is_refused(measured, expected):
    with pytest.raises(channel.InputError):
        enc.compare(measured, expected)


def test_body_sources_lump_each_chain_across_its_end_ports(small):
    lines = enc.body_sources(small)
    print("\n".join(lines), flush=True)
    sources = [line for line in lines if line.startswith("Fnoise_")]
    assert len(sources) == 6
    assert "Fnoise_rf in pre Vnoise_rf 1" in lines
    assert any(line.startswith("Rnoise_rf ") and "r={2*" in line for line in lines)
    assert any(line.startswith("Rnoise_rc ") and "r={2*" in line for line in lines)


def test_split_puts_each_generator_in_its_budget_line(small):
    found = {"onoise_total": 10e-6,
             "onoise_total.m.x1.xpreamp.xinput_1_.msky130_fd_pr__nfet_01v8": 5e-6,
             "onoise_total.m.x1.xpreamp.xinput_1_.msky130_fd_pr__nfet_01v8.1overf": 3e-6,
             "onoise_total.m.x1.xpreamp.xinput_2_.msky130_fd_pr__nfet_01v8": 5e-6,
             "onoise_total.m.x1.xpreamp.xinput_2_.msky130_fd_pr__nfet_01v8.1overf": 3e-6,
             "onoise_total.m.x1.xpreamp.xcascode.msky130_fd_pr__nfet_01v8": 2e-6}
    for role in ("rf", "rpz", "rc", "rs", "rb", "rlp"):
        found[f"onoise_total_rnoise_{role}"] = 1e-6
    found["onoise_total_r.x1.xrf_1_.rend1"] = 1e-6
    parts = enc.split(found, small)
    print({term: f"{value * 1e6:.3f}" for term, value in parts.items()}, flush=True)
    assert parts["device_flicker"] == pytest.approx(math.sqrt(2) * 3e-6)
    assert parts["device_white"] == pytest.approx(math.sqrt(2) * 4e-6)
    assert parts["rf"] == pytest.approx(math.sqrt(2) * 1e-6)
    assert parts["rs"] == pytest.approx(1e-6)
    rest = 10e-6 ** 2 - sum(value ** 2 for term, value in parts.items() if term != "other")
    assert parts["other"] == pytest.approx(math.sqrt(rest))


def test_split_sums_each_amplifier_group_apart_from_the_input():
    netlist = channel.read_netlist(AMPLIFIERS)
    blocks = channel.blocks(netlist)
    found = {"onoise_total": 10e-6,
             "onoise_total.m.x1.xpreamp.xinput_1_.msky130_fd_pr__nfet_01v8": 4e-6,
             "onoise_total.m.x1.xpreamp.xinput_2_.msky130_fd_pr__nfet_01v8": 4e-6}
    for role in ("rf", "rpz", "rc", "rs", "rb", "rlp"):
        found[f"onoise_total_rnoise_{role}"] = 1e-6
    for block in blocks:
        for group in block.groups:
            for device in group.devices:
                if group.name != "input":
                    found[f"onoise_total.m.x1.{'.'.join(device.path)}.m{device.model}"] = 1e-6
    parts = enc.split(found, netlist, blocks)
    print({term: f"{value * 1e6:.3f}" for term, value in parts.items()}, flush=True)
    assert parts["load"] == pytest.approx(math.sqrt(3) * 1e-6)
    assert parts["sink"] == pytest.approx(1e-6)
    assert parts["device_white"] == pytest.approx(math.sqrt(2) * 4e-6)
    assert "input" not in parts
    del found["onoise_total.m.x1.xshaper.xdriver.msky130_fd_pr__pfet_01v8"]
    with pytest.raises(channel.SimulationError, match="xdriver"):
        enc.split(found, netlist, blocks)


def test_blocks_add_in_quadrature_and_other_is_measured_only():
    blocks = channel.blocks(channel.read_netlist(AMPLIFIERS))
    terms = {term: 3.0 for term, _ in enc.headings(blocks)}
    measured = enc.by_block({**terms, "other": 2.0}, blocks)
    expected = enc.by_block(terms, blocks)
    line = enc.block_line("tt", measured, expected)
    print(line, flush=True)
    assert measured["preamplifier devices"] == pytest.approx(3.0 * math.sqrt(2))
    assert measured["shaper devices"] == pytest.approx(3.0 * math.sqrt(7))
    assert measured["resistors"] == pytest.approx(3.0 * math.sqrt(5))
    assert "other" not in expected and "other 2/-" in line and "input device 4/4" in line


def test_formula_band_is_the_channel_sweep():
    assert enc.BAND[0] == pytest.approx(enc.SWEEP[1]) and enc.BAND[-1] == pytest.approx(enc.SWEEP[2])
    assert len(enc.BAND) == 351


def test_missing_generators_are_a_failed_simulation(small):
    with pytest.raises(channel.SimulationError, match="onoise_total"):
        enc.generators("inoise_total = 1e-9\n")
    with pytest.raises(channel.SimulationError, match="xinput_1_"):
        enc.split({"onoise_total": 1e-6}, small)
    with pytest.raises(channel.SimulationError, match="rpz"):
        enc.network_split({"onoise_total_rrf_1": 1e-6, "onoise_total_rrc_1": 1e-6,
                           "onoise_total_rrs_1": 1e-6, "onoise_total_rrb_1": 1e-6})


def test_garbled_generator_is_refused():
    with pytest.raises(channel.InputError):
        enc.generators("onoise_total = nan\n")


def test_missing_netlist_exits_with_2(tmp_path):
    assert enc.main(["--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path)]) == 2


@pytest.mark.real
def test_channel_enc_at_tt(tmp_path):
    """Run the check on the built channel netlist at tt."""
    start = time.monotonic()
    status = enc.main(["--corners", "tt", "--runs", str(tmp_path)])
    print(f"ENC check exited with {status} after {time.monotonic() - start:.0f} s", flush=True)
    assert status == 0

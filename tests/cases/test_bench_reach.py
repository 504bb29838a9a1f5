"""Bench reach study tests"""

import re

import pytest

from gazlet import benches, grid
from gazlet.primitives import pair, resistor

# Grid points of both rows
PAIRS = grid.PAIRS
RESISTORS = grid.RESISTORS

# Card parameters at tt
CARD = {"sheet": 2000.0, "head_factor": 1.0, "polycd": 0.0}

# Kit parameter lines as the kit writes them
PARAMETERS = """\
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_poly_head_res = {1.0+corner_factor*0.125} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_polycd = {0.0+corner_factor*-5.5e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
"""

# Pair figures of the first grid pair
PAIR_OUTPUT = """\
cell gazlet_npair_w2_l0p5_f2
offset0_r0_mv = 1.818989403546e-09
offset0_r10_mv = 6.628015398746e-04
offset0_r100_mv = 6.628899427596e-03
id0 = 1.000000096344e-05
gm0 = 1.568938679718e-04
gds0 = 1.039786205315e-06
"""

# Resistor figures of the first grid resistor
RESISTOR_OUTPUT = """\
cell gazlet_xres_w0p35_l10_s4
written0_ohm = 2.941797710000e+05
swapped0_ohm = 2.946076000000e+05
change0_pct = 1.454314822532e-01
"""


@pytest.fixture(scope="module")
def study(load_study):
    return load_study("studies/misses/bench_reach.py")


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kit")


def instance_line(lines, name):
    [line] = [line for line in lines if line.split()[0] == name]
    return line.split()


# Pair deck

@pytest.mark.parametrize("cell", PAIRS, ids=lambda cell: cell.name)
def test_series_resistor_sits_between_the_bench_node_and_the_cell(study, cell):
    print(f"checking the 100 ohm copy of {cell.name}")
    lines = study.series_instance(100, 1, cell)
    assert instance_line(lines, "Rohm100_1_series") == ["Rohm100_1_series", "ohm100_1_da", "ohm100_1_da_cell", "100"]
    words = instance_line(lines, "Xohm100_1")
    assert words[1:3] == ["ohm100_1_da_cell", "ohm100_1_db"]
    assert words[-1] == benches.reference_name(cell)

    # Check that the load and the loop stay on the bench node
    assert "ohm100_1_da" in instance_line(lines, "Rohm100_1_a")
    assert "ohm100_1_da" in instance_line(lines, "Eohm100_1_loop")
    assert sum("ohm100_1_da_cell" in line.split() for line in lines) == 2


def test_zero_ohm_is_a_zero_volt_source(study):
    lines = study.series_instance(0, 0, PAIRS[0])
    assert instance_line(lines, "Vohm0_0_series") == ["Vohm0_0_series", "ohm0_0_da", "ohm0_0_da_cell", "0"]
    assert not any(line.startswith("Rohm0_0_series") for line in lines)


def test_series_instance_refuses_a_bench_without_da_on_its_node(study, monkeypatch):
    def moved(prefix, index, cell, subcircuit):
        return [f"X{prefix}{index} other {prefix}{index}_db g g s 0 {subcircuit}"]
    monkeypatch.setattr(study.pair_bench, "instance", moved)
    with pytest.raises(ValueError, match="has other on DA"):
        study.series_instance(10, 0, PAIRS[0])


@pytest.mark.parametrize("cell, names", [
    (PAIRS[0], ["XMA1_1", "XMA2_1"]),
    (PAIRS[1], ["XMA1_1", "XMA1_2", "XMA2_1", "XMA2_2"]),
], ids=lambda value: getattr(value, "name", ""))
def test_device_a_fingers_come_from_the_schematic(study, cell, names):
    assert study.fingers_of_a(cell, pair.schematic(cell)) == names


def test_device_a_refuses_a_schematic_with_a_finger_missing(study):
    text = pair.schematic(PAIRS[1]).replace("XMA2_2 DA GA", "XMA2_2 DB GA")
    with pytest.raises(ValueError, match="found 3 fingers of device A"):
        study.fingers_of_a(PAIRS[1], text)


def test_pair_deck_runs_each_resistance_and_sums_device_a(study, kit):
    deck = study.pair_deck(PAIRS)
    print(deck.splitlines()[0])
    assert deck.startswith("* pair bench reach at tt, 27 C")
    assert "\nset num_threads=1\n" in deck
    for index, cell in enumerate(PAIRS):
        assert deck.count(f".subckt {benches.reference_name(cell)} ") == 1
        for ohms in study.SERIES_OHMS:
            assert f"\nprint offset{index}_r{ohms}_mv\n" in deck
    [gm] = re.findall(r"^let gm1 = (.*)$", deck, re.M)
    assert gm.split(" + ") == [f"@m.xohm0_1.xma{row}_{finger}.msky130_fd_pr__pfet_01v8[gm]"
                               for row in (1, 2) for finger in (1, 2)]


# Pair figures

def test_pair_figures_read_offsets_and_device_a(study):
    [(offsets, (current, gm, gds))] = study.pair_figures(PAIR_OUTPUT, PAIRS[:1])
    assert offsets == {0: pytest.approx(1.818989403546e-09), 10: pytest.approx(6.628015398746e-04),
                       100: pytest.approx(6.628899427596e-03)}
    assert (current, gm, gds) == pytest.approx((1.000000096344e-05, 1.568938679718e-04, 1.039786205315e-06))
    assert study.simulated_slope(offsets) == pytest.approx((6.628899427596e-03 - 1.818989403546e-09) / 100)


@pytest.mark.parametrize("old, new, message", [
    ("offset0_r100_mv", "offset0_r100_volts", "offset0_r100_mv 0 times"),
    ("gds0 = 1.039786205315e-06", "gds0 = 1.03978620531e-0b", "not a number"),
    ("gm0 = 1.568938679718e-04", "gm0 = nan", "nan"),
])
def test_pair_figures_refuse_a_missing_or_garbled_figure(study, old, new, message):
    with pytest.raises(RuntimeError, match=message):
        study.pair_figures(PAIR_OUTPUT.replace(old, new), PAIRS[:1])


# Pair hand check

def test_hand_slope_at_a_worked_point(study):
    # 10 uA through 1 ohm, times 1 uS over 100 uS, is 0.1 uV
    assert study.hand_slope(10e-6, 100e-6, 1e-6, "n") == pytest.approx(1e-4)
    assert study.hand_slope(-10e-6, 100e-6, 1e-6, "p") == pytest.approx(-1e-4)


def test_hand_slope_refuses_a_negative_conductance(study):
    with pytest.raises(RuntimeError, match="both must be positive"):
        study.hand_slope(10e-6, 100e-6, -1e-6, "n")


@pytest.mark.parametrize("simulated, calculated, agree", [
    (1.4999, 1.0, True), (1.5001, 1.0, False),
    (1.0, 1.4999, True), (1.0, 1.5001, False),
    (-1.4999, -1.0, True), (-1.0, -1.5001, False),
    (1.0, -1.0, False), (0.0, 1.0, False),
])
def test_slopes_agree_within_the_factor_either_way(study, simulated, calculated, agree):
    assert study.slopes_agree(simulated, calculated) is agree


# Resistor deck

@pytest.mark.parametrize("cell, segments, length", [
    (RESISTORS[0], 2, 20.0),
    (RESISTORS[1], 6, 2.5),
    (RESISTORS[2], 1, 40.0),
    (RESISTORS[3], 8, 34.0),
    (RESISTORS[5], 2, 16.0),
    (resistor.Resistor("test_xres_at_limit", 0.35, 50.0, 2), 1, 100.0),
    (resistor.Resistor("test_xres_past_limit", 0.35, 50.01, 2), 4, 25.005),
], ids=lambda value: getattr(value, "name", ""))
def test_swapped_copy_keeps_width_and_total_length(study, cell, segments, length):
    copy = study.swapped(cell)
    print(f"{cell.name}: {cell.segments} x {cell.length:g} um becomes {copy.segments} x {copy.length:g} um")
    assert (copy.w, copy.segments, copy.length) == (cell.w, segments, length)
    assert copy.segments * copy.length == pytest.approx(cell.segments * cell.length)
    assert copy.name == f"{cell.name}_swapped"


def test_resistor_deck_writes_both_segment_counts(study, kit):
    deck = study.resistor_deck(RESISTORS[:1])
    assert deck.startswith("* resistor bench reach at tt, 27 C")
    assert "\nset num_threads=1\n" in deck
    assert re.findall(r"^XR\d+ \S+ \S+ B \S+ (.*)$", deck, re.M) == ["w=0.35 l=10"] * 4 + ["w=0.35 l=20"] * 2
    assert "\nVwritten_p0 written_p0 0 0.1\nXwritten0 written_p0 0 0 gazlet_xres_w0p35_l10_s4\n" in deck
    assert "\nXswapped0 swapped_p0 0 0 gazlet_xres_w0p35_l10_s4_swapped\n" in deck
    assert deck.count(".subckt gazlet_xres_w0p35_l10_s4_swapped P N B\n") == 1


# Resistor figures

def test_resistor_figures_read_both_resistances_and_the_change(study):
    assert study.resistor_figures(RESISTOR_OUTPUT, RESISTORS[:1]) == [
        pytest.approx((294179.771, 294607.6, 0.1454314822532))]


@pytest.mark.parametrize("old, new, message", [
    ("change0_pct", "change0", "change0_pct 0 times"),
    ("2.946076000000e+05", "2.946O76000000e+05", "not a number"),
])
def test_resistor_figures_refuse_a_missing_or_garbled_figure(study, old, new, message):
    with pytest.raises(RuntimeError, match=message):
        study.resistor_figures(RESISTOR_OUTPUT.replace(old, new), RESISTORS[:1])


# Resistor hand check

def test_kit_parameter_reads_nominal_and_corner_step(study):
    assert study.kit_parameter(PARAMETERS, "sw_sky130_fd_pr__res_xhigh_po_rs") == 2000.0
    assert study.kit_parameter(PARAMETERS, "sw_poly_head_res") == 1.125
    assert study.kit_parameter(PARAMETERS, "sw_polycd") == pytest.approx(-5.5e-9)


@pytest.mark.parametrize("text", [
    "",
    PARAMETERS.replace("{1.0+corner_factor*0.125}", "{1.0+corner*0.125}"),
    PARAMETERS + PARAMETERS,
], ids=["missing", "garbled", "twice"])
def test_kit_parameter_refuses_a_missing_or_garbled_line(study, text):
    with pytest.raises(RuntimeError, match="readable lines of .param sw_poly_head_res, not one"):
        study.kit_parameter(text, "sw_poly_head_res")


def test_segment_at_a_worked_point(study):
    # 1.41 um wide, 20 um long, at 25 C: two heads of 188.2 / (1.354 + 1.41) and 2000 * 19.9408 / 1.354
    assert study.segment_ohms(1.41, 20, CARD, 25) == pytest.approx(2 * 68.0897250 + 29454.6529, abs=1e-3)


def test_segment_narrower_than_0p69_crowds_and_heads_scale_with_temperature(study):
    # 0.35 um wide, 10 um long, at 27 C: width 0.294 - 0.0672 * 0.34 = 0.271152, heads times 0.999088
    heads = 2 * 188.2 / (0.271152 + 1.41) * 0.999088
    body = 2000 * 9.9408 / 0.271152
    assert study.segment_ohms(0.35, 10, CARD, 27) == pytest.approx(heads + body, rel=1e-12)


def test_hand_change_compares_the_swapped_copy_with_the_written_one(study):
    cell = RESISTORS[2]
    one = 2 * 188.2 / 2.764 + 2000 * 19.9408 / 1.354
    other = 2 * 188.2 / 2.764 + 2000 * 39.9408 / 1.354
    written, swapped, change = study.hand_change(cell, CARD, 25)
    assert (written, swapped) == pytest.approx((2 * one, other))
    assert change == pytest.approx(100 * (other / (2 * one) - 1))
    assert change < 0


@pytest.mark.parametrize("simulated, calculated, agree", [
    (-0.02, -0.02 * 1.0999, True), (-0.02, -0.02 * 1.1001, False),
    (-0.02, -0.02 * 0.9001, True), (-0.02, -0.02 * 0.8999, False),
    (0.15, 0.15 * 1.0999, True), (0.15, 0.15 * 0.8999, False),
    (0.0, 0.0, False),
])
def test_changes_agree_within_the_tolerance_either_way(study, simulated, calculated, agree):
    assert study.changes_agree(simulated, calculated) is agree


# Study runs without ngspice

def pair_output(study, scale):
    """Return pair figures that give scale times the hand slope for every grid pair."""
    lines = []
    for index, cell in enumerate(PAIRS):
        current, gm, gds = 10e-6 * cell.fingers, 150e-6, 1e-6
        slope = scale * study.hand_slope(current, gm, gds, cell.type)
        lines += [f"offset{index}_r{ohms}_mv = {slope * ohms:.12e}" for ohms in study.SERIES_OHMS]
        lines += [f"id{index} = {current:.12e}", f"gm{index} = {gm:.12e}", f"gds{index} = {gds:.12e}"]
    return "\n".join(lines) + "\n"


def resistor_output(study):
    """Return resistor figures equal to the hand calculation for every grid resistor."""
    lines = []
    for index, cell in enumerate(RESISTORS):
        written, swapped, change = study.hand_change(cell, CARD, study.CORNER["temp"])
        lines += [f"written{index}_ohm = {written:.12e}", f"swapped{index}_ohm = {swapped:.12e}",
                  f"change{index}_pct = {change:.12e}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def fake_runs(study, kit, monkeypatch):
    """Replace the kit card and ngspice with set outputs; return the dict of outputs by deck name."""
    outputs = {"resistor_reach": resistor_output(study)}
    monkeypatch.setattr(study, "kit_card", lambda continuous: CARD)
    monkeypatch.setattr(study.models, "run", lambda folder, name, text: outputs[name])
    return outputs


def test_study_passes_when_both_checks_agree(study, fake_runs, capsys):
    fake_runs["pair_reach"] = pair_output(study, 1.4)
    assert study.main([]) == 0
    printed = capsys.readouterr()
    assert "FAIL" not in printed.err
    assert "1.400 times apart" in printed.out


def test_study_fails_on_a_slope_past_the_factor(study, fake_runs, capsys):
    fake_runs["pair_reach"] = pair_output(study, 1.6)
    assert study.main([]) == 1
    assert "1.600 times apart, more than 1.5" in capsys.readouterr().err


def test_study_fails_on_a_change_past_the_tolerance(study, fake_runs, capsys):
    fake_runs["pair_reach"] = pair_output(study, 1.0)
    fake_runs["resistor_reach"] = fake_runs["resistor_reach"].replace("change1_pct = -", "change1_pct = -1")
    assert study.main([]) == 1
    assert "gazlet_xres_w0p69_l5_s3: simulated and calculated changes differ" in capsys.readouterr().err


def test_study_fails_on_a_missing_figure(study, fake_runs):
    fake_runs["pair_reach"] = pair_output(study, 1.0).replace("gds1 =", "gds1:")
    with pytest.raises(RuntimeError, match="gds1 0 times"):
        study.main([])


def test_study_needs_the_kit_root(study, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        study.main([])


def test_study_refuses_a_root_without_the_kit(study, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no kit parameter file"):
        study.main([])

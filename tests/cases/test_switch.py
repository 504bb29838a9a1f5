"""Charge-injection-cancelled switch tests"""

import re

import klayout.db as db
import pytest

from gazlet import grid, tech
from gazlet.benches import switch as bench
from gazlet.primitives import switch
from gazlet.primitives.checks import ParameterError
from gazlet.primitives.switch import Switch

# Grid points of signoff/primitives.toml
GRID = grid.SWITCHES


def cell(**changes):
    values = dict(name="test_switch", w=0.84, l=0.15)
    values.update(changes)
    return Switch(**values)


@pytest.fixture(scope="module")
def study(load_study):
    return load_study("studies/switch/held_step.py")


# Parameter checks

@pytest.mark.parametrize("name, value", [
    ("w", 0.83), ("w", 100.01),
    ("l", 0.145), ("l", 20.005),
])
def test_just_past_each_limit_names_parameter_and_range(name, value):
    with pytest.raises(ParameterError, match=rf"^{name} must lie from \S+ to \S+"):
        cell(**{name: value})


def test_narrowest_switch_keeps_dummies_at_the_smallest_width():
    with pytest.raises(ParameterError, match="w must lie from 0.84 to"):
        cell(w=2 * tech.MOS_LIMITS["w"][0] - 0.01)
    assert cell(w=0.84).half == tech.MOS_LIMITS["w"][0]


@pytest.mark.parametrize("name, value", [("w", 0.84), ("w", 100.0), ("l", 0.15), ("l", 20.0)])
def test_each_limit_itself_is_legal(name, value):
    cell(**{name: value})


def test_width_whose_half_is_off_the_grid_is_refused():
    with pytest.raises(ParameterError, match="w must be a multiple of 10 nm"):
        cell(w=0.845)


@pytest.mark.parametrize("name, value", [("w", 0.8401), ("l", 0.1501)])
def test_off_grid_value_is_refused(name, value):
    with pytest.raises(ParameterError, match=f"{name} = {value} um is off the 5 nm grid"):
        cell(**{name: value})


def test_odd_gate_length_is_refused():
    with pytest.raises(ParameterError, match="l must be a multiple of 10 nm"):
        cell(l=0.155)


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match="kit must be 'sky130'.*'nokit'"):
        cell(kit="nokit")


@pytest.mark.parametrize("name, value", [("w", "0.84"), ("w", None), ("w", True), ("l", "0.15"), ("l", [0.15])])
def test_non_number_is_refused(name, value):
    with pytest.raises(ParameterError, match=f"{name} must lie from"):
        cell(**{name: value})


# Schematic

def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_schematic_has_six_devices_and_the_port_order():
    item = cell()
    text = switch.schematic(item)
    assert f".subckt test_switch {' '.join(item.ports)}\n" in text
    assert item.ports == ["IN", "OUT", "CLK", "CLKB", "VNB", "VPB"]
    assert len(instances(text)) == item.devices == 6
    assert " m=" not in text.lower()


def test_main_devices_join_in_to_out_on_opposite_phases():
    rows = {words[0]: words[1:] for words in instances(switch.schematic(cell(w=2.0, l=0.5)))}
    assert rows["XMN"] == ["IN", "CLK", "OUT", "VNB", tech.MODELS["n"], "W=2", "L=0.5"]
    assert rows["XMP"] == ["IN", "CLKB", "OUT", "VPB", tech.MODELS["p"], "W=2", "L=0.5"]


def test_dummies_are_half_size_on_one_side_and_the_opposite_phase():
    rows = {words[0]: words[1:] for words in instances(switch.schematic(cell(w=2.0, l=0.5)))}
    expected = {"XDN_IN": ("IN", "CLKB", "VNB", "n"), "XDP_IN": ("IN", "CLK", "VPB", "p"),
                "XDN_OUT": ("OUT", "CLKB", "VNB", "n"), "XDP_OUT": ("OUT", "CLK", "VPB", "p")}
    for name, (side, clock, body, kind) in expected.items():
        assert rows[name] == [side, clock, side, body, tech.MODELS[kind], "W=1", "L=0.5"], name


def test_narrowest_dummies_print_their_width():
    assert "W=0.42 L=0.15" in switch.schematic(cell())


# Drawing


@pytest.mark.parametrize("item", GRID, ids=lambda item: item.name)
def test_every_port_is_labelled_once_on_its_metal(item):
    found = switch.draw(item).labels()
    metals = {"IN": "met1", "OUT": "met1", "CLK": "met2", "CLKB": "met3", "VNB": "met1", "VPB": "met1"}
    print(f"{item.name}: labels {sorted(found)}")
    assert sorted(found) == sorted(item.ports)
    for port, metal in metals.items():
        assert found[port] == [tech.LABEL_LAYERS[metal]], port


def gates(drawing):
    """Return the (width, length) of each gate, poly over diffusion, in nm."""
    layout = drawing.layout
    poly = db.Region(drawing.cell.shapes(layout.layer(*tech.LAYERS["poly"])))
    diff = db.Region(drawing.cell.shapes(layout.layer(*tech.LAYERS["diff"])))
    boxes = [polygon.bbox() for polygon in (poly & diff).merged().each()]
    return sorted((box.height(), box.width()) for box in boxes)


@pytest.mark.parametrize("item", GRID, ids=lambda item: item.name)
def test_drawing_holds_two_main_gates_and_four_half_size_dummies(item):
    width, length = round(item.w * 1000), round(item.l * 1000)
    found = gates(switch.draw(item))
    print(f"{item.name}: gates {found}")
    assert found == sorted([(width, length)] * 2 + [(width // 2, length)] * 4)


@pytest.mark.parametrize("item", GRID, ids=lambda item: item.name)
def test_source_and_drain_columns_hold_an_odd_count_centred_on_the_diffusion(item):
    drawing = switch.draw(item)
    columns = {}
    for diff in drawing.boxes["diff"]:
        for box in drawing.boxes["licon"]:
            if diff.left <= box.left and box.right <= diff.right and diff.bottom <= box.bottom and box.top <= diff.top:
                columns.setdefault((diff, box.centre[0]), []).append(box.centre[1])
    print(f"{item.name}: licons per column {sorted(len(rows) for rows in columns.values())}")
    assert len(columns) == 12
    for (diff, _), rows in columns.items():
        assert len(rows) % 2 == 1
        assert (diff.bottom + diff.top) // 2 in rows


# Bench deck

def test_deck_instantiates_each_extracted_cell_and_its_reference():
    deck = bench.deck(GRID)
    assert deck.startswith("* switch bench")
    for index, item in enumerate(GRID):
        assert re.search(rf"^Xcell{index} in cell{index}_hold clk clkb 0 vdd {item.name}$", deck, re.M)
        assert re.search(rf"^Xreference{index} in reference{index}_hold clk clkb 0 vdd reference_{item.name}$",
                         deck, re.M)
        assert f".subckt reference_{item.name} IN OUT CLK CLKB VNB VPB" in deck
        assert f".ic v(cell{index}_hold)=0" in deck


def test_deck_prints_one_judged_figure_per_cell_and_the_reference_apart():
    deck = bench.deck(GRID)
    assert deck.count("print hold_error_mv") == len(GRID)
    assert deck.count("print reference_step_mv") == len(GRID)
    assert "let hold_error_mv = 1000 * cell" in deck
    assert not re.search(r"^let hold_error_mv = 1000 \* reference", deck, re.M)


def test_deck_feeds_from_vdd_clocks_with_complement_and_fixes_its_run():
    deck = bench.deck(GRID)
    assert "Vdd vdd 0 {vdd}" in deck
    assert "Vin in 0 0.9" in deck
    assert "Vclk clk 0 PULSE(0 {vdd} 100n 200p 200p 1u 10u)" in deck
    assert "Eclkb clkb 0 vdd clk 1" in deck
    assert "set num_threads=1" in deck
    assert re.search(r"^tran \S+ \S+ 0 20p$", deck, re.M)
    assert deck.rstrip().endswith(".end")


def seconds(text):
    """Return a time written with an ngspice scale suffix in seconds."""
    scales = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scales[text[-1]]


def test_deck_reads_after_the_switch_opens_and_before_the_end():
    opened = seconds(bench.CLOSE) + seconds(bench.WIDTH) + 2 * seconds(bench.EDGE)
    assert opened + 100e-9 < seconds(bench.READ) < seconds(bench.STOP) < seconds(bench.PERIOD)
    assert seconds(bench.MAX_STEP) <= seconds(bench.EDGE) / 10


# Held step study

OUTPUT = """\
drawn0_step          = -1.546713e-05
drawn0_mv = -1.546713000e-02
bare0_step           = -2.528800e-04
bare0_mv = -2.528800000e-01
"""


def test_study_reads_both_steps_and_their_ratio(study):
    [(drawn, bare, ratio)] = study.steps(OUTPUT, GRID[:1])
    assert drawn == pytest.approx(-0.01546713)
    assert bare == pytest.approx(-0.25288)
    assert ratio == pytest.approx(0.25288 / 0.01546713)


def test_study_refuses_a_missing_figure(study):
    with pytest.raises(RuntimeError, match="bare0_mv 0 times"):
        study.steps(OUTPUT.replace("bare0_mv", "bare0_volts"), GRID[:1])


def test_study_refuses_a_garbled_figure(study):
    with pytest.raises(RuntimeError, match="not a number"):
        study.steps(OUTPUT.replace("-2.528800000e-01", "-2.52e-0l"), GRID[:1])


def test_study_refuses_a_figure_printed_twice(study):
    with pytest.raises(RuntimeError, match="2 times"):
        study.steps(OUTPUT + "drawn0_mv = 1\n", GRID[:1])


def test_study_refuses_nan(study):
    with pytest.raises(RuntimeError, match="nan"):
        study.steps(OUTPUT.replace("-1.546713000e-02", "nan"), GRID[:1])


def test_study_refuses_a_zero_step_with_dummies(study):
    with pytest.raises(RuntimeError, match="exactly 0 mV"):
        study.steps(OUTPUT.replace("-1.546713000e-02", "0.000000000e+00"), GRID[:1])


def test_study_removes_the_four_dummy_lines(study):
    text = switch.schematic(GRID[0])
    bare = study.without_dummies(GRID[0], text)
    assert f".subckt {GRID[0].name}_bare " in bare
    assert [words[0] for words in instances(bare)] == ["XMN", "XMP"]


def test_study_refuses_a_schematic_without_dummies(study):
    text = switch.schematic(GRID[0])
    with pytest.raises(ValueError, match="expected 4 dummy lines, found 0"):
        study.without_dummies(GRID[0], study.without_dummies(GRID[0], text))


def test_study_deck_reuses_the_bench(study, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kit")
    deck = study.deck(GRID)
    assert deck.startswith("* held step study at tt, 27 C")
    for line in bench.stimulus():
        assert line in deck
    assert deck.count("print drawn") == deck.count("print bare") == len(GRID)


def test_study_needs_the_kit_root(study, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        study.main([])


def pulse(line):
    """Return the arguments of a PULSE source line."""
    return re.search(r"PULSE\((.*)\)", line).group(1).split()


@pytest.mark.parametrize("skew", [-100, 0, 50])
def test_study_clkb_starts_its_edges_skew_ps_after_clk(study, skew):
    clk, _, clkb = study.clocks(skew)
    assert clk in bench.stimulus()
    high, low, delay, *rest = pulse(clkb)
    print(f"skew {skew} ps: CLK {pulse(clk)}, CLKB {pulse(clkb)}")
    assert (high, low) == ("{vdd}", "0") and pulse(clk)[:2] == ["0", "{vdd}"]
    assert rest == pulse(clk)[3:]
    assert seconds(delay) - seconds(pulse(clk)[2]) == pytest.approx(skew * 1e-12)


def test_study_clkb_comes_late_with_a_positive_skew(study):
    clk = seconds(pulse(study.clocks(0)[0])[2])
    assert seconds(pulse(study.clocks(50)[2])[2]) > clk > seconds(pulse(study.clocks(-50)[2])[2])


def test_study_skewed_deck_changes_only_clkb_and_keeps_one_thread(study, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kit")
    exact, skewed = study.deck(GRID).splitlines(), study.deck(GRID, 0).splitlines()
    changed = sorted(set(exact) ^ set(skewed))
    assert changed == ["* CLKB is the exact complement of CLK", "* CLKB late by 0 ps against CLK",
                       "* held step study at tt, 27 C", "* held step study with CLKB late by 0 ps at tt, 27 C",
                       "Eclkb clkb 0 vdd clk 1", "Vclkb clkb 0 PULSE({vdd} 0 100000p 200p 200p 1u 10u)"]
    assert "set num_threads=1" in skewed


def test_study_skew_refuses_a_bench_whose_clock_lines_changed(study, monkeypatch):
    monkeypatch.setattr(bench, "stimulus", lambda: ["Vdd vdd 0 {vdd}", "Vclk clk 0 1.8", "Vclkb clkb 0 0"])
    with pytest.raises(RuntimeError, match="clock lines are no longer"):
        study.stimulus(50)


def test_study_reads_the_step_of_a_skewed_run(study):
    assert study.held(OUTPUT, GRID[:1]) == [pytest.approx(-0.01546713)]


@pytest.mark.parametrize("change, message", [
    (("drawn0_mv = ", "drawn0_volts = "), "drawn0_mv 0 times"),
    (("-1.546713000e-02", "-1.54e-0z"), "not a number"),
])
def test_study_refuses_a_skewed_run_without_its_figure(study, change, message):
    with pytest.raises(RuntimeError, match=message):
        study.held(OUTPUT.replace(*change), GRID[:1])


@pytest.mark.parametrize("pulsed, passes", [(-0.0153, True), (-0.0157, True), (-0.0150, False), (0.01547, False)])
def test_study_holds_the_pulse_source_within_two_percent_at_zero_skew(study, pulsed, passes):
    rows = study.compare(GRID[:1], [-0.01547], [pulsed])
    print(f"pulse {pulsed} mV against -0.01547 mV: {100 * rows[0][3]:.1f} %")
    if passes:
        study.check(rows)
    else:
        with pytest.raises(RuntimeError, match="levels or sense are wrong"):
            study.check(rows)


@pytest.mark.parametrize("zero_skew, passes", [("-1.546713000e-02", True), ("-1.600000000e-02", False)])
def test_study_prints_the_skew_table_only_when_zero_skew_agrees(study, monkeypatch, capsys, zero_skew, passes):
    monkeypatch.setenv("PDK_ROOT", "kit")
    monkeypatch.setattr(study, "CELLS", GRID[:1])
    skewed = OUTPUT.replace("-1.546713000e-02", zero_skew)
    monkeypatch.setattr(study, "run", lambda folder, cells, skew=None: skewed if skew == 0 else OUTPUT)
    result = study.main([])
    printed = capsys.readouterr().out
    print(printed)
    if passes:
        assert result == 0 and "CLKB late by +N ps" in printed
    else:
        assert result.startswith("FAIL: the pulse-made CLKB at 0 ps misses") and "CLKB late by +N ps" not in printed

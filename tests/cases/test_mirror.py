"""Current mirror tests"""

import re
from fractions import Fraction

import klayout.db as db
import pytest

from gazlet import benches, grid, tech
from gazlet.benches import mirror as bench
from gazlet.primitives import mirror, mos
from gazlet.primitives.checks import ParameterError
from gazlet.primitives.mirror import Mirror
from gazlet.primitives.mos import MosArray



# Patterns worked out on paper: units 0 to n-1, reference "A" spread symmetrically
@pytest.mark.parametrize("reference, output, expected", [
    (2, 2, "BAAB"),
    (1, 2, "BAB"),
    (1, 4, "BBABB"),
    (2, 8, "BBABBBBABB"),
    (3, 6, "BABBABBAB"),
    (2, 3, "BABAB"),
])
def test_patterns_match_the_paper_ones(reference, output, expected):
    print(f"{reference}:{output} -> {mirror.interdigitate(reference, output)}")
    assert mirror.interdigitate(reference, output) == expected


def test_both_counts_odd_has_no_pattern():
    with pytest.raises(ParameterError):
        mirror.interdigitate(1, 1)
    with pytest.raises(ParameterError):
        mirror.interdigitate(3, 3)


# Centroid offsets worked out on paper, in unit pitches
@pytest.mark.parametrize("pattern, expected", [
    ("AB", Fraction(-1)),
    ("BA", Fraction(1)),
    ("AAB", Fraction(1, 2) - 2),
    ("BAA", Fraction(3, 2)),
    ("BAB", Fraction(0)),
    ("ABBB", Fraction(-2)),
])
def test_centroid_offset_matches_the_paper_values(pattern, expected):
    assert mirror.centroid_offset(pattern) == expected


@pytest.mark.parametrize("pattern", ["", "AAAA", "BBB", "ABC", "A B"])
def test_centroid_offset_refuses_a_garbled_pattern(pattern):
    with pytest.raises(ValueError):
        mirror.centroid_offset(pattern)


@pytest.mark.parametrize("cell", grid.MIRRORS, ids=[cell.name for cell in grid.MIRRORS])
def test_grid_mirrors_share_one_centroid(cell):
    print(f"{cell.name}: {cell.pattern}, {cell.centroid_error} um")
    assert cell.pattern == cell.pattern[::-1]
    assert cell.pattern.count("B") == cell.ratio * cell.pattern.count("A")
    assert cell.centroid_error == 0


def drawn_centroid_error(cell):
    """Return the reference drains' mean x less the output drains' mean x, in um, from the drawing's via1s."""
    drawing = mirror.draw(cell)
    layer = drawing.layout.layer(*tech.LABEL_LAYERS["met2"])
    tracks = {shape.text.string: shape.text.y for shape in drawing.cell.shapes(layer).each(db.Shapes.STexts)}
    drains = {net: [] for net in ("IN", "OUT")}
    for via in drawing.boxes["via1"]:
        for net, y in tracks.items():
            if via.bottom <= y <= via.top:
                drains[net].append(via.centre[0])
    assert len(drains["IN"]) == cell.reference_units and len(drains["OUT"]) == cell.output_units
    mean = {net: sum(places) / len(places) for net, places in drains.items()}
    return (mean["IN"] - mean["OUT"]) / 1000


def test_centroid_error_matches_the_drawing():
    # A unit spans two regions of 0.29 um and two gates of 1 um, 2.58 um in all
    given = Mirror("test_mirror", "n", 2.0, 1.0, 1, reference_units=2, pattern="ABAB")
    assert given.centroid_error == pytest.approx(-2.58)
    assert drawn_centroid_error(given) == pytest.approx(-2.58, abs=0.005)
    for cell in grid.MIRRORS:
        print(f"{cell.name}: drawn {drawn_centroid_error(cell):.3f} um, calculated {cell.centroid_error:.3f} um")
        assert drawn_centroid_error(cell) == pytest.approx(cell.centroid_error, abs=0.005)


def test_given_pattern_sets_the_centroid_error():
    # ABAB: reference at 0 and 2, output at 1 and 3, one unit of 2.58 um apart
    cell = Mirror("test_mirror", "n", 2.0, 1.0, 1, reference_units=2, pattern="ABAB")
    assert cell.pattern == "ABAB"
    assert cell.centroid_error == pytest.approx(-2.58)
    swapped = Mirror("test_mirror", "n", 2.0, 1.0, 1, reference_units=2, pattern="BABA")
    assert swapped.centroid_error == pytest.approx(2.58)


def test_given_pattern_allows_odd_counts():
    # One reference and one output unit have no symmetric pattern, but AB is a legal row
    cell = Mirror("test_mirror", "n", 2.0, 1.0, 1, pattern="AB")
    assert cell.centroid_error == pytest.approx(-2.58)
    assert mirror.region_nets(cell) == ["S", "S", "IN", "S", "OUT", "S", "S"]


@pytest.mark.parametrize("pattern", ["AAB", "ABBB", "ABC", "A B", 12, "abab"])
def test_given_pattern_with_other_units_fails(pattern):
    with pytest.raises(ParameterError, match="pattern must hold"):
        Mirror("test_mirror", "n", 2.0, 1.0, 1, reference_units=2, pattern=pattern)


def test_grid_holds_the_three_ratios_of_each_type():
    for device_type in ("n", "p"):
        assert {cell.ratio for cell in grid.MIRRORS if cell.type == device_type} >= {1, 2, 4}


@pytest.mark.parametrize("ratio", [0, 17, -1, 1.5, True, "2"])
def test_illegal_ratio_fails(ratio):
    with pytest.raises(ParameterError):
        Mirror("test_mirror", "n", 2.0, 1.0, ratio)


@pytest.mark.parametrize("units", [0, 9, 2.0])
def test_illegal_reference_units_fail(units):
    with pytest.raises(ParameterError):
        Mirror("test_mirror", "n", 2.0, 1.0, 2, reference_units=units)


@pytest.mark.parametrize("ratio, units", [(1, 1), (3, 1), (1, 3)])
def test_odd_unit_counts_where_the_pattern_needs_even_fail(ratio, units):
    with pytest.raises(ParameterError, match="both odd"):
        Mirror("test_mirror", "n", 2.0, 1.0, ratio, reference_units=units)


def test_limits_of_ratio_and_units_pass():
    Mirror("test_mirror", "n", 2.0, 1.0, 16)
    Mirror("test_mirror", "n", 2.0, 1.0, 1, reference_units=2)


def test_finger_count_limit_holds():
    # 8 and 56 units take the array's 128 fingers, 8 and 64 units take 144
    Mirror("test_mirror", "n", 2.0, 1.0, 7, reference_units=8)
    with pytest.raises(ParameterError, match="fingers"):
        Mirror("test_mirror", "n", 2.0, 1.0, 8, reference_units=8)


@pytest.mark.parametrize("name, value", [("type", "x"), ("kit", "nokit"), ("w", 0.965), ("w", 100.005), ("l", 0.1)])
def test_bad_parameters_fail(name, value):
    parameters = {"name": "test_mirror", "type": "n", "w": 2.0, "l": 1.0, "ratio": 2}
    parameters[name] = value
    with pytest.raises(ParameterError):
        Mirror(**parameters)


def test_narrowest_mirror_draws_and_one_step_less_does_not_fit():
    narrowest = Mirror("test_mirror", "n", mirror.MIN_WIDTH, 0.5, 2)
    mirror.draw(narrowest)
    array = MosArray("test_array", "n", mirror.MIN_WIDTH - 0.005, 0.5, 6, dummies=True)
    nets = ["S", "S", "OUT", "S", "IN", "S", "OUT", "S", "S"]
    with pytest.raises(ValueError, match="tracks do not fit"):
        mos.draw(array, nets=nets, diode="IN")


def test_row_refuses_wrong_region_nets():
    array = MosArray("test_array", "n", 2.0, 0.5, 2, dummies=True)
    with pytest.raises(ValueError):
        mos.draw(array, nets=["S", "S", "IN", "S"])
    with pytest.raises(ValueError):
        mos.draw(array, nets=["S", "S", "IN", "S", "S"], diode="OUT")


@pytest.mark.parametrize("cell", grid.MIRRORS, ids=[cell.name for cell in grid.MIRRORS])
def test_schematic_lists_every_finger(cell):
    text = mirror.schematic(cell)
    assert f".subckt {cell.name} IN OUT S B" in text
    reference = re.findall(r"^XM\d+ IN IN S B ", text, re.M)
    output = re.findall(r"^XM\d+ OUT IN S B ", text, re.M)
    dummies = re.findall(r"^XDUMMY_\w+ S S S B ", text, re.M)
    assert len(reference) == 2 * cell.reference_units
    assert len(output) == 2 * cell.ratio * cell.reference_units
    assert len(dummies) == 2
    assert " m=" not in text.lower()


@pytest.mark.parametrize("cell", grid.MIRRORS, ids=[cell.name for cell in grid.MIRRORS])
def test_drawing_labels_every_port(cell):
    assert set(mirror.draw(cell).labels()) == set(cell.ports)


def test_deck_feeds_every_mirror():
    deck = bench.deck()
    for index, cell in enumerate(grid.MIRRORS):
        rail = "0 0" if cell.type == "n" else "vdd vdd"
        assert f"Xcell{index} cell{index}_in cell{index}_out {rail} {cell.name}" in deck
        assert f"Xreference{index} reference{index}_in reference{index}_out {rail} reference_{cell.name}" in deck
    assert deck.count("print ratio_error_pct") == len(grid.MIRRORS)


def test_deck_currents_flow_into_an_nfet_mirror_and_out_of_a_pfet_one():
    nfet = Mirror("test_nmirror", "n", 2.0, 1.0, 4)
    pfet = Mirror("test_pmirror", "p", 2.0, 1.0, 4)
    deck = bench.deck([nfet, pfet])
    assert "Icell0_in vdd cell0_in 1e-05" in deck
    assert "Vcell0_sense cell0_drive cell0_out 0" in deck
    assert "Icell1_in cell1_in 0 1e-05" in deck
    assert "Vcell1_sense cell1_out cell1_drive 0" in deck
    assert "i(vcell1_sense) / 4e-05 - 1" in deck


def test_deck_needs_cells():
    with pytest.raises(ValueError):
        benches.deck("empty bench", "tests", [], grid.schematic, bench.instance, bench.measure)

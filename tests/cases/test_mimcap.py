"""MiM capacitor array tests"""

import math
import re
from fractions import Fraction

import klayout.db as db
import pytest

from gazlet import benches, tech
from gazlet.benches import mimcap as bench
from gazlet.benches import models
from gazlet.primitives import mimcap
from gazlet.primitives.checks import ParameterError
from gazlet.primitives.mimcap import MimArray
from gazlet.primitives.mirror import Mirror

# Cells of the proposed grid
TWO_BY_TWO = MimArray("gazlet_mimcap_u4p85_2x2", 4.85, 4.85, 2, 2, (("A", 2), ("B", 2)))
THREE_BY_THREE = MimArray("gazlet_mimcap_u4p85_3x3", 4.85, 4.85, 3, 3, (("A", 1), ("B", 4), ("C", 4)),
                          pattern="BCBCACBCB")
CELLS = [TWO_BY_TWO, THREE_BY_THREE]
IDS = [cell.name for cell in CELLS]

# Nominal corner of the locked limits
TT = {"process": "tt", "temp": 27}


def parameters(**changes):
    """Return the parameters of a legal 2x2 array with some of them changed."""
    chosen = {"name": "test_mimcap", "unit_w": 5.0, "unit_l": 5.0, "rows": 2, "columns": 2,
              "groups": (("A", 2), ("B", 2))}
    chosen.update(changes)
    return chosen


# Expected patterns from the rule: half-turn pairs from the centre out, each to the group with the
# largest share still to place, and the centre unit to the odd group
@pytest.mark.parametrize("rows, columns, groups, expected", [
    (2, 2, (("A", 2), ("B", 2)), "ABBA"),
    (3, 3, (("A", 1), ("B", 4), ("C", 4)), "BBCCACCBB"),
    (3, 3, (("A", 5), ("B", 4)), "BBAAAAABB"),
    (2, 3, (("A", 3), ("B", 3)), "AABBBA"),
    (1, 2, (("A", 1), ("B", 1)), "AB"),
    (1, 1, (("A", 1),), "A"),
])
def test_patterns_follow_the_pairing_rule(rows, columns, groups, expected):
    pattern = mimcap.common_centroid(rows, columns, groups)
    print(f"{rows}x{columns} {dict(groups)} -> {pattern}")
    assert pattern == expected


# Expected centroid offsets, worked from the unit places, in (row, column) unit pitches from the array centre
@pytest.mark.parametrize("grid, expected", [
    (["AB", "BA"], {"A": (0, 0), "B": (0, 0)}),
    (["AA", "BB"], {"A": (Fraction(-1, 2), 0), "B": (Fraction(1, 2), 0)}),
    (["AAB", "BBA"], {"A": (Fraction(-1, 6), 0), "B": (Fraction(1, 6), 0)}),
    (["AB"], {"A": (0, Fraction(-1, 2)), "B": (0, Fraction(1, 2))}),
])
def test_centroid_offsets_match_worked_values(grid, expected):
    assert mimcap.centroid_offsets(grid, sorted(expected)) == expected


def test_centroid_offsets_refuse_a_group_without_units():
    with pytest.raises(ValueError):
        mimcap.centroid_offsets(["AA", "AA"], ["A", "B"])


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_grid_cells_share_one_centroid(cell):
    print(f"{cell.name}: rows {cell.grid}, centroid errors {cell.centroid_errors}")
    assert set(cell.centroid_errors) == set(cell.names)
    assert cell.centroid_error == 0


def test_given_pattern_sets_the_centroid_errors():
    # Rows AA over BB: each group lies half a row pitch from the centre, one above and one below
    cell = MimArray(**parameters(pattern="AABB"))
    _, pitch_y = mimcap.pitches(cell)
    assert cell.grid == ["AA", "BB"]
    assert cell.centroid_errors["A"] == pytest.approx(pitch_y / 2000)
    assert cell.centroid_errors["B"] == pytest.approx(pitch_y / 2000)


def drawn_nets(cell):
    """Return the net of each capm's top plate with the capm's centre, traced through the drawing's metals."""
    drawing = mimcap.draw(cell)
    layout = drawing.layout
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, drawing.cell, []))
    capm = extractor.make_layer(layout.layer(*tech.LAYERS["capm"]), "capm")
    via3 = extractor.make_layer(layout.layer(*tech.LAYERS["via3"]), "via3")
    met4 = extractor.make_layer(layout.layer(*tech.LAYERS["met4"]), "met4")
    met3 = extractor.make_layer(layout.layer(*tech.LAYERS["met3"]), "met3")
    via2 = extractor.make_layer(layout.layer(*tech.LAYERS["via2"]), "via2")
    met2 = extractor.make_layer(layout.layer(*tech.LAYERS["met2"]), "met2")
    labels = extractor.make_text_layer(layout.layer(*tech.LABEL_LAYERS["met3"]), "labels")

    # Join a capm to met4 only through the via3 over it, and met3 through the rest
    on_capm = via3 & capm
    off_capm = via3 - capm
    extractor.register(on_capm, "via3_on_capm")
    extractor.register(off_capm, "via3_off_capm")
    for layer in (capm, on_capm, met4, off_capm, met3, via2, met2):
        extractor.connect(layer)
    for lower, upper in ((capm, on_capm), (on_capm, met4), (met4, off_capm), (off_capm, met3), (met3, via2),
                         (via2, met2), (met3, labels)):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    nets = []
    for polygon in db.Region(drawing.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"]))).each():
        centre = polygon.bbox().center()
        net = extractor.probe_net(capm, centre)
        nets.append((net.expanded_name() if net is not None else "", centre))
    return nets


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_drawn_top_plates_carry_the_pattern(cell):
    nets = drawn_nets(cell)
    assert len(nets) == cell.devices
    for group in cell.names:
        found = [centre for net, centre in nets if net == f"TOP_{group}"]
        assert len(found) == cell.unit_counts[group]
    assert [net for net, _ in nets].count("DUMMY") == cell.dummies

    # Read the live units row by row from the bottom, each row from the left
    live = sorted(((centre.y, centre.x), net) for net, centre in nets if net.startswith("TOP_"))
    drawn = "".join(net.removeprefix("TOP_") for _, net in live)
    print(f"{cell.name}: drawn {drawn}, given {cell.pattern}")
    assert drawn == cell.pattern


def drawn_centroid_errors(cell):
    """Return each group's centroid distance from the live units' centre, in um, from the drawn top plates."""
    nets = drawn_nets(cell)
    live = [centre for net, centre in nets if net.startswith("TOP_")]
    middle_x = sum(point.x for point in live) / len(live)
    middle_y = sum(point.y for point in live) / len(live)
    errors = {}
    for group in cell.names:
        found = [centre for net, centre in nets if net == f"TOP_{group}"]
        x = sum(point.x for point in found) / len(found)
        y = sum(point.y for point in found) / len(found)
        errors[group] = math.hypot(x - middle_x, y - middle_y) / 1000
    return errors


def test_centroid_errors_match_the_drawing():
    cells = [*CELLS, MimArray(**parameters(pattern="AABB")), MimArray(**parameters(rows=2, columns=3,
                                                                                    groups=(("A", 3), ("B", 3))))]
    for cell in cells:
        drawn = drawn_centroid_errors(cell)
        print(f"{cell.name} {cell.grid}: drawn {drawn}, calculated {cell.centroid_errors}")
        for group in cell.names:
            assert drawn[group] == pytest.approx(cell.centroid_errors[group], abs=0.005)


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_schematic_lists_every_unit_with_its_top_plate_first(cell):
    text = mimcap.schematic(cell)
    assert f".subckt {cell.name} {' '.join(cell.ports)}\n" in text
    units = re.findall(r"^XC\w+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", text, re.M)
    assert len(units) == cell.devices
    for group in cell.names:
        assert units.count((f"TOP_{group}", f"BOTTOM_{group}", "4.85", "4.85")) == cell.unit_counts[group]
    assert units.count(("DUMMY", "DUMMY", "4.85", "4.85")) == cell.dummies
    assert len([line for line in text.splitlines() if line.startswith("X")]) == cell.devices
    assert " m=" not in text.lower()


def test_port_order_and_counts():
    assert TWO_BY_TWO.ports == ["TOP_A", "BOTTOM_A", "TOP_B", "BOTTOM_B", "DUMMY"]
    assert THREE_BY_THREE.ports == ["TOP_A", "BOTTOM_A", "TOP_B", "BOTTOM_B", "TOP_C", "BOTTOM_C", "DUMMY"]
    assert (TWO_BY_TWO.devices, TWO_BY_TWO.dummies) == (16, 12)
    assert (THREE_BY_THREE.devices, THREE_BY_THREE.dummies) == (25, 16)
    assert THREE_BY_THREE.unit_counts == {"A": 1, "B": 4, "C": 4}
    assert mimcap.group_ports("C") == ("TOP_C", "BOTTOM_C")


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_drawing_labels_every_port_on_met3(cell):
    labels = mimcap.draw(cell).labels()
    assert set(labels) == set(cell.ports)
    for port, layers in labels.items():
        assert layers == [tech.LABEL_LAYERS["met3"]], port


def test_groups_may_be_a_mapping():
    cell = MimArray(**parameters(groups={"A": 2, "B": 2}))
    assert cell.groups == (("A", 2), ("B", 2))


def test_limits_of_the_parameters_pass():
    MimArray(**parameters(unit_w=mimcap.MIN_SIDE / 1000, unit_l=20.0))
    MimArray(**parameters(rows=16, columns=1, groups=(("A", 8), ("B", 8))))


@pytest.mark.parametrize("name, value", [
    ("unit_w", 5.003), ("unit_l", 4.851), ("unit_w", 0.995), ("unit_l", mimcap.MIN_SIDE / 1000 - 0.005),
    ("unit_w", 20.005), ("unit_l", "5"), ("unit_w", True), ("unit_w", None),
])
def test_unit_size_off_grid_or_out_of_range_fails(name, value):
    with pytest.raises(ParameterError, match=name):
        MimArray(**parameters(**{name: value}))


@pytest.mark.parametrize("name, value", [
    ("rows", 0), ("columns", 0), ("rows", -1), ("columns", 17), ("rows", 2.0), ("columns", "2"), ("rows", True),
])
def test_empty_or_garbled_array_sides_fail(name, value):
    with pytest.raises(ParameterError, match=name):
        MimArray(**parameters(**{name: value}))


@pytest.mark.parametrize("pattern, words", [
    ("ABBX", "does not define"),
    ("ABB", "4 letters"),
    ("ABBAA", "4 letters"),
    ("AAAB", "gives group A 3 units"),
    ("abba", "does not define"),
    (["A", "B", "B", "A"], "text"),
])
def test_bad_pattern_fails(pattern, words):
    with pytest.raises(ParameterError, match=words):
        MimArray(**parameters(pattern=pattern))


@pytest.mark.parametrize("groups, words", [
    ((("A", 4), ("B", 0)), "units of group B"),
    ((("A", 3),), "hold 3 units"),
    ((("A", 2), ("B", 3)), "hold 5 units"),
    ((), "at least one"),
    ((("A", 2), ("A", 2)), "differ"),
    ((("a", 2), ("B", 2)), "capital letter"),
    ((("AB", 2), ("C", 2)), "capital letter"),
    ((("A", "2"), ("B", 2)), "units of group A"),
    ((("A", 2.0), ("B", 2)), "units of group A"),
    ((("A",), ("B", 4)), "name and a unit count"),
    (4, "map names"),
])
def test_bad_groups_fail(groups, words):
    with pytest.raises(ParameterError, match=words):
        MimArray(**parameters(groups=groups))


def test_pattern_that_leaves_a_group_without_units_fails():
    with pytest.raises(ParameterError, match="gives groups \\[.B.\\] no unit"):
        MimArray(**parameters(pattern="AAAA"))


def test_wrong_kit_fails():
    with pytest.raises(ParameterError, match="kit"):
        MimArray(**parameters(kit="nokit"))


def test_deck_copies_each_cell_once_a_group():
    deck = bench.deck(CELLS)
    for index, cell in enumerate(CELLS):
        for group in cell.names:
            for prefix, subcircuit in (("cell", cell.name), ("reference", f"reference_{cell.name}")):
                copy = f"{prefix}{index}_{group.lower()}"
                ports = " ".join(f"{copy}_top" if port == f"TOP_{group}" else "0" for port in cell.ports)
                assert f"V{copy} {copy}_top 0 DC 0 AC 1\n" in deck
                assert f"X{copy} {ports} {subcircuit}\n" in deck
        assert len(re.findall(rf"^Xcell{index}_\w+ .* {cell.name}$", deck, re.M)) == len(cell.names)
        assert f".subckt reference_{cell.name} " in deck
    assert deck.count("print cap_error_pct") == sum(len(cell.names) for cell in CELLS)
    for name in ("cap_extracted_ff", "cap_schematic_ff"):
        assert deck.count(f"print {name}") == deck.count("print cap_error_pct")
    assert "set num_threads=1" in deck
    assert "ac lin 1 1e+06 1e+06" in deck
    assert deck.startswith("* mimcap bench")


def test_deck_needs_cells():
    with pytest.raises(ValueError):
        bench.deck([])


def test_deck_refuses_other_cells():
    with pytest.raises(TypeError, match="is not a MimArray"):
        bench.deck([TWO_BY_TWO, Mirror("test_mirror", "n", 2.0, 1.0, 2)])


def test_reference_refuses_a_schematic_without_the_cell():
    with pytest.raises(ValueError):
        benches.reference(TWO_BY_TWO, "* no subcircuit here\n")


def with_models(deck, extracted):
    """Return a bench deck with the tt models after its title line and a stand-in for the extraction."""
    title, *rest = deck.splitlines()
    return "\n".join([title, *models.header(TT, "stand-in extraction"), *extracted, *rest]) + "\n"


def run_with_stand_in(folder, extracted):
    """Run the 2x2 deck at tt with a stand-in for the extraction; return each printed figure's values."""
    stand_in = [f".subckt {TWO_BY_TWO.name} {' '.join(TWO_BY_TWO.ports)}", *extracted, ".ends"]
    output = models.run(folder, "mimcap", with_models(bench.deck([TWO_BY_TWO]), stand_in))
    return {name: [float(value) for value in re.findall(rf"^{name} = (\S+)\s*$", output, re.M)]
            for name in ("cap_extracted_ff", "cap_schematic_ff", "cap_error_pct")}


def test_measurement_reads_larger_and_smaller_capacitance(tmp_path):
    # Two 4.85 um units make 2 fF/um2 x 5 um x 5 um x 2 = 100 fF at tt
    figures = run_with_stand_in(tmp_path, ["C1 TOP_A BOTTOM_A 105f", "C2 TOP_B BOTTOM_B 95f"])
    print(figures)
    assert figures["cap_schematic_ff"] == pytest.approx([100, 100], rel=1e-6)
    assert figures["cap_extracted_ff"] == pytest.approx([105, 95], rel=1e-6)
    assert figures["cap_error_pct"] == pytest.approx([5, -5], abs=1e-4)


def test_measurement_holds_the_other_groups_at_ground(tmp_path):
    # Coupling between the two top plates loads each group, because the other top sits at 0 V
    figures = run_with_stand_in(tmp_path, ["C1 TOP_A BOTTOM_A 100f", "C2 TOP_B BOTTOM_B 100f",
                                           "C3 TOP_A TOP_B 2f", "C4 TOP_B DUMMY 1f"])
    assert figures["cap_extracted_ff"] == pytest.approx([102, 103], rel=1e-6)


def test_measurement_fails_without_the_extraction(tmp_path):
    with pytest.raises(RuntimeError):
        models.run(tmp_path, "mimcap", with_models(bench.deck([TWO_BY_TWO]), []))

"""Segmented resistor tests"""

import re

import klayout.db as db
import pytest

from gazlet import grid, tech
from gazlet.benches import resistor as bench
from gazlet.primitives import resistor
from gazlet.primitives.checks import ParameterError
from gazlet.primitives.mos import MosArray
from gazlet.primitives.resistor import Resistor

# Cells of the signed-off grid, one per width
POINTS = grid.RESISTORS

# Instance line of one segment in the schematic
INSTANCE = re.compile(r"^(XR\S+) (\S+) (\S+) (\S+) sky130_fd_pr__res_xhigh_po w=(\S+) l=(\S+)$", re.M)


def cell(**changes):
    values = dict(name="test_xres", w=0.35, length=10.0, segments=4)
    values.update(changes)
    return Resistor(**values)


def region(drawing, layer):
    drawing.merge()
    return db.Region(drawing.cell.shapes(drawing.layer(layer)))


def boxes_um(drawing, layer):
    """Return the merged shapes of a layer as (width, height) in um, left to right."""
    shapes = sorted(region(drawing, layer).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return [(polygon.bbox().width() / 1000, polygon.bbox().height() / 1000) for polygon in shapes]


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41])
def test_each_kit_width_is_legal(w):
    cell(w=w)


@pytest.mark.parametrize("w", [0.5, 0.34, 0.36, 1.27])
def test_other_widths_are_refused(w):
    with pytest.raises(ParameterError, match=r"^w must be one of 0.35, 0.69, 1.41 um"):
        cell(w=w)


@pytest.mark.parametrize("name, value", [("length", 0.505), ("length", 100.005),
                                         ("segments", 0), ("segments", 65)])
def test_just_past_each_limit_names_parameter_and_range(name, value):
    with pytest.raises(ParameterError, match=rf"^{name} must lie from \S+ to \S+"):
        cell(**{name: value})


@pytest.mark.parametrize("name, value", [("length", 0.51), ("length", 100.0), ("segments", 1), ("segments", 64)])
def test_each_limit_itself_is_legal(name, value):
    cell(**{name: value})


def test_off_grid_length_is_refused():
    with pytest.raises(ParameterError, match="grid"):
        cell(length=10.001)


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match="kit must be 'sky130'.*'nokit'"):
        cell(kit="nokit")


@pytest.mark.parametrize("name, value", [("w", "0.35"), ("w", None), ("w", True), ("length", "10"),
                                         ("segments", 2.0), ("segments", "4"), ("segments", True)])
def test_non_numbers_are_refused(name, value):
    with pytest.raises(ParameterError):
        cell(**{name: value})


def test_squares_count_every_live_segment():
    assert cell(w=0.35, length=10.0, segments=4).squares == pytest.approx(114.2857, rel=1e-6)
    assert cell(w=1.41, length=20.0, segments=2).squares == pytest.approx(28.3688, rel=1e-6)


def test_proposed_points_cover_each_width_and_a_long_resistor():
    for point in POINTS:
        print(f"{point.name}: {point.squares:.1f} squares", flush=True)
    assert sorted({point.w for point in POINTS}) == [0.35, 0.69, 1.41]
    assert max(point.squares for point in POINTS) >= 100


@pytest.mark.parametrize("point", POINTS, ids=[point.name for point in POINTS])
def test_schematic_ports_and_device_count(point):
    text = resistor.schematic(point)
    assert re.search(rf"^\.subckt {point.name} P N B$", text, re.M)
    assert point.ports == ["P", "N", "B"]
    instances = INSTANCE.findall(text)
    assert len(instances) == point.devices == point.segments + 2
    assert " m=" not in text.lower()


@pytest.mark.parametrize("point", POINTS, ids=[point.name for point in POINTS])
def test_schematic_chain_runs_from_p_to_n_with_dummies_on_b(point):
    instances = INSTANCE.findall(resistor.schematic(point))
    live = [item for item in instances if "DUMMY" not in item[0]]
    dummies = [item for item in instances if "DUMMY" in item[0]]
    assert live[0][1] == "P" and live[-1][2] == "N"
    for before, after in zip(live, live[1:]):
        assert before[2] == after[1]
    assert all(item[3] == "B" for item in live)
    assert [item[1:4] for item in dummies] == [("B", "B", "B")] * 2


@pytest.mark.parametrize("point", POINTS, ids=[point.name for point in POINTS])
def test_drawn_and_schematic_bodies_agree(point):
    drawn = boxes_um(resistor.draw(point), "poly_resistor")
    written = [(float(item[4]), float(item[5])) for item in INSTANCE.findall(resistor.schematic(point))]
    print(f"{point.name}: {len(drawn)} bodies drawn, {len(written)} written, {drawn[0]} um", flush=True)
    assert len(drawn) == len(written) == point.devices
    for width, length in drawn + written:
        assert width == pytest.approx(point.w, abs=1e-9)
        assert length == pytest.approx(point.length, abs=1e-9)


# Head licons across each kit width
PER_HEAD = {0.35: 1, 0.69: 1, 1.41: 2}


@pytest.mark.parametrize("point", POINTS, ids=[point.name for point in POINTS])
def test_heads_carry_long_licons(point):
    per_head = PER_HEAD[point.w]
    drawing = resistor.draw(point)
    bodies = region(drawing, "poly") & region(drawing, "licon")
    sizes = sorted({(polygon.bbox().width(), polygon.bbox().height()) for polygon in bodies.each()})
    assert sizes == [(190, 2000)]
    assert len(list(bodies.each())) == 2 * per_head * point.devices


def test_pins_of_the_drawing():
    drawing = resistor.draw(cell(segments=3))
    labels = drawing.labels()
    met1 = tech.LABEL_LAYERS["met1"]
    for net in ("P", "N", "B"):
        assert labels[net] == [met1], net


@pytest.mark.parametrize("segments, end", [(1, "top"), (2, "bottom"), (3, "top")])
def test_n_sits_on_the_free_end_of_the_last_segment(segments, end):
    drawing = resistor.draw(cell(segments=segments))
    drawing.merge()
    pins = {}
    for shape in drawing.cell.shapes(drawing.layout.layer(*tech.LABEL_LAYERS["met1"])).each(db.Shapes.STexts):
        pins[shape.text.string] = (shape.text.x, shape.text.y)
    poly = drawing.extent(["poly"])
    pitch = round(cell().w * 1000) + resistor.SEGMENT_SPACE
    assert pins["P"][0] // pitch == 1 and pins["P"][1] < poly.centre[1]
    assert pins["N"][0] // pitch == segments
    assert (pins["N"][1] > poly.centre[1]) == (end == "top")


def head_centres(point):
    """Return the centre of the bottom and top head of every segment from left to right, in nm."""
    pitch = round(point.w * 1000) + resistor.SEGMENT_SPACE
    top = 2 * resistor.HEAD + round(point.length * 1000)
    half = round(point.w * 1000) // 2
    return [((index * pitch + half, resistor.HEAD // 2), (index * pitch + half, top - resistor.HEAD // 2))
            for index in range(point.devices)]


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_dummy_heads_and_only_they_join_the_ring(segments):
    point = cell(segments=segments)
    li = region(resistor.draw(point), "li").merged()
    rings = [polygon for polygon in li.each() if polygon.holes() == 1]
    assert len(rings) == 1
    centres = head_centres(point)
    for index, heads in enumerate(centres):
        dummy = index in (0, len(centres) - 1)
        for x, y in heads:
            assert rings[0].inside(db.Point(x, y)) == dummy, (index, x, y)


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_live_heads_form_one_piece_for_each_chain_node(segments):
    li = region(resistor.draw(cell(segments=segments)), "li").merged()
    print(f"{segments} segments: {len(list(li.each()))} li pieces", flush=True)
    assert len(list(li.each())) == 1 + segments + 1


def test_deck_measures_every_cell():
    deck = bench.deck(POINTS)
    assert deck.startswith("* resistor bench")
    for index, point in enumerate(POINTS):
        assert re.search(rf"^Vcell_p{index} cell_p{index} 0 0.1$", deck, re.M)
        assert re.search(rf"^Xcell{index} cell_p{index} 0 0 {point.name}$", deck, re.M)
        assert re.search(rf"^Xreference{index} reference_p{index} 0 0 reference_{point.name}$", deck, re.M)
        assert f".subckt reference_{point.name} P N B" in deck
        assert f".subckt {point.name} " not in deck
    assert deck.count("print r_error_pct") == len(POINTS)
    assert "set num_threads=1" in deck


def test_deck_refuses_an_empty_list():
    with pytest.raises(ValueError, match="no cells"):
        bench.deck([])


def test_deck_refuses_a_cell_that_is_not_a_resistor():
    with pytest.raises(TypeError, match="is not a Resistor"):
        bench.deck([POINTS[0], MosArray("test_array", "n", 1.0, 0.15, 1)])

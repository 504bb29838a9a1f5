"""Channel layout tests"""

from collections import Counter

import klayout.db as db
import pytest

from gazlet import schematics, tech
from gazlet.blocks import channel, rows
from gazlet.blocks.rows import RISER, RISER_SPACE, SUPPLY_TRACK, TRACK, TRACK_PITCH, Places, RouteError
from gazlet.layout import Box, Drawing, pin
from gazlet.primitives import mimcap

# Width of a riser wider than the usual one, such as a met3 strap's
WIDE = 500


@pytest.fixture(scope="module")
def values():
    return schematics.read_parameters(channel.PARAMETERS)


@pytest.fixture(scope="module")
def block(values):
    """Draw the channel once for the module."""
    print(f"drawing {channel.CELL} from {channel.PARAMETERS.name}", flush=True)
    return channel.draw(values)


def label_places(drawing, metal):
    """Return the (x, y) of each label on a metal's label layer in the top cell."""
    shapes = drawing.cell.shapes(drawing.layout.layer(*tech.LABEL_LAYERS[metal]))
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in shapes.each(db.Shapes.STexts)}


def channel_nets(drawing):
    """Return a function that names the net of the met2 at a point, traced through met2, via2 and met3 alone.

    Leaving out the lower layers can split a net but never join two, so a name found here is the
    net's own. A net without a port label gets KLayout's $N name.
    """
    layout = drawing.layout
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, drawing.cell, []))
    met2 = extractor.make_layer(layout.layer(*tech.LAYERS["met2"]), "met2")
    via2 = extractor.make_layer(layout.layer(*tech.LAYERS["via2"]), "via2")
    met3 = extractor.make_layer(layout.layer(*tech.LAYERS["met3"]), "met3")
    labels = extractor.make_text_layer(layout.layer(*tech.LABEL_LAYERS["met2"]), "labels")
    for layer in (met2, via2, met3):
        extractor.connect(layer)
    for lower, upper in ((met2, via2), (via2, met3), (met2, labels)):
        extractor.connect(lower, upper)
    extractor.extract_netlist()

    def net_at(x, y):
        net = extractor.probe_net(met2, db.Point(x, y))
        return net.expanded_name() if net is not None else None
    return net_at


def tracks_at(drawing, y):
    """Return the channel's met2 tracks that run through height y."""
    return [box for box in drawing.boxes["met2"] if box.height in (TRACK, SUPPLY_TRACK) and box.bottom < y < box.top]


def in_track(drawing):
    """Return the met2 track under the in label, and the label's y."""
    x, y = label_places(drawing, "met2")["in"]
    return max((box for box in tracks_at(drawing, y) if box.left <= x <= box.right), key=lambda box: box.width), y


def live_capm(drawing, placed):
    """Count the capm boxes inside a placed box, less the dummy ring at the array's edges."""
    boxes = [box for box in drawing.boxes["capm"] if box.left >= placed.left and box.right <= placed.right
             and box.bottom >= placed.bottom and box.top <= placed.top]
    left = min(box.left for box in boxes)
    right = max(box.right for box in boxes)
    bottom = min(box.bottom for box in boxes)
    top = max(box.top for box in boxes)
    return sum(1 for box in boxes
               if box.left != left and box.right != right and box.bottom != bottom and box.top != top)


def beside(first, second):
    """Return whether two boxes share some stretch of x."""
    return first.left < second.right and second.left < first.right


def overlap(first, second):
    return beside(first, second) and first.bottom < second.top and second.bottom < first.top


# MiM array shapes

@pytest.mark.parametrize("units, expected", [
    (4, [(2, 2)]),
    (16, [(4, 4)]),
    (30, [(5, 6)]),
    (200, [(10, 10)] * 2),
    (17, [(1, 1)] * 17),
])
def test_mim_shapes_split_a_count(units, expected):
    shapes = channel.mim_shapes(units)
    print(f"{units} units -> {len(shapes)} x {shapes[0]}: expect {len(expected)} x {expected[0]}", flush=True)
    assert shapes == expected


def test_mim_shapes_keep_every_side_within_the_limit():
    print(f"1 to 300 units: expect no side over {mimcap.SIDES[1]} and every unit drawn", flush=True)
    for units in range(1, 301):
        shapes = channel.mim_shapes(units)
        assert all(1 <= side <= mimcap.SIDES[1] for shape in shapes for side in shape), (units, shapes)
        assert sum(height * width for height, width in shapes) == units, (units, shapes)


# Riser places

@pytest.mark.parametrize("right_first", [False, True], ids=["left_first", "right_first"])
@pytest.mark.parametrize("closer", [0, 5])
def test_places_keep_the_riser_space(right_first, closer):
    spacing = (RISER + WIDE) // 2 + RISER_SPACE
    left, right = (0, RISER), (spacing - closer, WIDE)
    first, second = (right, left) if right_first else (left, right)
    print(f"risers {spacing - closer} nm apart, {'right' if right_first else 'left'} one taken first: "
          f"expect {'free' if closer == 0 else 'taken'}", flush=True)
    places = Places()
    places.take(*first, "first")
    assert places.free(*second) is (closer == 0)


def test_take_refuses_a_taken_place():
    print("same place taken twice: expect RouteError", flush=True)
    places = Places()
    places.take(1000, RISER, "first")
    with pytest.raises(RouteError, match="too close"):
        places.take(1000, RISER, "second")


@pytest.mark.parametrize("prefer, taken, expected", [("low", 1000, 1700), ("high", 3000, 2300)])
def test_search_finds_the_nearest_free_place(prefer, taken, expected):
    print(f"riser at {taken} nm, search 1000 to 3000 nm from the {prefer} end: expect {expected} nm", flush=True)
    places = Places()
    assert places.search(1000, 3000, RISER, "empty", prefer=prefer) == (1000 if prefer == "low" else 3000)
    places.take(taken, RISER, "taken")
    assert places.search(1000, 3000, RISER, "search", prefer=prefer) == expected


@pytest.mark.parametrize("prefer", ["low", "high"])
def test_search_refuses_a_full_range(prefer):
    print(f"riser at 2000 nm, search 1500 to 2500 nm from the {prefer} end: expect RouteError", flush=True)
    places = Places()
    places.take(2000, RISER, "taken")
    with pytest.raises(RouteError, match="no free riser place"):
        places.search(1500, 2500, RISER, "search", prefer=prefer)


# Pins of a tile

@pytest.mark.parametrize("beside_a_pin", [False, True], ids=["no_pin_shape", "beside_a_pin_shape"])
def test_pins_refuse_a_label_without_a_pin_shape(beside_a_pin):
    print(f"met1 label S {'beside another pin shape' if beside_a_pin else 'on bare met1'}: expect RouteError",
          flush=True)
    drawing = Drawing("label_off_pin")
    drawing.rect("met1", Box(2500, 0, 3500, 400))
    drawing.text(tech.LABEL_LAYERS["met1"], "S", 3000, 200)
    if beside_a_pin:
        pin(drawing, "met1", "G", Box(0, 0, 1000, 400))
    with pytest.raises(RouteError, match="label S on met1 has no pin shape"):
        rows.pins(drawing)


def test_pins_refuse_a_drawing_without_pins():
    print("met1 box without a label: expect RouteError", flush=True)
    drawing = Drawing("no_pins")
    drawing.rect("met1", Box(0, 0, 1000, 400))
    with pytest.raises(RouteError, match="no pins"):
        rows.pins(drawing)


# Built channel

def test_every_port_has_one_label(block):
    labels = block.labels()
    print(f"labels {sorted(labels)}: expect one met2 label for each of {len(channel.PORTS)} ports", flush=True)
    assert sorted(labels) == sorted(channel.PORTS)
    for port in channel.PORTS:
        assert labels[port] == [tech.LABEL_LAYERS["met2"]], port


def test_placed_tiles_do_not_overlap(block):
    names = sorted(block.placed)
    print(f"{len(names)} placed tiles: expect no two boxes to overlap", flush=True)
    clashes = [(first, second) for index, first in enumerate(names) for second in names[index + 1:]
               if overlap(block.placed[first], block.placed[second])]
    assert not clashes


def test_every_tile_is_placed_once(block, values):
    named = Counter(name for row in (channel.BOTTOM, channel.TOP) for column in row for name in column)
    built = channel.tiles(values)
    print(f"{len(named)} tiles named in the rows, {len(built)} built, {len(block.placed)} placed", flush=True)
    assert [name for name, count in named.items() if count > 1] == []
    assert set(named) == set(built) == set(block.placed)


def test_in_track_holds_no_other_net(block):
    _, y = in_track(block)
    net_at = channel_nets(block)
    found = {(box.left, box.right): net_at(*box.centre) for box in tracks_at(block, y)}
    print(f"met2 along the in track at y = {y} nm: {found}: expect in alone", flush=True)
    assert set(found.values()) == {"in"}


def test_vss_tracks_lie_below_and_above_the_in_track(block):
    track, y = in_track(block)
    net_at = channel_nets(block)
    space = TRACK_PITCH - TRACK
    for side, height in (("below", track.bottom - space - 1), ("above", track.top + space + 1)):
        found = {net_at(*box.centre) for box in tracks_at(block, height) if beside(box, track)}
        print(f"tracks {side} in over x = {track.left} to {track.right} nm: {found}: expect vss", flush=True)
        assert found == {"vss"}, side


def test_vss_tracks_run_the_whole_in_track(block):
    track, y = in_track(block)
    net_at = channel_nets(block)
    space = TRACK_PITCH - TRACK
    for side, height in (("below", track.bottom - space - 1), ("above", track.top + space + 1)):
        shields = [(box.left, box.right) for box in tracks_at(block, height) if net_at(*box.centre) == "vss"]
        print(f"vss {side} in over x = {shields} nm: expect one to cover in from {track.left} to {track.right} nm",
              flush=True)
        assert any(left <= track.left and right >= track.right for left, right in shields), side


def test_feedback_units_set_the_drawn_capacitor(block, values):
    doubled = dict(values, feedback_capacitor_units=2 * values["feedback_capacitor_units"])
    print(f"feedback_capacitor_units {values['feedback_capacitor_units']} and {doubled['feedback_capacitor_units']}: "
          "expect twice the live capm in the placed tile", flush=True)
    before = live_capm(block, block.placed["feedback_capacitor"])
    redrawn = channel.draw(doubled)
    after = live_capm(redrawn, redrawn.placed["feedback_capacitor"])
    print(f"live capm {before} -> {after}", flush=True)
    assert before == values["feedback_capacitor_units"]
    assert after == 2 * before


def test_missing_parameter_fails(values):
    print("parameters without input_width: expect KeyError naming it", flush=True)
    missing = {name: value for name, value in values.items() if name != "input_width"}
    with pytest.raises(KeyError, match="input_width"):
        channel.draw(missing)

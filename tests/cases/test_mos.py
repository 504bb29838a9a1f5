"""MOS finger array tests"""

import re

import pytest

from gazlet.primitives import mos
from gazlet.primitives.checks import ParameterError
from gazlet.primitives.mos import MosArray


def array(**changes):
    values = dict(name="test_array", type="n", w=1.0, l=0.15, fingers=2)
    values.update(changes)
    return MosArray(**values)


@pytest.mark.parametrize("name, value", [
    ("w", 0.415), ("w", 100.005),
    ("l", 0.145), ("l", 20.005),
    ("fingers", 0), ("fingers", 129),
])
def test_just_past_each_limit_names_parameter_and_range(name, value):
    with pytest.raises(ParameterError, match=rf"^{name} must lie from \S+ to \S+"):
        array(**{name: value})


@pytest.mark.parametrize("name, value", [("w", 0.42), ("w", 100.0), ("l", 0.15), ("l", 20.0),
                                         ("fingers", 1), ("fingers", 128)])
def test_each_limit_itself_is_legal(name, value):
    array(**{name: value})


def test_unknown_type_names_the_choices():
    with pytest.raises(ParameterError, match="type must be one of 'n', 'p'"):
        array(type="q")


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match="kit must be 'sky130'.*'nokit'"):
        array(kit="nokit")


def test_fingers_must_be_whole():
    with pytest.raises(ParameterError, match="fingers must be a whole number"):
        array(fingers=2.0)


def test_odd_fingers_with_dummies_are_refused():
    with pytest.raises(ParameterError, match="even"):
        array(fingers=3, dummies=True)


def test_off_grid_width_is_refused():
    with pytest.raises(ParameterError, match="grid"):
        array(w=1.0001)


def test_odd_gate_length_is_refused():
    with pytest.raises(ParameterError, match="multiple of 10 nm"):
        array(l=0.155)


def test_long_gate_lengths_draw_on_the_grid():
    for length in (0.27, 0.51, 1.23):
        mos.draw(array(l=length, fingers=2, dummies=True))


def test_unknown_gate_side_is_refused():
    with pytest.raises(ParameterError, match="gate_side"):
        array(gate_side="left")


def test_missing_parameter_is_refused():
    with pytest.raises(TypeError):
        MosArray("test_array", "n", 1.0, 0.15)


def test_schematic_alternates_drain_and_source():
    text = mos.schematic(array(fingers=3))
    rows = [line.split()[:4] for line in text.splitlines() if line.startswith("XM")]
    assert rows == [["XM1", "D", "G", "S"], ["XM2", "S", "G", "D"], ["XM3", "D", "G", "S"]]


def test_schematic_writes_dummies_shorted_to_source():
    text = mos.schematic(array(fingers=4, dummies=True))
    dummies = [line.split() for line in text.splitlines() if line.startswith("XDUMMY")]
    assert len(dummies) == 2
    assert all(words[1:4] == ["S", "S", "S"] for words in dummies)


def test_pfet_schematic_uses_pfet_model():
    text = mos.schematic(array(type="p"))
    assert re.search(r"sky130_fd_pr__pfet_01v8 W=1 L=0.15", text)


def test_bottom_gate_strap_lies_below_the_diffusion():
    top = mos.draw(array(gate_side="top"))
    bottom = mos.draw(array(gate_side="bottom"))
    for drawing, above in ((top, True), (bottom, False)):
        diff = drawing.extent(["diff"])
        strap = drawing.extent(["npc"])
        assert (strap.bottom >= diff.top) if above else (strap.top <= diff.bottom)


def column_licons(drawing):
    """Group the licons over the diffusion by column centre and count each column."""
    diff = drawing.extent(["diff"])
    columns = {}
    for box in drawing.boxes["licon"]:
        if diff.bottom <= box.bottom and box.top <= diff.top:
            columns[box.centre[0]] = columns.get(box.centre[0], 0) + 1
    return columns


@pytest.mark.parametrize("height, expected", [
    (300, 1),     # one licon, the least a column holds
    (849, 1),     # just short of three
    (850, 3),     # three fit exactly
    (1189, 3),    # just short of four
    (1190, 3),    # four fit, so three
    (1530, 5),    # five fit exactly
    (1880, 5),    # six fit in a 2 um finger, so five
])
def test_column_contacts_keeps_an_odd_count(height, expected):
    assert mos.column_contacts(height) == expected


@pytest.mark.parametrize("width, expected", [(1.0, 3), (1.5, 3), (2.0, 5), (4.0, 11)])
def test_each_source_and_drain_column_is_odd_and_centred(width, expected):
    drawing = mos.draw(array(w=width, fingers=3))
    columns = column_licons(drawing)
    print(f"w = {width} um: licons per column {sorted(columns.values())}")
    assert len(columns) == 4
    assert set(columns.values()) == {expected}

    # One licon sits on the middle of the finger
    middle = round(width * 1000) // 2
    centres = {box.centre[1] for box in drawing.boxes["licon"] if box.centre[0] == min(columns)}
    assert middle in centres

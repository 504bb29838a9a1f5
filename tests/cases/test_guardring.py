"""Guard ring tests"""

import klayout.db as db
import pytest

from gazlet.primitives import guardring
from gazlet.primitives.checks import ParameterError
from gazlet.primitives.guardring import Ring, RingCell
from gazlet.primitives.mos import MosArray

INNER = (0.0, 0.0, 3.0, 2.0)


def ring(**changes):
    values = dict(kind="ptap", inner=INNER, width=0.41, pitch=0.36)
    values.update(changes)
    return Ring(**values)


def test_narrowest_rings_are_legal():
    ring(kind="ptap", width=0.41)
    ring(kind="nwell", width=0.48)


@pytest.mark.parametrize("kind, width", [("ptap", 0.405), ("nwell", 0.475), ("ptap", 10.005)])
def test_width_just_past_its_limit_is_refused(kind, width):
    with pytest.raises(ParameterError, match=r"^width must lie from"):
        ring(kind=kind, width=width)


@pytest.mark.parametrize("pitch", [0.355, 5.005])
def test_pitch_just_past_its_limit_is_refused(pitch):
    with pytest.raises(ParameterError, match=r"^pitch must lie from 0.36 to 5 um"):
        ring(pitch=pitch)


def test_unknown_kind_is_refused():
    with pytest.raises(ParameterError, match="kind must be one of"):
        ring(kind="pwell")


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match="nokit"):
        ring(kit="nokit")


def test_small_inner_box_is_refused():
    with pytest.raises(ParameterError, match="at least 1 um"):
        ring(inner=(0.0, 0.0, 0.995, 2.0))


def test_garbled_inner_box_is_refused():
    with pytest.raises(ParameterError, match="left, bottom, right, top"):
        ring(inner=(0.0, 0.0, 3.0))


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_tap_is_one_closed_ring(kind):
    cell = RingCell("test_ring", kind, 0.48, 0.36,
                    MosArray("test_ring_device", "n", 1.0, 0.15, 1, tap=kind == "nwell"))
    drawing = guardring.draw(cell)
    drawing.merge()
    taps = db.Region(drawing.cell.shapes(drawing.layer("tap")))
    rings = [polygon for polygon in taps.each() if polygon.holes() == 1]
    assert len(rings) == 1


def test_ptap_ring_cell_refuses_a_device_with_its_own_tap():
    with pytest.raises(ParameterError, match="without its own tap"):
        RingCell("test_ring", "ptap", 0.41, 0.36, MosArray("test_ring_device", "n", 1.0, 0.15, 1))


def test_nwell_ring_cell_has_its_own_port():
    cell = RingCell("test_ring", "nwell", 0.48, 0.36, MosArray("test_ring_device", "n", 1.0, 0.15, 1))
    assert cell.ports == ["D", "G", "S", "B", "W"]
    assert ".subckt test_ring D G S B W" in guardring.schematic(cell)


@pytest.mark.parametrize("width", [0.485, 0.995])
def test_widths_in_5_nm_steps_draw_on_the_grid(width):
    cell = RingCell("test_ring", "nwell", width, 0.36, MosArray("test_ring_device", "n", 1.0, 0.15, 1))
    guardring.draw(cell)


def test_ring_cell_refuses_a_margin_off_the_grid():
    with pytest.raises(ParameterError, match="margin = 0.0001 um is off the 5 nm grid"):
        RingCell("test_ring", "ptap", 0.41, 0.36, MosArray("test_ring_device", "n", 1.0, 0.15, 1, tap=False), margin=0.0001)

"""Drawing layer tests"""

import pytest

from gazlet.layout import Box, Drawing, cut_array, snap, stack


def test_snap_takes_grid_lengths():
    assert snap(0.15) == 150
    assert snap(1.005) == 1005


def test_snap_refuses_off_grid_length():
    with pytest.raises(ValueError, match="grid"):
        snap(0.151)


def test_rect_refuses_off_grid_edge():
    drawing = Drawing("off_grid")
    with pytest.raises(ValueError, match="grid"):
        drawing.rect("met1", Box(0, 0, 142, 200))


def test_rect_refuses_empty_box():
    drawing = Drawing("empty")
    with pytest.raises(ValueError, match="empty"):
        drawing.rect("met1", Box(0, 0, 0, 200))


def test_cut_array_fits_rule_pitch():
    drawing = Drawing("cuts")

    # Three licons at 340 nm pitch fit in 850 nm, four do not
    cuts = cut_array(drawing, "licon", Box(0, 0, 850, 170))
    assert len(drawing.boxes["licon"]) == 3
    assert cuts.width == 850
    cut_array(Drawing("short"), "licon", Box(0, 0, 845, 170))


def test_cut_array_keeps_one_cut_in_a_short_box():
    drawing = Drawing("one")
    cut_array(drawing, "mcon", Box(0, 0, 100, 100))
    assert len(drawing.boxes["mcon"]) == 1


def test_stack_draws_every_level_up_to_met4():
    drawing = Drawing("stack")
    top = stack(drawing, "li", "met4", Box(0, 0, 400, 400))
    for layer in ("mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"):
        assert layer in drawing.boxes, layer
    assert top.width >= 300


def test_stack_from_poly_draws_its_pad_and_npc():
    drawing = Drawing("poly_stack")
    stack(drawing, "poly", "met2", Box(0, 0, 170, 170))
    pad = drawing.extent(["poly"])
    licon = drawing.extent(["licon"])
    assert licon.left - pad.left >= 80 and pad.top - licon.top >= 80
    assert "npc" in drawing.boxes and "via1" in drawing.boxes


def test_stack_from_tap_ends_on_li():
    drawing = Drawing("tap_stack")
    top = stack(drawing, "tap", "li", Box(0, 0, 170, 170))
    assert "mcon" not in drawing.boxes
    assert top.width >= 170


def test_stack_refuses_downward_run():
    with pytest.raises(ValueError, match="upward"):
        stack(Drawing("down"), "met2", "met1", Box(0, 0, 400, 400))


def test_stack_refuses_unknown_layer():
    with pytest.raises(ValueError, match="upward"):
        stack(Drawing("unknown"), "met1", "met9", Box(0, 0, 400, 400))


def test_stack_refuses_empty_run():
    with pytest.raises(ValueError, match="draws nothing"):
        stack(Drawing("empty"), "met2", "met2", Box(0, 0, 400, 400))

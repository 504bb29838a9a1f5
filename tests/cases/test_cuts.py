"""Cut census tests"""

import tomllib

import klayout.db as db
import pytest

from gazlet import grid, tech
from gazlet.checks import cuts
from gazlet.layout import Box, Drawing, pin

CELLS = grid.cells()
TABLE = "tests/cases/cuts.toml"


def via_row(drawing, count, net="A", x=0):
    """Draw met1 and met2 strips joined by a row of via1 cuts, with a met2 label; return the cuts."""
    pitch = tech.RULES["via1_size"] + tech.RULES["via1_space"]
    width = count * pitch + 200
    drawing.rect("met1", Box(x, 0, x + width, 400))
    pin(drawing, "met2", net, Box(x, 0, x + width, 400))
    boxes = []
    for index in range(count):
        left = x + 100 + index * pitch
        boxes.append(drawing.rect("via1", Box(left, 125, left + 150, 275)))
    return boxes


# Grid table

@pytest.fixture(scope="module")
def table(root):
    return tomllib.loads((root / TABLE).read_text())


def test_table_lists_every_grid_cell_in_order(table):
    assert list(table) == [cell.name for cell in CELLS]


@pytest.mark.parametrize("cell", CELLS, ids=[cell.name for cell in CELLS])
def test_each_net_keeps_its_cuts(cell, table):
    counts = cuts.drawn(grid.draw(cell)).counts()
    print(f"{cell.name}: {counts}", flush=True)
    assert counts == table[cell.name]


# Counting

def test_cuts_between_two_shapes_form_one_join():
    drawing = Drawing("test_cuts")
    via_row(drawing, 3)
    census = cuts.drawn(drawing)
    [join] = census.joins
    assert (join.cut, join.lower, join.upper, join.net, join.count) == ("via1", "met1", "met2", "A", 3)
    assert census.counts() == {"A": {"via1": 3}}


def test_one_cut_fewer_changes_the_count():
    drawing = Drawing("test_cuts")
    boxes = via_row(drawing, 3)
    shapes = drawing.cell.shapes(drawing.layer("via1"))
    middle = boxes[1]
    shapes.erase(next(shape for shape in shapes.each() if shape.bbox().left == middle.left))
    assert cuts.drawn(drawing).counts() == {"A": {"via1": 2}}


def test_separate_nets_keep_separate_counts():
    drawing = Drawing("test_cuts")
    via_row(drawing, 2, "A")
    via_row(drawing, 4, "B", x=3000)
    assert cuts.drawn(drawing).counts() == {"A": {"via1": 2}, "B": {"via1": 4}}


def test_a_net_without_a_label_is_counted_as_unlabelled():
    drawing = Drawing("test_cuts")
    drawing.rect("met1", Box(0, 0, 600, 400))
    drawing.rect("met2", Box(0, 0, 600, 400))
    drawing.rect("via1", Box(100, 125, 250, 275))
    assert cuts.drawn(drawing).counts() == {cuts.UNLABELLED: {"via1": 1}}


def test_gate_splits_source_and_drain_contacts():
    drawing = Drawing("test_cuts")
    drawing.rect("diff", Box(0, 0, 1000, 500))
    drawing.rect("poly", Box(420, -200, 570, 700))
    for left, net in ((100, "S"), (750, "D")):
        drawing.rect("licon", Box(left, 165, left + 170, 335))
        pin(drawing, "li", net, Box(left - 10, 80, left + 180, 420))
    assert cuts.drawn(drawing).counts() == {"D": {"licon": 1}, "S": {"licon": 1}}


def test_resistor_marker_splits_the_heads():
    drawing = Drawing("test_cuts")
    drawing.rect("poly", Box(0, 0, 350, 6000))
    drawing.rect("poly_resistor", Box(0, 2000, 350, 4000))
    for bottom, net in ((500, "P"), (5000, "N")):
        drawing.rect("licon", Box(80, bottom, 270, bottom + 500))
        pin(drawing, "li", net, Box(0, bottom - 80, 350, bottom + 580))
    assert cuts.drawn(drawing).counts() == {"N": {"licon": 1}, "P": {"licon": 1}}


def test_via3_over_a_capm_joins_the_top_plate():
    drawing = Drawing("test_cuts")
    drawing.rect("met3", Box(0, 0, 5000, 5000))
    drawing.rect("capm", Box(500, 500, 4500, 4500))
    drawing.rect("via3", Box(1000, 1000, 1200, 1200))
    pin(drawing, "met4", "TOP", Box(800, 800, 1400, 1400))
    [join] = cuts.drawn(drawing).joins
    assert (join.lower, join.upper, join.net) == ("capm", "met4", "TOP")


def test_holding_finds_the_join_of_one_cut():
    drawing = Drawing("test_cuts")
    boxes = via_row(drawing, 2, "A")
    via_row(drawing, 5, "B", x=3000)
    census = cuts.drawn(drawing)
    assert census.holding("via1", boxes[1].left, boxes[1].bottom).count == 2
    with pytest.raises(cuts.CensusError, match="no mcon has its lower left corner"):
        census.holding("mcon", boxes[1].left, boxes[1].bottom)


# Drawings the census refuses

def test_cut_with_nothing_above_fails():
    drawing = Drawing("test_cuts")
    drawing.rect("met1", Box(0, 0, 600, 400))
    drawing.rect("via1", Box(100, 125, 250, 275))
    with pytest.raises(cuts.CensusError, match="joins 0 shapes above it"):
        cuts.drawn(drawing)


def test_cut_across_two_shapes_below_fails():
    drawing = Drawing("test_cuts")
    drawing.rect("met1", Box(0, 0, 175, 400))
    drawing.rect("met1", Box(200, 0, 600, 400))
    drawing.rect("met2", Box(0, 0, 600, 400))
    drawing.rect("via1", Box(100, 125, 250, 275))
    with pytest.raises(cuts.CensusError, match="joins 2 shapes below it"):
        cuts.drawn(drawing)


def test_net_with_two_labels_fails():
    drawing = Drawing("test_cuts")
    via_row(drawing, 2, "A")
    drawing.text(tech.LABEL_LAYERS["met2"], "B", 50, 50)
    with pytest.raises(cuts.CensusError, match="carries the labels A, B"):
        cuts.drawn(drawing)


def test_label_off_its_metal_fails():
    drawing = Drawing("test_cuts")
    via_row(drawing, 2, "A")
    drawing.text(tech.LABEL_LAYERS["met1"], "C", 9000, 9000)
    with pytest.raises(cuts.CensusError, match="label C at \\(9000, 9000\\) lies on 0 met1 shapes"):
        cuts.drawn(drawing)


# Files

def test_written_file_gives_the_same_census(tmp_path):
    drawing = Drawing("test_cuts")
    via_row(drawing, 3)
    path = drawing.write(tmp_path / "test_cuts.gds")
    assert cuts.count(*cuts.read(path)).counts() == {"A": {"via1": 3}}


def test_missing_file_fails(tmp_path):
    with pytest.raises(cuts.CensusError, match="no such GDS file"):
        cuts.read(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(cuts.CensusError, match="not a readable GDS file"):
        cuts.read(path)


def test_file_with_two_top_cells_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(cuts.CensusError, match="2 top cells, not one"):
        cuts.read(path)


def test_command_prints_the_counts(tmp_path, capsys):
    drawing = Drawing("test_cuts")
    via_row(drawing, 3)
    path = drawing.write(tmp_path / "test_cuts.gds")
    assert cuts.main([str(path)]) == 0
    assert capsys.readouterr().out == '[test_cuts]\n"A" = { via1 = 3 }\n'


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert cuts.main([str(tmp_path / "none.gds")]) == 2
    assert "no such GDS file" in capsys.readouterr().err


def test_command_takes_files_or_the_grid_but_not_both(tmp_path):
    for arguments in ([], ["--grid", str(tmp_path / "a.gds")]):
        with pytest.raises(SystemExit) as raised:
            cuts.main(arguments)
        assert raised.value.code == 2

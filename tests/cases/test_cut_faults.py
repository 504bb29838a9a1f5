"""Deleted cut study tests"""

import pytest

from gazlet.checks import cuts
from gazlet.layout import Box, Drawing, pin


@pytest.fixture(scope="module")
def study(load_study):
    return load_study("studies/misses/cut_faults.py")


def via_cell(tmp_path, name="test_faults", count=3):
    """Write a cell of met1 and met2 joined by a row of via1 cuts, and return its path and cut boxes."""
    drawing = Drawing(name)
    drawing.rect("met1", Box(0, 0, 1400, 400))
    pin(drawing, "met2", "A", Box(0, 0, 1400, 400))
    boxes = [drawing.rect("via1", Box(100 + index * 320, 125, 250 + index * 320, 275)) for index in range(count)]
    return drawing.write(tmp_path / f"{name}.gds"), boxes


def fault(study, **changes):
    values = dict(name="test_fault", cell="test_faults", cut="via1", left=420, bottom=125,
                  bench="test_bench", figure="test_error_pct")
    values.update(changes)
    return study.Fault(**values)


# Faults

def test_faults_name_three_cells_and_their_benches(study):
    assert [(item.cell, item.cut, item.bench) for item in study.FAULTS] == [
        ("gazlet_nmirror_w2_l1_1to2", "licon", "mirror"),
        ("gazlet_xres_w0p69_l5_s3", "mcon", "resistor"),
        ("gazlet_mimcap_u4p85_3x3_g3", "via2", "mimcap"),
    ]


def test_unknown_fault_is_refused(study):
    with pytest.raises(ValueError, match="no fault 'none'"):
        study.find("none")


# Describing and removing

def test_describe_names_the_parallel_cuts(study, tmp_path):
    path, _ = via_cell(tmp_path)
    line = study.describe(fault(study), path)
    print(line)
    assert "is one of 3 that join its met1 shape to its met2 shape on net A" in line


def test_remove_leaves_one_cut_fewer(study, tmp_path):
    path, _ = via_cell(tmp_path)
    out = study.remove(fault(study), path, tmp_path / "without.gds")
    census = cuts.count(*cuts.read(out))
    assert census.counts() == {"A": {"via1": 2}}
    with pytest.raises(cuts.CensusError, match="no via1"):
        census.holding("via1", 420, 125)


def test_remove_refuses_a_corner_with_no_cut(study, tmp_path):
    path, _ = via_cell(tmp_path)
    with pytest.raises(ValueError, match="0 via1 shapes at \\(425, 125\\) nm, not one"):
        study.remove(fault(study, left=425), path, tmp_path / "without.gds")


def test_remove_refuses_another_cell(study, tmp_path):
    path, _ = via_cell(tmp_path, name="other_cell")
    with pytest.raises(ValueError, match="holds other_cell, not test_faults"):
        study.remove(fault(study), path, tmp_path / "without.gds")


# Figures from a run log

LOG = """\
cell gazlet_one
test_error_pct = 1.5e-01
cell gazlet_two
group A, 1 units
test_error_pct = 3.8e+00
group B, 4 units
test_error_pct = 3.6e+00
"""


def test_figures_read_only_their_cell(study, tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert study.figures(log, "gazlet_one", "test_error_pct") == [0.15]
    assert study.figures(log, "gazlet_two", "test_error_pct") == [3.8, 3.6]


@pytest.mark.parametrize("text, cell, message", [
    (LOG, "gazlet_three", "names cell gazlet_three 0 times"),
    (LOG + "cell gazlet_one\n", "gazlet_one", "names cell gazlet_one 2 times"),
    (LOG.replace("test_error_pct = 1.5e-01", "other_pct = 1.5e-01"), "gazlet_one", "prints no test_error_pct"),
    (LOG.replace("1.5e-01", "1.5e-0l"), "gazlet_one", "is not a number"),
    (LOG.replace("3.6e+00", "nan"), "gazlet_two", "test_error_pct = nan for gazlet_two"),
], ids=["cell missing", "cell twice", "figure missing", "garbled", "nan"])
def test_figures_refuse_a_bad_log(study, tmp_path, text, cell, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError, match=message):
        study.figures(log, cell, "test_error_pct")


def test_figures_refuse_a_missing_log(study, tmp_path):
    with pytest.raises(FileNotFoundError):
        study.figures(tmp_path / "none.log", "gazlet_one", "test_error_pct")

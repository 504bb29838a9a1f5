"""One-finger contact study tests"""

import pytest

from gazlet.primitives.mos import MosArray


@pytest.fixture(scope="module")
def study(load_study):
    return load_study("studies/contacts/one_finger.py")


NETWORK = """\
.subckt cell D G S B
X0 D.t0 G.t0 S.t0 B.t0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
R0 S S.n0 10
R1 S.n0 S.t0 20
R2 S.n0 S.t0 20
R3 D D.t0 87.5
C0 S.n0 B 1e-16
.ends
"""


def test_port_resistance_solves_series_and_parallel(study):
    assert study.port_resistance(NETWORK, "S") == pytest.approx(20.0)
    assert study.port_resistance(NETWORK, "D") == pytest.approx(87.5)


def test_port_resistance_refuses_a_port_with_no_path(study):
    with pytest.raises(ValueError, match="no resistor path from G"):
        study.port_resistance(NETWORK, "G")


def test_port_resistance_refuses_a_garbled_line(study):
    with pytest.raises(ValueError, match="unreadable"):
        study.port_resistance(NETWORK.replace("R3 D D.t0 87.5", "R3 D D.t0"), "D")


def test_port_resistance_refuses_a_zero_resistor(study):
    with pytest.raises(ValueError, match="0.0 ohm"):
        study.port_resistance(NETWORK.replace("R3 D D.t0 87.5", "R3 D D.t0 0"), "D")


def test_study_counts_both_column_rules(study):
    finger = MosArray("study_test", "n", 2.0, 0.15, 1)
    assert study.licons_per_side(finger, study.full_column) == 6
    assert study.licons_per_side(finger) == 5


def test_study_needs_the_kit_root(study, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        study.kit(study.TECH)


def test_study_refuses_a_netlist_with_no_subcircuit(study, tmp_path):
    finger = MosArray("study_test", "n", 1.0, 0.15, 1)
    with pytest.raises(RuntimeError, match="expected ports D G S B"):
        study.drain_current_error(tmp_path, finger, "* empty extraction\n")

"""Kit model header tests"""

import pytest

from gazlet.benches import models


def test_header_takes_nominal_resistors_at_tt(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kit")
    lines = models.header({"process": "tt", "vdd": 1.8, "temp": 27}, "test")
    assert lines[0] == "* test at tt, 27 C"
    assert any(line.endswith("parameters_res_nom.spice") for line in lines)
    assert any(line.endswith("rescap/res_typical__cap_typical__lin.spice") for line in lines)
    assert lines[-2:] == [".temp 27", ".param vdd=1.8"]


def test_header_takes_the_corner_resistors(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kit")
    lines = models.header({"process": "ss", "temp": 85, "res": "high", "cap": "high"}, "test")
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in lines)
    assert lines[-1] == ".temp 85"


def test_header_refuses_res_without_cap(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kit")
    with pytest.raises(ValueError, match="res and cap"):
        models.header({"process": "ss", "temp": 85, "res": "high"}, "test")


def test_header_needs_the_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        models.header({"process": "tt", "temp": 27}, "test")

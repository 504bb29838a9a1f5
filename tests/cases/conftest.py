"""Shared test fixtures"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def load_study(root):
    """Return a function that imports a study script from its path below the root."""
    def load(relative):
        path = root / relative
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load


@pytest.fixture(scope="session")
def azota_build(tmp_path_factory):
    """Netlist the OTA and its benches once for the session; return the build folder."""
    from gazlet import schematics

    folder = tmp_path_factory.mktemp("azota")
    schematics.build(folder, cell="gazlet_azota", parameters=schematics.BLOCKS / "azota.toml", benches="azota_")
    return folder


# Test cases that fail on the design as it stands. doc/misses.rst lists each one with its
# reason, CI prints that list, and such a case is reported as an expected failure instead of
# failing the run. It turns into a failure again as soon as it passes, so that the list is kept
# up to date.
MISSES = ROOT / "doc" / "misses.rst"


def listed_misses(text=None):
    """Return the test node ids that the "Failing test cases" section of doc/misses.rst lists."""
    text = MISSES.read_text() if text is None else text
    heading = "Failing test cases\n------------------\n"
    if heading not in text:
        raise RuntimeError(f"{MISSES} has no Failing test cases section")
    return set(re.findall(r"``(tests/cases/[\w/.]+::\w+)``", text.split(heading, 1)[1]))


def pytest_collection_modifyitems(config, items):
    listed = listed_misses()
    for item in items:
        if item.nodeid in listed:
            item.add_marker(pytest.mark.xfail(reason="listed in doc/misses.rst", strict=True))

"""Failing test cases listed in doc/misses.rst"""

import pytest

from conftest import listed_misses

# Section heading that the list reads
HEADING = "Failing test cases\n------------------\n"


def test_reads_only_the_failing_test_cases_section():
    text = ("Misses of the primitives\n------------------------\n\n"
            "``tests/cases/test_mos.py::test_not_listed``\n\n"
            + HEADING + "\n``tests/cases/test_check_gain.py::test_channel_gain_at_tt``\n")
    found = listed_misses(text)
    print(f"listed {sorted(found)}", flush=True)
    assert found == {"tests/cases/test_check_gain.py::test_channel_gain_at_tt"}


def test_empty_section_lists_nothing():
    assert listed_misses(HEADING + "\nNo test case is listed at present.\n") == set()


def test_missing_section_fails():
    with pytest.raises(RuntimeError, match="no Failing test cases section"):
        listed_misses("Known misses\n============\n")


def test_the_committed_list_reads():
    print(f"doc/misses.rst lists {len(listed_misses())} failing test cases", flush=True)
    assert isinstance(listed_misses(), set)

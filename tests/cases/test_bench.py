"""MOS bench deck tests"""

import re

from gazlet import grid
from gazlet.benches import mos as bench


# Cells that the mos bench measures
MOS_CELLS = [*grid.MOS, *grid.RINGS, *grid.ISLANDS]


def test_deck_measures_every_mos_ring_and_island_cell():
    deck = bench.deck()
    for cell in MOS_CELLS:
        assert re.search(rf"^Xcell\d+ .* {cell.name}$", deck, re.M), cell.name
        assert re.search(rf"^Xreference\d+ .* reference_{cell.name}$", deck, re.M), cell.name
        assert f".subckt reference_{cell.name} " in deck


def test_deck_prints_one_figure_per_cell():
    deck = bench.deck()
    assert deck.count("print id_error_pct") == len(MOS_CELLS)


def test_deck_starts_with_a_title_line():
    assert bench.deck().startswith("* mos bench")


def test_pfet_is_biased_from_the_supply():
    deck = bench.deck()
    pfet = next(cell for cell in grid.MOS if cell.type == "p")
    index = MOS_CELLS.index(pfet)
    assert f"Vcell_d{index} cell_d{index} 0 {{vdd-0.9}}" in deck
    assert re.search(rf"^Xcell{index} cell_d{index} cell_g{index} vdd vdd {pfet.name}$", deck, re.M)


def test_nwell_ring_is_tied_to_the_supply():
    deck = bench.deck()
    ring = next(cell for cell in grid.RINGS if cell.ring_kind == "nwell")
    index = MOS_CELLS.index(ring)
    assert re.search(rf"^Xcell{index} cell_d{index} cell_g{index} 0 0 vdd {ring.name}$", deck, re.M)

"""Deep n-well island tests"""

import klayout.db as db
import pytest

from gazlet import grid
from gazlet.benches import mos as mos_bench
from gazlet.primitives import island
from gazlet.primitives.checks import ParameterError
from gazlet.primitives.island import Island
from gazlet.primitives.mos import MosArray


def device(**changes):
    values = dict(name="test_island_device", type="n", w=1.0, l=0.15, fingers=1, tap=False)
    values.update(changes)
    return MosArray(**values)


def cell(**changes):
    values = dict(name="test_island", device=device(), nwell_width=0.85, ptap_width=0.41, pitch=0.36)
    values.update(changes)
    return Island(**values)


def region(drawing, layer):
    drawing.merge()
    return db.Region(drawing.cell.shapes(drawing.layer(layer)))


# Smallest island and a four-finger one with wider rings
SMALL = dict()
WIDE = dict(device=device(w=2.0, l=0.5, fingers=4), nwell_width=1.2, ptap_width=0.8, pitch=0.5, margin=0.5)


def test_narrowest_rings_are_legal():
    print("building the narrowest island", flush=True)
    cell(nwell_width=0.85, ptap_width=0.41, pitch=0.36)


@pytest.mark.parametrize("name, value", [("nwell_width", 0.845), ("nwell_width", 10.005),
                                         ("ptap_width", 0.405), ("ptap_width", 10.005)])
def test_width_just_past_its_limit_is_refused(name, value):
    with pytest.raises(ParameterError, match=rf"^{name} must lie from"):
        cell(**{name: value})


@pytest.mark.parametrize("pitch", [0.355, 5.005])
def test_pitch_just_past_its_limit_is_refused(pitch):
    with pytest.raises(ParameterError, match=r"^pitch must lie from 0.36 to 5 um"):
        cell(pitch=pitch)


@pytest.mark.parametrize("margin", [-0.005, 20.005])
def test_margin_just_past_its_limit_is_refused(margin):
    with pytest.raises(ParameterError, match=r"^margin must lie from 0 to 20 um"):
        cell(margin=margin)


@pytest.mark.parametrize("name, value", [("nwell_width", 0.8501), ("ptap_width", 0.4101), ("margin", 0.0001)])
def test_length_off_the_grid_is_refused(name, value):
    with pytest.raises(ParameterError, match=rf"^{name} = .* off the 5 nm grid"):
        cell(**{name: value})


def test_pfet_device_is_refused():
    with pytest.raises(ParameterError, match="nfet array drawn without its own tap"):
        cell(device=device(type="p"))


def test_device_with_its_own_tap_is_refused():
    with pytest.raises(ParameterError, match="nfet array drawn without its own tap"):
        cell(device=device(tap=True))


def test_device_that_is_no_finger_array_is_refused():
    with pytest.raises(ParameterError, match="device must be a MosArray"):
        cell(device="test_island_device")


def test_wrong_kit_is_refused():
    with pytest.raises(ParameterError, match="nokit"):
        cell(kit="nokit")


@pytest.mark.parametrize("name, value", [("nwell_width", "0.85"), ("ptap_width", None), ("pitch", "0.36"),
                                         ("margin", True)])
def test_non_number_is_refused(name, value):
    with pytest.raises(ParameterError, match=rf"^{name} must lie from"):
        cell(**{name: value})


@pytest.mark.parametrize("changes", [SMALL, WIDE], ids=["small", "wide"])
def test_schematic_lists_the_nfet_devices_on_body_b(changes):
    island_cell = cell(**changes)
    text = island.schematic(island_cell)
    print(text, flush=True)
    devices = [line for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == island_cell.devices == island_cell.device.fingers
    assert all(line.split()[4] == "B" for line in devices)
    assert ".subckt test_island D G S B W" in text
    assert "X1 D G S B test_island_device" in text
    assert island_cell.ports == ["D", "G", "S", "B", "W"]
    assert island_cell.type == "n"


@pytest.mark.parametrize("changes", [SMALL, WIDE], ids=["small", "wide"])
def test_drawing_labels_every_port_on_metal(changes):
    labels = island.draw(cell(**changes)).labels()
    assert sorted(labels) == ["B", "D", "G", "S", "W"]
    assert labels["D"] == [(69, 5)]
    for port in ("G", "S", "B", "W"):
        assert labels[port] == [(68, 5)]


@pytest.mark.parametrize("island_cell", grid.ISLANDS, ids=[cell.name for cell in grid.ISLANDS])
def test_dnwell_encloses_both_rings_and_the_device(island_cell):
    drawing = island.draw(island_cell)
    dnwell = region(drawing, "dnwell")
    assert dnwell.count() == 1
    for layer in ("diff", "poly", "tap", "psdm"):
        outside = region(drawing, layer) - dnwell
        assert outside.is_empty(), f"{layer} reaches outside the dnwell"

    # Keep the dnwell as wide as dnwell.2 asks, which the ring rules already ensure
    box = dnwell.bbox()
    assert min(box.width(), box.height()) >= 3000


@pytest.mark.parametrize("island_cell", grid.ISLANDS, ids=[cell.name for cell in grid.ISLANDS])
def test_nwell_ring_sits_on_the_dnwell_edge(island_cell):
    drawing = island.draw(island_cell)
    dnwell, nwell = region(drawing, "dnwell"), region(drawing, "nwell")
    assert nwell.count() == 1

    # Cover 0.4 um outside and 1.03 um inside the dnwell edge with n-well (nwell.5, nwell.6)
    edge = dnwell.sized(island.NWELL_DNWELL_OVERLAP) - dnwell.sized(-island.DNWELL_NWELL_ENCLOSURE)
    assert (edge - nwell).is_empty()

    # Keep the n-well out of the p-well that holds the device and its p-tap ring
    hole = db.Box(*(round(value * 1000) for value in island_cell.nwell_ring.inner))
    inner = region(drawing, "tap") & db.Region(hole)
    assert inner.count() == 1
    assert inner.separation_check(nwell, island.PTAP_NWELL_SPACE).count() == 0
    assert (inner & nwell).is_empty()
    assert (region(drawing, "diff") & nwell).is_empty()


def test_rings_have_their_inner_boxes():
    island_cell = cell(**WIDE)
    ptap, nwell = island_cell.ptap_ring, island_cell.nwell_ring
    assert ptap.kind == "ptap" and nwell.kind == "nwell"
    gap = 0.8 + island.RING_GAP / 1000
    for index, sign in enumerate((-1, -1, 1, 1)):
        assert nwell.inner[index] == pytest.approx(ptap.inner[index] + sign * gap)


def test_mos_bench_ties_the_wells_as_the_island_expects():
    lines = mos_bench.instance("cell", 0, cell(), "test_island")
    print("\n".join(lines), flush=True)
    assert lines[-1] == "Xcell0 cell_d0 cell_g0 0 0 vdd test_island"

"""Grid, schematic and layout agreement tests"""

import re
import tomllib

import klayout.db as db
import pytest

from gazlet import grid

CELLS = grid.cells()

# Cells of passive devices, which hold no MOS device, and those of them extracted without resistance
PASSIVE = (grid.Resistor, grid.MimArray)
CAPACITANCE_ONLY = (grid.MimArray,)
MOS_CELLS = [cell for cell in CELLS if not isinstance(cell, PASSIVE)]


def gate_count(drawing):
    """Count the channels that the layout draws: poly over diffusion, each merged piece once."""
    drawing.merge()
    poly = db.Region(drawing.cell.shapes(drawing.layer("poly")))
    diff = db.Region(drawing.cell.shapes(drawing.layer("diff")))
    return len(list((poly & diff).merged().each()))


def schematic_count(text):
    return len(re.findall(r"^X\S* .* sky130_fd_pr__[np]fet_01v8 ", text, re.M))


@pytest.mark.parametrize("cell", MOS_CELLS, ids=[cell.name for cell in MOS_CELLS])
def test_schematic_and_layout_agree_on_device_count(cell):
    drawn = gate_count(grid.draw(cell))
    written = schematic_count(grid.schematic(cell))
    print(f"{cell.name}: {drawn} drawn, {written} written")
    assert drawn == written == cell.devices


# Closed rings on each layer of every cell that draws rings: one for a ring cell or a resistor,
# two for an island, and the well band of every n-well ring
RINGED = [*grid.RINGS, *grid.ISLANDS, *grid.RESISTORS]


def expected_rings(cell):
    island = isinstance(cell, grid.Island)
    nwell_ring = isinstance(cell, grid.RingCell) and cell.ring_kind == "nwell"
    taps = 2 if island else 1
    return {"tap": taps, "li": taps, "met1": taps, "nwell": 1 if island or nwell_ring else 0}


def closed_rings(drawing, layer):
    """Count the shapes of a merged drawing's layer that close around exactly one hole."""
    if layer not in drawing.boxes:
        return 0
    region = db.Region(drawing.cell.shapes(drawing.layer(layer)))
    return sum(1 for polygon in region.each() if polygon.holes() == 1)


@pytest.mark.parametrize("cell", RINGED, ids=[cell.name for cell in RINGED])
def test_every_ring_is_closed_on_each_layer(cell):
    drawing = grid.draw(cell)
    drawing.merge()
    found = {layer: closed_rings(drawing, layer) for layer in expected_rings(cell)}
    print(f"{cell.name}: closed rings {found}", flush=True)
    assert found == expected_rings(cell)


def test_configuration_lists_the_grid(root):
    configuration = tomllib.loads((root / "signoff/primitives.toml").read_text())
    assert configuration["library"]["cells"] == [cell.name for cell in CELLS]


def test_grid_meets_the_issue_points():
    arrays = grid.MOS
    for device_type in ("n", "p"):
        points = [array for array in arrays if array.type == device_type]
        assert any(a.l == 0.15 and a.fingers == 1 for a in points)
        assert any(a.l == 0.5 and a.fingers == 4 and a.dummies for a in points)
        assert any(a.l == 1.0 and a.fingers == 8 and a.w >= 2.0 for a in points)
    for kind in ("ptap", "nwell"):
        assert len([ring for ring in grid.RINGS if ring.ring_kind == kind]) >= 2
    assert len(grid.ISLANDS) >= 2
    assert {(cell.rows, cell.columns) for cell in grid.MIMCAPS} >= {(2, 2), (3, 3)}
    assert any(len(cell.names) >= 3 for cell in grid.MIMCAPS)


def test_names_are_unique():
    names = [cell.name for cell in CELLS] + [cell.device.name for cell in [*grid.RINGS, *grid.ISLANDS]]
    assert len(names) == len(set(names))


def test_cells_are_extracted_with_wire_resistance_unless_listed(root):
    configuration = tomllib.loads((root / "signoff/primitives.toml").read_text())
    default = configuration["library"].get("parasitics", "c")
    own = {entry["name"]: entry.get("parasitics", default) for entry in configuration.get("cell", [])}
    for cell in CELLS:
        parasitics = own.get(cell.name, default)
        print(f"{cell.name}: {type(cell).__name__}, parasitics {parasitics}")
        assert parasitics == ("c" if isinstance(cell, CAPACITANCE_ONLY) else "rc"), cell.name

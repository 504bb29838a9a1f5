"""Guard check of the input gates"""

import subprocess
import sys

import klayout.db as db
import pytest

from gazlet import grid, tech
from gazlet.checks import guard
from gazlet.layout import Box, Drawing, pin

# Island around the input device, and a bare nfet for a second, unguarded gate
ISLAND = next(cell for cell in grid.ISLANDS if cell.name == "gazlet_dnw_island_w2_l0p5_f4")
BARE = next(cell for cell in grid.MOS if cell.name == "gazlet_nfet_w1_l0p15_f1")

# Height of the met2 risers above and below the island, in nm
TOP = 7100
BOTTOM = -5000

# Height of the cut slices, in nm
SLICE = 500


def bus(drawing, net):
    """Return the met1 pin boxes of a net, from the left."""
    labels = drawing.cell.shapes(drawing.layout.layer(*tech.LABEL_LAYERS["met1"]))
    points = [shape.text for shape in labels.each() if shape.is_text() and shape.text.string == net]
    boxes = [box for box in drawing.boxes[tech.PIN_LAYERS["met1"]]
             if any(box.left <= text.x <= box.right and box.bottom <= text.y <= box.top for text in points)]
    return sorted(boxes, key=lambda box: box.left)


def riser(drawing, box, end, x=None):
    """Draw a met1 pad on a met1 bus, a via1 in it and a met2 riser from it to the height end; return its x."""
    x = box.centre[0] if x is None else x
    if end > box.top:
        pad = Box(x - 150, box.bottom, x + 150, box.bottom + 340)
    else:
        pad = Box(x - 150, box.top - 340, x + 150, box.top)
    middle = pad.centre[1]
    drawing.rect("met1", pad)
    drawing.rect("via1", Box(x - 75, middle - 75, x + 75, middle + 75))
    drawing.rect("met2", Box(x - 150, min(middle - 130, end), x + 150, max(middle + 130, end)))
    return x


def island_drawing(net="G", label=True, bare=None):
    """Draw the island with a met2 wire from its pin net to an in pin, and a bare nfet left or right of it.

    The bare nfet's gate joins the same wire, so that its gate is a second, unguarded input gate.
    """
    drawing = Drawing("test_guard")
    drawing.place(grid.draw(ISLAND))

    # Run the gate riser up, and the source riser down left of the drain's met2 bus
    if net == "S":
        end, xs = BOTTOM, [riser(drawing, bus(drawing, "S")[0], BOTTOM, x=300)]
    else:
        end, xs = TOP, [riser(drawing, bus(drawing, net)[0], TOP)]

    # Place the bare nfet and join its gate
    if bare:
        width = grid.draw(BARE).extent().width
        dx = 12000 if bare == "right" else -12000 - width
        drawing.place(grid.draw(BARE), dx=dx)
        gates = bus(drawing, "G")
        xs.append(riser(drawing, gates[-1] if bare == "right" else gates[0], TOP))

    # Join the risers at the in pin
    if label:
        bottom = end - 500 if end > 0 else end
        pin(drawing, "met2", "in", Box(min(xs) - 400, bottom, max(xs) + 400, bottom + 500))
    return drawing


def write(drawing, folder, name):
    return drawing.write(folder / f"{name}.gds")


class Edit:
    """A GDS read for editing, with each drawn layer as a Region."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*tech.LAYERS[name]))

    def __getitem__(self, name):
        return db.Region(self.shapes(name)).merged()

    def __setitem__(self, name, region):
        shapes = self.shapes(name)
        shapes.clear()
        shapes.insert(region)

    def write(self, path):
        self.layout.write(str(path))
        return path


def gate_boxes(path):
    """Return the bbox of each gate (poly over diff) of a GDS, from the left, found without the check."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    return sorted((polygon.bbox() for polygon in (poly & diff).merged().each()), key=lambda box: box.left)


def shown(box):
    """Return a gate's centre as the check writes it."""
    centre = box.center()
    return f"({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um"


def run(path):
    """Run the check; return its code, every line it printed, and its FAIL lines by the part they name."""
    printed = []

    def report(line):
        printed.append(line)
        print(line, flush=True)

    code, lines = guard.check(path, report=report)
    named = {part: [line for line in lines if line.startswith(f"FAIL guard: {part} missing")] for part in guard.PARTS}
    return code, printed, named


@pytest.fixture(scope="module")
def intact(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard")
    return write(island_drawing(), folder, "intact")


# Intact island

def test_intact_island_passes(intact):
    print("intact island, in wired to its gate bus on met2: expect exit 0", flush=True)
    code, lines, _ = run(intact)
    assert code == 0
    assert lines[-1].startswith("PASS guard: all 4 gates")


# P-tap ring

def test_deleted_ptap_ring_fails(intact, tmp_path):
    print("p-tap ring deleted (its tap and psdm): expect the p-tap ring named at every gate", flush=True)
    layers = Edit(intact)
    layers["tap"] = layers["tap"] - layers["psdm"]
    layers["psdm"] = db.Region()
    code, _, named = run(layers.write(tmp_path / "ptap_deleted.gds"))
    assert code == 1
    assert len(named["p-tap ring"]) == 4
    assert not named["deep n-well"] and not named["n-well ring"]


@pytest.mark.parametrize("gap", [SLICE, tech.GRID_NM])
def test_gap_in_ptap_ring_fails(intact, tmp_path, gap):
    print(f"{gap} nm slice of tap removed across the right side of the p-tap ring: expect the p-tap ring named",
          flush=True)

    # Cut the right side from inside the ring to past its outer edge
    left, bottom, right, top = (round(value * 1000) for value in ISLAND.ptap_ring.inner)
    middle = (bottom + top) // 2
    width = round(ISLAND.ptap_width * 1000)
    cut = db.Box(right - 100, middle - gap // 2, right + width + 100, middle - gap // 2 + gap)
    layers = Edit(intact)
    layers["tap"] = layers["tap"] - db.Region(cut)
    code, _, named = run(layers.write(tmp_path / "ptap_gap.gds"))
    assert code == 1
    assert len(named["p-tap ring"]) == 4
    assert not named["deep n-well"] and not named["n-well ring"]


# Deep n-well

def test_deleted_dnwell_fails(intact, tmp_path):
    print("dnwell deleted: expect the deep n-well named at every gate", flush=True)
    layers = Edit(intact)
    layers["dnwell"] = db.Region()
    code, _, named = run(layers.write(tmp_path / "dnwell_deleted.gds"))
    assert code == 1
    assert len(named["deep n-well"]) == 4
    assert not named["p-tap ring"]


@pytest.mark.parametrize("side", ["right", "left"])
def test_shrunk_dnwell_names_the_gate_outside(intact, tmp_path, side):
    gates = gate_boxes(intact)
    outside = gates[-1] if side == "right" else gates[0]
    print(f"dnwell shrunk from the {side} to leave the gate at {shown(outside)} outside: expect the deep n-well "
          "named at that gate only", flush=True)
    layers = Edit(intact)
    whole = layers["dnwell"].bbox()
    if side == "right":
        edge = (gates[-2].right + gates[-1].left) // 2
        kept = db.Box(whole.left, whole.bottom, edge, whole.top)
    else:
        edge = (gates[0].right + gates[1].left) // 2
        kept = db.Box(edge, whole.bottom, whole.right, whole.top)
    layers["dnwell"] = db.Region(kept)
    code, _, named = run(layers.write(tmp_path / f"dnwell_shrunk_{side}.gds"))
    assert code == 1
    assert len(named["deep n-well"]) == 1
    assert shown(outside) in named["deep n-well"][0]

    # Fail the n-well ring too, which leaves the dnwell on that side
    assert len(named["n-well ring"]) == 4
    assert all("inside or over the dnwell edge" in line for line in named["n-well ring"])


@pytest.mark.parametrize("inset, outside", [(0, False), (tech.GRID_NM, True)])
def test_dnwell_edge_on_and_just_inside_a_gate(intact, tmp_path, inset, outside):
    gates = gate_boxes(intact)
    print(f"dnwell right edge {inset} nm inside the right edge of the last gate: expect its deep n-well "
          f"{'missing' if outside else 'present'}", flush=True)
    layers = Edit(intact)
    whole = layers["dnwell"].bbox()
    layers["dnwell"] = db.Region(db.Box(whole.left, whole.bottom, gates[-1].right - inset, whole.top))
    code, _, named = run(layers.write(tmp_path / "dnwell_edge.gds"))
    assert code == 1
    assert [shown(gates[-1]) in line for line in named["deep n-well"]] == ([True] if outside else [])


# N-well ring

def nwell_cut(intact):
    """Return a slice box through the left side of the n-well ring, from outside its nwell into its hole."""
    layers = Edit(intact)
    [ring] = layers["nwell"].each()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    middle = hole.center().y
    return db.Box(ring.bbox().left - 100, middle - SLICE // 2, hole.left + 50, middle + SLICE // 2)


def test_cut_nwell_ring_fails(intact, tmp_path):
    print(f"{SLICE} nm slice of nwell and tap removed across the left side of the n-well ring: expect the "
          "n-well ring named", flush=True)
    cut = db.Region(nwell_cut(intact))
    layers = Edit(intact)
    layers["nwell"] = layers["nwell"] - cut
    layers["tap"] = layers["tap"] - cut
    code, _, named = run(layers.write(tmp_path / "nwell_cut.gds"))
    assert code == 1
    assert len(named["n-well ring"]) == 4
    assert all("no closed nwell ring" in line for line in named["n-well ring"])
    assert not named["p-tap ring"] and not named["deep n-well"]


def test_cut_nwell_tie_fails(intact, tmp_path):
    print(f"{SLICE} nm slice of tap removed across the n-well ring's tie, its nwell kept: expect the n-well "
          "ring named for its tie", flush=True)
    cut = db.Region(nwell_cut(intact))
    layers = Edit(intact)
    layers["tap"] = layers["tap"] - cut
    code, _, named = run(layers.write(tmp_path / "nwell_tie_cut.gds"))
    assert code == 1
    assert len(named["n-well ring"]) == 4
    assert all("tap and nsdm" in line for line in named["n-well ring"])


# Unreadable files

def test_missing_file_cannot_run(tmp_path):
    print("GDS that does not exist: expect exit 2", flush=True)
    code, lines = guard.check(tmp_path / "absent.gds")
    assert code == 2
    assert "no such GDS file" in lines[-1]


@pytest.mark.parametrize("kind", ["truncated", "text"])
def test_garbled_file_cannot_run(intact, tmp_path, kind):
    print(f"{kind} GDS: expect exit 2", flush=True)
    path = tmp_path / f"{kind}.gds"
    if kind == "truncated":
        path.write_bytes(intact.read_bytes()[:3000])
    else:
        path.write_text("this is not a layout\n")
    code, lines = guard.check(path)
    assert code == 2
    assert "not a readable GDS file" in lines[-1]


def test_file_with_two_top_cells_cannot_run(tmp_path):
    print("GDS with two top cells: expect exit 2", flush=True)
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    code, lines = guard.check(path)
    assert code == 2
    assert "2 top cells, not one" in lines[-1]


# Input pin and net

def test_layout_without_in_pin_fails(tmp_path):
    print("island without an in label: expect the pin named", flush=True)
    code, lines = guard.check(write(island_drawing(label=False), tmp_path, "no_pin"))
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("FAIL guard: pin in missing")


def test_in_label_on_no_metal_fails(intact, tmp_path):
    print("in label moved 20 um up, off every met2 shape: expect the pin named", flush=True)
    layers = Edit(intact)
    shapes = layers.top.shapes(layers.layout.layer(*tech.LABEL_LAYERS["met2"]))
    [label] = [shape for shape in shapes.each() if shape.is_text() and shape.text.string == "in"]
    label.text = label.text.moved(0, 20000)
    code, lines = guard.check(layers.write(tmp_path / "stray_label.gds"))
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("FAIL guard: pin in at") and "on no met2 shape" in lines[0]


@pytest.mark.parametrize("label_in_top", [True, False])
def test_hierarchy_is_flattened_and_only_top_labels_count(intact, tmp_path, label_in_top):
    where = "in the top cell" if label_in_top else "inside the placed cell"
    print(f"island moved into a placed cell, moved by (10, 5) um, with the in label {where}: expect "
          f"{'a pass' if label_in_top else 'the pin named'}", flush=True)
    # Move every shape into a placed cell
    layers = Edit(intact)
    child = layers.layout.create_cell("test_guard_island")
    for index in layers.layout.layer_indexes():
        child.shapes(index).insert(layers.top.shapes(index))
        layers.top.shapes(index).clear()
    layers.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(10000, 5000))))

    # Move the in label back up
    if label_in_top:
        index = layers.layout.layer(*tech.LABEL_LAYERS["met2"])
        [label] = [shape for shape in child.shapes(index).each() if shape.is_text() and shape.text.string == "in"]
        layers.top.shapes(index).insert(label.text.moved(10000, 5000))
        child.shapes(index).erase(label)
    code, lines, _ = run(layers.write(tmp_path / "placed.gds"))
    if label_in_top:
        assert code == 0
        assert lines[-1].startswith("PASS guard: all 4 gates")
    else:
        assert code == 1
        assert lines[-1].startswith("FAIL guard: pin in missing")


def test_in_on_a_net_without_gates_fails(tmp_path):
    print("in wired to the island's source bus, which reaches diff but no poly: expect no input gate", flush=True)
    code, lines = guard.check(write(island_drawing(net="S"), tmp_path, "in_on_source"))
    assert code == 1
    assert lines == ["FAIL guard: input gate missing: the in net reaches no poly over diff"]


@pytest.mark.parametrize("via3_on_capm, reached", [(True, False), (False, True)])
def test_flood_stops_at_a_mim_capacitor(tmp_path, via3_on_capm, reached):
    where = "on capm, the MiM top plate" if via3_on_capm else "beside capm, on the met3 plate"
    print(f"in on met4, a via3 {where}, the met3 plate wired to an nfet gate: expect the gate "
          f"{'reached' if reached else 'not reached'}", flush=True)
    drawing = Drawing("test_guard")
    drawing.place(grid.draw(BARE))
    x = riser(drawing, bus(drawing, "G")[0], 4000)

    # Wire the gate to the met3 plate
    drawing.rect("met2", Box(x - 300, 3600, x + 300, 4200))
    drawing.rect("via2", Box(x - 100, 3800, x + 100, 4000))
    drawing.rect("met3", Box(x - 2000, 3500, x + 3000, 8500))

    # Draw the top plate and its via3
    drawing.rect("capm", Box(x - 1500, 5000, x + 1500, 8000))
    cut_x = x if via3_on_capm else x + 2300
    drawing.rect("via3", Box(cut_x - 100, 6400, cut_x + 100, 6600))
    pin(drawing, "met4", "in", Box(x - 1500, 5500, x + 2600, 7500))
    code, lines = guard.check(write(drawing, tmp_path, "mim"))
    assert code == 1
    assert (lines != ["FAIL guard: input gate missing: the in net reaches no poly over diff"]) is reached


@pytest.mark.parametrize("marked, reached", [(True, False), (False, True)])
def test_flood_stops_at_a_poly_resistor(tmp_path, marked, reached):
    print(f"in on a poly head that runs {'through a res_xhigh_po body marker ' if marked else ''}into an nfet's "
          f"gate strap: expect the gate {'reached' if reached else 'not reached'}", flush=True)
    drawing = Drawing("test_guard")
    drawing.place(grid.draw(BARE))

    # Run poly out of the gate strap, through the body marker
    strap = max(drawing.boxes["poly"], key=lambda box: box.width)
    drawing.rect("poly", Box(strap.right, strap.bottom, strap.right + 4500, strap.top))
    if marked:
        drawing.rect("poly_resistor", Box(strap.right + 1000, strap.bottom - 50, strap.right + 3000, strap.top + 50))

    # Contact the far head up to met1
    head = strap.right + 4250
    middle = (strap.bottom + strap.top) // 2
    middle -= middle % tech.GRID_NM
    for cut in ("licon", "mcon"):
        drawing.rect(cut, Box(head - 85, middle - 85, head + 85, middle + 85))
    drawing.rect("li", Box(head - 165, middle - 85, head + 165, middle + 85))
    pin(drawing, "met1", "in", Box(head - 250, middle - 200, head + 250, middle + 200))
    code, lines = guard.check(write(drawing, tmp_path, "resistor"))
    assert code == 1
    assert (lines != ["FAIL guard: input gate missing: the in net reaches no poly over diff"]) is reached


# Every gate judged

@pytest.mark.parametrize("bare", ["right", "left"])
def test_unguarded_gate_is_named_in_either_order(tmp_path, bare):
    print(f"island and a bare nfet to its {bare}, both gates on in: expect the bare gate named for every part "
          "and no island gate", flush=True)
    path = write(island_drawing(bare=bare), tmp_path, f"bare_{bare}")
    gates = gate_boxes(path)
    unguarded = gates[-1] if bare == "right" else gates[0]
    code, lines, named = run(path)
    assert code == 1
    assert len(gates) == 5
    assert any(line.endswith("reaches 5 gates") for line in lines)
    for part in guard.PARTS:
        assert len(named[part]) == 1
        assert shown(unguarded) in named[part][0]


# Command line

@pytest.mark.parametrize("case, code", [("intact", 0), ("deleted", 1), ("missing", 2)])
def test_command_line_exit_codes(intact, tmp_path, root, case, code):
    print(f"python3 -m gazlet.checks.guard on the {case} layout: expect exit {code}", flush=True)
    path = {"intact": intact, "missing": tmp_path / "absent.gds"}.get(case)
    if case == "deleted":
        layers = Edit(intact)
        layers["dnwell"] = db.Region()
        path = layers.write(tmp_path / "dnwell_deleted.gds")
    done = subprocess.run([sys.executable, "-m", "gazlet.checks.guard", str(path)], cwd=root,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout, end="", flush=True)
    assert done.returncode == code
    assert done.stdout.startswith(f"guard: reading {path}")

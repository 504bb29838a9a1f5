"""Common-centroid pair tests"""

import importlib.util
import re
import shutil
import subprocess
from fractions import Fraction

import pytest

from gazlet import grid
from gazlet.benches import pair as bench
from gazlet.checks import cuts
from gazlet.primitives import pair
from gazlet.primitives.checks import ParameterError
from gazlet.primitives.mos import MosArray
from gazlet.primitives.pair import Pair

FAULT = "tests/faults/pair_length.patch"


def make(**changes):
    values = dict(name="test_pair", type="n", w=2.0, l=0.5, fingers=2)
    values.update(changes)
    return Pair(**values)



def gate_fingers(drawing):
    """Return the poly boxes that cross each diffusion row, bottom row first, each row left to right."""
    rows = []
    for diff in sorted(drawing.boxes["diff"], key=lambda box: box.bottom):
        crossing = [box for box in drawing.boxes["poly"]
                    if box.bottom < diff.bottom and box.top > diff.top and diff.left < box.left < diff.right]
        rows.append(sorted(crossing, key=lambda box: box.left))
    return rows


# Parameter checks

@pytest.mark.parametrize("name, value", [
    ("w", 1.155), ("w", 100.005),
    ("l", 0.145), ("l", 20.005),
    ("fingers", 0), ("fingers", 34),
])
def test_just_past_each_limit_names_parameter_and_range(name, value):
    with pytest.raises(ParameterError, match=rf"^{name} must lie from \S+ to \S+"):
        make(**{name: value})


@pytest.mark.parametrize("name, value", [("w", 1.16), ("w", 100.0), ("l", 0.15), ("l", 20.0),
                                         ("fingers", 2), ("fingers", 32)])
def test_each_limit_itself_is_legal(name, value):
    make(**{name: value})


def test_narrowest_finger_holds_the_three_tracks():
    # Three tracks of 280 nm at a 420 nm pitch, and 160 nm of via1 reach past the outer two
    assert pair.MIN_WIDTH == 1160
    with pytest.raises(ParameterError, match="w must lie from 1.16 to 100 um"):
        make(w=1.0)


@pytest.mark.parametrize("fingers", [3, 5, 31])
def test_odd_fingers_are_refused(fingers):
    with pytest.raises(ParameterError, match="fingers must be even"):
        make(fingers=fingers)


def test_unknown_type_names_the_choices():
    with pytest.raises(ParameterError, match="type must be one of 'n', 'p'"):
        make(type="q")


def test_made_up_kit_is_refused():
    with pytest.raises(ParameterError, match="kit must be 'sky130'.*'nokit'"):
        make(kit="nokit")


@pytest.mark.parametrize("name, value", [("w", 2.001), ("l", 0.5003)])
def test_off_grid_size_is_refused(name, value):
    with pytest.raises(ParameterError, match="grid"):
        make(**{name: value})


def test_odd_gate_length_is_refused():
    with pytest.raises(ParameterError, match="multiple of 10 nm"):
        make(l=0.155)


@pytest.mark.parametrize("name, value", [("w", "2"), ("w", None), ("l", "0.5"), ("l", True),
                                         ("fingers", 2.0), ("fingers", "2"), ("fingers", True)])
def test_non_number_inputs_are_refused(name, value):
    with pytest.raises(ParameterError, match=name):
        make(**{name: value})


def test_missing_parameter_is_refused():
    with pytest.raises(TypeError):
        Pair("test_pair", "n", 2.0, 0.5)


# Pattern

@pytest.mark.parametrize("fingers, first, second", [
    (2, "AB", "BA"),
    (4, "ABBA", "BAAB"),
    (6, "ABBAAB", "BAABBA"),
    (8, "ABBAABBA", "BAABBAAB"),
])
def test_rows_match_the_paper_patterns(fingers, first, second):
    rows = pair.pattern(make(fingers=fingers))
    print(f"{fingers} fingers: {' '.join(''.join(row) for row in rows)}")
    assert ["".join(row) for row in rows] == [first, second]


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_every_gate_has_its_drain_on_one_side_and_the_tail_on_the_other(fingers):
    for devices in pair.pattern(make(fingers=fingers)):
        nets = pair.region_nets(devices)
        print(" ".join(nets))
        assert nets[0] == nets[-1] == "S"
        for index, device in enumerate(devices, 1):
            assert sorted((nets[index], nets[index + 1])) == sorted(("D" + device, "S"))


@pytest.mark.parametrize("type_", ["n", "p"])
@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_both_devices_share_one_centroid(type_, fingers):
    cell = make(type=type_, fingers=fingers)
    drawing = pair.draw(cell)
    rows = gate_fingers(drawing)
    assert [len(row) for row in rows] == [fingers + 2, fingers + 2]
    sums = {"A": [Fraction(0), Fraction(0), 0], "B": [Fraction(0), Fraction(0), 0]}
    for gates, devices in zip(rows, pair.pattern(cell)):

        # Drop the end dummies
        for box, device in zip(gates[1:-1], devices):
            x, y = box.centre
            diff = next(row for row in drawing.boxes["diff"] if row.left < x < row.right and row.bottom < y < row.top)
            sums[device][0] += x
            sums[device][1] += diff.centre[1]
            sums[device][2] += 1
    centroids = {device: (total_x / count, total_y / count) for device, (total_x, total_y, count) in sums.items()}
    print(f"{type_} {fingers} fingers: centroids {centroids}")
    assert sums["A"][2] == sums["B"][2] == fingers
    assert centroids["A"] == centroids["B"]


def test_rows_are_mirror_images():
    drawing = pair.draw(make(fingers=4))
    lower, upper = gate_fingers(drawing)
    assert [(box.left, box.right) for box in lower] == [(box.left, box.right) for box in upper]
    first, second = sorted(drawing.boxes["diff"], key=lambda box: box.bottom)
    assert first.bottom == -second.top and first.top == -second.bottom


# Drawing

@pytest.mark.parametrize("type_", ["n", "p"])
def test_every_port_is_labelled(type_):
    cell = make(type=type_)
    assert set(pair.draw(cell).labels()) == set(cell.ports)


def test_drain_straps_have_equal_length():
    drawing = pair.draw(make(fingers=4))
    straps = {}
    for box in drawing.boxes["met3"]:
        straps.setdefault(box.left, box)
    heights = sorted(box.height for box in straps.values())
    print(f"met3 strap heights {heights} nm")
    centre = drawing.extent(["diff"]).centre[0]
    drain_a = straps[centre - pair.STRAP_PITCH - pair.STRAP // 2]
    drain_b = straps[centre + pair.STRAP_PITCH - pair.STRAP // 2]
    assert drain_a.height == drain_b.height
    assert drain_a.bottom == -drain_b.top


@pytest.mark.parametrize("cell", grid.PAIRS, ids=[cell.name for cell in grid.PAIRS])
def test_both_devices_have_alike_wiring(cell):
    census = cuts.drawn(pair.draw(cell))
    counts = census.counts()
    for first, second in (("DA", "DB"), ("GA", "GB")):
        print(f"{cell.name} {first}: {counts[first]} {census.areas[first]}", flush=True)
        print(f"{cell.name} {second}: {counts[second]} {census.areas[second]}", flush=True)
        assert counts[first] == counts[second]
        assert census.areas[first] == census.areas[second]


def test_pfet_pair_has_one_well_over_both_rows_and_the_tap():
    drawing = pair.draw(make(type="p"))
    well = drawing.extent(["nwell"])
    for box in [*drawing.boxes["diff"], *drawing.boxes["tap"]]:
        assert well.left < box.left and box.right < well.right and well.bottom < box.bottom and box.top < well.top
    assert "nwell" not in pair.draw(make(type="n")).boxes


@pytest.mark.parametrize("width, expected", [(1.16, 3), (2.0, 5), (4.0, 11)])
def test_each_source_and_drain_column_is_odd(width, expected):
    drawing = pair.draw(make(w=width))
    columns = {}
    for diff in drawing.boxes["diff"]:
        for box in drawing.boxes["licon"]:
            if diff.left < box.left < diff.right and diff.bottom <= box.bottom and box.top <= diff.top:
                key = (box.centre[0], diff.bottom)
                columns[key] = columns.get(key, 0) + 1
    print(f"w = {width} um: licons per column {sorted(set(columns.values()))}")
    assert set(columns.values()) == {expected}


# Schematic

@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_schematic_has_one_line_per_finger_and_dummy(fingers):
    cell = make(fingers=fingers)
    text = pair.schematic(cell)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == cell.devices == 2 * fingers + 4
    assert sum(words[1:4] == ["DA", "GA", "S"] for words in devices) == fingers
    assert sum(words[1:4] == ["DB", "GB", "S"] for words in devices) == fingers
    dummies = [words for words in devices if words[0].startswith("XDUMMY")]
    assert len(dummies) == 4
    assert all(words[2:4] == ["S", "S"] for words in dummies)
    assert sorted(words[1] for words in dummies) == ["DA", "DA", "DB", "DB"]
    assert "m=" not in text.lower()


def test_schematic_ports_follow_the_pair_ports():
    cell = make()
    assert cell.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    assert f".subckt test_pair {' '.join(cell.ports)}\n" in pair.schematic(cell)


def test_pfet_schematic_uses_pfet_model():
    text = pair.schematic(make(type="p", w=1.5, l=0.3))
    assert re.search(r"^XMA1_1 DA GA S B sky130_fd_pr__pfet_01v8 W=1.5 L=0.3$", text, re.M)


# Bench deck

# One pair of each type, as the grid holds them
CELLS = [Pair("gazlet_npair_w2_l0p5_f2", "n", 2.0, 0.5, 2), Pair("gazlet_ppair_w2_l0p5_f4", "p", 2.0, 0.5, 4)]


def test_deck_instantiates_each_cell_and_its_reference():
    deck = bench.deck(CELLS)
    assert deck.startswith("* pair bench")
    for cell in CELLS:
        assert re.search(rf"^Xcell\d+ .* {cell.name}$", deck, re.M), cell.name
        assert re.search(rf"^Xreference\d+ .* reference_{cell.name}$", deck, re.M), cell.name
        assert f".subckt reference_{cell.name} " in deck
        assert f".subckt {cell.name} " not in deck


def test_deck_prints_one_offset_per_cell_on_one_thread():
    deck = bench.deck(CELLS)
    assert deck.count("print offset_mv") == len(CELLS)
    assert deck.count("print reference_offset_mv") == len(CELLS)
    assert "set num_threads=1" in deck
    assert deck.rstrip().endswith(".end")


def test_deck_feeds_both_loads_alike():
    deck = bench.deck(CELLS)
    for index in range(len(CELLS)):
        loads = re.findall(rf"^Rcell{index}_[ab] .* (\S+)$", deck, re.M)
        assert len(loads) == 2 and loads[0] == loads[1]


def test_nfet_pair_sinks_its_tail_and_pfet_pair_sources_it():
    deck = bench.deck(CELLS)
    assert "Icell0_tail cell0_s 0 2e-05" in deck
    assert re.search(r"^Xcell0 cell0_da cell0_db cell0_ga cell0_gb cell0_s 0 gazlet_npair_w2_l0p5_f2$", deck, re.M)
    assert "Icell1_tail vdd cell1_s 4e-05" in deck
    assert re.search(r"^Xcell1 cell1_da cell1_db cell1_ga cell1_gb cell1_s vdd gazlet_ppair_w2_l0p5_f4$", deck, re.M)


def test_loop_drives_gb_from_the_drain_difference():
    deck = bench.deck(CELLS)
    assert re.search(r"^Ecell0_loop cell0_loop 0 cell0_db cell0_da \S+$", deck, re.M)
    assert "Vcell0_gb cell0_gb cell0_loop 1" in deck
    assert "Vcell0_ga cell0_ga 0 1" in deck


def test_empty_deck_is_refused():
    with pytest.raises(ValueError, match="no cells to measure"):
        bench.deck([])


def test_deck_refuses_a_cell_that_is_no_pair():
    with pytest.raises(TypeError, match="not a Pair"):
        bench.deck([MosArray("test_array", "n", 1.0, 0.15, 1)])


# Fault patch

def test_fault_patch_says_it_is_a_deliberate_test_bug(root):
    head = (root / FAULT).read_text().splitlines()[:3]
    print("\n".join(head))
    assert any("deliberate test bug" in line.lower() for line in head)


def test_fault_patch_touches_only_the_pair_generator(root):
    text = (root / FAULT).read_text()
    touched = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    removed = re.findall(r"^--- a/(\S+)", text, re.M)
    assert touched == removed == ["gazlet/primitives/pair.py"]


def test_fault_patch_shortens_one_device_of_one_pair(root, tmp_path):
    # Apply the patch to a copy of the generator, never to the tree. Without the patch tool the test fails.
    target = tmp_path / "gazlet" / "primitives"
    target.mkdir(parents=True)
    shutil.copy(root / "gazlet" / "primitives" / "pair.py", target / "pair.py")
    subprocess.run(["patch", "-p1", "-s", "-i", str(root / FAULT)], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("patched_pair", target / "pair.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)

    # Compare the drawn gate lengths of every grid point
    changed = []
    for cell in [*CELLS, Pair("test_npair_f4", "n", 2.0, 0.5, 4), Pair("test_ppair_f2", "p", 2.0, 0.5, 2)]:
        clean = [box.width for row in gate_fingers(pair.draw(cell)) for box in row]
        twin = patched.Pair(cell.name, cell.type, cell.w, cell.l, cell.fingers)
        faulty = [box.width for row in gate_fingers(patched.draw(twin)) for box in row]
        print(f"{cell.name}: gate widths {sorted(set(faulty))} nm against {sorted(set(clean))} nm")
        if faulty != clean:
            changed.append(cell.name)
        assert patched.schematic(cell) == pair.schematic(cell)
    assert changed == ["gazlet_npair_w2_l0p5_f2"]

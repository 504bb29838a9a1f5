"""xschem netlisting tests"""

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gazlet import schematics
from gazlet.benches import models
from gazlet.schematics import SchematicError

# Locate the test schematics
FOLDER = Path(__file__).resolve().parent / "xschem"
SIZES = FOLDER / "sizes.toml"
MIRROR = FOLDER / "gazlet_test_mirror.sch"
PAIR = FOLDER / "gazlet_test_pair.sch"
BENCH = FOLDER / "test_pair_op.sch"

# Start an empty schematic
HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# Place one labelled nfet
NFET = ("C {{sky130_fd_pr/nfet_01v8.sym}} 0 0 0 0 {{name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}}\n"
        "C {{lab_pin.sym}} 20 -30 0 1 {{name=l1 lab={drain}}}\n"
        "C {{lab_pin.sym}} -20 0 0 0 {{name=l2 lab={gate}}}\n"
        "C {{lab_pin.sym}} 20 30 0 1 {{name=l3 lab=vss}}\n"
        "C {{lab_pin.sym}} 20 0 0 1 {{name=l4 lab=vss}}\n")

# Declare the nfet cell's ports
PORTS = ("C {ipin.sym} -100 -100 0 0 {name=p1 lab=g}\n"
         "C {iopin.sym} -100 -80 0 0 {name=p2 lab=d}\n"
         "C {iopin.sym} -100 -60 0 0 {name=p3 lab=vss}\n")


def symbol(pins):
    """Return the text of a bare subcircuit symbol with its (name, direction) pins in the given order."""
    boxes = "".join(f"B 5 -2.5 {20 * index - 2.5} 2.5 {20 * index + 2.5} {{name={pin} dir={direction}}}\n"
                    for index, (pin, direction) in enumerate(pins))
    return ('v {xschem version=3.4.7 file_version=1.2}\nG {}\n'
            'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=X1"\n}\nV {}\nS {}\nE {}\n' + boxes)


def subcircuit(text, name):
    """Return the logical lines of one .subckt block of a netlist, its .subckt line first."""
    lines = schematics.logical_lines(text)
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end]


def symbol_pins(path):
    """Return the pin names of a symbol in netlist order: sim_pinnumber where given, else file order."""
    pins = re.findall(r"^B 5 .*\{name=(\S+)(.*)\}$", path.read_text(), re.M)
    numbers = [re.search(r"sim_pinnumber=(\d+)", rest) for _, rest in pins]
    order = sorted(range(len(pins)), key=lambda index: int(numbers[index].group(1)) if numbers[index] else index)
    return [pins[index][0] for index in order]


def schematic_ports(path):
    """Return the labels of a schematic's ipin, opin and iopin instances in file order."""
    return re.findall(r"^C \{i?o?pin\.sym\} .*lab=(\S+)\}$", path.read_text(), re.M)


def series_path(segments):
    """Return the nets of a chain of two-pin segments from one end to the other.

    Each segment must share one net with the next, and no net may join more than two segments.
    """
    first, second = segments[0]
    path = [first, second] if second in segments[1] else [second, first]
    for pair in segments[1:]:
        if path[-1] not in pair:
            raise AssertionError(f"segment {pair} does not continue the chain at {path[-1]}")
        path.append(pair[1] if pair[0] == path[-1] else pair[0])
    if len(set(path)) != len(path):
        raise AssertionError(f"chain {path} meets itself")
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Netlist the test mirror, the test pair and the test bench once for the module."""
    folder = tmp_path_factory.mktemp("netlists")
    texts = {}
    for schematic, keep in ((MIRROR, ()), (PAIR, ()), (BENCH, ("vdd",))):
        print(f"netlisting {schematic.name}", flush=True)
        out = schematics.netlist(schematic, folder / f"{schematic.stem}.spice", SIZES, keep, folder / "work")
        texts[schematic.stem] = out.read_text()
    return texts


def test_cell_gets_every_size_from_the_file(built):
    text = built["gazlet_test_mirror"]
    print(text.splitlines()[0])
    assert "{" not in text and "}" not in text
    assert "L=1 W=2 nf=1" in text
    assert "W=0.35 L=20 mult=1 m=1" in text
    assert "W=5 L=5 MF=1 m=1" in text


def test_cell_title_names_the_schematic_and_sizes(built):
    title = built["gazlet_test_mirror"].splitlines()[0]
    print(title)
    assert title.startswith("* gazlet_test_mirror: netlisted by xschem from ")
    assert title.endswith("sizes.toml")
    assert "/" not in "".join(line for line in built["gazlet_test_pair"].splitlines() if "_path:" in line)


def test_vector_instance_writes_one_line_per_finger(built):
    lines = subcircuit(built["gazlet_test_mirror"], "gazlet_test_mirror")
    fets = [line.split()[:5] for line in lines if " sky130_fd_pr__nfet_01v8 " in line]
    print(fets)
    assert fets == [["XM1", "in", "in", "vss", "vss"],
                    ["XM[2]", "out", "in", "vss", "vss"],
                    ["XM[3]", "out", "in", "vss", "vss"]]
    assert [re.findall(r" m=(\S+)", line) for line in lines if "sky130_fd_pr__" in line] == [["1"]] * 7


def test_subcircuit_vector_has_no_multiplier(built):
    lines = subcircuit(built["gazlet_test_pair"], "gazlet_test_pair")
    copies = [line for line in lines if line.split()[-1] == "gazlet_test_mirror"]
    print(copies)
    assert copies == ["X[1] a in vss vss gazlet_test_mirror", "X[2] b in vss vss gazlet_test_mirror"]


@pytest.mark.parametrize("schematic", [MIRROR, PAIR], ids=lambda path: path.stem)
def test_subcircuit_ports_follow_the_symbol(built, schematic):
    ports = subcircuit(built[schematic.stem], schematic.stem)[0].split()[2:]
    pins = symbol_pins(schematic.with_suffix(".sym"))
    print(f"{schematic.stem}: ports {ports}, symbol {pins}, schematic {schematic_ports(schematic)}")
    assert ports == pins

    # Check that the schematic order differs
    assert schematic_ports(schematic) != pins


def test_sim_pinnumber_sets_the_port_order(tmp_path):
    """Number the mirror's pins backwards and check the .subckt line."""
    shutil.copy(MIRROR, tmp_path)
    symbol_text = MIRROR.with_suffix(".sym").read_text()
    for number, pin in enumerate(["vss", "tap", "in", "out"], 1):
        symbol_text = symbol_text.replace(f"{{name={pin} ", f"{{name={pin} sim_pinnumber={number} ")
    (tmp_path / MIRROR.with_suffix(".sym").name).write_text(symbol_text)
    text = schematics.netlist(tmp_path / MIRROR.name, tmp_path / "out.spice", SIZES).read_text()
    line = subcircuit(text, "gazlet_test_mirror")[0]
    print(line)
    assert line == ".subckt gazlet_test_mirror vss tap in out"
    assert symbol_pins(tmp_path / MIRROR.with_suffix(".sym").name) == ["vss", "tap", "in", "out"]


def test_chain_nets_come_out_in_series(built):
    lines = subcircuit(built["gazlet_test_mirror"], "gazlet_test_mirror")
    segments = [line.split() for line in lines if " sky130_fd_pr__res_xhigh_po " in line]
    print([words[:4] for words in segments])
    assert [words[0] for words in segments] == ["XR[1]", "XR[2]", "XR[3]"]
    assert all(words[3] == "vss" for words in segments)
    assert series_path([(words[1], words[2]) for words in segments]) == ["in", "rf[1]", "rf[2]", "tap"]


def test_series_path_refuses_a_broken_chain():
    with pytest.raises(AssertionError, match="does not continue"):
        series_path([("in", "rf[1]"), ("rf[2]", "tap")])
    with pytest.raises(AssertionError, match="meets itself"):
        series_path([("in", "rf[1]"), ("rf[1]", "in")])


def test_pair_holds_each_subcircuit_once(built):
    text = built["gazlet_test_pair"]
    heads = re.findall(r"^\.subckt (\S+)", text, re.M)
    print(heads)
    assert heads == ["gazlet_test_pair", "gazlet_test_mirror"]
    assert text.count("\n.ends") == 2
    assert not re.search(r"^\.end$", text, re.M)


def test_bench_is_a_plain_deck(built):
    text = built["test_pair_op"]
    lines = text.splitlines()
    print("\n".join(lines[:5]))
    assert lines[0].startswith("* test_pair_op: netlisted by xschem from ")
    assert lines[-1] == ".end"
    assert not re.search(r"^\.subckt test_pair_op", text, re.M)
    assert "Xdut a b in vdd 0 gazlet_test_pair" in lines
    assert "Vdd vdd 0 {vdd}" in lines
    assert lines.index(".control") < lines.index(".endc")
    assert not re.search(r"^\.(include|lib)\b", text, re.M | re.I)


def test_bench_runs_with_models_added(built, tmp_path):
    """Put the model lines under the title, as signoff does, and run the deck in ngspice."""
    title, body = built["test_pair_op"].split("\n", 1)
    header = models.header({"process": "tt", "temp": 27, "vdd": 1.8}, "test")
    print(f"running the bench with {len(header) - 1} model lines", flush=True)
    output = models.run(tmp_path, "test_pair_op", "\n".join([title, *header[1:], body]))
    a, b, supply = (models.figure(output, name) for name in ("v(a)", "v(b)", "supply_ua"))
    print(f"v(a) {a:.4f} V, v(b) {b:.4f} V, supply {supply:.2f} uA")
    assert math.isclose(a, b, abs_tol=1e-6)
    assert 0.2 < a < 1.6
    assert 10 < supply < 100


def test_bench_without_keep_refuses_its_corner_name(tmp_path):
    with pytest.raises(SchematicError, match=r"test_pair_op\.sch: no parameter vdd"):
        schematics.netlist(BENCH, tmp_path / "bench.sp", SIZES)


def test_unknown_name_fails_and_names_the_schematic(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("\n".join(line for line in SIZES.read_text().splitlines() if not line.startswith("l_res")))
    with pytest.raises(SchematicError, match=r"gazlet_test_mirror\.sch: no parameter l_res"):
        schematics.netlist(MIRROR, tmp_path / "mirror.spice", sizes)
    assert not (tmp_path / "mirror.spice").exists()


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no schematic .*gazlet_test_nosuch.sch"):
        schematics.netlist(FOLDER / "gazlet_test_nosuch.sch", tmp_path / "out.spice", SIZES)
    with pytest.raises(SchematicError, match="no schematic"):
        schematics.netlist(MIRROR.with_suffix(".sym"), tmp_path / "out.spice", SIZES)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SchematicError, match="xschem is not on PATH"):
        schematics.netlist(MIRROR, tmp_path / "out.spice", SIZES)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SchematicError, match="PDK_ROOT"):
        schematics.netlist(MIRROR, tmp_path / "out.spice", SIZES)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SchematicError, match="no xschem start-up file"):
        schematics.netlist(MIRROR, tmp_path / "out.spice", SIZES)


def test_missing_symbol_fails(tmp_path):
    """xschem drops an instance whose symbol it cannot find and still exits with 0."""
    schematic = tmp_path / "gazlet_test_lost.sch"
    schematic.write_text(HEAD + "C {gazlet_test_nosuch.sym} 0 0 0 0 {name=X1}\n" + NFET.format(drain="vss", gate="vss"))
    with pytest.raises(SchematicError, match="Symbol not found: gazlet_test_nosuch.sym"):
        schematics.netlist(schematic, tmp_path / "out.sp", SIZES)


def test_missing_subschematic_fails(tmp_path):
    """xschem writes an empty .subckt for a symbol without its schematic and still exits with 0."""
    shutil.copy(MIRROR.with_suffix(".sym"), tmp_path)
    schematic = tmp_path / "gazlet_test_user.sch"
    schematic.write_text(HEAD + "C {gazlet_test_mirror.sym} 0 0 0 0 {name=X1}\n"
                         + "".join(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{index} lab=vss}}\n"
                                   for index, (x, y) in enumerate([(60, -20), (-60, 0), (60, 20), (0, 60)])))
    with pytest.raises(SchematicError, match="unable to open file"):
        schematics.netlist(schematic, tmp_path / "out.sp", SIZES)


def test_unescaped_brace_fails(tmp_path):
    """An unescaped brace ends the attribute list, and xschem takes the symbol's defaults for the rest."""
    schematic = tmp_path / "test_brace.sch"
    text = NFET.format(drain="vss", gate="vss").replace("W=1 L=0.15", "W={w_unit} L={l_unit}")
    schematic.write_text(HEAD + text)
    with pytest.raises(SchematicError, match="SKIPPING"):
        schematics.netlist(schematic, tmp_path / "out.sp", SIZES)


def test_symbol_and_schematic_pins_must_agree(tmp_path):
    shutil.copy(MIRROR, tmp_path)
    symbol = MIRROR.with_suffix(".sym").read_text()
    (tmp_path / MIRROR.with_suffix(".sym").name).write_text(symbol.replace("name=tap ", "name=tip "))
    with pytest.raises(SchematicError, match="(?s)xschem exited with .*schematic pin: tap not in symbol"):
        schematics.netlist(tmp_path / MIRROR.name, tmp_path / "out.spice", SIZES)


def test_mistyped_label_fails(tmp_path):
    """A label that names a net no other pin uses leaves an open net, which xschem passes."""
    (tmp_path / "gazlet_test_typo.sym").write_text(symbol([("d", "inout"), ("g", "in"), ("vss", "inout")]))
    schematic = tmp_path / "gazlet_test_typo.sch"
    schematic.write_text(HEAD + PORTS + NFET.format(drain="dd", gate="g"))
    with pytest.raises(SchematicError, match="one pin only: dd in gazlet_test_typo"):
        schematics.netlist(schematic, tmp_path / "out.spice", SIZES)

    # Fix the label
    schematic.write_text(HEAD + PORTS + NFET.format(drain="d", gate="g"))
    text = schematics.netlist(schematic, tmp_path / "out.spice", SIZES).read_text()
    print(text)
    assert ".subckt gazlet_test_typo d g vss" in text


def test_repeated_device_name_fails(tmp_path):
    """xschem writes two devices of one name; the second's drain meets the first's source at (20, 30)."""
    (tmp_path / "gazlet_test_twice.sym").write_text(symbol([("d", "inout"), ("g", "in"), ("vss", "inout")]))
    schematic = tmp_path / "gazlet_test_twice.sch"
    second = "C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 W=1 L=0.15}\nC {lab_pin.sym} -20 60 0 0 {name=l5 lab=g}\n"
    schematic.write_text(HEAD + PORTS + NFET.format(drain="d", gate="g") + second
                         + "C {lab_pin.sym} 20 90 0 1 {name=l6 lab=vss}\nC {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}\n")
    with pytest.raises(SchematicError, match="instance name used twice: XM1 in gazlet_test_twice"):
        schematics.netlist(schematic, tmp_path / "out.spice", SIZES)

    # Rename the second device
    schematic.write_text(schematic.read_text().replace("0 60 0 0 {name=M1", "0 60 0 0 {name=M2"))
    text = schematics.netlist(schematic, tmp_path / "out.spice", SIZES).read_text()
    print(text)
    assert re.search(r"^XM2 vss g vss vss ", text, re.M)


@pytest.mark.parametrize("text, found", [(".subckt a p\nXM1 p p p p m\nxm1 p p p p m\n.ends\n", [("a", "xm1")]),
                                         (".subckt a p\nXM1 p p p p m\n.ends\nXM1 p p p p m\n", []),
                                         ("X1 a b c\n.subckt a p\nXM1 p p p p m\n.ends\nX1 a b c\n", [("top level", "X1")]),
                                         ("* XM1\nXM1 a b m\n+ XM1=2\n", []),
                                         ("V1 a 0 1\n.control\nprint v(a)\nprint v(a)\n.endc\nv1 b 0 1\n", [("top level", "v1")])])
def test_repeated_names_are_counted_per_subcircuit(text, found):
    assert schematics.repeated_names(text) == found


def test_included_models_fail(tmp_path):
    schematic = tmp_path / "test_models.sch"
    schematic.write_text(HEAD + NFET.format(drain="vss", gate="vss")
                         + 'C {code.sym} 0 -200 0 0 {name=models only_toplevel=true value=".lib models.spice tt"}\n')
    with pytest.raises(SchematicError, match="includes files"):
        schematics.netlist(schematic, tmp_path / "out.sp", SIZES)


def test_overlapping_runs_agree(tmp_path):
    """Four runs two at a time, each in its own folder, write the same netlist."""
    def run(index):
        return schematics.netlist(PAIR, tmp_path / f"pair{index}.spice", SIZES, work=tmp_path / f"work{index}").read_text()
    with ThreadPoolExecutor(max_workers=2) as pool:
        texts = list(pool.map(run, range(4)))
    print(f"{len(texts)} runs, {len(set(texts))} distinct netlists")
    assert len(set(texts)) == 1


@pytest.mark.parametrize("line, message", [("W={w_unit", "brace left over"),
                                           ("W={ w_unit }", "brace left over"),
                                           ("W={2*w_unit}", "brace left over"),
                                           ("W=w_unit}", "brace left over"),
                                           ("W={w_nosuch}", "no parameter w_nosuch")])
def test_substitute_refuses_anything_but_a_known_name(line, message):
    with pytest.raises(SchematicError, match=f"^cell.sch: {message}"):
        schematics.substitute(f"XM1 d g s b model L=1 {line}\n", {"w_unit": 2}, "cell.sch")


def test_substitute_writes_numbers_exactly_and_keeps_named_braces():
    text = schematics.substitute("W={w} L={l} C={c} V={vdd}\n", {"w": 2, "l": 0.35, "c": 1.5e-13}, "cell.sch", ("vdd",))
    print(text)
    assert text == "W=2 L=0.35 C=1.5e-13 V={vdd}\n"


@pytest.mark.parametrize("content, message", [("w_unit = 2\nw_unit = 3\n", "sizes.toml: Cannot overwrite"),
                                              ("w_unit = \n", "sizes.toml: Invalid value"),
                                              ("w_unit = '2'\n", "not a finite number"),
                                              ("w_unit = true\n", "not a finite number"),
                                              ("w_unit = nan\n", "not a finite number"),
                                              ("[mirror]\nw_unit = 2\n", "not a finite number")])
def test_garbled_parameter_file_fails(tmp_path, content, message):
    path = tmp_path / "sizes.toml"
    path.write_text(content)
    with pytest.raises(SchematicError, match=message):
        schematics.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SchematicError, match="no parameter file"):
        schematics.netlist(MIRROR, tmp_path / "out.spice", tmp_path / "nosuch.toml")


# Write a two-device subcircuit
OPEN = ".subckt cell a b\nXM1 a g b b sky130_fd_pr__nfet_01v8 W=1 L=1\nXM2 a {net} b b sky130_fd_pr__nfet_01v8\n+ W=1 L=1\n.ends\n"


@pytest.mark.parametrize("net, found", [("h", [("cell", "g"), ("cell", "h")]), ("g", [])])
def test_open_nets_counts_pins_across_continuations(net, found):
    assert schematics.open_nets(OPEN.format(net=net), "cell.sch") == found


def test_open_nets_lets_a_port_be_used_once():
    text = ".subckt cell a b g\nXM1 a g b b sky130_fd_pr__nfet_01v8 W=1 L=1\n.ends\n"
    assert schematics.open_nets(text, "cell.sch") == []


@pytest.mark.parametrize("text, message", [(".subckt cell a\nXM1 a a a a m\n", "has no .ends"),
                                           ("XM1 a a a a m\n.ends\n", ".ends without .subckt"),
                                           (".subckt one a\n.subckt two a\n.ends\n", "opens inside one")])
def test_open_nets_refuses_garbled_blocks(text, message):
    with pytest.raises(SchematicError, match=message):
        schematics.open_nets(text, "cell.sch")


def test_build_writes_the_cell_and_its_benches(tmp_path, capsys):
    written = schematics.build(tmp_path, cell="gazlet_test_pair", parameters=SIZES, folder=FOLDER, benches="test_",
                               counted=False)
    print([str(path.relative_to(tmp_path)) for path in written])
    assert written == [tmp_path / "spice/gazlet_test_pair.spice", tmp_path / "bench/test_pair_op.sp"]
    assert (tmp_path / "xschem/gazlet_test_pair/gazlet_test_pair.spice").is_file()
    assert "netlisted gazlet_test_pair and 1 benches" in capsys.readouterr().out

    # Leave the cell's hierarchy out of the bench
    deck = (tmp_path / "bench/test_pair_op.sp").read_text()
    assert not re.search(r"^\.subckt ", deck, re.M | re.I)
    assert re.search(r"^X\S* .* gazlet_test_pair\s*$", deck, re.M)


def test_drop_subcircuits_keeps_the_rest():
    text = "title\nX1 a b top\n.subckt top a b\nX2 a b sub\n.ends\n.subckt other a\nR1 a 0 1\n.ends\n.subckt SUB a b\n.ends\n.end\n"
    kept = schematics.drop_subcircuits(text, {"top", "sub"}, "bench.sch")
    print(kept)
    assert kept == "title\nX1 a b top\n.subckt other a\nR1 a 0 1\n.ends\n.end\n"
    assert schematics.subcircuit_names(text) == {"top", "other", "sub"}


def test_drop_subcircuits_refuses_a_definition_without_end():
    with pytest.raises(SchematicError, match="subcircuit top has no .ends"):
        schematics.drop_subcircuits("title\n.subckt top a\nR1 a 0 1\n", {"top"}, "bench.sch")


def test_build_without_benches_writes_the_cell_alone(tmp_path, capsys):
    written = schematics.build(tmp_path, cell="gazlet_test_pair", parameters=SIZES, folder=FOLDER, benches="nosuch_",
                               counted=False)
    output = capsys.readouterr().out
    print(output)
    assert written == [tmp_path / "spice/gazlet_test_pair.spice"]
    assert "netlisted gazlet_test_pair and 0 benches" in output
    assert not (tmp_path / "bench").exists()


def test_build_takes_a_relative_folder(tmp_path, monkeypatch):
    """make cells passes --out build, relative to the working folder; xschem runs in a folder below it."""
    monkeypatch.chdir(tmp_path)
    written = schematics.build(Path("out"), cell="gazlet_test_pair", parameters=SIZES, folder=FOLDER,
                               benches="test_", counted=False)
    print(written)
    assert (tmp_path / "out/spice/gazlet_test_pair.spice").is_file()
    assert (tmp_path / "out/xschem/gazlet_test_pair/home/.xschem").is_dir()


def test_build_refuses_a_cell_without_symbol_or_a_bench_with_one(tmp_path):
    with pytest.raises(SchematicError, match="has no symbol"):
        schematics.build(tmp_path, cell="test_pair_op", parameters=SIZES, folder=FOLDER, benches="test_")
    with pytest.raises(SchematicError, match="has a symbol"):
        schematics.build(tmp_path, cell="gazlet_test_pair", parameters=SIZES, folder=FOLDER, benches="gazlet_test_m",
                         counted=False)


def test_build_counts_copies_by_default(tmp_path):
    """The test pair calls its mirrors as X[1:2], a vector without a prefix to count by."""
    with pytest.raises(SchematicError, match=r"gazlet_test_pair.sch: vector instance X\[1\] has no prefix"):
        schematics.build(tmp_path, cell="gazlet_test_pair", parameters=SIZES, folder=FOLDER, benches="test_")


# Write a netlist with a vector of two in one subcircuit and one copy in another
VECTORS = (".subckt top a\nXM[1] a a a a m\nXM[2] a a a a m\nXsub a sub\nXR1 a a a r\n.ends\n"
           ".subckt sub a\nXR[1] a b a r\nXR[2] b a a r\nXR[3] a a a r\n.ends\n")


def test_counts_pass_when_every_vector_matches():
    schematics.check_counts(VECTORS, {"M_fingers": 2, "R_segments": 3, "w_unit": 2}, "cell.sch")


def test_counts_ignore_case_and_control_lines():
    text = VECTORS.replace("XM[2]", "xm[2]") + ".control\nXM[3] a a a a m\n.endc\n"
    schematics.check_counts(text, {"m_fingers": 2, "R_segments": 3}, "cell.sch")


@pytest.mark.parametrize("values, message", [
    ({"M_fingers": 3, "R_segments": 3}, r"^cell.sch: 2 copies of XM\[k\] in the netlist, but M_fingers = 3 in the parameter file$"),
    ({"M_fingers": 1, "R_segments": 3}, r"^cell.sch: 2 copies of XM\[k\] in the netlist, but M_fingers = 1 in the parameter file$"),
    ({"M_fingers": 2, "R_segments": 4}, r"3 copies of XR\[k\] in the netlist, but R_segments = 4"),
    ({"M_fingers": 2, "R_segments": 2}, r"3 copies of XR\[k\] in the netlist, but R_segments = 2"),
    ({"M_fingers": 2}, r"3 copies of XR\[k\] in the netlist, but no R_fingers, R_segments or R_units"),
    ({"M_fingers": 2, "R_segments": 3, "C_units": 4}, r"0 copies of XC\[k\] in the netlist, but C_units = 4"),
    ({"M_fingers": 2, "R_segments": 3, "R_units": 3}, "R_segments and R_units both count"),
    ({"M_fingers": 2.0, "R_segments": 3}, "M_fingers = 2.0 is not a whole number"),
], ids=["one short", "one extra", "chain one short", "chain one extra", "missing entry", "entry without copies",
        "two entries", "not whole"])
def test_counts_refuse_a_mismatch(values, message):
    with pytest.raises(SchematicError, match=message):
        schematics.check_counts(VECTORS, values, "cell.sch")


def test_counts_refuse_a_vector_without_prefix():
    with pytest.raises(SchematicError, match=r"vector instance X\[1\] has no prefix"):
        schematics.check_counts(".subckt top a\nX[1] a sub\n.ends\n", {}, "cell.sch")


@pytest.mark.parametrize("counts, message", [("M_fingers = 2\nR_segments = 3\n", None),
                                             ("M_fingers = 1\nR_segments = 3\n", "2 copies of XM"),
                                             ("M_fingers = 3\nR_segments = 3\n", "2 copies of XM"),
                                             ("M_fingers = 2\n", r"3 copies of XR\[k\] in the netlist, but no R_fingers")])
def test_netlist_counts_the_copies_xschem_writes(tmp_path, counts, message):
    """The test mirror has XM1 alone, XM[2:3] and the chain XR[1:3]."""
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(SIZES.read_text() + counts)
    if message is None:
        text = schematics.netlist(MIRROR, tmp_path / "mirror.spice", sizes, counted=True).read_text()
        assert "XM[3]" in text
        return
    with pytest.raises(SchematicError, match=f"gazlet_test_mirror.sch: {message}"):
        schematics.netlist(MIRROR, tmp_path / "mirror.spice", sizes, counted=True)
    assert not (tmp_path / "mirror.spice").exists()

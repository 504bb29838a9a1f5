"""Coupling report of an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

from gazlet.checks import coupling

ROOT = Path(__file__).resolve().parents[2]
SMALL = Path(__file__).with_name("coupling_small.spice")

# Sums of the small netlist from in, in fF, largest first
FROM_IN = [("out", 0.4), ("pre", 0.295), ("0", 0.2), ("untied_substrate", 0.1), ("clk", 0.03)]

# Coefficients of the nominal variant of sky130A.tech, as its extraction section gives them
# for metal4 over metal3 and metal3 over the substrate, aF/um² and aF/um
MET4_OVER_MET3 = 84.03
MET4_EDGE_OVER_MET3 = 70.52
MET3_EDGE_UNDER_MET4 = 42.64
MET3_OVER_SUBSTRATE = 12.37
MET3_EDGE_OVER_SUBSTRATE = 40.99


def run(capsys, *argv):
    """Run the report; return its exit code and what it printed."""
    code = coupling.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    print(out, err, sep="\n", flush=True)
    return code, out, err


def rows(out):
    """Return (net, fF) of each table row that the report printed, in its order."""
    found = []
    for line in out.splitlines():
        words = line.split()
        if len(words) == 3 and words[2].isdigit():
            found.append((words[0], float(words[1])))
    return found


# Values

@pytest.mark.parametrize("text, farads", [
    ("1.2e-16", 1.2e-16), ("0.15f", 0.15e-15), ("0.15fF", 0.15e-15), ("25aF", 25e-18), ("25a", 25e-18),
    ("3p", 3e-12), ("3PF", 3e-12), ("4n", 4e-9), ("5u", 5e-6), ("5uF", 5e-6), ("6m", 6e-3), ("6mF", 6e-3),
    ("7meg", 7e6), ("7MEGF", 7e6), ("2.5e-7n", 2.5e-16), ("2F", 2e-15), (".5p", 0.5e-12)])
def test_values_with_unit_prefixes(text, farads):
    assert coupling.value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["one", "1.5x", "", "1e", "p", "1pFF", "nan"])
def test_garbled_value_is_refused(text):
    with pytest.raises(coupling.CouplingError):
        coupling.value(text)


# Sums

def test_sums_over_pieces_and_both_orders():
    netlist = coupling.read(SMALL)
    found = [(entry.net, entry.femtofarads) for entry in coupling.couplings(netlist, "in")]
    print(found, flush=True)
    assert [net for net, _ in found] == [net for net, _ in FROM_IN]
    for (_, figure), (_, expected) in zip(found, FROM_IN):
        assert figure == pytest.approx(expected, rel=1e-9)


def test_capacitor_within_a_net_is_left_out_and_devices_are_not_parasitics():
    netlist = coupling.read(SMALL)
    found = {entry.net: entry for entry in coupling.couplings(netlist, "in")}
    assert "in" not in found
    assert found["pre"].capacitors == 3
    assert "vdd" not in found and "vss" not in found


def test_report_prints_each_from_net_largest_first(capsys):
    code, out, _ = run(capsys, SMALL, "--from", "in", "--from", "OUT")
    assert code == 0
    assert "coupling from in: 5 nets, 1.0250 fF in all" in out
    assert "coupling from out: 3 nets, 1.6500 fF in all" in out
    assert rows(out) == [*FROM_IN, ("vdd", 1.0), ("in", 0.4), ("vss", 0.25)]


@pytest.mark.parametrize("first", ["a", "b"])
def test_unequal_couplings_come_out_largest_first_in_either_order(tmp_path, capsys, first):
    lines = {"a": "C1 in a 0.3f", "b": "C2 b in__1 0.2f"}
    second = "b" if first == "a" else "a"
    netlist = tmp_path / "two.spice"
    netlist.write_text("* two nets\n.subckt two in a b\nR1 in in__1 1\n"
                       f"{lines[first]}\n{lines[second]}\n.ends two\n")
    code, out, _ = run(capsys, netlist, "--from", "in")
    assert code == 0
    assert rows(out) == [("a", 0.3), ("b", 0.2)]


# Bounds

@pytest.mark.parametrize("figure, code", [(0.294, 1), (0.296, 0)])
def test_bound_just_under_the_figure_fails_and_just_over_passes(capsys, figure, code):
    found, out, _ = run(capsys, SMALL, "--from", "in", "--bound", f"pre={figure}")
    assert found == code
    verdict = "FAIL" if code else "PASS"
    assert f"{verdict} in to pre: 0.2950 fF" in out


def test_bound_applies_to_each_from_net(capsys):
    code, out, _ = run(capsys, SMALL, "--from", "in", "--from", "out", "--bound", "vdd=0.5",
                       "--bound", "untied_substrate=0.15")
    assert code == 1
    assert "PASS in to vdd: 0.0000 fF" in out
    assert "FAIL out to vdd: 1.0000 fF exceeds the bound of 0.5 fF" in out
    assert "PASS out to untied_substrate: 0.0000 fF" in out
    assert "coupling: 1 of 4 bounds exceeded" in out


# Refusals

def test_missing_netlist_exits_2(tmp_path, capsys):
    code, _, err = run(capsys, tmp_path / "absent.spice", "--from", "in")
    assert code == 2 and "no netlist" in err


def test_unreadable_netlist_exits_2(tmp_path, capsys):
    netlist = tmp_path / "binary.spice"
    netlist.write_bytes(b"* binary\n\xff\xfe\x00C1 in a 1f\n")
    code, _, err = run(capsys, netlist, "--from", "in")
    assert code == 2 and "unreadable" in err


@pytest.mark.parametrize("line", ["Cw9 in out one", "Cw9 in 1f", "Cw9 in out 1f tc1=0.1", "?? in out", "+ 1f"])
def test_garbled_line_exits_2_and_is_named(tmp_path, capsys, line):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f"{line}\n{SMALL.read_text()}" if line.startswith("+") else
                       SMALL.read_text().replace(".ends", f"{line}\n.ends"))
    code, _, err = run(capsys, netlist, "--from", "in")
    assert code == 2
    assert "line 1:" in err if line.startswith("+") else line.split()[0] in err


def test_second_subcircuit_exits_2(tmp_path, capsys):
    netlist = tmp_path / "two_cells.spice"
    netlist.write_text(SMALL.read_text() * 2)
    code, _, err = run(capsys, netlist, "--from", "in")
    assert code == 2 and "second .subckt" in err


def test_netlist_without_capacitors_exits_2(tmp_path, capsys):
    netlist = tmp_path / "schematic.spice"
    kept = [line for line in SMALL.read_text().splitlines() if not line.startswith(("C", "+ clk"))]
    netlist.write_text("\n".join(kept) + "\n")
    code, _, err = run(capsys, netlist, "--from", "in")
    assert code == 2 and "no capacitor" in err


def test_included_file_exits_2(tmp_path, capsys):
    netlist = tmp_path / "including.spice"
    netlist.write_text(SMALL.read_text().replace(".ends", ".include more_parasitics.spice\n.ends"))
    code, _, err = run(capsys, netlist, "--from", "in")
    assert code == 2 and ".include" in err


@pytest.mark.parametrize("argv", [["--from", "inn"], ["--from", "in", "--bound", "prez=0.5"],
                                  ["--from", "in", "--bound", "in=0.5"]])
def test_unknown_net_exits_2(capsys, argv):
    code, _, err = run(capsys, SMALL, *argv)
    assert code == 2 and "coupling:" in err


@pytest.mark.parametrize("text", ["pre", "pre=", "=0.5", "pre=-1", "pre=nan", "pre=0.5fF"])
def test_garbled_bound_exits_2(capsys, text):
    with pytest.raises(SystemExit) as raised:
        coupling.main([str(SMALL), "--from", "in", "--bound", text])
    capsys.readouterr()
    assert raised.value.code == 2


def test_command_line_exit_codes():
    command = [sys.executable, "-m", "gazlet.checks.coupling", str(SMALL), "--from", "in"]
    for extra, code in (([], 0), (["--bound", "out=0.39"], 1), (["--bound", "vdd2=1"], 2)):
        done = subprocess.run(command + extra, cwd=ROOT, capture_output=True, text=True, timeout=60)
        print(" ".join(extra) or "no bound", "exits", done.returncode, flush=True)
        assert done.returncode == code, done.stdout + done.stderr


# Tech file

def test_metal4_over_metal3_coefficients_and_hand_figure():
    coefficients = coupling.read_coefficients()
    print(f"read {len(coefficients.area)} area and {len(coefficients.fringe)} fringe coefficients "
          f"from {coefficients.source}", flush=True)
    assert coefficients.area["met4", "met3"] == MET4_OVER_MET3
    assert coefficients.fringe["met4", "met3"] == MET4_EDGE_OVER_MET3
    assert coefficients.fringe["met3", "met4"] == MET3_EDGE_UNDER_MET4
    assert coefficients.area["met3", "substrate"] == MET3_OVER_SUBSTRATE
    assert coefficients.fringe["met3", "substrate"] == MET3_EDGE_OVER_SUBSTRATE

    # A 2 um by 5 um met4 strap across a wider met3 plate: two 5 um edges over it
    figure = coefficients.plate_and_fringe("met4", "met3", 10.0, 10.0)
    assert figure == pytest.approx((10.0 * MET4_OVER_MET3 + 10.0 * MET4_EDGE_OVER_MET3) / 1000, rel=1e-12)

    # A 2 um by 5 um met4 strap across a 1 um met3 wire: 2 um of met4 edge and 4 um of met3 edge
    figure = coefficients.plate_and_fringe("met4", "met3", 2.0, 2.0, 4.0)
    assert figure == pytest.approx((2.0 * MET4_OVER_MET3 + 2.0 * MET4_EDGE_OVER_MET3
                                    + 4.0 * MET3_EDGE_UNDER_MET4) / 1000, rel=1e-12)

    # A 10 um square met3 plate over the substrate
    figure = coefficients.plate_and_fringe("met3", "substrate", 100.0, 40.0)
    print(f"10 um met3 square over the substrate: {figure:.4f} fF", flush=True)
    assert figure == pytest.approx((100.0 * MET3_OVER_SUBSTRATE + 40.0 * MET3_EDGE_OVER_SUBSTRATE) / 1000)


def test_layer_pair_without_coefficient_is_refused():
    with pytest.raises(coupling.CouplingError, match="capm"):
        coupling.read_coefficients().plate_and_fringe("capm", "met3", 1.0, 1.0)


# Small extraction section for the refusals of the tech file reader
TECH = """tech
end
extract
 style ngspice variants (),(hrhc)
 cscale 1
 units microns
 variants (),(orig)
 defaultareacap     allm3 metal3 12.37
 defaultperimeter   allm3 metal3 40.99
 defaultoverlap     allm4 metal4 allm3 metal3 84.03
 defaultsideoverlap allm4 metal4 allm3 metal3 70.52
 defaultsidewall    allm3 metal3 74.0 0.40
 variants (hrhc)
 defaultoverlap     allm4 metal4 allm3 metal3 191.0
 variants *
end
"""


def test_small_tech_file_reads_its_variants(tmp_path):
    tech = tmp_path / "small.tech"
    tech.write_text(TECH)
    nominal = coupling.read_coefficients(tech)
    assert nominal.area["met4", "met3"] == MET4_OVER_MET3
    assert nominal.sidewall["met3"] == (74.0, 0.40)
    assert coupling.read_coefficients(tech, variant="hrhc").area["met4", "met3"] == 191.0


@pytest.mark.parametrize("old, new", [(" 84.03", " eighty"), (" units microns", " units lambda"),
                                      ("cscale 1", "cscale 1000"), ("extract\n", "extracted\n"),
                                      ("allm3 metal3 40.99", "allm3 40.99")])
def test_garbled_tech_file_is_refused(tmp_path, old, new):
    tech = tmp_path / "garbled.tech"
    tech.write_text(TECH.replace(old, new, 1))
    with pytest.raises(coupling.CouplingError) as raised:
        coupling.read_coefficients(tech)
    print(raised.value, flush=True)


def test_missing_tech_file_and_kit_are_refused(tmp_path, monkeypatch):
    with pytest.raises(coupling.CouplingError, match="no tech file"):
        coupling.read_coefficients(tmp_path / "absent.tech")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(coupling.CouplingError, match="PDK_ROOT"):
        coupling.read_coefficients()

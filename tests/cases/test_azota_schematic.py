"""OTA schematic: cells, ports, switches and static clock levels"""

import re

import pytest

from gazlet import schematics
from gazlet.benches import models

# Cells and their ports
PHASES = ("amplify_a amplify_a_bar amplify_b amplify_b_bar zero_a zero_a_bar zero_b zero_b_bar "
          "select_a select_a_bar select_b select_b_bar")
BLOCKS = {
    "gazlet_azota": f"inp inn out clk ibias vdd vss {PHASES} hold_a hold_b",
    "gazlet_azota_bias": "ibias pb nb vcp vcn vnull vdd vss",
    "gazlet_azota_clock": f"clk {PHASES} vdd vss",
    "gazlet_azota_half": ("inp inn amplify amplify_bar short short_bar zero zero_bar select select_bar vnull vcp "
                          "vcn pb nb out hold vdd vss"),
    "gazlet_azota_switch": "in clk clkb out vdd vss",
    "gazlet_azota_inverter": "a y vdd vss",
    "gazlet_azota_delay": "a y vdd vss",
    "gazlet_azota_slow": "a y vdd vss",
    "gazlet_azota_nor": "a b y vdd vss",
}

# Static levels of each phase with clk low: half b amplifies and half a nulls
LOW = {"amplify_a": 0, "amplify_b": 1, "zero_a": 1, "zero_b": 0, "select_a": 0, "select_b": 1}

# Operating point bench at tt: a unity-gain follower at 0.9 V
BENCH = """Xdut inp out out clk ibias vdd 0 {phases} hold_a hold_b gazlet_azota
Vdd vdd 0 1.8
Vinp inp 0 0.9
Ibias vdd ibias 5u
Vclk clk 0 {clock}
Cload out 0 10p
.control
set num_threads=1
op
let supply_ua = -1e6 * i(vdd)
print supply_ua
{prints}
.endc
.end
"""


@pytest.fixture(scope="module")
def netlist(azota_build):
    """Return the OTA netlist, built once with the copy counts checked."""
    return azota_build / "spice" / "gazlet_azota.spice"


@pytest.fixture(scope="module")
def parameters():
    return schematics.read_parameters(schematics.BLOCKS / "azota.toml")


def subcircuit(text, name):
    """Return the logical lines of one subcircuit without comments, .subckt line first."""
    lines = [line for line in schematics.logical_lines(text) if line.strip() and not line.startswith("*")]
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end]


def test_blocks_and_ports(netlist):
    """Check that each cell is netlisted once with its ports in the symbol's order."""
    print("checking the subcircuit lines of the OTA's cells")
    text = netlist.read_text()
    for name, ports in BLOCKS.items():
        found = [line.split()[2:] for line in schematics.logical_lines(text) if line.split()[:2] == [".subckt", name]]
        assert found == [ports.split()], name


def test_switch_dummies_are_half_size(netlist, parameters):
    """Check the switch cell against the primitive: main devices at W, dummies at W/2 on the other phase."""
    print("checking the charge-injection-cancelled switch")
    assert parameters["switch_dummy_width"] == pytest.approx(parameters["switch_width"] / 2)
    devices = {}
    for line in subcircuit(netlist.read_text(), "gazlet_azota_switch")[1:]:
        words = line.split()
        width = float(re.search(r"\bW=([0-9.eE+-]+)", line).group(1))
        devices[words[0]] = (words[1:5], words[5], width)
    main_width, half = parameters["switch_width"], parameters["switch_width"] / 2
    assert devices["Xmain_nfet"] == (["in", "clk", "out", "vss"], "sky130_fd_pr__nfet_01v8", main_width)
    assert devices["Xmain_pfet"] == (["in", "clkb", "out", "vdd"], "sky130_fd_pr__pfet_01v8", main_width)
    for side in ("in", "out"):
        assert devices[f"Xdummy_nfet_{side}"] == ([side, "clkb", side, "vss"], "sky130_fd_pr__nfet_01v8", half)
        assert devices[f"Xdummy_pfet_{side}"] == ([side, "clk", side, "vdd"], "sky130_fd_pr__pfet_01v8", half)


def test_hold_capacitor_units(netlist, parameters):
    """Check that each half holds its correction on the counted MiM units from hold to vss."""
    print("checking the hold capacitor of a half")
    lines = [line.split() for line in subcircuit(netlist.read_text(), "gazlet_azota_half")]
    units = [words for words in lines if words[0].startswith("Xhold[")]
    assert len(units) == parameters["hold_units"]
    assert all(words[1:4] == ["hold", "vss", "sky130_fd_pr__cap_mim_m3_1"] for words in units)


def test_halves_share_inputs_and_output(netlist):
    """Check that the two halves take opposite phases and share inp, inn and out."""
    print("checking the halves in the top cell")
    lines = {line.split()[0]: line.split() for line in subcircuit(netlist.read_text(), "gazlet_azota")[1:]}
    ports = BLOCKS["gazlet_azota_half"].split()
    half_a = dict(zip(ports, lines["Xhalf_a"][1:]))
    half_b = dict(zip(ports, lines["Xhalf_b"][1:]))
    for port in ("inp", "inn", "out", "vnull", "vcp", "vcn", "pb", "nb"):
        assert half_a[port] == half_b[port] == port
    assert (half_a["amplify"], half_a["short"]) == ("amplify_a", "amplify_b")
    assert (half_b["amplify"], half_b["short"]) == ("amplify_b", "amplify_a")
    assert (half_a["hold"], half_b["hold"]) == ("hold_a", "hold_b")


def operating_point(netlist, folder, clock):
    """Run the follower's operating point at tt with clk held at a level; return the printed figures."""
    corner = {"process": "tt", "temp": 27}
    nets = ["hold_a", "hold_b", "out", *PHASES.split()]
    prints = "\n".join(f"print v({net})" for net in nets)
    text = "\n".join([*models.header(corner, "OTA operating point"), f".include {netlist}",
                      BENCH.format(phases=PHASES, clock=clock, prints=prints)])
    output = models.run(folder, "operating_point", text)
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^(v\((\w+)\)|supply_ua)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(2) or match.group(1)] = float(match.group(3))
    missing = [net for net in [*nets, "supply_ua"] if net not in figures]
    assert not missing, f"ngspice printed no value for {missing}"
    return figures


@pytest.mark.parametrize("clock", [0.0, 1.8])
def test_static_clock_levels(netlist, tmp_path, clock):
    """Check every phase and its complement with clk held low and high, and the supply current."""
    print(f"running the operating point at tt with clk at {clock} V")
    figures = operating_point(netlist, tmp_path, clock)
    for phase, low_level in LOW.items():
        level = low_level if clock == 0 else 1 - low_level
        assert figures[phase] == pytest.approx(1.8 * level, abs=0.05), phase
        assert figures[f"{phase}_bar"] == pytest.approx(1.8 * (1 - level), abs=0.05), f"{phase}_bar"

    # The nulling half's hold node lies inside the rails, and the supply is about 9.5 uA
    nulling = "hold_a" if clock == 0 else "hold_b"
    assert 0.3 < figures[nulling] < 1.5
    assert 8 < figures["supply_ua"] < 12

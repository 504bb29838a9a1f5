"""Channel schematic against its reference netlist"""

import re
import tomllib
from pathlib import Path

import pytest

from gazlet import schematics
from gazlet.benches import models

# Reference figures, written by write_channel_reference.py
CASES = Path(__file__).resolve().parent
REFERENCE = CASES / "channel_reference.toml"
WRITER = "tests/cases/write_channel_reference.py"

# Blocks and their ports
BLOCKS = {
    "gazlet_channel": "in out vref ibias clk vdd vss pre pz sum blr blrb blrf",
    "gazlet_channel_bias": "ibias pb pbl vcpl nbl vdd vss",
    "gazlet_channel_preamp": "in pre pbl vcpl vdd vss",
    "gazlet_channel_shaper": "inn inp out nb vdd vss",
    "gazlet_channel_transconductor": "inp inn out pb vdd vss",
    "gazlet_channel_buffer": "in out nb vdd vss",
}

# Operating point bench at tt: 5 uA into ibias, 5 pF on in, clk held low
BENCH = """Xchannel in out vref ibias 0 vdd 0 pre pz sum blr blrb blrf gazlet_channel
Vdd vdd 0 1.8
Vref vref 0 1.1
Ibias vdd ibias 5u
Cin in 0 5p
.control
set num_threads=1
op
let offset_uv = 1e6 * (v(out) - v(vref))
let supply_uw = -1e6 * (1.8 * i(vdd) + 1.1 * i(vref))
print offset_uv
print supply_uw
print v(in) v(pre) v(sum) v(blr) v(blrb)
.endc
"""

# Limits of the operating point
OFFSET_UV = 1000
POWER_UW = (380, 520)

# Pins on the preamplifier's inner nets of the regulated cascode, as in the reference netlist
BOOSTER_NETS = {
    "Xpreamp.gcn": {"nfet_01v8 W=10 L=0.2 g": 16, "nfet_01v8 W=10 L=1 d": 16, "pfet_01v8 W=0.42 L=8 d": 1},
    "Xpreamp.d1": {"nfet_01v8 W=2.5 L=0.15 d": 120, "nfet_01v8 W=10 L=0.2 s": 16, "nfet_01v8 W=10 L=1 g": 16},
}


def judge(offset_uv, supply_uw):
    """Return the operating point figures that miss their limits, as text."""
    missed = []
    if not abs(offset_uv) <= OFFSET_UV:
        missed.append(f"out - vref {offset_uv:.1f} uV beyond {OFFSET_UV} uV")
    if not POWER_UW[0] <= supply_uw <= POWER_UW[1]:
        missed.append(f"supply {supply_uw:.1f} uW outside {POWER_UW[0]} to {POWER_UW[1]} uW")
    return missed


@pytest.fixture(scope="module")
def writer(load_study):
    return load_study(WRITER)


@pytest.fixture(scope="module")
def reference():
    return tomllib.loads(REFERENCE.read_text())


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Netlist the channel once, with the copy counts checked."""
    folder = tmp_path_factory.mktemp("channel")
    print("netlisting gazlet_channel", flush=True)
    out = schematics.netlist(schematics.FOLDER / "gazlet_channel.sch", folder / "gazlet_channel.spice",
                             schematics.PARAMETERS, work=folder / "work", counted=True)
    return out.read_text()


@pytest.fixture(scope="module")
def figures(netlist, writer):
    ports, devices = writer.flatten(netlist)
    print(f"flattened {len(devices)} kit devices", flush=True)
    return writer.summary(ports, devices)


def test_reference_file_names_its_writer():
    first = REFERENCE.read_text().splitlines()[0]
    print(first)
    assert first.startswith(f"# Written by {WRITER} ")


def test_blocks_and_ports(netlist):
    heads = {words[1]: " ".join(words[2:]) for words in (line.split() for line in netlist.splitlines())
             if words[:1] == [".subckt"]}
    for name, ports in heads.items():
        print(f"{name}: {ports}")
    assert heads == BLOCKS
    assert list(heads)[0] == "gazlet_channel"


def test_ports_match_the_reference(figures, reference):
    assert figures["ports"] == reference["ports"]


def test_device_counts_per_model_and_size(figures, reference):
    for name in sorted(set(figures["devices"]) | set(reference["devices"])):
        print(f"{name}: {figures['devices'].get(name, 0)} against {reference['devices'].get(name, 0)}")
    assert figures["devices"] == reference["devices"]
    assert sum(figures["devices"].values()) == 915


@pytest.mark.parametrize("port", BLOCKS["gazlet_channel"].split())
def test_pins_on_each_port(figures, reference, port):
    print(f"{port}: {sum(figures['attached'][port].values())} pins")
    assert figures["attached"][port] == reference["attached"][port]


def test_series_chain_ends(figures, reference):
    for chain in figures["chains"]:
        print(f"{chain['kind']}: {chain['segments']} from {chain['ends'][0]} to {chain['ends'][1]}")
    assert figures["chains"] == reference["chains"]


def test_booster_loop_nets(netlist, writer):
    """Check the regulated cascode inside the preamplifier, which no port of the channel shows."""
    _, devices = writer.flatten(netlist)
    found = {net: {} for net in BOOSTER_NETS}
    for _, model, nets, settings in devices:
        for terminal, net in zip(writer.TERMINALS[model], nets):
            if net in found:
                name = f"{writer.kind(model, settings)} {terminal}"
                found[net][name] = found[net].get(name, 0) + 1
    for net, pins in found.items():
        print(f"{net}: {dict(sorted(pins.items()))}")
    assert found == BOOSTER_NETS


def test_no_multiplier_above_one(netlist, writer):
    _, devices = writer.flatten(netlist)
    settings = {(key, found[key]) for _, _, _, found in devices for key in ("m", "mult", "mf") if key in found}
    print(sorted(settings))
    assert settings <= {("m", "1"), ("mult", "1"), ("mf", "1")}

    # Check own subcircuit calls carry no settings at all
    calls = [line for line in schematics.logical_lines(netlist) if line.split()[-1:] and line.split()[-1] in BLOCKS]
    assert len(calls) == 5
    assert not [line for line in calls if "=" in line]


@pytest.mark.parametrize("change, key", [
    (lambda text: re.sub(r"^Xfeedback_resistor\[20\] .*\n", "", text, flags=re.M), "chains"),
    (lambda text: text.replace("Xfeedback_capacitor[1] pre in ", "Xfeedback_capacitor[1] in pre "), "attached"),
    (lambda text: text.replace("Xinput[7] d1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5",
                               "Xinput[7] d1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.4"), "devices"),
], ids=["segment dropped", "plates swapped", "width changed"])
def test_comparison_sees_a_change(netlist, writer, reference, change, key):
    changed = change(netlist)
    assert changed != netlist
    figures = writer.summary(*writer.flatten(changed))
    print(f"{key} differ")
    assert figures[key] != reference[key]


@pytest.mark.parametrize("text, message", [
    (".subckt other a\n.ends\n", "no .subckt gazlet_channel"),
    (".subckt gazlet_channel a\nX1 a b nosuch\n.ends\n", "neither a kit device nor a subcircuit"),
    (".subckt gazlet_channel a\nX1 a b inner\n.ends\n.subckt inner p\n.ends\n", "gives 2 nets to inner of 1 ports"),
])
def test_flatten_refuses_a_garbled_netlist(writer, text, message):
    with pytest.raises(ValueError, match=message):
        writer.flatten(text)


@pytest.mark.parametrize("offset_uv, supply_uw, missed", [
    (999.9, 460, 0), (-999.9, 460, 0), (1000.1, 460, 1), (-1000.1, 460, 1),
    (0, 379.9, 1), (0, 520.1, 1), (0, 380, 0), (0, 520, 0), (2000, 600, 2), (float("nan"), 460, 1),
    (0, float("nan"), 1),
])
def test_judge_limits(offset_uv, supply_uw, missed):
    assert len(judge(offset_uv, supply_uw)) == missed


def test_operating_point_at_tt(netlist, tmp_path):
    """Run the channel's operating point in ngspice with the kit models at tt."""
    header = models.header({"process": "tt", "temp": 27}, "channel operating point")
    deck = "\n".join([*header, BENCH, netlist, ".end", ""])
    print(f"running the operating point with {len(header) - 1} model lines", flush=True)
    output = models.run(tmp_path, "channel_op", deck)
    offset, supply = models.figure(output, "offset_uv"), models.figure(output, "supply_uw")
    nets = {name: models.figure(output, f"v({name})") for name in ("in", "pre", "sum", "blr", "blrb")}
    print(f"out - vref {offset:.1f} uV, supply {supply:.1f} uW, "
          + ", ".join(f"{name} {value:.4f} V" for name, value in nets.items()))
    assert judge(offset, supply) == []

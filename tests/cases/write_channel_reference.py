"""Channel reference figures"""

import re
import sys
from collections import Counter
from pathlib import Path

# Output file and top cell
OUT = Path(__file__).resolve().parent / "channel_reference.toml"
TOP = "gazlet_channel"

# Kit prefix and pin names of each kit model, in netlist order
KIT = "sky130_fd_pr__"
TERMINALS = {
    "nfet_01v8": ("d", "g", "s", "b"),
    "pfet_01v8": ("d", "g", "s", "b"),
    "res_xhigh_po": ("end", "end", "body"),
    "cap_mim_m3_1": ("c0", "c1"),
}

# Places of the two pins that carry a series chain through a device
SERIES = {"nfet_01v8": (0, 2), "pfet_01v8": (0, 2), "res_xhigh_po": (0, 1)}


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def size(value):
    """Write a size as a short number, so that 68 and 68.0 agree."""
    return f"{float(value):g}"


def parse(text):
    """Return {subcircuit: (ports, instances)}; an instance is (name, nodes, model, settings)."""
    blocks, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = blocks.setdefault(words[1], (words[2:], []))
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            settings = [index for index, word in enumerate(words) if "=" in word]
            end = settings[0] if settings else len(words)
            found = {key.lower(): value for key, value in re.findall(r"(?:^|\s)([A-Za-z]+)=([^\s']+)", line)}
            current[1].append((words[0], words[1:end - 1], words[end - 1], found))
    return blocks


def flatten(text, top=TOP):
    """Return the ports of top and its kit devices as (path, model, pins, settings).

    pins lists the nets in the order of TERMINALS. A net inside a block is named PATH.NET, with
    the instance names that lead to it.
    """
    blocks = parse(text)
    if top not in blocks:
        raise ValueError(f"no .subckt {top}")
    devices = []

    # Walk the hierarchy
    def walk(name, nets, path):
        ports, instances = blocks[name]

        def local(net):
            return nets.get(net, f"{path}{net}")

        for instance, nodes, model, settings in instances:
            if model in blocks:
                inner = blocks[model][0]
                if len(inner) != len(nodes):
                    raise ValueError(f"{path}{instance} gives {len(nodes)} nets to {model} of {len(inner)} ports")
                walk(model, {port: local(node) for port, node in zip(inner, nodes)}, f"{path}{instance}.")
            elif model.startswith(KIT):
                devices.append((f"{path}{instance}", model[len(KIT):], [local(node) for node in nodes], settings))
            else:
                raise ValueError(f"{path}{instance}: {model} is neither a kit device nor a subcircuit")

    ports = blocks[top][0]
    walk(top, {port: port for port in ports}, "")
    return ports, devices


def kind(model, settings):
    """Name a device kind by model and size."""
    return f"{model} W={size(settings['w'])} L={size(settings['l'])}"


def chains(ports, devices):
    """Return (kind, segments, ends) for every series chain of two or more devices of one kind.

    Devices join where a net that is no port holds just the series pins of two devices of the
    same kind and no other pin, as resistor segments and the filter nfets do. An end inside a
    block is named by its net there, without the path.
    """
    uses = Counter(net for _, _, nets, _ in devices for net in nets)
    series = {}
    for index, (_, model, nets, settings) in enumerate(devices):
        if model in SERIES:
            series[index] = (kind(model, settings), [nets[place] for place in SERIES[model]])

    # Find the nets that join two segments
    holders = {}
    for index, (_, pins) in series.items():
        for net in pins:
            holders.setdefault(net, []).append(index)
    inner = {net for net, found in holders.items()
             if net not in ports and uses[net] == 2 and len(found) == 2 and series[found[0]][0] == series[found[1]][0]}

    # Group the segments
    group = {index: index for index in series}

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    # Join the segments at each inner net
    for net in inner:
        first, second = holders[net]
        group[root(first)] = root(second)
    members = {}
    for index in series:
        members.setdefault(root(index), []).append(index)

    # List the ends of each chain
    found = []
    for indices in members.values():
        if len(indices) < 2:
            continue
        ends = sorted(net.rsplit(".", 1)[-1] for index in indices for net in series[index][1] if net not in inner)
        found.append((series[indices[0]][0], len(indices), ends))
    return sorted(found)


def summary(ports, devices):
    """Return the figures the test compares: counts per kind, pins per port, series chains."""
    counts = Counter(kind(model, settings) for _, model, _, settings in devices)
    attached = {port: Counter() for port in ports}
    for _, model, nets, settings in devices:
        for terminal, net in zip(TERMINALS[model], nets):
            if net in attached:
                attached[net][f"{kind(model, settings)} {terminal}"] += 1
    return {"ports": list(ports),
            "devices": dict(sorted(counts.items())),
            "attached": {port: dict(sorted(found.items())) for port, found in attached.items()},
            "chains": [{"kind": name, "segments": segments, "ends": ends} for name, segments, ends in chains(ports, devices)]}


def toml(figures, source):
    """Write the figures as TOML."""
    def quoted(items):
        return ", ".join(f'"{item}"' for item in items)

    lines = [f"# Written by tests/cases/write_channel_reference.py from {source}",
             "",
             "# Ports of the channel in order",
             f"ports = [{quoted(figures['ports'])}]",
             "",
             "# Device count per model and size",
             "[devices]"]
    lines += [f'"{name}" = {count}' for name, count in figures["devices"].items()]
    lines += ["", "# Pins on each port, by model, size and terminal"]
    for port, found in figures["attached"].items():
        lines.append(f"[attached.{port}]")
        lines += [f'"{name}" = {count}' for name, count in found.items()]
    lines += ["", "# Series chains: resistor segments and filter nfets"]
    for chain in figures["chains"]:
        lines += ["[[chains]]", f'kind = "{chain["kind"]}"', f"segments = {chain['segments']}",
                  f"ends = [{quoted(chain['ends'])}]"]
    return "\n".join(lines) + "\n"


def main(argv):
    """Write the figures of a reference netlist to channel_reference.toml.

    The figures are the device count per model and size, the pins on every port and the ends
    of every series chain, which test_channel_schematic.py compares with the xschem netlist.
    The test imports flatten() and summary() from here, so both netlists are read alike.
    """
    if len(argv) != 2:
        print("usage: python3 tests/cases/write_channel_reference.py REFERENCE.spice")
        return 2
    source = Path(argv[1])

    # Read and flatten the reference
    print(f"reading {source}", flush=True)
    ports, devices = flatten(source.read_text())
    figures = summary(ports, devices)
    print(f"{len(devices)} devices of {len(figures['devices'])} kinds, {len(figures['chains'])} series chains", flush=True)

    # Write the figures
    OUT.write_text(toml(figures, source.name))
    print(f"wrote {OUT}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

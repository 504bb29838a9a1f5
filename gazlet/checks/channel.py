"""Shared frame of the channel checks"""

import argparse
import concurrent.futures
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gazlet.benches import models, noise
from gazlet.schematics import logical_lines
from gazlet.sizing import chain as model
from gazlet.sizing import tables

# Repository files
ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "gazlet_channel.spice"
SIZES = ROOT / "gazlet" / "blocks" / "channel.toml"
LIMITS = ROOT / "signoff" / "channel.limits.toml"
RUNS = ROOT / "build" / "checks"

# Channel cell and ports
CELL = "gazlet_channel"
PORTS = ("in", "out", "vref", "ibias", "clk", "vdd", "vss", "pre", "pz", "sum", "blr", "blrb", "blrf")

# Kit devices
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = noise.MODEL

# Bench levels and test charge
VREF = 1.1
IBIAS = 5e-6
CLOCK = 20e3
CDET = 5e-12
CHARGE = 10e-15
PULSE_WIDTH = 1e-9

# Benches' starting port levels
BENCH_LEVELS = {"in": 0.59, "pre": 0.59, "pz": 1.097, "sum": 1.105, "out": 1.1, "blr": 1.232, "blrf": 1.232,
                "blrb": 1.219, "ibias": 0.672}

# Start options of the checks' operating points
START_OPTIONS = ".options noopiter"

# Ports held between the rails, V
LEVELED = ("in", "out", "pre", "pz", "sum", "blr", "blrb", "blrf")
MARGIN = 0.3

# Resistor roles by end ports
RESISTORS = {frozenset(("in", "pre")): "rf",
             frozenset(("pre", "pz")): "rpz",
             frozenset(("pz", "sum")): "rc",
             frozenset(("sum", "out")): "rs",
             frozenset(("blrb", "sum")): "rb",
             frozenset(("blr", "blrf")): "rlp"}

# Parallel ngspice runs
WORKERS = 2

# Mismatch switch of a sample
MISMATCH = models.PARAMETERS.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")


class CheckError(Exception):
    """A check that cannot run: a missing or garbled input, or a simulation that fails."""


class InputError(CheckError):
    """A missing or unreadable input file, or a value that a comparison cannot use."""


class SimulationError(CheckError):
    """An ngspice run that fails or prints no usable figure."""


@dataclass(frozen=True)
class Verdict:
    """Outcome of one comparison and the line that says so."""
    passed: bool
    line: str


def number(value, name):
    """Return a finite float, or raise InputError naming the value."""
    if isinstance(value, bool):
        raise InputError(f"{name} = {value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise InputError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(result):
        raise InputError(f"{name} = {value!r} is not finite")
    return result


def positive(value, name):
    """Return a finite positive float, or raise InputError naming the value."""
    result = number(value, name)
    if result <= 0:
        raise InputError(f"{name} = {result:g} is not positive")
    return result


def relative(name, measured, expected, tolerance, unit, scale=1.0, digits=4):
    """Return the Verdict of a measured value against an expected one within a relative tolerance.

    Values are printed times scale in unit. The line gives the deviation in % and the tolerance.
    A measured value of zero or below fails; an expected one raises InputError, as does a value
    that is not a finite number.
    """
    measured = number(measured, f"measured {name}")
    expected = positive(expected, f"expected {name}")
    tolerance = positive(tolerance, f"{name} tolerance")
    deviation = measured / expected - 1
    passed = abs(deviation) <= tolerance
    shown = f"{measured * scale:.{digits}g} {unit} against {expected * scale:.{digits}g} {unit}"
    if passed:
        return Verdict(True, f"PASS {name}: {shown}, {deviation * 100:+.1f} % (within {tolerance * 100:g} %)")
    excess = (abs(deviation) - tolerance) * 100
    return Verdict(False, f"FAIL {name}: {shown}, {deviation * 100:+.1f} %, "
                          f"{excess:.1f} points past the {tolerance * 100:g} % tolerance")


def decibels(ratio):
    """Return a voltage ratio in dB."""
    return 20 * math.log10(ratio)


def report(verdicts):
    """Print each verdict and return True when all of them passed."""
    for verdict in verdicts:
        print(verdict.line, flush=True)
    return all(verdict.passed for verdict in verdicts)


# Inputs

def read_sizes(path=SIZES):
    """Return the flat table of names and numbers of the channel's parameter file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"no parameter file {path}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    for name, value in table.items():
        number(value, f"{path}: {name}")
    return table


def size(sizes, name):
    """Return one positive number of the parameter file, naming it when missing or wrong."""
    if name not in sizes:
        raise InputError(f"the parameter file has no {name}")
    return positive(sizes[name], name)


def count(sizes, name):
    """Return one whole positive count of the parameter file."""
    value = size(sizes, name)
    if value != int(value):
        raise InputError(f"{name} = {value:g} is not a whole count")
    return int(value)


def read_corners(path=LIMITS, names=None):
    """Return the [[corner]] tables of the limits file, all or the named ones, in file order."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            found = tomllib.load(handle).get("corner", [])
    except FileNotFoundError:
        raise InputError(f"no limits file {path}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    corners = {}
    for corner in found:
        if not isinstance(corner, dict) or not {"name", "process", "temp", "vdd"} <= corner.keys():
            raise InputError(f"{path}: a [[corner]] table lacks name, process, temp or vdd: {corner!r}")
        corners[corner["name"]] = corner
    if not corners:
        raise InputError(f"{path} holds no [[corner]] table")
    if names is None:
        return list(corners.values())
    missing = [name for name in names if name not in corners]
    if missing:
        raise InputError(f"{path} has no corner {', '.join(missing)}")
    return [corners[name] for name in names]


def kelvin(corner):
    """Return the temperature of a corner in K."""
    return tables.kelvin(corner)


# Netlist

@dataclass(frozen=True)
class Device:
    """A kit device of the flattened channel.

    path holds the instance names from the channel down, as written in the included copy;
    nodes are the channel's port names or inner names with their instance path.
    """
    path: tuple
    model: str
    nodes: tuple
    parameters: dict = field(hash=False, compare=False)

    def value(self, name):
        """Return a numeric parameter such as w or l."""
        text = self.parameters.get(name.lower())
        if text is None:
            raise InputError(f"{'.'.join(self.path)} has no {name}")
        return number(text.strip("'{}"), f"{'.'.join(self.path)} {name}")

    def probe(self, parameter, top="x1"):
        """Return the ngspice name of an operating-point parameter of this device."""
        return f"@m.{top}.{'.'.join(self.path)}.m{self.model}[{parameter}]"


def instance_fields(line):
    """Return (name, nodes, target, parameters) of an instance line.

    The target is the last word before the first name=value word, as xschem writes them.
    Quoted values may hold spaces.
    """
    words = re.findall(r"\S+='[^']*'|\S+=\{[^}]*\}|\S+", line)
    settings = [index for index, word in enumerate(words) if "=" in word]
    end = settings[0] if settings else len(words)
    if end < 3:
        raise InputError(f"unreadable instance line {line.strip()!r}")
    parameters = {}
    for word in words[end:]:
        key, equals, value = word.partition("=")
        if equals:
            parameters[key.lower()] = value
    return words[0], tuple(word.lower() for word in words[1:end - 1]), words[end - 1].lower(), parameters


def plain(name):
    """Return an instance name with every character that ngspice's @ syntax cannot take replaced by _."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def subcircuits(text, source):
    """Return {name: (ports, instances)} of a netlist's subcircuits, names and ports in lower case.

    Each instance is as instance_fields reads it. A .subckt without a name or defined twice
    raises InputError.
    """
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise InputError(f"{source}: .subckt without a name")
            current = words[1].lower()
            if current in found:
                raise InputError(f"{source}: .subckt {words[1]} defined twice")
            found[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword and keyword[0] not in ".*":
            found[current][1].append(instance_fields(line))
    return found


class Netlist:
    """The channel's netlist: a copy to include, with plain instance names, and its flattened kit devices."""

    def __init__(self, text, source):
        self.source = source
        lines, current, renamed = [], None, {}
        for line in text.splitlines():
            words = line.split()
            keyword = words[0].lower() if words else ""

            # Rename bracketed instances
            if current is not None and keyword and keyword[0] not in ".*+":
                name = words[0]
                if plain(name) != name:
                    line = plain(name) + line.lstrip()[len(name):]
                taken = renamed.setdefault(current, {})
                if plain(name).lower() in taken:
                    raise InputError(f"{source}: {name} and {taken[plain(name).lower()]} "
                                     f"share the plain name {plain(name)} in {current}")
                taken[plain(name).lower()] = name

            # Track subcircuit bounds
            if keyword == ".subckt":
                current = words[1].lower() if len(words) > 1 else ""
            elif keyword == ".ends":
                current = None
            elif keyword == ".end":
                continue
            lines.append(line)
        self.text = "\n".join(lines) + "\n"

        # Collect each subcircuit's instances
        self.subcircuits = subcircuits(self.text, source)

        # Check the cell and its ports
        if CELL not in self.subcircuits:
            raise InputError(f"{source}: no .subckt {CELL}")
        ports = tuple(self.subcircuits[CELL][0])
        if ports != PORTS:
            raise InputError(f"{source}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
        self.devices = self.flatten(CELL, {port: port for port in PORTS}, ())

    def flatten(self, name, nets, path):
        """Return the kit devices below one subcircuit, with nets named from the channel's top."""
        if len(path) > 20:
            raise InputError(f"{self.source}: subcircuits nest deeper than 20 levels at {'.'.join(path)}")
        devices = []
        for instance, nodes, target, parameters in self.subcircuits[name][1]:
            if instance[0].lower() != "x":
                raise InputError(f"{self.source}: {instance} in {name} is not a subcircuit or kit device")
            here = path + (plain(instance).lower(),)
            resolved = tuple(node if node == "0" else nets.get(node, ".".join(path + (node,))) for node in nodes)
            if target in self.subcircuits:
                ports = self.subcircuits[target][0]
                if len(ports) != len(nodes):
                    raise InputError(f"{self.source}: {instance} gives {len(nodes)} nodes to {target}, "
                                     f"which has {len(ports)} ports")
                devices += self.flatten(target, dict(zip(ports, resolved)), here)
            else:
                devices.append(Device(here, target, resolved, parameters))
        return devices

    @property
    def clocked(self):
        """Return True when a device of the channel uses clk, so that a transient needs the clock."""
        return any("clk" in device.nodes for device in self.devices)

    def select(self, model, **nodes):
        """Return the devices of a model whose named MOS terminals (d, g, s, b) sit on the given nets."""
        places = {"d": 0, "g": 1, "s": 2, "b": 3}
        found = []
        for device in self.devices:
            if device.model != model:
                continue
            if all(device.nodes[places[terminal]] == net for terminal, net in nodes.items()):
                found.append(device)
        return found

    def input_fingers(self):
        """Return the preamplifier's input nfet fingers: every nfet with its gate on `in`."""
        fingers = self.select(NFET, g="in")
        if not fingers:
            raise InputError(f"{self.source}: no nfet has its gate on in")
        return fingers

    def resistors(self):
        """Return {role: (end a, end b, [segments])} for each res_xhigh_po chain between two ports.

        A chain runs through inner nets that two of its segments share and nothing else uses. Its
        role comes from the ports at its ends (RESISTORS); every chain must end on two ports.
        """
        segments = [device for device in self.devices if device.model == RESISTOR]
        if not segments:
            raise InputError(f"{self.source}: no {RESISTOR} in the channel")
        users = {}
        for device in self.devices:
            for net in set(device.nodes if device.model != RESISTOR else device.nodes[:2]):
                users.setdefault(net, []).append(device)

        # Walk each chain
        chains, seen = {}, set()
        for start in segments:
            if start.path in seen:
                continue
            members, ends, queue = [], [], [start]
            while queue:
                segment = queue.pop()
                if segment.path in seen:
                    continue
                seen.add(segment.path)
                members.append(segment)
                for net in segment.nodes[:2]:
                    if net in PORTS:
                        ends.append(net)
                        continue
                    others = [user for user in users[net] if user is not segment]
                    if len(others) != 1 or others[0].model != RESISTOR:
                        raise InputError(f"{self.source}: inner net {net} of a {RESISTOR} chain "
                                         "is used by something other than one more segment")
                    queue.append(others[0])
            role = RESISTORS.get(frozenset(ends)) if len(ends) == 2 else None
            if role is None:
                raise InputError(f"{self.source}: a {RESISTOR} chain of {len(members)} segments "
                                 f"ends on {', '.join(ends) or 'no port'}, not on two known ports")
            if role in chains:
                raise InputError(f"{self.source}: two {RESISTOR} chains between {' and '.join(sorted(ends))}")
            chains[role] = (ends[0], ends[1], members)
        return chains


def read_netlist(path=NETLIST):
    """Read and flatten the channel netlist; raise InputError when it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no channel netlist {path}; write it with python3 -m gazlet.build --out build")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    return Netlist(text, str(path))


# Decks and runs

def header(corner, title, seed=None):
    """Return the kit model lines of a corner; with a seed, mismatch on and that seed."""
    try:
        lines = models.header(corner, title)
    except (RuntimeError, KeyError, ValueError) as error:
        raise InputError(f"no kit models for corner {corner.get('name')}: {error}") from None
    if seed is None:
        return lines
    lines = [MISMATCH if line == models.PARAMETERS else line for line in lines]
    return [f".option seed={int(seed)}" if line.startswith(".option seed=") else line for line in lines]


def start(levels=None, options=START_OPTIONS):
    """Return the lines that start the operating point from port levels, BENCH_LEVELS unless given.

    Without them ngspice's first Newton steps at tt settled on sum at -297 V and blrb at 3.6 V,
    a point that no device can hold, so every deck starts from the port levels and goes
    straight into gmin stepping. These levels and options held every check at the three
    corners. The signoff benches now start from other levels with rshunt=1e15, and with those
    the ss_hot operating point of the start-up and loop-gain checks settled outside the rails,
    so only the extrapolation check, which copies the baseline bench, takes the benches' start.
    """
    levels = BENCH_LEVELS if levels is None else levels
    return [options, ".nodeset " + " ".join(f"v({net})={value:.6g}" for net, value in levels.items())]


def frame(cdet=CDET, clock=True, stimulus=None, levels=None, options=START_OPTIONS):
    """Return the bench sources, the channel instance and the start of its operating point.

    The sources drive the channel as the signoff benches do. With clock, clk gets the 20 kHz
    square, otherwise it stays low. stimulus is the value of the current source out of `in`: a
    pulse, or None for a plain source of 0 A that carries the AC input of a .noise run. levels
    replaces the benches' port levels of the start.
    """
    period = 1 / CLOCK
    clocked = f"pulse(0 {{vdd}} 0 1n 1n {period / 2 - 1e-9:.6g} {period:.6g})" if clock else "0"
    return [*start(levels, options),
            "* Supplies, reference, bias and clock",
            "Vdd vdd 0 {vdd}",
            "Vss vss 0 0",
            f"Vref vref 0 {VREF:g}",
            f"Ibias vdd ibias {IBIAS:g}",
            f"Vclk clk 0 {clocked}",
            "* Detector and charge, drawn out of in",
            f"Cdet in 0 {cdet:g}",
            f"Iin in 0 {stimulus or 'dc 0 ac 1'}",
            "* Channel",
            f"X1 {' '.join(PORTS)} {CELL}"]


def levels(first=False):
    """Return the commands that print each port's operating-point level, or its level at the first time point."""
    index = "[0]" if first else ""
    return [f"let level_{net} = v({net}){index}" for net in LEVELED] + [f"print level_{net}" for net in LEVELED]


def sane(output, corner, where):
    """Return the printed port levels; raise SimulationError when one lies outside the rails and a margin.

    No device of the channel can hold a port there, so such a point is a solver's artefact.
    """
    found = {net: figure(output, f"level_{net}") for net in LEVELED}
    top = positive(corner.get("vdd"), "vdd of the corner") + MARGIN
    wrong = [f"{net} at {value:.4g} V" for net, value in found.items() if not -MARGIN <= value <= top]
    if wrong:
        raise SimulationError(f"{where}: ngspice settled on an operating point that no device can hold: "
                              + ", ".join(wrong))
    return found


def charge_pulse(delay, charge=CHARGE, width=PULSE_WIDTH):
    """Return a current pulse out of `in` that carries a charge in a width, 1 ps edges counted."""
    edge = 1e-12
    return f"pulse(0 {charge / width:.9g} {delay:g} {edge:g} {edge:g} {width - edge:.9g} 1)"


def control(*commands):
    """Return a .control section with one ngspice thread, then .end."""
    return [".control", "set num_threads=1", *commands, ".endc", ".end"]


def total(name, devices, parameter):
    """Return the commands that print the sum of one operating-point parameter over devices as name."""
    commands = [f"let {name} = 0"]
    commands += [f"let {name} = {name} + {device.probe(parameter)}" for device in devices]
    return commands + [f"print {name}"]


def run(folder, name, lines, netlist=None):
    """Write a deck into a run folder, run ngspice there and return its output.

    With a netlist, its copy goes into the folder too and the deck includes it after the title.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is not None:
        (folder / f"{CELL}.spice").write_text(netlist.text)
        lines = [lines[0], f".include {CELL}.spice", *lines[1:]]
    try:
        return models.run(folder, name, "\n".join(lines) + "\n")
    except RuntimeError as error:
        raise SimulationError(str(error)) from None
    except OSError as error:
        raise SimulationError(f"cannot run ngspice in {folder}: {error}") from None


def figure(output, name):
    """Return a figure that ngspice printed once; raise SimulationError when it did not."""
    try:
        return models.figure(output, name)
    except RuntimeError as error:
        raise SimulationError(str(error)) from None


def parallel(jobs):
    """Run callables two at a time and return their results in order; re-raise the first failure."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def read_columns(path, names):
    """Return the columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    names are the vectors after the scale, in order. Raise SimulationError for a missing,
    short or garbled file.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    rows = path.read_text().split("\n")
    heading = rows[0].split()
    if [word.lower() for word in heading[1:]] != [name.lower() for name in names]:
        raise SimulationError(f"{path}: columns {' '.join(heading)}, not the scale and {' '.join(names)}")
    columns = [[] for _ in range(len(names) + 1)]
    for index, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        values = row.split()
        if len(values) != len(columns):
            raise SimulationError(f"{path}: line {index} has {len(values)} values, not {len(columns)}")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise SimulationError(f"{path}: line {index} is garbled") from None
        if not all(math.isfinite(value) for value in numbers):
            raise SimulationError(f"{path}: line {index} holds a value that is not finite")
        for column, value in zip(columns, numbers):
            column.append(value)
    if len(columns[0]) < 2:
        raise SimulationError(f"{path}: fewer than two rows")
    return columns


# Passives of the chain

# Signoff bench test conditions
PASSIVE_FREQUENCY = 1e6
PASSIVE_VOLTAGE = 0.1

# Resistor kinds, counts and units
KINDS = {"feedback": ("feedback_resistor_width", "feedback_resistor_length"),
         "polezero": ("feedback_resistor_width", "polezero_resistor_length"),
         "shaper": ("shaper_resistor_width", "shaper_resistor_length")}
COUNTS = {"rf": ("feedback", "feedback_resistor_segments"),
          "rpz": ("polezero", "polezero_resistor_segments"),
          "rc": ("shaper", "input_resistor_segments"),
          "rs": ("shaper", "shaper_feedback_segments"),
          "rb": ("shaper", "restorer_resistor_segments")}
UNITS = {"cf": "feedback_capacitor_units", "cc": "coupling_capacitor_units", "cs": "shaper_capacitor_units"}


@dataclass(frozen=True)
class Passives:
    """One MiM unit and one segment of each resistor kind at a corner, as the kit models give them.

    unit is the unit's capacitance in F, resistance and body map a kind to the resistance (ohm)
    and body capacitance (F, both ends together) of one segment.
    """
    unit: float
    resistance: dict
    body: dict


def passives_deck(corner, sizes):
    """Return the lines of a run that measures one MiM unit and one segment of each resistor kind."""
    side = size(sizes, "capacitor_side")
    omega = 2 * math.pi * PASSIVE_FREQUENCY
    lines = [*header(corner, "one MiM unit and one segment of each resistor kind"),
             "Vunit unit 0 dc 0 ac 1",
             f"Xunit unit 0 {MIM} w={side:g} l={side:g}"]
    commands = ["op"]
    for kind, (width, length) in KINDS.items():
        w, l = size(sizes, width), size(sizes, length)
        lines += [f"Vr_{kind} r_{kind} 0 {PASSIVE_VOLTAGE:g}",
                  f"Xr_{kind} r_{kind} 0 0 {RESISTOR} w={w:g} l={l:g}",
                  f"Vb_{kind} b_{kind} 0 dc 0 ac 1",
                  f"Xb_{kind} b_{kind} b_{kind} 0 {RESISTOR} w={w:g} l={l:g}"]
        commands += [f"let r_{kind} = -{PASSIVE_VOLTAGE:g} / i(vr_{kind})", f"print r_{kind}"]
    commands += [f"ac lin 1 {PASSIVE_FREQUENCY:g} {PASSIVE_FREQUENCY:g}",
                 f"let unit_c = -imag(i(vunit)) / {omega:.9g}", "print unit_c"]
    commands += [line for kind in KINDS
                 for line in (f"let body_{kind} = -imag(i(vb_{kind})) / {omega:.9g}", f"print body_{kind}")]
    return lines + control(*commands)


def measure_passives(corner, sizes, folder):
    """Run the passives deck of a corner in a folder and return its Passives."""
    output = run(folder, "passives", passives_deck(corner, sizes))
    unit = positive(figure(output, "unit_c"), "MiM unit capacitance")
    resistance = {kind: positive(figure(output, f"r_{kind}"), f"{kind} segment resistance") for kind in KINDS}
    body = {kind: positive(figure(output, f"body_{kind}"), f"{kind} body capacitance") for kind in KINDS}
    return Passives(unit, resistance, body)


@dataclass(frozen=True)
class Chain:
    """The chain as gazlet.sizing models it: Cf, tau = Rc*Cc = Rs*Cs, the resistors and the Rf ladder."""
    cf: float
    cc: float
    cs: float
    tau: float
    resistors: object
    rf_segments: tuple


def chain(sizes, passives):
    """Return the Chain of the parameter file's counts with one corner's unit and segments.

    gazlet.sizing sets Cc = tau/Rc and Cs = tau/Rs, so Rc*Cc and Rs*Cs must be equal; a
    parameter file where they differ raises InputError.
    """
    values = {}
    for name, (kind, segments) in COUNTS.items():
        values[name] = count(sizes, segments) * passives.resistance[kind]
    capacitances = {name: count(sizes, units) * passives.unit for name, units in UNITS.items()}
    tau = values["rc"] * capacitances["cc"]
    if not math.isclose(tau, values["rs"] * capacitances["cs"], rel_tol=1e-9):
        raise InputError(f"Rc*Cc = {tau * 1e9:.3f} ns and Rs*Cs = {values['rs'] * capacitances['cs'] * 1e9:.3f} ns "
                         "differ, which the sizing chain model cannot take")
    resistors = model.Resistors(rf=values["rf"], rc=values["rc"], rs=values["rs"], rb=values["rb"], rpz=values["rpz"])
    segments = count(sizes, "feedback_resistor_segments")
    ladder = model.ladder(values["rf"], segments * passives.body["feedback"], segments)
    return Chain(capacitances["cf"], capacitances["cc"], capacitances["cs"], tau, resistors, ladder)


# Amplifier models

# Operating-point parameters of each model transistor: current, small signal, bias and capacitances
SMALL_SIGNAL = ("gm", "gmbs", "gds")
BIAS = ("vgs", "vds", "vbs")
CAPACITANCES = tuple(f"c{row}{column}" for row in model.TERMINALS for column in model.TERMINALS)
OVERLAPS = ("cgso", "cgdo", "cgbo")
JUNCTIONS = ("capbd", "capbs")
OPERATING = ("id", *SMALL_SIGNAL, *BIAS, *CAPACITANCES, *OVERLAPS, *JUNCTIONS)

# Nets that the amplifier models hold at AC ground
GROUNDS = ("0", "vdd", "vss", "vref")

# Amplifier roles, as the chain model names them
ROLES = ("preamplifier", "shaper")


@dataclass(frozen=True)
class Group:
    """Equal devices in parallel inside one amplifier: same model, nodes and size."""
    name: str
    devices: tuple

    @property
    def first(self):
        return self.devices[0]

    @property
    def count(self):
        return len(self.devices)


@dataclass(frozen=True)
class Block:
    """One amplifier of the channel: its transistor groups, its MiM groups and the nets it models.

    nodes holds the nets that the model keeps as nodes: the drains, sources and MiM ends of the
    block that are not rails or `vref`. Any other net that a gate reaches is a bias line, held
    at AC ground.
    """
    role: str
    groups: tuple
    capacitors: tuple
    nodes: frozenset

    def net(self, name):
        """Return the model node of a net: a chain node by name, an inner node, or None for AC ground."""
        if name in model.CHAIN_NODES:
            return name
        if name in GROUNDS or name not in self.nodes:
            return None
        return name

    def input_group(self):
        """Return the group whose gate is on `in`, or None."""
        return next((group for group in self.groups if group.first.nodes[1] == "in"), None)


def stem(device):
    """Return a device's instance name without its vector index and leading x."""
    name = re.sub(r"_\d+_$", "", device.path[-1])
    return name[1:] if name.startswith("x") else name


def grouped(devices, source):
    """Return the Groups of equal devices in parallel, in netlist order, named by their instance.

    Devices of one name on other nodes or of another size raise InputError, as such a group would
    not be parallel.
    """
    groups = {}
    for device in devices:
        key = (device.model, device.nodes, device.parameters.get("w"), device.parameters.get("l"))
        groups.setdefault(key, []).append(device)
    names = {}
    for key, members in groups.items():
        name = stem(members[0])
        if name in names:
            raise InputError(f"{source}: devices named {name} sit on other nodes or have another size")
        names[name] = Group(name, tuple(members))
    return tuple(names.values())


def blocks(netlist):
    """Return the preamplifier and shaper Blocks of the channel, found from the ports.

    The preamplifier is the subcircuit instance that holds the nfets with their gate on `in`, the
    shaper the one that holds the transistor with its gate on `sum`. Every kit transistor and MiM
    unit below each of them belongs to its model.
    """
    anchors = {"preamplifier": netlist.input_fingers(),
               "shaper": [device for device in netlist.devices
                          if device.model in (NFET, PFET) and device.nodes[1] == "sum"]}
    found = []
    for role in ROLES:
        prefixes = {device.path[:-1] for device in anchors[role]}
        if len(prefixes) != 1 or not next(iter(prefixes)):
            where = "no" if not prefixes else "no single"
            raise InputError(f"{netlist.source}: {where} subcircuit instance holds the {role}'s input transistors")
        prefix = next(iter(prefixes))
        inside = [device for device in netlist.devices if device.path[:len(prefix)] == prefix]
        transistors = grouped([device for device in inside if device.model in (NFET, PFET)], netlist.source)
        capacitors = grouped([device for device in inside if device.model == MIM], netlist.source)
        unknown = [".".join(device.path) for device in inside if device.model not in (NFET, PFET, MIM)]
        if unknown:
            raise InputError(f"{netlist.source}: the {role} model cannot take {', '.join(unknown)}")
        nets = {net for group in transistors for net in (group.first.nodes[0], group.first.nodes[2])}
        nets |= {net for group in capacitors for net in group.first.nodes[:2]}
        found.append(Block(role, transistors, capacitors, frozenset(nets - set(GROUNDS))))
    return found


def operating_commands(blocks_found):
    """Return the commands that print the operating point of the first device of every group."""
    return [f"print {' '.join(group.first.probe(name) for name in OPERATING)}"
            for block in blocks_found for group in block.groups]


def operating_points(output, blocks_found):
    """Return {group name: {parameter: value}} of the first device of every group, as ngspice printed them."""
    return {group.name: {name: figure(output, group.first.probe(name)) for name in OPERATING}
            for block in blocks_found for group in block.groups}


def transistor(point, count, noise=None):
    """Return the chain model Transistor of count devices at one operating point, with noise figures if given."""
    capacitance = tuple(tuple(point[f"c{row}{column}"] for column in model.TERMINALS) for row in model.TERMINALS)
    figures = {"white": noise["white"], "flicker": noise["flicker"], "slope": noise["slope"]} if noise else {}
    single = model.Transistor(point["gm"], point["gmbs"], point["gds"], capacitance,
                              tuple(point[name] for name in OVERLAPS), tuple(point[name] for name in JUNCTIONS),
                              **figures)
    return single.scaled(count)


def noise_devices(blocks_found, points):
    """Return the lone devices of the noise deck: every group but the input device, at its bias point."""
    devices = {}
    for block in blocks_found:
        for group in block.groups:
            if group is block.input_group():
                continue
            words = " ".join(f"{key}={value}" for key, value in group.first.parameters.items())
            point = points[group.name]
            devices[group.name] = (group.first.model, words, *(point[name] for name in BIAS))
    return devices


def measure_noise(corner, blocks_found, points, folder):
    """Run the lone devices of every group at their bias points; return {group name: noise figures}.

    The figures are those of one device, split into white and 1/f as the gm/ID tables split them.
    The tables stop at L = 1 um and the channel's loads and sinks are longer, so each device is
    run at its own size and bias instead of looked up.
    """
    devices = noise_devices(blocks_found, points)
    try:
        text = tables.bias_deck(corner, devices)
    except (RuntimeError, KeyError, ValueError) as error:
        raise InputError(f"no kit models for corner {corner.get('name')}: {error}") from None
    output = run(folder, "devices", text.splitlines())
    try:
        figures = tables.bias_figures(output, devices, kelvin(corner))
    except RuntimeError as error:
        raise SimulationError(str(error)) from None
    except tables.TableError as error:
        raise SimulationError(f"lone device noise run: {error}") from None
    for name, values in figures.items():
        reported = abs(points[name]["id"])
        if not math.isclose(values["current"], reported, rel_tol=0.05):
            raise SimulationError(f"{name} draws {values['current']:.4g} A alone against {reported:.4g} A in the "
                                  "channel, so its bias point was not copied")
    return figures


def input_gm(amplifiers_found):
    """Return the gm of the preamplifier model's input device."""
    return next(placement.device.gm for placement in amplifiers_found["preamplifier"].devices
                if placement.term == model.INPUT)


def amplifiers(blocks_found, points, unit, side, noise=None):
    """Return {role: chain Amplifier} from the operating points, with each group's noise where given.

    unit is the capacitance of one MiM unit of side by side um, the only MiM size the models take.
    The input device's group takes the chain model's INPUT term, and every other group its name.
    """
    found = {}
    for block in blocks_found:
        placements = []
        for group in block.groups:
            nodes = tuple(block.net(net) for net in group.first.nodes)
            term = model.INPUT if group is block.input_group() else group.name
            figures = None if noise is None or term == model.INPUT else noise[group.name]
            try:
                device = transistor(points[group.name], group.count, figures)
            except ValueError as error:
                raise SimulationError(f"{group.name}: unusable operating point ({error})") from None
            placements.append(model.Placement(term, device, nodes))
        capacitors = []
        for group in block.capacitors:
            width, length = group.first.value("w"), group.first.value("l")
            if not (math.isclose(width, side) and math.isclose(length, side)):
                raise InputError(f"{group.name} has {width:g} by {length:g} um units, not the {side:g} um unit")
            first, second = (block.net(net) for net in group.first.nodes[:2])
            capacitors.append((first, second, unit * group.count))
        found[block.role] = model.Amplifier(tuple(placements), tuple(capacitors))
    return found


# Command line

def arguments(description, argv, corners=None):
    """Parse the options that every check takes: the netlist, the run folder and the corners."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"channel netlist ({NETLIST.relative_to(ROOT)})")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"folder of the run folders ({RUNS.relative_to(ROOT)})")
    if corners is not None:
        parser.add_argument("--corners", default=",".join(corners),
                            help=f"comma-separated corners of the limits file ({','.join(corners)})")
    options = parser.parse_args(argv)
    if corners is not None:
        options.corners = [name.strip() for name in options.corners.split(",") if name.strip()]
    return options


def main(name, check, argv=None):
    """Run a check and return its exit status: 0 pass, 1 a failed comparison, 2 a check that cannot run."""
    try:
        passed = check(sys.argv[1:] if argv is None else argv)
    except (CheckError, tables.TableError) as error:
        print(f"ERROR {name}: {error}", flush=True)
        return 2
    return 0 if passed else 1

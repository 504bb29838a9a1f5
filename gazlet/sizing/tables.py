"""gm/ID tables of the 1.8 V transistors"""

import concurrent.futures
import json
import math
import os
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from gazlet import tech
from gazlet.benches import models

# Repository root, channel limits and table folder
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "channel.limits.toml"
FOLDER = ROOT / "build" / "sizing"

# Swept devices, by table name
DEVICES = {"nfet": tech.MODELS["n"], "pfet": tech.MODELS["p"]}

# Gate lengths and the width of every swept device, in um
LENGTHS = (0.15, 0.25, 0.5, 1.0)
WIDTH = 10.0

# Drain bias and gate sweep, as |VDS| and |VGS| in V
DRAIN = 0.5
GATES = tuple(round(0.2 + 0.025 * step, 3) for step in range(65))

# Noise frequencies, in Hz
LOW, HIGH = 1e3, 1e7

# Boltzmann constant, in J/K
BOLTZMANN = 1.380649e-23

# Runs at once, one ngspice thread each
WORKERS = 2

# Operating-point parameters of each swept device, then its noise densities in A^2/Hz
FIGURES = ("current", "gm", "gds", "cgg", "vdsat", "noise_low", "noise_high", "flicker_low", "flicker_high")
PARAMETERS = ("id", "gm", "gds", "cgg", "vdsat")

# Noise contributions by generator suffix and frequency index: whole device, then its 1/f part
SPECTRA = (("", 0), ("", 1), (".1overf", 0), (".1overf", 1))


class TableError(RuntimeError):
    """A table file that is missing, truncated, garbled or built with other settings."""


def corners(limits=LIMITS):
    """Return the [[corner]] tables of a limits file by name, in file order."""
    with open(limits, "rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise ValueError(f"{limits} holds no [[corner]] table")
    return {corner["name"]: corner for corner in found}


def kelvin(corner):
    """Return the temperature of a corner in K."""
    return corner["temp"] + 273.15


def path(device, corner_name, folder=FOLDER):
    """Return the table file of one device at one corner."""
    return Path(folder) / f"{device}_{corner_name}.json"


def settings(device, corner):
    """Return what a table must have been built with to be used."""
    return {"device": DEVICES[device],
            "corner": corner,
            "width_um": WIDTH,
            "drain_v": DRAIN,
            "lengths_um": list(LENGTHS),
            "gates_v": list(GATES),
            "frequencies_hz": [LOW, HIGH]}


def deck(device, corner):
    """Return the deck that sweeps every length and gate voltage of one device in a single run.

    Each swept device has its own gate source and all share one drain source, whose current a
    unit current-controlled voltage source turns into the noise output. One .noise run then gives
    each device's own drain current noise among the per-device contributions.
    """
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    points = [(length, gate) for length in LENGTHS for gate in GATES]
    lines = [*models.header(corner, f"gm/ID sweep of {model}"),
             f"Vdrain drain 0 {sign * DRAIN:g}",
             "Hsense sense 0 Vdrain 1"]

    # Add one biased device per point
    # The first gate source carries the AC value that .noise needs for its input.
    for index, (length, gate) in enumerate(points, 1):
        stimulus = " ac 1" if index == 1 else ""
        lines += [f"Vgate{index} gate{index} 0 dc {sign * gate:g}{stimulus}",
                  f"X{index} drain gate{index} 0 0 {model} w={WIDTH:g} l={length:g}"]

    # Print the operating point and the noise of each device, one command each
    # The control language takes about a millisecond a command, so each device gets one print
    # line per analysis and no vectors of its own.
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {' '.join(f'{instance(model, index)}[{name}]' for name in PARAMETERS)}"
              for index in range(1, len(points) + 1)]
    lines += [f"noise v(sense) vgate1 lin 2 {LOW:g} {HIGH:g} 1", "setplot noise1"]
    lines += [f"print {' '.join(contribution(model, index, part, at) for part, at in SPECTRA)}"
              for index in range(1, len(points) + 1)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", points


def instance(model, index):
    """Return the name of the kit transistor inside swept device X<index>."""
    return f"@m.x{index}.m{model}"


def contribution(model, index, part, at):
    """Return the name of one noise density of swept device X<index> at one frequency of the run."""
    return f"onoise.m.x{index}.m{model}{part}[{at}]"


def sweep(device, corner, folder):
    """Run the sweep of one device at one corner in a folder; return the table as a dictionary."""
    model = DEVICES[device]
    text, points = deck(device, corner)
    output = models.run(folder, f"{device}_{corner['name']}", text)

    # Group the printed lines by name
    # figure() then reads each name from its own lines, not from the whole output.
    printed = {}
    for line in output.splitlines():
        name, equals, _ = line.partition(" = ")
        if equals:
            printed.setdefault(name, []).append(line)

    def figure(name):
        return models.figure("\n".join(printed.get(name, [])), name)

    # Collect the figures of every point
    rows = []
    for index, (length, gate) in enumerate(points, 1):
        row = {"length": length, "gate": gate}
        for name, parameter in zip(FIGURES, PARAMETERS):
            row[name] = abs(figure(f"{instance(model, index)}[{parameter}]"))
        for name, (part, at) in zip(FIGURES[len(PARAMETERS):], SPECTRA):
            row[name] = figure(contribution(model, index, part, at)) ** 2
        rows.append(row)
    result = settings(device, corner)
    result.update(points=len(rows), rows=rows)
    check(result, f"the {device} sweep at {corner['name']}")
    return result


def build(folder=FOLDER, limits=LIMITS, devices=tuple(DEVICES)):
    """Run every sweep and write its table, replacing any file there; return the paths written.

    Two runs go at once. Each table is written to a temporary name first and then renamed, so an
    interrupted build leaves no truncated table behind.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in devices for corner in corners(limits).values()]

    # Run the sweeps two at a time
    with tempfile.TemporaryDirectory(prefix="sizing_") as scratch:
        def job(device, corner):
            run_folder = Path(scratch) / f"{device}_{corner['name']}"
            run_folder.mkdir()
            print(f"sweeping {device} at {corner['name']}", flush=True)
            return device, corner, sweep(device, corner, run_folder)

        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda pair: job(*pair), jobs))

    # Write each table under a temporary name, then rename it
    written = []
    for device, corner, result in results:
        target = path(device, corner["name"], folder)
        partial = target.with_suffix(".partial")
        partial.write_text(json.dumps(result, indent=1) + "\n")
        os.replace(partial, target)
        written.append(target)
    return written


def check(data, source):
    """Refuse a table whose fields, point count or numbers are not those of a full sweep."""
    rows = data.get("rows")
    if not isinstance(rows, list) or data.get("points") != len(rows):
        raise TableError(f"{source}: holds {len(rows) if isinstance(rows, list) else 'no'} rows, "
                         f"not the {data.get('points')} points it names")
    if len(rows) != len(LENGTHS) * len(GATES):
        raise TableError(f"{source}: holds {len(rows)} points, not {len(LENGTHS) * len(GATES)}")
    for number, row in enumerate(rows):
        try:
            values = [float(row[name]) for name in ("length", "gate", *FIGURES)]
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{source}: row {number} is unreadable ({error})") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{source}: row {number} holds a number that is not finite")
        if min(row[name] for name in FIGURES if name != "vdsat") <= 0:
            raise TableError(f"{source}: row {number} holds a current, gm, gds, Cgg or noise that is not positive")


def load(file, device, corner):
    """Read one table file and return it as a Table; raise TableError naming the file on any fault."""
    file = Path(file)
    if not file.is_file():
        raise TableError(f"{file}: no such table; build it with python3 -m gazlet.sizing --build")
    try:
        data = json.loads(file.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{file}: truncated or garbled table ({error}); "
                         "rebuild it with python3 -m gazlet.sizing --build") from None
    if not isinstance(data, dict):
        raise TableError(f"{file}: garbled table, not a JSON object")

    # Compare the settings before the numbers
    expected = settings(device, corner)
    for key, value in expected.items():
        if data.get(key) != value:
            raise TableError(f"{file}: built with {key} = {data.get(key)!r}, not {value!r}; "
                             "rebuild it with python3 -m gazlet.sizing --build")
    check(data, str(file))
    return Table(data, corner, str(file))


def table(device, corner_name, folder=FOLDER, limits=LIMITS):
    """Return the table of one device at a named corner, building the device's tables if it is missing.

    Only a missing file leads to a build, which sweeps the device at every corner. A file that is
    there but truncated, garbled or stale raises TableError, so that a broken cache is never
    rebuilt unnoticed.
    """
    corner = corners(limits)[corner_name]
    file = path(device, corner_name, folder)
    if not file.exists():
        print(f"{file} is missing, building the tables", flush=True)
        build(folder, limits, devices=(device,))
    return load(file, device, corner)


class Table:
    """Sweep of one device at one corner, with the derived gm/ID figures of each length."""

    def __init__(self, data, corner, source):
        self.model = data["device"]
        self.corner = corner
        self.temperature = kelvin(corner)
        thermal = 4 * BOLTZMANN * self.temperature
        self.lengths = tuple(LENGTHS)
        self.curves = {}
        for length in self.lengths:
            rows = [row for row in data["rows"] if row["length"] == length]
            column = {name: np.array([row[name] for row in rows], dtype=float) for name in ("gate", *FIGURES)}

            # Derive the per-width figures and the noise split
            # The white part is the 10 MHz density less the 1/f generator's share there, which
            # reaches a fifth of it at L = 0.15 um in moderate inversion. The 1/f part at 1 kHz is
            # the 1/f generator itself: the 1 kHz density less the white part agrees with it within
            # 2 % wherever 1/f matters, but loses all digits in deep weak inversion.
            white = column["noise_high"] - column["flicker_high"]
            curve = {"gate": column["gate"],
                     "density": column["current"] / WIDTH,
                     "gm_id": column["gm"] / column["current"],
                     "gm_gds": column["gm"] / column["gds"],
                     "cgg_w": column["cgg"] / WIDTH,
                     "vdsat": column["vdsat"],
                     "noise_low_w": column["noise_low"] / WIDTH,
                     "noise_high_w": column["noise_high"] / WIDTH,
                     "gamma": white / (thermal * column["gm"]),
                     "gamma_total": column["noise_high"] / (thermal * column["gm"]),
                     "flicker_w": column["flicker_low"] / column["gm"] ** 2 * LOW * WIDTH,
                     "slope": np.log(column["flicker_low"] / column["flicker_high"]) / math.log(HIGH / LOW)}
            if np.any(np.diff(curve["density"]) <= 0):
                raise TableError(f"{source}: the drain current does not rise with the gate voltage at L = {length} um")
            self.curves[length] = curve

    def span(self, length, headroom=0.1):
        """Return the lowest and highest current density in A/um at which a device of a table length saturates.

        A point counts while its vdsat stays at least headroom below |VDS|.
        """
        curve = self.curves[length]
        saturated = curve["vdsat"] <= DRAIN - headroom
        densities = curve["density"][saturated]
        return float(densities.min()), float(densities.max())

    def point(self, length, density):
        """Return the figures of one table length at a current density in A/um, interpolated in log density.

        Keys: gate (|VGS|), gm_id, gm_gds, cgg_w (F/um), gamma, gamma_total, flicker_w (V^2 um, the
        input-referred 1/f density at 1 kHz times 1 kHz times the width) and slope (the 1/f exponent).
        """
        curve = self.curves[length]
        low, high = curve["density"][0], curve["density"][-1]
        if not low <= density <= high:
            raise ValueError(f"current density {density:.3g} A/um is outside the table at L = {length} um "
                             f"({low:.3g} to {high:.3g})")
        position = math.log(density)
        scale = np.log(curve["density"])
        figures = {}
        for name in ("gate", "gm_id", "cgg_w", "gamma", "gamma_total", "slope"):
            figures[name] = float(np.interp(position, scale, curve[name]))
        for name in ("gm_gds", "flicker_w"):
            figures[name] = float(np.exp(np.interp(position, scale, np.log(curve[name]))))
        return figures


def bias_deck(corner, devices):
    """Return the deck that measures the drain current noise of lone devices at given bias points.

    devices maps a name to (model, parameters, vgs, vds, vbs): the kit model, the name=value words
    of the device's instance line, and its terminal voltages as ngspice's operating point reports
    them, which for a pfet are the negated voltages. Every drain sits on the one drain source at
    0 V, and sources on the source, gate and body nodes set each bias, so that one .noise run gives
    each device's own drain current noise at the tables' two frequencies, as the sweep does.
    """
    lines = [*models.header(corner, "drain current noise of lone devices at their bias points"),
             "Vdrain drain 0 0",
             "Hsense sense 0 Vdrain 1"]

    # Bias each device from its reported voltages
    for index, (name, (model, parameters, vgs, vds, vbs)) in enumerate(devices.items(), 1):
        sign = -1 if model == DEVICES["pfet"] else 1
        source = -sign * vds
        stimulus = " ac 1" if index == 1 else ""
        lines += [f"* {name}",
                  f"Vsource{index} source{index} 0 {source:.9g}",
                  f"Vgate{index} gate{index} 0 dc {source + sign * vgs:.9g}{stimulus}",
                  f"Vbody{index} body{index} 0 {source + sign * vbs:.9g}",
                  f"X{index} drain gate{index} source{index} body{index} {model} {parameters}"]

    # Print each device's gm and current, then its noise at both frequencies
    lines += [".control", "set num_threads=1", "op"]
    for index, (model, *_) in enumerate(devices.values(), 1):
        lines.append(f"print {instance(model, index)}[id] {instance(model, index)}[gm]")
    lines += [f"noise v(sense) vgate1 lin 2 {LOW:g} {HIGH:g} 1", "setplot noise1"]
    for index, (model, *_) in enumerate(devices.values(), 1):
        lines.append(f"print {' '.join(contribution(model, index, part, at) for part, at in SPECTRA)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_figures(output, devices, temperature):
    """Return {name: figures} of a bias_deck run: current, gm, white, flicker, slope and gamma.

    white is the drain current noise density at 10 MHz less its 1/f part there, flicker the 1/f
    part at 1 kHz, both in A^2/Hz, and slope the 1/f exponent, split as the tables split them.
    gamma is white over 4kT*gm at temperature (K). Raise RuntimeError for a missing or garbled
    figure and TableError for a device with no current, gm or noise.
    """
    found = {}
    thermal = 4 * BOLTZMANN * temperature
    for index, (name, (model, *_)) in enumerate(devices.items(), 1):
        current = abs(models.figure(output, f"{instance(model, index)}[id]"))
        gm = abs(models.figure(output, f"{instance(model, index)}[gm]"))
        _, noise_high, flicker_low, flicker_high = (
            models.figure(output, contribution(model, index, part, at)) ** 2 for part, at in SPECTRA)
        white = noise_high - flicker_high
        if min(current, gm, white, flicker_low, flicker_high) <= 0:
            raise TableError(f"{name}: no current, gm or noise at its bias point")
        found[name] = {"current": current, "gm": gm, "white": white, "flicker": flicker_low,
                       "slope": math.log(flicker_low / flicker_high) / math.log(HIGH / LOW),
                       "gamma": white / (thermal * gm)}
    return found

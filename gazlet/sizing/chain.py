"""ENC of the readout chain"""

import functools
import math
from dataclasses import dataclass

import numpy as np

# Boltzmann constant in J/K, electron charge in C
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# Noise integration grid: 1 Hz to 1 THz, 50 points a decade
FREQUENCIES = np.logspace(0, 12, 12 * 50 + 1)

# Time steps per shaping time for the pulse, and its span in shaping times
STEPS = 200
SPAN = 8

# Reference frequency of the 1/f coefficient, Hz
FLICKER_REFERENCE = 1e3

# Terms of the ENC, in the order they are reported
TERMS = ("device_white", "device_flicker", "preamplifier", "rf", "rpz", "rc", "rs", "rb", "shaper")


@dataclass(frozen=True)
class Resistors:
    """Resistors of the chain in ohm.

    rf is the preamplifier's feedback resistor, rpz the pole-zero resistor beside Cc (Rf*Cf/Cc
    when None), rc the resistor from `pz` into the shaper's summing node, rs the shaper's feedback
    resistor and rb the BLR resistor into the summing node (none when None).
    """
    rf: float
    rc: float
    rs: float
    rb: float | None = None
    rpz: float | None = None

    @classmethod
    def from_ratios(cls, cf, decay, cc, tau, rs_rc, rs_rb=None):
        """Return the resistors for Rf*Cf = Rpz*Cc = decay, Rc*Cc = tau and the given Rs/Rc and Rs/Rb."""
        rc = tau / cc
        rs = rs_rc * rc
        return cls(rf=decay / cf, rc=rc, rs=rs, rb=None if rs_rb is None else rs / rs_rb, rpz=decay / cc)


def ladder(resistance, capacitance, count):
    """Return count equal segments of (resistance, body capacitance) for a total of each."""
    if count < 1:
        raise ValueError(f"a ladder needs at least one segment, not {count}")
    return tuple((resistance / count, capacitance / count) for _ in range(count))


# Terminals of a transistor, in the order of its capacitance matrix
TERMINALS = ("g", "d", "s", "b")

# Chain nodes that an amplifier model may use by name
CHAIN_NODES = ("in", "pre", "pz", "sum", "out")

# Term of the input device in a preamplifier model, whose noise is the series noise of the formula
INPUT = "input"


@dataclass(frozen=True)
class Transistor:
    """Small-signal model of one transistor, or of equal transistors in parallel, at its operating point.

    gm, gmbs and gds are in S. capacitance is the intrinsic matrix dQi/dVj in F over the terminals
    (g, d, s, b), rows by charge and columns by voltage, as ngspice reports it for BSIM4. overlap
    holds the gate overlap capacitances to the source, drain and body, and junction the drain and
    source junction capacitances, in F. The drain current noise density is white + flicker *
    (f / 1 kHz)^-slope in A^2/Hz, with flicker the 1/f part at 1 kHz.
    """
    gm: float
    gmbs: float
    gds: float
    capacitance: tuple
    overlap: tuple = (0.0, 0.0, 0.0)
    junction: tuple = (0.0, 0.0)
    white: float = 0.0
    flicker: float = 0.0
    slope: float = 1.0

    def __post_init__(self):
        if len(self.capacitance) != 4 or any(len(row) != 4 for row in self.capacitance):
            raise ValueError("a transistor's capacitance matrix must be 4 by 4 over g, d, s and b")
        if len(self.overlap) != 3 or len(self.junction) != 2:
            raise ValueError("a transistor takes three overlap and two junction capacitances")
        values = (self.gm, self.gmbs, self.gds, self.white, self.flicker, self.slope,
                  *self.overlap, *self.junction, *(value for row in self.capacitance for value in row))
        if not all(math.isfinite(value) for value in values):
            raise ValueError("a transistor figure is not finite")
        if min(self.gm, self.gds, self.white, self.flicker) < 0:
            raise ValueError("a transistor's gm, gds and noise densities must not be negative")

    def scaled(self, count):
        """Return the model of count such transistors in parallel."""
        return Transistor(self.gm * count, self.gmbs * count, self.gds * count,
                          tuple(tuple(value * count for value in row) for row in self.capacitance),
                          tuple(value * count for value in self.overlap),
                          tuple(value * count for value in self.junction),
                          self.white * count, self.flicker * count, self.slope)

    def noise(self, frequencies):
        """Return the drain current noise density in A^2/Hz at the given frequencies."""
        frequencies = np.asarray(frequencies, dtype=float)
        return self.white + self.flicker * (frequencies / FLICKER_REFERENCE) ** -self.slope


@dataclass(frozen=True)
class Placement:
    """A transistor on named nodes (drain, gate, source, body), None being AC ground.

    term names the noise term that its drain current noise counts under. The preamplifier's input
    device takes the term INPUT, and its noise is then the formula's series noise.
    """
    term: str
    device: Transistor
    nodes: tuple

    def __post_init__(self):
        if len(self.nodes) != 4:
            raise ValueError(f"{self.term}: a transistor sits on four nodes, not {len(self.nodes)}")


@dataclass(frozen=True)
class Amplifier:
    """A small-signal amplifier model: transistors and capacitors on named nodes.

    A node named like a chain node (CHAIN_NODES) is that node; any other name is a node inside the
    amplifier, and None is AC ground. capacitors holds (node, node, farad) triples.
    """
    devices: tuple
    capacitors: tuple = ()

    def capacitance(self, name):
        """Return the capacitance in F that the model puts from one node to everything else.

        This is the node's diagonal entry: each transistor terminal's intrinsic self capacitance
        on the node, its overlap and junction capacitances there, and the capacitors that end on it.
        """
        total = 0.0
        for placement in self.devices:
            device = placement.device
            drain, gate, source, body = placement.nodes
            terminals = (gate, drain, source, body)
            for index, terminal in enumerate(terminals):
                if terminal == name:
                    total += device.capacitance[index][index]
            pairs = ((gate, source), (gate, drain), (gate, body), (drain, body), (source, body))
            for (first, second), value in zip(pairs, (*device.overlap, *device.junction)):
                if first != second and name in (first, second):
                    total += value
        for first, second, value in self.capacitors:
            if first != second and name in (first, second):
                total += value
        return total

    def names(self):
        """Return every node name that the amplifier uses, in order of first use."""
        found = []
        for placement in self.devices:
            found += [name for name in placement.nodes if name is not None]
        for first, second, _ in self.capacitors:
            found += [name for name in (first, second) if name is not None]
        return list(dict.fromkeys(found))


class Network:
    """Nodal equations of the chain, (G + jwC) x = b, with ideal amplifiers as nullors or amplifier models.

    The unknowns are the node voltages, then the output currents of the ideal amplifiers. Each
    noise source is a right-hand side, and one solve of the transposed system per frequency gives
    the transfer from every right-hand side to `out`. A preamplifier or shaper model (Amplifier)
    replaces the ideal amplifier at its place.
    """

    def __init__(self, input_capacitance, cf, tau, resistors, rf_segments=None, single_stage_gm=None,
                 preamplifier=None, shaper=None):
        if preamplifier is not None and single_stage_gm:
            raise ValueError("give either a single-stage gm or a preamplifier model, not both")
        rc, rs = resistors.rc, resistors.rs
        cc, cs = tau / rc, tau / rs
        rpz = resistors.rpz if resistors.rpz is not None else resistors.rf * cf / cc
        self.nodes = {name: index for index, name in enumerate(CHAIN_NODES)}

        # Number the ladder nodes between in and pre
        ladder_nodes = ["in"]
        for index in range(1, len(rf_segments or ())):
            ladder_nodes.append(f"rf{index}")
            self.nodes[ladder_nodes[-1]] = len(self.nodes)
        ladder_nodes.append("pre")

        # Number the amplifier models' own nodes, then the rows of the ideal amplifiers
        for role, amplifier in (("preamplifier", preamplifier), ("shaper", shaper)):
            for name in amplifier.names() if amplifier else ():
                if name not in CHAIN_NODES:
                    self.nodes[f"{role}.{name}"] = len(self.nodes)
        rows = len(self.nodes)
        preamplifier_row = None
        if preamplifier is None and not single_stage_gm:
            preamplifier_row, rows = rows, rows + 1
        shaper_row = None
        if shaper is None:
            shaper_row, rows = rows, rows + 1
        self.G = np.zeros((rows, rows))
        self.C = np.zeros((rows, rows))
        self.sources = {name: [] for name in TERMS}

        # Place the passive elements
        self.capacitor("in", None, input_capacitance)
        self.capacitor("in", "pre", cf)
        if rf_segments:
            for (resistance, capacitance), (left, right) in zip(rf_segments, zip(ladder_nodes, ladder_nodes[1:])):
                self.resistor(left, right, resistance, "rf")
                self.capacitor(left, None, capacitance / 2)
                self.capacitor(right, None, capacitance / 2)
        else:
            self.resistor("in", "pre", resistors.rf, "rf")
        self.capacitor("pre", "pz", cc)
        self.resistor("pre", "pz", rpz, "rpz")
        self.resistor("pz", "sum", rc, "rc")
        self.resistor("sum", "out", rs, "rs")
        self.capacitor("sum", "out", cs)
        if resistors.rb is not None:
            self.resistor("sum", None, resistors.rb, "rb")

        # Hold the gate at ground with an ideal preamplifier, or drive pre from the device's gm
        # The series noise sits between `in` and the gate, so the gate sees v(in) + en. The single
        # stage has no output conductance of its own: its cascoded load is taken as ideal. A
        # preamplifier model carries the series noise on its input device's drain current.
        if preamplifier is not None:
            series = self.amplifier("preamplifier", preamplifier, ("in", "pre"))
        elif single_stage_gm:
            self.G[self.nodes["pre"], self.nodes["in"]] += single_stage_gm
            series = self.vector({"pre": -single_stage_gm})
        else:
            self.G[preamplifier_row, self.nodes["in"]] = 1.0
            self.G[self.nodes["pre"], preamplifier_row] = 1.0
            series = np.zeros(rows)
            series[preamplifier_row] = -1.0
        for name in ("device_white", "device_flicker", "preamplifier"):
            self.sources[name].append((series, None))

        # Hold sum at the shaper's input noise with an ideal inverting amplifier, or place its model
        if shaper is not None:
            self.amplifier("shaper", shaper, ("sum", "out"))
        else:
            self.G[shaper_row, self.nodes["sum"]] = 1.0
            self.G[self.nodes["out"], shaper_row] = 1.0
            source = np.zeros(rows)
            source[shaper_row] = 1.0
            self.sources["shaper"].append((source, None))
        self.signal = self.vector({"in": 1.0})
        self.output = self.nodes["out"]

    def index(self, role, name):
        """Return the unknown of a node of an amplifier model, or None for AC ground."""
        if name is None:
            return None
        return self.nodes[name if name in CHAIN_NODES else f"{role}.{name}"]

    def amplifier(self, role, amplifier, ports):
        """Place an amplifier model and return the series-noise right-hand side of its input device.

        Each transistor drives gm, gmbs and gds between drain and source, carries its capacitances
        and a noise current from drain to source under its term. The preamplifier must hold one
        input device (term INPUT) with its gate on `in`, and each model must reach both its ports.
        """
        used = set(amplifier.names())
        missing = [port for port in ports if port not in used]
        if missing:
            raise ValueError(f"the {role} model does not reach {', '.join(missing)}")
        series = None
        for placement in amplifier.devices:
            if placement.term in TERMS:
                raise ValueError(f"a transistor of the {role} model cannot count under the chain's own "
                                 f"term {placement.term}")
            drain, gate, source, body = (self.index(role, name) for name in placement.nodes)
            device = placement.device

            # Stamp the controlled current from drain to source
            for row, sign in ((drain, 1.0), (source, -1.0)):
                if row is None:
                    continue
                for column, value in ((gate, device.gm), (body, device.gmbs), (drain, device.gds),
                                      (source, -(device.gm + device.gmbs + device.gds))):
                    if column is not None:
                        self.G[row, column] += sign * value

            # Stamp the intrinsic matrix, then overlap and junction capacitances
            terminals = (gate, drain, source, body)
            for row, charges in zip(terminals, device.capacitance):
                for column, value in zip(terminals, charges):
                    if row is not None and column is not None:
                        self.C[row, column] += value
            pairs = ((gate, source), (gate, drain), (gate, body), (drain, body), (source, body))
            for (first, second), value in zip(pairs, (*device.overlap, *device.junction)):
                self.place(self.C, first, second, value)

            # Add the drain current noise, or the series noise of the input device
            if placement.term == INPUT:
                if role != "preamplifier" or placement.nodes[1] != "in" or series is not None:
                    raise ValueError("only the preamplifier holds an input device, once, with its gate on in")
                series = np.zeros(len(self.G))
                if drain is not None:
                    series[drain] -= device.gm
                if source is not None:
                    series[source] += device.gm
                continue
            current = np.zeros(len(self.G))
            for row, sign in ((drain, 1.0), (source, -1.0)):
                if row is not None:
                    current[row] = sign
            self.sources.setdefault(placement.term, []).append((current, device))
        for first, second, value in amplifier.capacitors:
            self.place(self.C, self.index(role, first), self.index(role, second), value)
        if role == "preamplifier" and series is None:
            raise ValueError("the preamplifier model holds no input device")
        return series

    def place(self, matrix, first, second, value):
        """Add an admittance between two unknowns, either of which may be None for ground."""
        for row, column, sign in ((first, first, 1.0), (second, second, 1.0), (first, second, -1.0),
                                  (second, first, -1.0)):
            if row is not None and column is not None:
                matrix[row, column] += sign * value

    def vector(self, entries):
        """Return a right-hand side with the given entries by node name."""
        vector = np.zeros(len(self.G))
        for node, value in entries.items():
            vector[self.nodes[node]] = value
        return vector

    def capacitor(self, node, other, value):
        self.stamp(self.C, node, other, value)

    def resistor(self, node, other, value, term):
        """Place a resistor and its noise current, kept with its conductance for the 4kT/R density."""
        self.stamp(self.G, node, other, 1 / value)
        ends = {node: 1.0} if other is None else {node: 1.0, other: -1.0}
        self.sources[term].append((self.vector(ends), 1 / value))

    def stamp(self, matrix, node, other, value):
        """Add an admittance between two nodes, or from a node to ground when other is None."""
        self.place(matrix, self.nodes[node], None if other is None else self.nodes[other], value)

    def adjoint(self, frequencies):
        """Return, per frequency, the transfer from each unknown's equation to v(out)."""
        omega = 2 * math.pi * np.asarray(frequencies)
        matrices = self.G[None, :, :] + 1j * omega[:, None, None] * self.C[None, :, :]
        unit = np.zeros(len(self.G))
        unit[self.output] = 1.0
        right = np.broadcast_to(unit, (len(omega), len(unit)))[..., None]
        return np.linalg.solve(np.transpose(matrices, (0, 2, 1)), right)[..., 0]

    def pulse(self, tau, steps=STEPS):
        """Return the extreme of v(out) after a unit charge at `in`, in V per C, and its time in s.

        Backward Euler runs at tau/steps and tau/(2 steps), and the two peaks are extrapolated to
        a zero step, which leaves an error below 0.1 % for a CR-RC pulse. The time is that of the
        finer run.
        """
        def peak(step):
            system = self.C / step + self.G
            propagate = np.linalg.solve(system, self.C / step)
            state = np.linalg.solve(system, self.signal / step)
            extreme, moment = state[self.output], 0.0
            for index in range(1, int(SPAN * tau / step) + 1):
                state = propagate @ state
                if abs(state[self.output]) > abs(extreme):
                    extreme, moment = state[self.output], index * step
            return extreme, moment

        (coarse, _), (fine, moment) = peak(tau / steps), peak(tau / (2 * steps))
        return float(abs(2 * fine - coarse)), moment


def density(value, frequencies):
    """Return a noise density in V^2/Hz from None, a number in V/rtHz or a function of frequency in V/rtHz."""
    if value is None:
        return np.zeros_like(frequencies)
    if callable(value):
        return np.asarray(value(frequencies), dtype=float) ** 2
    return np.full_like(frequencies, float(value) ** 2)


@functools.lru_cache(maxsize=256)
def signal_pulse(input_capacitance, cf, tau, resistors, rf_segments, single_stage_gm, preamplifier=None,
                 shaper=None):
    """Return the peak of v(out) per coulomb at `in` for one chain, and its time after the charge in s."""
    return Network(input_capacitance, cf, tau, resistors, rf_segments, single_stage_gm, preamplifier,
                   shaper).pulse(tau)


def output_power(gm, cgg, gamma, flicker, temperature, cdet, cf, tau, resistors, *, slope=1.0,
                 extra_capacitance=0.0, preamplifier_density=None, shaper_density=None,
                 rf_segments=None, single_stage=False, preamplifier=None, shaper=None,
                 frequencies=FREQUENCIES):
    """Return the noise power at `out` of each term in V^2, integrated over frequency.

    The input device's series density is 4kT*gamma/gm plus flicker*(f/1 kHz)^-slope/1 kHz in
    V^2/Hz, where flicker is the 1/f density at 1 kHz times 1 kHz (V^2) and slope the 1/f
    exponent. temperature is in K. preamplifier_density (referred to the preamplifier input) and
    shaper_density (referred to the shaper input) are in V/rtHz, as numbers or functions of
    frequency. Each resistor carries 4kT/R, and each transistor of an amplifier model its own
    drain current noise under its term, after the terms of TERMS.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    segments = tuple(tuple(segment) for segment in rf_segments) if rf_segments else None
    if segments and not math.isclose(sum(resistance for resistance, _ in segments), resistors.rf, rel_tol=1e-3):
        raise ValueError("the Rf segments do not add up to Rf")
    if shaper is not None and shaper_density is not None:
        raise ValueError("a shaper model carries its own noise; give no shaper_density with it")
    if preamplifier is not None:
        model_gm = next((placement.device.gm for placement in preamplifier.devices if placement.term == INPUT), gm)
        if not math.isclose(model_gm, gm, rel_tol=1e-6):
            raise ValueError(f"gm = {gm:g} S is not the gm of the preamplifier model's input device, {model_gm:g} S")
    network = Network(cdet + cgg + extra_capacitance, cf, tau, resistors, segments,
                      gm if single_stage else None, preamplifier, shaper)
    transfer = network.adjoint(frequencies)
    thermal = 4 * BOLTZMANN * temperature

    # Spectral densities of each term
    spectra = {"device_white": np.full_like(frequencies, thermal * gamma / gm),
               "device_flicker": flicker / FLICKER_REFERENCE * (frequencies / FLICKER_REFERENCE) ** -slope,
               "preamplifier": density(preamplifier_density, frequencies),
               "shaper": density(shaper_density, frequencies)}

    # Integrate each term at out over log frequency
    # A resistor's source carries its conductance, a transistor's its own density, and every other
    # source the density of its term.
    power = {}
    for term, entries in network.sources.items():
        total = np.zeros_like(frequencies)
        for vector, source in entries:
            if source is None:
                spectrum = spectra[term]
            elif isinstance(source, Transistor):
                spectrum = source.noise(frequencies)
            else:
                spectrum = thermal * source
            total += np.abs(transfer @ vector) ** 2 * spectrum
        power[term] = float(np.trapezoid(total * frequencies, np.log(frequencies)))
    return power


def pulse(gm, cgg, cdet, cf, tau, resistors, *, extra_capacitance=0.0, rf_segments=None, single_stage=False,
          preamplifier=None, shaper=None):
    """Return the peak of the pulse at `out` for one electron in V, and its time after the charge in s."""
    # Leave out the input capacitance where an ideal preamplifier makes it irrelevant, so that
    # the cached pulse serves every width of a sizing sweep.
    segments = tuple(tuple(segment) for segment in rf_segments) if rf_segments else None
    loaded = single_stage or preamplifier is not None
    capacitance = cdet + cgg + extra_capacitance if loaded else 0.0
    peak, moment = signal_pulse(capacitance, cf, tau, resistors, segments, gm if single_stage else None,
                                preamplifier, shaper)
    return ELECTRON * peak, moment


def gain(gm, cgg, cdet, cf, tau, resistors, *, extra_capacitance=0.0, rf_segments=None, single_stage=False,
         preamplifier=None, shaper=None):
    """Return the peak of the pulse at `out` for one electron, in V."""
    return pulse(gm, cgg, cdet, cf, tau, resistors, extra_capacitance=extra_capacitance, rf_segments=rf_segments,
                 single_stage=single_stage, preamplifier=preamplifier, shaper=shaper)[0]


def enc(gm, cgg, gamma, flicker, temperature, cdet, cf, tau, resistors, *, slope=1.0,
        extra_capacitance=0.0, preamplifier_density=None, shaper_density=None, rf_segments=None,
        single_stage=False, preamplifier=None, shaper=None, peak=None, frequencies=FREQUENCIES):
    """Return the ENC in electrons rms and a dictionary of its terms in electrons rms.

    Units are SI: gm in S, capacitances in F, tau in s, temperature in K; flicker and slope as in
    output_power. The chain is the channel's: Cf and Rf at the preamplifier, Rpz parallel to
    Cc = tau/Rc from `pre` to `pz`, Rc into `sum`, and Rs parallel to Cs = tau/Rs from `sum` to
    `out`, with Rb from `sum` to AC ground. The series noise sees Cdet + Cgg + Cf, plus
    extra_capacitance (F) at the input where given. rf_segments, a sequence of (resistance, body
    capacitance) pairs, replaces the lumped Rf by an RC ladder with half of each segment's
    capacitance at either end. With single_stage, the preamplifier is the input device's gm
    driving `pre`, so its finite loop gain lowers both the signal and the series noise; otherwise
    both amplifiers are ideal.

    preamplifier and shaper, Amplifier models of the operating point, replace the ideal
    amplifiers. The preamplifier model's input device must have the gm given here, and it brings
    its own gate capacitances, so cgg then holds only what the model leaves out. Each model
    transistor adds its drain current noise as a term of its own. peak, a measured pulse peak at
    `out` in V per electron, replaces the computed one. frequencies is the integration grid in Hz.
    """
    power = output_power(gm, cgg, gamma, flicker, temperature, cdet, cf, tau, resistors, slope=slope,
                         extra_capacitance=extra_capacitance, preamplifier_density=preamplifier_density,
                         shaper_density=shaper_density, rf_segments=rf_segments, single_stage=single_stage,
                         preamplifier=preamplifier, shaper=shaper, frequencies=frequencies)
    if peak is None:
        peak = gain(gm, cgg, cdet, cf, tau, resistors, extra_capacitance=extra_capacitance,
                    rf_segments=rf_segments, single_stage=single_stage, preamplifier=preamplifier, shaper=shaper)
    terms = {term: math.sqrt(value) / peak for term, value in power.items()}
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms

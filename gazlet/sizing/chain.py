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


class Network:
    """Nodal equations of the chain, (G + jwC) x = b, with ideal amplifiers as nullors.

    The unknowns are the node voltages, then the output currents of the ideal amplifiers. Each
    noise source is a right-hand side, and one solve of the transposed system per frequency gives
    the transfer from every right-hand side to `out`.
    """

    def __init__(self, input_capacitance, cf, tau, resistors, rf_segments=None, single_stage_gm=None):
        rc, rs = resistors.rc, resistors.rs
        cc, cs = tau / rc, tau / rs
        rpz = resistors.rpz if resistors.rpz is not None else resistors.rf * cf / cc
        self.nodes = {"in": 0, "pre": 1, "pz": 2, "sum": 3, "out": 4}

        # Number the ladder nodes between in and pre
        ladder_nodes = ["in"]
        for index in range(1, len(rf_segments or ())):
            ladder_nodes.append(f"rf{index}")
            self.nodes[ladder_nodes[-1]] = len(self.nodes)
        ladder_nodes.append("pre")
        size = len(self.nodes) + (1 if single_stage_gm else 2)
        self.G = np.zeros((size, size))
        self.C = np.zeros((size, size))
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
        # stage has no output conductance of its own: its cascoded load is taken as ideal.
        if single_stage_gm:
            self.G[self.nodes["pre"], self.nodes["in"]] += single_stage_gm
            series = self.vector({"pre": -single_stage_gm})
        else:
            row = size - 2
            self.G[row, self.nodes["in"]] = 1.0
            self.G[self.nodes["pre"], row] = 1.0
            series = np.zeros(size)
            series[row] = -1.0
        shaper_row = size - 1

        # Hold sum at the shaper's input noise with an ideal inverting amplifier
        self.G[shaper_row, self.nodes["sum"]] = 1.0
        self.G[self.nodes["out"], shaper_row] = 1.0
        shaper = np.zeros(size)
        shaper[shaper_row] = 1.0
        for name in ("device_white", "device_flicker", "preamplifier"):
            self.sources[name].append((series, None))
        self.sources["shaper"].append((shaper, None))
        self.signal = self.vector({"in": 1.0})
        self.output = self.nodes["out"]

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
        first = self.nodes[node]
        matrix[first, first] += value
        if other is not None:
            second = self.nodes[other]
            matrix[second, second] += value
            matrix[first, second] -= value
            matrix[second, first] -= value

    def adjoint(self, frequencies):
        """Return, per frequency, the transfer from each unknown's equation to v(out)."""
        omega = 2 * math.pi * np.asarray(frequencies)
        matrices = self.G[None, :, :] + 1j * omega[:, None, None] * self.C[None, :, :]
        unit = np.zeros(len(self.G))
        unit[self.output] = 1.0
        right = np.broadcast_to(unit, (len(omega), len(unit)))[..., None]
        return np.linalg.solve(np.transpose(matrices, (0, 2, 1)), right)[..., 0]

    def pulse(self, tau, steps=STEPS):
        """Return the extreme of v(out) after a unit charge at `in`, in V per C.

        Backward Euler runs at tau/steps and tau/(2 steps), and the two peaks are extrapolated to
        a zero step, which leaves an error below 0.1 % for a CR-RC pulse.
        """
        def peak(step):
            system = self.C / step + self.G
            propagate = np.linalg.solve(system, self.C / step)
            state = np.linalg.solve(system, self.signal / step)
            extreme = state[self.output]
            for _ in range(int(SPAN * tau / step)):
                state = propagate @ state
                if abs(state[self.output]) > abs(extreme):
                    extreme = state[self.output]
            return extreme

        coarse, fine = peak(tau / steps), peak(tau / (2 * steps))
        return float(abs(2 * fine - coarse))


def density(value, frequencies):
    """Return a noise density in V^2/Hz from None, a number in V/rtHz or a function of frequency in V/rtHz."""
    if value is None:
        return np.zeros_like(frequencies)
    if callable(value):
        return np.asarray(value(frequencies), dtype=float) ** 2
    return np.full_like(frequencies, float(value) ** 2)


@functools.lru_cache(maxsize=256)
def signal_peak(input_capacitance, cf, tau, resistors, rf_segments, single_stage_gm):
    """Return the peak of v(out) per coulomb at `in` for one chain."""
    return Network(input_capacitance, cf, tau, resistors, rf_segments, single_stage_gm).pulse(tau)


def output_power(gm, cgg, gamma, flicker, temperature, cdet, cf, tau, resistors, *, slope=1.0,
                 extra_capacitance=0.0, preamplifier_density=None, shaper_density=None,
                 rf_segments=None, single_stage=False, frequencies=FREQUENCIES):
    """Return the noise power at `out` of each term in V^2, integrated over frequency.

    The input device's series density is 4kT*gamma/gm plus flicker*(f/1 kHz)^-slope/1 kHz in
    V^2/Hz, where flicker is the 1/f density at 1 kHz times 1 kHz (V^2) and slope the 1/f
    exponent. temperature is in K. preamplifier_density (referred to the preamplifier input) and
    shaper_density (referred to the shaper input) are in V/rtHz, as numbers or functions of
    frequency. Each resistor carries 4kT/R.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    segments = tuple(tuple(segment) for segment in rf_segments) if rf_segments else None
    if segments and not math.isclose(sum(resistance for resistance, _ in segments), resistors.rf, rel_tol=1e-3):
        raise ValueError("the Rf segments do not add up to Rf")
    network = Network(cdet + cgg + extra_capacitance, cf, tau, resistors, segments,
                      gm if single_stage else None)
    transfer = network.adjoint(frequencies)
    thermal = 4 * BOLTZMANN * temperature

    # Spectral densities of each term
    spectra = {"device_white": np.full_like(frequencies, thermal * gamma / gm),
               "device_flicker": flicker / FLICKER_REFERENCE * (frequencies / FLICKER_REFERENCE) ** -slope,
               "preamplifier": density(preamplifier_density, frequencies),
               "shaper": density(shaper_density, frequencies)}

    # Integrate each term at out over log frequency
    # A resistor's source carries its conductance, every other source the density of its term.
    power = {}
    for term in TERMS:
        total = np.zeros_like(frequencies)
        for vector, conductance in network.sources[term]:
            source = spectra[term] if conductance is None else thermal * conductance
            total += np.abs(transfer @ vector) ** 2 * source
        power[term] = float(np.trapezoid(total * frequencies, np.log(frequencies)))
    return power


def gain(gm, cgg, cdet, cf, tau, resistors, *, extra_capacitance=0.0, rf_segments=None, single_stage=False):
    """Return the peak of the pulse at `out` for one electron, in V."""
    # Leave out the input capacitance where an ideal preamplifier makes it irrelevant, so that
    # the cached pulse serves every width of a sizing sweep.
    segments = tuple(tuple(segment) for segment in rf_segments) if rf_segments else None
    capacitance = cdet + cgg + extra_capacitance if single_stage else 0.0
    return ELECTRON * signal_peak(capacitance, cf, tau, resistors, segments, gm if single_stage else None)


def enc(gm, cgg, gamma, flicker, temperature, cdet, cf, tau, resistors, *, slope=1.0,
        extra_capacitance=0.0, preamplifier_density=None, shaper_density=None, rf_segments=None,
        single_stage=False, peak=None):
    """Return the ENC in electrons rms and a dictionary of its terms in electrons rms.

    Units are SI: gm in S, capacitances in F, tau in s, temperature in K; flicker and slope as in
    output_power. The chain is the channel's: Cf and Rf at the preamplifier, Rpz parallel to
    Cc = tau/Rc from `pre` to `pz`, Rc into `sum`, and Rs parallel to Cs = tau/Rs from `sum` to
    `out`, with Rb from `sum` to AC ground. The series noise sees Cdet + Cgg + Cf, plus
    extra_capacitance (F) at the input where given. rf_segments, a sequence of (resistance, body
    capacitance) pairs, replaces the lumped Rf by an RC ladder with half of each segment's
    capacitance at either end. With single_stage, the preamplifier is the input device's gm
    driving `pre`, so its finite loop gain lowers both the signal and the series noise; otherwise
    both amplifiers are ideal. peak, a measured pulse peak at `out` in V per electron, replaces
    the computed one.
    """
    power = output_power(gm, cgg, gamma, flicker, temperature, cdet, cf, tau, resistors, slope=slope,
                         extra_capacitance=extra_capacitance, preamplifier_density=preamplifier_density,
                         shaper_density=shaper_density, rf_segments=rf_segments, single_stage=single_stage)
    if peak is None:
        peak = gain(gm, cgg, cdet, cf, tau, resistors, extra_capacitance=extra_capacitance,
                    rf_segments=rf_segments, single_stage=single_stage)
    terms = {term: math.sqrt(value) / peak for term, value in power.items()}
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms

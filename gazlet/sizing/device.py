"""Input-device sizing for the lowest ENC"""

import math
from dataclasses import dataclass, field

import numpy as np

from gazlet.sizing import chain, tables

# Supported ranges: Cdet in F, current in A, length in um, tau in s
RANGES = {"cdet": (0.0, 20e-12), "current": (10e-6, 300e-6), "length": (0.15, 1.0), "tau": (10e-9, 100e-9)}

# Widths the search may choose, in um
# The top is the widest single kit device, whose model bin ends at 1.01 mm. The ENC minimum is
# flat there: at 5 pF, 100 uA and ff_cold, 1000 um gives 0.3 % more than the optimum of 1227 um.
WIDTHS = (1.0, 1000.0)

# Widths on the first grid of each length, and the relative width step at which refining stops
GRID = 48
TOLERANCE = 0.002

# Corner at which the design target is set
CORNER = "ss_hot"


@dataclass
class Sizing:
    """An input device and its predicted ENC; W and L in um, SI units otherwise.

    gate is |VGS|, gamma the white-noise factor and flicker the input-referred 1/f density at
    1 kHz times 1 kHz (V^2) with exponent slope. limited is true when the width sits at the end
    of the range the search could choose from.
    """
    model: str
    corner: str
    width: float
    length: float
    current: float
    gm: float
    cgg: float
    gm_id: float
    gate: float
    gamma: float
    flicker: float
    slope: float
    enc: float
    terms: dict = field(default_factory=dict)
    limited: bool = False


def check(name, value):
    """Refuse a value outside the supported range of a parameter, naming the parameter."""
    low, high = RANGES[name]
    if not low <= value <= high:
        raise ValueError(f"{name} = {value:g} is outside the supported range {low:g} to {high:g}")


class Transistor:
    """gm/ID figures of one device at one corner, at any length in the table's span."""

    def __init__(self, device, corner, folder=tables.FOLDER, limits=tables.LIMITS):
        self.table = tables.table(device, corner, folder, limits)
        self.corner = corner

    def neighbours(self, length):
        """Return the table lengths around a length and the weight of the upper one, in log length."""
        lengths = self.table.lengths
        if length in lengths:
            return length, length, 0.0
        upper = next(index for index, value in enumerate(lengths) if value > length)
        below, above = lengths[upper - 1], lengths[upper]
        return below, above, math.log(length / below) / math.log(above / below)

    def span(self, length):
        """Return the current densities in A/um at which the device saturates at a length."""
        below, above, _ = self.neighbours(length)
        low = max(self.table.span(below)[0], self.table.span(above)[0])
        high = min(self.table.span(below)[1], self.table.span(above)[1])
        return low, high

    def point(self, length, density):
        """Return the figures at a length and current density, interpolated in log length between table lengths."""
        below, above, weight = self.neighbours(length)
        lower = self.table.point(below, density)
        if weight == 0.0:
            return lower
        upper = self.table.point(above, density)
        figures = {}
        for name, value in lower.items():
            if name in ("gm_gds", "flicker_w", "cgg_w"):
                figures[name] = math.exp((1 - weight) * math.log(value) + weight * math.log(upper[name]))
            else:
                figures[name] = (1 - weight) * value + weight * upper[name]
        return figures


def evaluate(width, length, current, cdet, tau, cf, resistors, corner=CORNER, device="nfet", *,
             folder=tables.FOLDER, limits=tables.LIMITS, **options):
    """Return the Sizing of a given input device: its operating point and predicted ENC.

    width and length are in um, current in A, cdet and cf in F, tau in s. options go to chain.enc.
    """
    for name, value in (("cdet", cdet), ("current", current), ("length", length), ("tau", tau)):
        check(name, value)
    return Evaluator(Transistor(device, corner, folder, limits), cdet, tau, cf, resistors, options)(width, length, current)


class Evaluator:
    """ENC of one chain and detector for any width, length and current of the input device."""

    def __init__(self, transistor, cdet, tau, cf, resistors, options):
        self.transistor = transistor
        self.cdet, self.tau, self.cf, self.resistors = cdet, tau, cf, resistors
        self.options = options

    def __call__(self, width, length, current):
        figures = self.transistor.point(length, current / width)
        gm = figures["gm_id"] * current
        cgg = figures["cgg_w"] * width
        flicker = figures["flicker_w"] / width
        table = self.transistor.table
        total, terms = chain.enc(gm, cgg, figures["gamma"], flicker, table.temperature, self.cdet, self.cf,
                                 self.tau, self.resistors, slope=figures["slope"], **self.options)
        return Sizing(model=table.model, corner=self.transistor.corner, width=width, length=length,
                      current=current, gm=gm, cgg=cgg, gm_id=figures["gm_id"], gate=figures["gate"],
                      gamma=figures["gamma"], flicker=flicker, slope=figures["slope"], enc=total, terms=terms)


def size(cdet, tau, current, cf, resistors, corner=CORNER, length=None, *, lengths=tables.LENGTHS,
         device="nfet", folder=tables.FOLDER, limits=tables.LIMITS, **options):
    """Return the Sizing of the input device with the lowest ENC.

    cdet and cf are in F, tau in s, current in A. resistors is a chain.Resistors with
    Rc*Cc = Rs*Cs = tau. The width is chosen between the saturated current densities of the
    table, and the length among lengths (the table's) unless length (um) is given. options go to
    chain.enc. The corner defaults to ss_hot, where the design target is set.
    """
    check("cdet", cdet)
    check("tau", tau)
    check("current", current)
    candidates = (length,) if length is not None else tuple(lengths)
    for value in candidates:
        check("length", value)
    evaluator = Evaluator(Transistor(device, corner, folder, limits), cdet, tau, cf, resistors, options)

    # Size each length, then keep the lowest ENC
    # Ties go to the shorter length, whatever the order of lengths.
    best = None
    for value in sorted(candidates):
        sized = best_width(evaluator, value, current)
        if best is None or sized.enc < best.enc:
            best = sized
    return best


def best_width(evaluator, length, current):
    """Return the Sizing of the lowest ENC over width at one length.

    A grid in log width finds the lowest point, and a golden-section search refines it between
    the grid points on either side.
    """
    low, high = evaluator.transistor.span(length)
    smallest = max(WIDTHS[0], current / high)
    largest = min(WIDTHS[1], current / low)
    if smallest > largest:
        raise ValueError(f"no width from {WIDTHS[0]:g} to {WIDTHS[1]:g} um keeps {current:g} A saturated at L = {length} um")

    # Search the grid
    grid = np.geomspace(smallest, largest, GRID)
    results = [evaluator(width, length, current) for width in grid]
    index = min(range(len(results)), key=lambda position: results[position].enc)

    # Refine in log width by golden section
    left, right = math.log(grid[max(index - 1, 0)]), math.log(grid[min(index + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    inner_left, inner_right = right - ratio * (right - left), left + ratio * (right - left)
    first, second = evaluator(math.exp(inner_left), length, current), evaluator(math.exp(inner_right), length, current)
    while right - left > TOLERANCE:
        if first.enc < second.enc:
            right, inner_right, second = inner_right, inner_left, first
            inner_left = right - ratio * (right - left)
            first = evaluator(math.exp(inner_left), length, current)
        else:
            left, inner_left, first = inner_left, inner_right, second
            inner_right = left + ratio * (right - left)
            second = evaluator(math.exp(inner_right), length, current)
    best = min((first, second, results[index]), key=lambda sized: sized.enc)

    # Flag a width that the search range cut off
    best.limited = math.isclose(best.width, grid[0], rel_tol=0.01) or math.isclose(best.width, grid[-1], rel_tol=0.01)
    return best

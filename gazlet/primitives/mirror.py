"""Interdigitated current mirror"""

from dataclasses import dataclass
from fractions import Fraction

from gazlet import tech
from gazlet.layout import snap
from gazlet.primitives import mos
from gazlet.primitives.checks import ParameterError, check_choice, check_kit, check_range, check_whole
from gazlet.primitives.mos import MosArray

# Legal ratios and reference unit counts
RATIOS = (1, 16)
REFERENCE_UNITS = (1, 8)

# Narrowest finger that leaves room for the two met2 drain tracks, in um
MIN_WIDTH = 0.97

# Fingers of one unit: two gates around one drain region
UNIT_FINGERS = 2


@dataclass(frozen=True)
class Mirror:
    """Parameters of one interdigitated mirror.

    A unit is one drain region with a finger of width w and length l on each side. The reference
    has reference_units units and the output ratio times as many, so the output carries ratio times
    the input current. The units stand in one row with one end dummy at each side. pattern gives
    their order from left to right, "A" for a reference unit and "B" for an output unit. Left empty,
    it is the pattern that reads the same from either end, so that both devices share one centroid.
    """

    name: str
    type: str
    w: float
    l: float
    ratio: int
    reference_units: int = 1
    pattern: str = ""
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_choice("type", self.type, ("n", "p"))
        check_whole("ratio", self.ratio, *RATIOS)
        check_whole("reference_units", self.reference_units, *REFERENCE_UNITS)
        if not self.pattern:
            if self.reference_units % 2 and self.output_units % 2:
                raise ParameterError(f"{self.reference_units} reference and {self.output_units} output units are both "
                                     "odd, so no pattern reads the same from both ends: make reference_units even "
                                     "or give the pattern")
            object.__setattr__(self, "pattern", interdigitate(self.reference_units, self.output_units))
        if not isinstance(self.pattern, str) or set(self.pattern) - {"A", "B"} or \
                (self.pattern.count("A"), self.pattern.count("B")) != (self.reference_units, self.output_units):
            raise ParameterError(f"pattern must hold {self.reference_units} A and {self.output_units} B units "
                                 f"and nothing else, not {self.pattern!r}")
        check_range("w", self.w, MIN_WIDTH, tech.MOS_LIMITS["w"][1], unit="um")

        # Check the finger array that holds the units
        self.array

    @property
    def output_units(self):
        return self.ratio * self.reference_units

    @property
    def array(self):
        """Return the finger array of the whole row, with its end dummies."""
        units = self.reference_units + self.output_units
        try:
            return MosArray(self.name, self.type, self.w, self.l, UNIT_FINGERS * units, dummies=True, kit=self.kit)
        except ParameterError as error:
            raise ParameterError(f"{self.name}: {error}") from error

    @property
    def ports(self):
        return ["IN", "OUT", "S", "B"]

    @property
    def devices(self):
        return self.array.devices

    @property
    def centroid_error(self):
        """Return the distance between the two devices' centroids, in um."""
        pitch = UNIT_FINGERS * (mos.REGION + snap(self.l))
        return float(centroid_offset(self.pattern) * pitch) / 1000


def interdigitate(reference, output):
    """Return a pattern of reference "A" and output "B" units that reads the same from both ends.

    The reference units are spread evenly, one in the middle when their count is odd. The pattern
    exists unless both counts are odd.
    """
    total = reference + output
    if reference % 2 and total % 2 == 0:
        raise ParameterError(f"no symmetric pattern of {reference} and {output} units")
    places = set()
    for index in range(reference // 2):
        place = int((index + Fraction(1, 2)) * total / reference)
        places |= {place, total - 1 - place}
    if reference % 2:
        places.add((total - 1) // 2)
    return "".join("A" if place in places else "B" for place in range(total))


def centroid_offset(pattern):
    """Return the reference centroid less the output centroid, in unit pitches, as a Fraction."""
    spots = {device: [place for place, name in enumerate(pattern) if name == device] for device in "AB"}
    if set(pattern) != {"A", "B"}:
        raise ValueError(f"a pattern needs both A and B units and nothing else, not {pattern!r}")
    return Fraction(sum(spots["A"]), len(spots["A"])) - Fraction(sum(spots["B"]), len(spots["B"]))


def region_nets(mirror):
    """Return the net of each diffusion region: the dummies' sources, then S between every two units."""
    nets = ["S", "S"]
    for unit in mirror.pattern:
        nets += ["IN" if unit == "A" else "OUT", "S"]
    return nets + ["S"]


def draw(mirror):
    """Draw the mirror as one finger row whose reference drains also join the gate strap."""
    return mos.draw(mirror.array, nets=region_nets(mirror), diode="IN")


def schematic(mirror):
    """Write the mirror's subcircuit from its parameters alone."""
    model, w, l = tech.MODELS[mirror.type], f"{mirror.w:g}", f"{mirror.l:g}"
    lines = [f"* {mirror.name}: {mirror.type}fet_01v8 current mirror 1:{mirror.ratio}, units {mirror.pattern}, "
             "written by gazlet.primitives.mirror",
             f".subckt {mirror.name} IN OUT S B"]
    finger = 0
    for device, units in (("IN", mirror.reference_units), ("OUT", mirror.output_units)):
        lines.append(f"* {'reference' if device == 'IN' else 'output'}, {units} units of two fingers")
        for _ in range(UNIT_FINGERS * units):
            finger += 1
            lines.append(f"XM{finger} {device} IN S B {model} W={w} L={l}")
    for side in ("left", "right"):
        lines.append(f"* {side} end dummy, all terminals but the body on the source")
        lines.append(f"XDUMMY_{side.upper()} S S S B {model} W={w} L={l}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

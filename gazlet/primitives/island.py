"""Deep n-well island"""

from dataclasses import dataclass

from gazlet import tech
from gazlet.layout import Box, snap
from gazlet.primitives import guardring, mos
from gazlet.primitives.checks import ParameterError, check_grid, check_kit, check_range
from gazlet.primitives.guardring import Ring, RingCell, band, draw_ring

RULES = tech.RULES

# Deep n-well rules of the kit's KLayout deck and of Magic, in nm: the n-well reaches 0.4 um
# past the dnwell edge (nwell.5) and 1.03 um inside it (nwell.6)
NWELL_DNWELL_OVERLAP = 400
DNWELL_NWELL_ENCLOSURE = 1030

# Smallest p+ tap space to an n-well (difftap.11)
PTAP_NWELL_SPACE = 130

# Narrowest n-well ring. The dnwell edge lies on the tap's outer edge, so the ring's own well,
# which reaches 180 nm inside the tap, must end 1.03 um inside that edge.
MIN_NWELL_WIDTH = DNWELL_NWELL_ENCLOSURE - RULES["nwell_diff_enclosure"]

# Gap from the p-tap ring to the n-well ring's tap: the n-well inside the tap, then the p+ tap space
RING_GAP = RULES["nwell_diff_enclosure"] + PTAP_NWELL_SPACE

# Widest ring, as for a guard ring
MAX_WIDTH = 10.0


@dataclass(frozen=True)
class Island:
    """An nfet finger array in its own p-well, isolated from the substrate by a deep n-well.

    device is an nfet MosArray drawn without its own tap. A p-tap ring of ptap_width around it ties
    the p-well (B), and an n-well ring of nwell_width on the dnwell edge ties the deep n-well (W).
    pitch is the contact pitch of both rings and margin the extra clearance inside the p-tap ring,
    all in um.
    """

    name: str
    device: mos.MosArray
    nwell_width: float
    ptap_width: float
    pitch: float
    margin: float = 0.0
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.device, mos.MosArray):
            raise ParameterError(f"device must be a MosArray, not {self.device!r}")
        if self.device.type != "n" or self.device.tap:
            raise ParameterError("an island holds an nfet array drawn without its own tap (type 'n', tap = False)")
        check_range("nwell_width", self.nwell_width, MIN_NWELL_WIDTH / 1000, MAX_WIDTH, unit="um")
        check_range("ptap_width", self.ptap_width, guardring.MIN_WIDTH["ptap"] / 1000, MAX_WIDTH, unit="um")
        check_range("margin", self.margin, 0.0, 20.0, unit="um")
        for name in ("nwell_width", "ptap_width", "margin"):
            check_grid(name, getattr(self, name))

        # Check both derived rings
        self.nwell_ring

    @property
    def type(self):
        return self.device.type

    @property
    def ports(self):
        return ["D", "G", "S", "B", "W"]

    @property
    def devices(self):
        return self.device.devices

    @property
    def body(self):
        """The device inside its p-tap ring, drawn as a p-tap ring cell under the island's name."""
        return RingCell(self.name, "ptap", self.ptap_width, self.pitch, self.device, self.margin, self.kit)

    @property
    def ptap_ring(self):
        return self.body.ring

    @property
    def nwell_ring(self):
        ptap_inner = Box(*(round(value * 1000) for value in self.ptap_ring.inner))
        inner = ptap_inner.grown(snap(self.ptap_width) + RING_GAP)
        return Ring("nwell", tuple(value / 1000 for value in (inner.left, inner.bottom, inner.right, inner.top)),
                    self.nwell_width, self.pitch, self.kit)


def draw(island):
    """Draw the island: the device and its p-tap ring, the n-well ring around them, and the dnwell."""
    drawing = guardring.draw(island.body)
    outer = draw_ring(drawing, island.nwell_ring, "W")

    # Widen the n-well to 0.4 um past the dnwell edge, where the ring's own well stops at 0.18 um
    band(drawing, "nwell", outer, 2 * NWELL_DNWELL_OVERLAP)

    # Draw the deep n-well out to the n-well ring's outer tap edge. It is always wider than the
    # 3 um of dnwell.2, because it encloses the n-well hole by 1.03 um and the hole holds the p-tap ring.
    drawing.rect("dnwell", outer)
    return drawing


def schematic(island):
    """Write the island's subcircuit: the inner array's devices on body B, and no device for the wells."""
    return guardring.enclosing_schematic(island.name, island.device, island.ports,
                                         f"deep n-well island around {island.device.name}, "
                                         "written by gazlet.primitives.island")

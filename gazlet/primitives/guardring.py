"""P-tap and n-well guard rings"""

from dataclasses import dataclass

from gazlet import tech
from gazlet.layout import Box, Drawing, pin, snap
from gazlet.layout.contacts import LEVELS, on_grid, up_to_grid
from gazlet.primitives import mos
from gazlet.primitives.checks import ParameterError, check_choice, check_grid, check_kit, check_range

RULES = tech.RULES

# Narrowest ring of each kind: one contact row with its tap enclosure, and for the n-well ring
# a well that is as wide as its rule asks once it encloses the tap on both sides
MIN_WIDTH = {
    "ptap": RULES["licon_size"] + 2 * RULES["licon_tap_enclosure"],
    "nwell": max(RULES["licon_size"] + 2 * RULES["licon_tap_enclosure"],
                 RULES["nwell_width"] - 2 * RULES["nwell_diff_enclosure"]),
}

# Clearance from the inner device's outline to the ring's tap. The n-well ring keeps its well,
# which reaches 180 nm inside the tap, 340 nm from the device's n diffusion.
CLEARANCE = {"ptap": 300, "nwell": 600}

# Widest contact pitch, so that the ring stays a low-resistance tie
MAX_PITCH = 5.0


@dataclass(frozen=True)
class Ring:
    """A closed ring around an inner box.

    kind is "ptap" (p+ tap on the substrate) or "nwell" (n-well with an n+ tap). inner is the box that
    the ring's tap encloses, in um as (left, bottom, right, top). width is the tap's width and pitch
    the contact pitch along the ring, in um.
    """

    kind: str
    inner: tuple
    width: float
    pitch: float
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_choice("kind", self.kind, ("ptap", "nwell"))
        check_range("width", self.width, MIN_WIDTH[self.kind] / 1000, 10.0, unit="um")
        low_pitch = (RULES["licon_size"] + RULES["licon_space"]) / 1000
        high_pitch = (RULES["mcon_size"] + RULES["mcon_space"]) / 1000
        check_range("pitch", self.pitch, max(low_pitch, high_pitch), MAX_PITCH, unit="um")
        if len(self.inner) != 4:
            raise ParameterError(f"inner must be (left, bottom, right, top) in um, not {self.inner!r}")
        left, bottom, right, top = self.inner
        if right - left < 1.0 or top - bottom < 1.0:
            raise ParameterError(f"inner must be at least 1 um on each side, not {right - left:g} by {top - bottom:g} um")
        for name in ("width", "pitch"):
            try:
                snap(getattr(self, name))
            except ValueError as error:
                raise ParameterError(f"{name} = {getattr(self, name)} um is off the {tech.GRID_NM} nm grid") from error


def draw_ring(drawing, ring, net):
    """Draw the ring into a drawing and label its met1 as net."""
    inner = Box(*(up_to_grid(round(value * 1000)) for value in ring.inner))
    width = snap(ring.width)
    outer = inner.grown(width)
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
             Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, inner.bottom, inner.left, inner.top),
             Box(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        drawing.rect("tap", side)

    # Contacts along the centre line
    middle = outer.grown(-on_grid(width // 2))
    contacts(drawing, "licon", middle, snap(ring.pitch))
    contacts(drawing, "mcon", middle, snap(ring.pitch))
    band(drawing, "li", middle, RULES["li_width"])
    metal = band(drawing, "met1", middle, RULES["mcon_size"] + 2 * RULES["met1_mcon_enclosure"])
    pin(drawing, "met1", net, metal[0])

    # Implant and well
    implant = "psdm" if ring.kind == "ptap" else "nsdm"
    band(drawing, implant, middle, width + 2 * RULES["implant_enclosure"])
    if ring.kind == "nwell":
        band(drawing, "nwell", middle, width + 2 * RULES["nwell_diff_enclosure"])
    return outer


def band(drawing, layer, middle, width):
    """Draw a closed band of a width along the centre line box middle; return its four sides."""
    half = up_to_grid(width // 2 + width % 2)
    sides = [Box(middle.left - half, middle.bottom - half, middle.right + half, middle.bottom + half),
             Box(middle.left - half, middle.top - half, middle.right + half, middle.top + half),
             Box(middle.left - half, middle.bottom + half, middle.left + half, middle.top - half),
             Box(middle.right - half, middle.bottom + half, middle.right + half, middle.top - half)]
    for side in sides:
        drawing.rect(layer, side)
    return sides


def contacts(drawing, cut, middle, pitch):
    """Draw cuts at a pitch along the four sides of the centre line box middle, none at the corners."""
    _, size, space, _, _ = LEVELS[cut]
    pitch = max(pitch, size + space)
    half = size // 2
    for start, end, fixed, horizontal in ((middle.left, middle.right, middle.bottom, True),
                                          (middle.left, middle.right, middle.top, True),
                                          (middle.bottom, middle.top, middle.left, False),
                                          (middle.bottom, middle.top, middle.right, False)):
        # Keep the corners clear, where the bands enclose a cut on two sides only
        for position in spread(start, end, pitch)[1:-1]:
            x, y = (position, fixed) if horizontal else (fixed, position)
            drawing.rect(cut, Box(x - half, y - half, x + half, y + half))


def spread(start, end, pitch):
    """Return positions from start to end, both included, no closer than pitch and on the grid."""
    steps = max(1, (end - start) // pitch)
    step = (end - start) / steps
    return [start + round(index * step / tech.GRID_NM) * tech.GRID_NM for index in range(steps)] + [end]


@dataclass(frozen=True)
class RingCell:
    """A ring with one small finger array inside it, the form in which a ring is signed off.

    A p-tap ring is the body tap of the nfet array inside it, which is drawn without its own tap. An
    n-well ring is a net of its own, W, around an nfet array with its own tap.
    """

    name: str
    ring_kind: str
    width: float
    pitch: float
    device: mos.MosArray
    margin: float = 0.0
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_choice("ring_kind", self.ring_kind, ("ptap", "nwell"))
        check_range("margin", self.margin, 0.0, 20.0, unit="um")
        check_grid("margin", self.margin)
        if self.ring_kind == "ptap" and (self.device.tap or self.device.type != "n"):
            raise ParameterError("a p-tap ring cell holds an nfet array drawn without its own tap (tap = False)")
        if self.ring_kind == "nwell" and not self.device.tap:
            raise ParameterError("an n-well ring cell holds an array with its own body tap (tap = True)")

        # Check the derived ring
        self.ring

    @property
    def type(self):
        return self.device.type

    @property
    def ports(self):
        return ["D", "G", "S", "B"] + (["W"] if self.ring_kind == "nwell" else [])

    @property
    def ring(self):
        outline = mos.draw(self.device).extent()
        gap = CLEARANCE[self.ring_kind] + snap(self.margin)
        inner = outline.grown(gap)
        return Ring(self.ring_kind, tuple(value / 1000 for value in (inner.left, inner.bottom, inner.right, inner.top)),
                    self.width, self.pitch, self.kit)

    @property
    def devices(self):
        return self.device.devices


def draw(cell):
    """Draw the ring cell: the device, then the ring around it."""
    drawing = Drawing(cell.name)
    drawing.place(mos.draw(cell.device))
    draw_ring(drawing, cell.ring, "B" if cell.ring_kind == "ptap" else "W")
    return drawing


def schematic(cell):
    """Write the ring cell's subcircuit: the inner array's devices, and no device for the ring."""
    return enclosing_schematic(cell.name, cell.device, cell.ports,
                               f"{cell.ring_kind} ring around {cell.device.name}, written by gazlet.primitives.guardring")


def enclosing_schematic(name, device, ports, description):
    """Write the subcircuit of a cell that encloses one finger array: the array's devices on D G S B.

    The array's own subcircuit is renamed NAME_device, and the cell's other ports carry no device.
    """
    inner = mos.schematic(device).replace(device.name, f"{name}_device")
    lines = [f"* {name}: {description}",
             inner.rstrip("\n"),
             f".subckt {name} {' '.join(ports)}",
             f"X1 D G S B {name}_device",
             ".ends"]
    return "\n".join(lines) + "\n"

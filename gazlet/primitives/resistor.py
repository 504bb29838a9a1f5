"""Segmented res_xhigh_po resistor"""

from dataclasses import dataclass

from gazlet import tech
from gazlet.layout import Box, Drawing, pin, snap, stack
from gazlet.primitives.checks import ParameterError, check_grid, check_kit, check_range, check_whole
from gazlet.primitives.guardring import Ring, draw_ring

RULES = tech.RULES

# Device model and its body widths, in um
MODEL = "sky130_fd_pr__res_xhigh_po"
WIDTHS = (0.35, 0.69, 1.41)

# Accepted segment length and count. Magic counts 80 nm at each end of a body as head and wants
# 0.35 um of body left between them (P+ poly.1a), so the shortest segment is 0.51 um.
LENGTH_LIMITS = (0.51, 100.0)
SEGMENT_LIMITS = (1, 64)

# Head licons and their poly and li enclosure, in nm (licon.1b, licon.1c, li.5). The 520 nm slot
# spacing is Magic's own, wider than the 350 nm of licon.2b.
HEAD_LICON_WIDTH = 190
HEAD_LICON_LENGTH = 2000
HEAD_LICON_SPACE = 520
HEAD_ENCLOSURE = 80

# Head poly beyond the body. Magic wants the head 2.16 um long, and it counts 80 nm of the body in it.
HEAD = HEAD_LICON_LENGTH + HEAD_ENCLOSURE

# Segment spacing (poly.9)
SEGMENT_SPACE = 480

# Marker enclosures of the poly. Even one segment with its dummies is wider than the 1.27 um of urpm.1a.
URPM_ENCLOSURE = 200
NPC_ENCLOSURE = 95

# Ring around the row. Its tap stays 600 nm from the poly, clear of the 480 nm of poly.9. The psdm
# that fills the ring gives the bodies more than the 110 nm of rpm.4 and merges with the ring's band.
RING_CLEARANCE = 600
RING_WIDTH = 0.41
RING_PITCH = 0.5


@dataclass(frozen=True)
class Resistor:
    """Parameters of one segmented resistor.

    segments straight res_xhigh_po bodies of width w and a length in um lie side by side and are
    joined in series at alternate ends. One dummy segment of the same size at each end of the row has
    both heads on the p-tap ring around the row, which is the substrate terminal B.
    """

    name: str
    w: float
    length: float
    segments: int
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        if isinstance(self.w, bool) or not isinstance(self.w, (int, float)) or \
                not any(abs(self.w - width) < 1e-9 for width in WIDTHS):
            raise ParameterError(f"w must be one of {', '.join(f'{width:g}' for width in WIDTHS)} um, "
                                 f"the widths of the kit's res_xhigh_po, not {self.w!r}")
        check_range("length", self.length, *LENGTH_LIMITS, unit="um")
        check_grid("length", self.length)
        check_whole("segments", self.segments, *SEGMENT_LIMITS)

    @property
    def ports(self):
        return ["P", "N", "B"]

    @property
    def devices(self):
        """Device count of the schematic, both dummies included."""
        return self.segments + 2

    @property
    def squares(self):
        """Drawn body length over width, summed over the live segments."""
        return self.segments * self.length / self.w


def slots(width):
    """Return the left edge of each head licon across a body of width nm, as offsets from its left side."""
    room = width - 2 * HEAD_ENCLOSURE
    count = max(1, (room + HEAD_LICON_SPACE) // (HEAD_LICON_WIDTH + HEAD_LICON_SPACE))
    span = count * HEAD_LICON_WIDTH + (count - 1) * HEAD_LICON_SPACE
    first = (width - span) // 2
    first -= first % tech.GRID_NM
    return [first + index * (HEAD_LICON_WIDTH + HEAD_LICON_SPACE) for index in range(count)]


def row_nets(resistor):
    """Return the nets of the bottom and top heads of every segment from left to right, dummies included.

    Live segment k joins segment k + 1 at the top when k is odd and at the bottom when k is even, so
    the chain runs from P on the bottom of the first segment to N on the free end of the last.
    """
    count = resistor.segments
    nodes = ["P", *(f"J{index}" for index in range(1, count)), "N"]
    heads = [("B", "B")]
    for index in range(count):
        first, second = nodes[index], nodes[index + 1]
        heads.append((first, second) if index % 2 == 0 else (second, first))
    heads.append(("B", "B"))
    return heads


def draw(resistor):
    """Draw the resistor row, its jumpers, its dummies' ties and the ring, and return its Drawing."""
    drawing = Drawing(resistor.name)
    width, length = snap(resistor.w), snap(resistor.length)
    pitch = width + SEGMENT_SPACE
    top = 2 * HEAD + length
    heads = row_nets(resistor)

    # Draw the segments and their heads
    li_heads = []
    for index in range(len(heads)):
        left = index * pitch
        drawing.rect("poly", Box(left, 0, left + width, top))
        drawing.rect("poly_resistor", Box(left, HEAD, left + width, HEAD + length))
        boxes = []
        for bottom in (HEAD_ENCLOSURE, HEAD + length):
            for offset in slots(width):
                drawing.rect("licon", Box(left + offset, bottom, left + offset + HEAD_LICON_WIDTH,
                                          bottom + HEAD_LICON_LENGTH))
            first, last = slots(width)[0], slots(width)[-1] + HEAD_LICON_WIDTH
            boxes.append(drawing.rect("li", Box(left + first - HEAD_ENCLOSURE, bottom - HEAD_ENCLOSURE,
                                                left + last + HEAD_ENCLOSURE,
                                                bottom + HEAD_LICON_LENGTH + HEAD_ENCLOSURE)))
        li_heads.append(boxes)

    # Join live segments at alternate ends
    for index in range(1, resistor.segments):
        end = 1 if index % 2 else 0
        near, far = li_heads[index][end], li_heads[index + 1][end]
        drawing.rect("li", near.union(far))

    # Mark the row
    poly = drawing.extent(["poly"])
    drawing.rect("urpm", poly.grown(URPM_ENCLOSURE))
    drawing.rect("npc", poly.grown(NPC_ENCLOSURE))

    # Draw the ring and fill it with psdm
    inner = poly.grown(RING_CLEARANCE)
    ring = Ring("ptap", tuple(value / 1000 for value in (inner.left, inner.bottom, inner.right, inner.top)),
                RING_WIDTH, RING_PITCH, resistor.kit)
    draw_ring(drawing, ring, "B")
    drawing.rect("psdm", inner)

    # Tie the dummy heads to the ring. Each tie ends on the outer edge of the ring's li band, which
    # runs along the centre line of the tap.
    middle = snap(RING_WIDTH) // 2
    half_li = RULES["li_width"] // 2 + RULES["li_width"] % 2
    for index, outward in ((0, inner.left - middle - half_li), (len(heads) - 1, inner.right + middle + half_li)):
        for head in li_heads[index]:
            drawing.rect("li", head.union(Box(outward, head.bottom, outward, head.top)))

    # Pin both free ends on met1
    for net in ("P", "N"):
        index = next(number for number, pair in enumerate(heads) if net in pair)
        head = li_heads[index][heads[index].index(net)]
        metal = stack(drawing, "li", "met1", head.grown(-HEAD_ENCLOSURE))
        pin(drawing, "met1", net, metal)
    return drawing


def schematic(resistor):
    """Write the resistor's subcircuit from its parameters alone, one instance for each segment."""
    size = f"w={resistor.w:g} l={resistor.length:g}"
    count = resistor.segments
    nodes = ["P", *(f"J{index}" for index in range(1, count)), "N"]
    lines = [f"* {resistor.name}: {count} res_xhigh_po segments in series with end dummies, "
             "written by gazlet.primitives.resistor",
             f".subckt {resistor.name} P N B"]
    for index in range(count):
        lines.append(f"XR{index + 1} {nodes[index]} {nodes[index + 1]} B {MODEL} {size}")
    for side in ("left", "right"):
        lines.append(f"* {side} end dummy, both heads on the ring")
        lines.append(f"XRDUMMY_{side.upper()} B B B {MODEL} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

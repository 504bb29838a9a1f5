"""Common-centroid differential pair"""

from dataclasses import dataclass

from gazlet import tech
from gazlet.layout import Box, Drawing, cut_array, pin, snap, stack
from gazlet.layout.contacts import on_grid, stretched, up_to_grid as up
from gazlet.primitives.checks import ParameterError, check_choice, check_grid, check_kit, check_range, check_whole
from gazlet.primitives.mos import (GATE_GRID, LI_END, PAD_HEIGHT, PAD_WIDTH, REGION, STRIPE, TAP_GAP, TAP_HEIGHT,
                                   body_tap, column_contacts, dummy_pad, implant)

RULES = tech.RULES

# Met2 track over a row, wide enough for via2
TRACK = RULES["via2_size"] + 2 * RULES["met2_via2_enclosure"]
TRACK_PITCH = TRACK + RULES["met2_space"]

# Met3 strap joining the rows
STRAP = RULES["via2_size"] + 2 * RULES["met3_via2_enclosure"]
STRAP_PITCH = STRAP + RULES["met3_space"]

# Met2 pad around a via2 at a gate bus
GATE_PAD = RULES["via2_size"] + 2 * RULES["met2_via2_enclosure_end"]

# Half height of a via1 with its end enclosure
VIA_REACH = RULES["via1_size"] // 2 + RULES["met1_via1_enclosure_end"]

# Narrowest finger that holds the three tracks and their via1s
MIN_WIDTH = 2 * TRACK_PITCH + 2 * VIA_REACH

# Contact in a gate strap, with its npc
CONTACT_HALF = RULES["licon_size"] // 2
NPC_HALF = CONTACT_HALF + RULES["npc_licon_enclosure"]

# Fingers of each device
FINGERS = (2, 32)

# Met3 straps from left to right, in strap pitches from the centre of the rows
STRAPS = {"GA": -2, "DA": -1, "S": 0, "DB": 1, "GB": 2}


@dataclass(frozen=True)
class Pair:
    """Parameters of one common-centroid pair.

    type is "n" (nfet_01v8) or "p" (pfet_01v8). w is the width of each finger and l the gate length,
    in um. fingers is the finger count of each device, even, half of them in each row.
    """

    name: str
    type: str
    w: float
    l: float
    fingers: int
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_choice("type", self.type, ("n", "p"))
        check_range("w", self.w, MIN_WIDTH / 1000, tech.MOS_LIMITS["w"][1], unit="um")
        check_range("l", self.l, *tech.MOS_LIMITS["l"], unit="um")
        check_whole("fingers", self.fingers, *FINGERS)
        if self.fingers % 2:
            raise ParameterError(f"fingers must be even, half of each device in each row, not {self.fingers}")
        check_grid("w", self.w)
        check_grid("l", self.l, *GATE_GRID)

    @property
    def model(self):
        return tech.MODELS[self.type]

    @property
    def ports(self):
        return ["DA", "DB", "GA", "GB", "S", "B"]

    @property
    def devices(self):
        """Device count of the schematic, the four end dummies included."""
        return 2 * self.fingers + 4


def pattern(pair):
    """Return the device of each gate of the two rows from left to right, "A" or "B".

    The first row reads A B B A A B ..., the second its complement, so that both devices share one
    centroid in x and in y.
    """
    first = ["A" if (index + 1) // 2 % 2 == 0 else "B" for index in range(pair.fingers)]
    second = ["B" if device == "A" else "A" for device in first]
    return first, second


def region_nets(devices):
    """Return the net of each diffusion region of a row, the regions beyond the dummies included."""
    nets = ["D" + devices[0]]
    for left, right in zip(devices, devices[1:]):
        nets.append("D" + left if left == right else "S")
    return ["S", *nets, "D" + devices[-1], "S"]


def draw(pair):
    """Draw the pair and return its Drawing.

    The first row lies below y = 0 with its inner gate strap up, and the second row is its mirror
    image above. Met3 straps join the rows' tracks and gate buses.
    """
    drawing = Drawing(pair.name)
    first, second = pattern(pair)
    lower, lower_levels = draw_row(pair, first)
    upper, upper_levels = draw_row(pair, second)

    # Place the rows, inner npc one spacing apart
    shift = lower_levels["top"] + RULES["npc_space"] // 2
    drawing.place(lower, dy=-shift)
    upper.mirror()
    drawing.place(upper, dy=shift)

    # Join the rows with one met3 strap a port
    diff = lower.extent(["diff"])
    centre = diff.centre[0]
    for net, offset in STRAPS.items():
        x = centre + offset * STRAP_PITCH
        low = lower_levels[net] - shift
        high = shift - upper_levels[net]
        strap = Box(x - STRAP // 2, min(low, high) - STRAP // 2, x + STRAP // 2, max(low, high) + STRAP // 2)
        pin(drawing, "met3", net, strap)

    # Add the body tap below the first row
    tap_top = lower_levels["bottom"] - shift - TAP_GAP
    body_tap(drawing, pair.type, Box(diff.left, tap_top - TAP_HEIGHT, diff.right, tap_top), "B")

    # Draw the implants and well. Each row's well reaches down to the tap, so the two merge into one.
    for row in drawing.boxes["diff"]:
        implant(drawing, pair.type, row)
    return drawing


def draw_row(pair, devices):
    """Draw one row with its diffusion from y = 0 to w and the inner gate strap above it.

    The gates of the row's first device meet the inner strap, and those of the other device meet the
    outer strap below the diffusion. Return the drawing and the heights where the met3 straps land,
    which are the met2 tracks of both drains and of S and the two gate buses, with the row's top and
    bottom.
    """
    drawing = Drawing(f"{pair.name}_row")
    width, length = snap(pair.w), snap(pair.l)
    pitch = REGION + length
    nets = region_nets(devices)
    gates = ["S", *("G" + device for device in devices), "S"]
    inner_device, outer_device = devices[0], "B" if devices[0] == "A" else "A"
    inner, outer = "G" + inner_device, "G" + outer_device
    diff = drawing.rect("diff", Box(0, 0, len(gates) * pitch + REGION, width))
    centre = diff.centre[0]
    straps = {net: centre + offset * STRAP_PITCH for net, offset in STRAPS.items()}

    # Stack the tracks, the inner device's drain outermost
    middle = on_grid(width // 2)
    levels = {"D" + inner_device: middle - TRACK_PITCH, "S": middle, "D" + outer_device: middle + TRACK_PITCH}

    # Contact each region up to its track
    regions = []
    for index, net in enumerate(nets):
        x = index * pitch + REGION // 2
        end = RULES["licon_diff_enclosure_end"]
        column = Box(x - CONTACT_HALF, end, x + CONTACT_HALF, width - end)
        licons = cut_array(drawing, "licon", column, columns=1, rows=column_contacts(column.height))
        li = licons.grown(0, RULES["li_licon_enclosure_end"])
        li = drawing.rect("li", stretched(li, height=-(-RULES["li_min_area_nm2"] // RULES["li_width"])))
        mcons = cut_array(drawing, "mcon", li, columns=1)
        y = levels[net]
        enclosure = RULES["met1_mcon_enclosure_end"]
        stripe = drawing.rect("met1", Box(x - STRIPE // 2, min(mcons.bottom - enclosure, y - VIA_REACH),
                                          x + STRIPE // 2, max(mcons.top + enclosure, y + VIA_REACH)))
        cut_array(drawing, "via1", Box(x - STRIPE // 2, y - TRACK // 2, x + STRIPE // 2, y + TRACK // 2))
        regions.append(stripe)

    # Run the tracks along the row
    left = min(regions[0].centre[0] - VIA_REACH, straps["DA"] - GATE_PAD // 2)
    right = max(regions[-1].centre[0] + VIA_REACH, straps["DB"] + GATE_PAD // 2)
    for net, y in levels.items():
        drawing.rect("met2", Box(left, y - TRACK // 2, right, y + TRACK // 2))
        x = straps[net]
        cut_array(drawing, "via2", Box(x - STRAP // 2, y - TRACK // 2, x + STRAP // 2, y + TRACK // 2))
    lowest = min(stripe.bottom for stripe in regions)
    highest = max(stripe.top for stripe in regions)

    # Place the inner strap
    levels[inner] = up(max(width + RULES["poly_endcap"] + RULES["poly_space"] + PAD_HEIGHT // 2,
                           width + RULES["poly_licon_diff_space"] + CONTACT_HALF,
                           highest + RULES["met1_space"] + VIA_REACH,
                           levels["D" + outer_device] + TRACK // 2 + RULES["met2_space"] + GATE_PAD // 2))

    # Place the dummy pads below the diffusion
    pad_middle = -(RULES["poly_licon_diff_space"] + CONTACT_HALF)
    pad_bottom = pad_middle - PAD_HEIGHT // 2
    tie_bottom = pad_middle - CONTACT_HALF - RULES["met1_mcon_enclosure"]

    # Place the outer strap below the pads
    levels[outer] = -up(max(-pad_bottom + RULES["poly_space"] + PAD_HEIGHT // 2,
                            -(pad_middle - NPC_HALF) + RULES["npc_space"] + NPC_HALF,
                            -tie_bottom + RULES["met1_space"] + VIA_REACH,
                            RULES["met1_space"] + VIA_REACH - lowest,
                            TRACK // 2 + RULES["met2_space"] + GATE_PAD // 2 - levels["D" + inner_device]))

    # Draw each gate to its strap or pad
    centres = {inner: [], outer: []}
    for index, net in enumerate(gates):
        left_edge = index * pitch + REGION
        x = left_edge + length // 2
        if net == inner:
            bottom, top = -RULES["poly_endcap"], levels[inner]
        elif net == outer:
            bottom, top = levels[outer], width + RULES["poly_endcap"]
        else:
            bottom, top = pad_middle, width + RULES["poly_endcap"]
        drawing.rect("poly", Box(left_edge, bottom, left_edge + length, top))
        if net in centres:
            centres[net].append(x)
            continue

        # Tie the dummy gate to its outer region
        dummy_pad(drawing, x, length, pad_bottom, pad_bottom + PAD_HEIGHT)
        stripe = regions[0] if index == 0 else regions[-1]
        tie = Box(min(stripe.left, x - CONTACT_HALF - RULES["met1_mcon_enclosure_end"]), tie_bottom,
                  max(stripe.right, x + CONTACT_HALF + RULES["met1_mcon_enclosure_end"]),
                  pad_middle + CONTACT_HALF + RULES["met1_mcon_enclosure"])
        drawing.rect("met1", tie)
        drawing.rect("met1", Box(stripe.left, tie.bottom, stripe.right, stripe.bottom))

    # Draw both gate straps
    for net, gate_centres in centres.items():
        gate_strap(drawing, gate_centres, levels[net], length, diff, straps[net])

    # Report the row's extent
    levels["top"] = levels[inner] + NPC_HALF
    levels["bottom"] = levels[outer] - NPC_HALF
    return drawing, levels


def gate_strap(drawing, centres, y, length, diff, x):
    """Draw a poly strap over gate centres at height y, its contacts and met1 bus, and the via stack at x."""
    overhang = max(0, PAD_WIDTH // 2 - length // 2)
    first, last = centres[0], centres[-1]
    drawing.rect("poly", Box(first - length // 2 - overhang, y - PAD_HEIGHT // 2,
                             last + length // 2 + overhang, y + PAD_HEIGHT // 2))

    # Contact each gate
    for centre in centres:
        contact = Box(centre - CONTACT_HALF, y - CONTACT_HALF, centre + CONTACT_HALF, y + CONTACT_HALF)
        drawing.rect("licon", contact)
        drawing.rect("mcon", contact)
    drawing.rect("npc", Box(first - NPC_HALF, y - NPC_HALF, last + NPC_HALF, y + NPC_HALF))
    drawing.rect("li", Box(first - CONTACT_HALF - LI_END, y - CONTACT_HALF,
                           last + CONTACT_HALF + LI_END, y + CONTACT_HALF))

    # Run the bus out to the strap
    landing = Box(x - STRAP // 2, y - STRAP // 2, x + STRAP // 2, y + STRAP // 2)
    half = CONTACT_HALF + RULES["met1_mcon_enclosure"]
    drawing.rect("met1", Box(min(diff.left, landing.left), y - half, max(diff.right, landing.right), y + half))

    # Stack via1 and via2
    stack(drawing, "met1", "met2", landing)
    vias = cut_array(drawing, "via2", landing)
    drawing.rect("met2", vias.grown(RULES["met2_via2_enclosure_end"]))


def schematic(pair):
    """Write the pair's subcircuit from its parameters alone."""
    model, w, l = pair.model, f"{pair.w:g}", f"{pair.l:g}"
    half = pair.fingers // 2
    lines = [f"* {pair.name}: {pair.type}fet_01v8 common-centroid pair, {pair.fingers} fingers a device, "
             f"written by gazlet.primitives.pair",
             f".subckt {pair.name} DA DB GA GB S B"]
    for row, (first, second) in enumerate((("A", "B"), ("B", "A")), 1):
        lines.append(f"* row {row}, fingers of {first} then {second}, each from its own drain to the common tail")
        for device in (first, second):
            for finger in range(1, half + 1):
                lines.append(f"XM{device}{row}_{finger} D{device} G{device} S B {model} W={w} L={l}")

        # Add the end dummies
        last = first if half % 2 == 0 else second
        lines.append(f"* row {row} end dummies, gate and outer diffusion on the tail")
        lines.append(f"XDUMMY{row}_LEFT D{first} S S B {model} W={w} L={l}")
        lines.append(f"XDUMMY{row}_RIGHT D{last} S S B {model} W={w} L={l}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

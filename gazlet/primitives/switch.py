"""Charge-injection-cancelled switch"""

from dataclasses import dataclass
from functools import reduce

from gazlet import tech
from gazlet.layout import Box, Drawing, cut_array, pin, snap, stack
from gazlet.layout.contacts import stretched, up_to_grid as up
from gazlet.primitives.checks import check_grid, check_kit, check_range
from gazlet.primitives.mos import GATE_GRID, REGION, STRIPE, body_tap, column_contacts, implant

RULES = tech.RULES

# Gate contact stack, from the poly pad up to met2
PAD_MET1 = RULES["via1_size"] + 2 * RULES["met1_via1_enclosure_end"]
PAD_MET2 = RULES["via2_size"] + 2 * RULES["met2_via2_enclosure_end"]
PAD_POLY = RULES["licon_size"] + 2 * RULES["licon_poly_enclosure_end"]

# Clock buses, CLK on met2 and CLKB on met3
BUS = RULES["met3_width"]

# Met1 bars that join the source and drain stripes below each row, clear of the gate ends
BAR_TOP = -RULES["poly_endcap"]
BAR_BOTTOM = BAR_TOP - STRIPE

# Tap strip, one contact row, and the met1 bus that body_tap draws in it
TAP_HEIGHT = RULES["licon_size"] + 2 * RULES["licon_tap_enclosure"]
TAP_BUS = RULES["mcon_size"] + 2 * RULES["met1_mcon_enclosure"]
TAP_TOP = min(BAR_BOTTOM - RULES["met1_space"] - (TAP_HEIGHT - TAP_BUS) // 2, -RULES["diff_space"])


@dataclass(frozen=True)
class Switch:
    """Parameters of one switch.

    A transmission gate of an nfet_01v8 and a pfet_01v8, each of width w and gate length l in um,
    joins IN to OUT while CLK is high. On each side a dummy of each type, of width w / 2 with its
    source and drain on that side's node, takes the opposite clock phase and so takes back the channel
    charge that the main devices release when the switch opens.
    """

    name: str
    w: float
    l: float
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        low, high = tech.MOS_LIMITS["w"]
        check_range("w", self.w, 2 * low, high, unit="um")
        check_range("l", self.l, *tech.MOS_LIMITS["l"], unit="um")
        check_grid("w", self.w, 2 * tech.GRID_NM, ", so that the half-size dummies stay on the grid")
        check_grid("l", self.l, *GATE_GRID)

    @property
    def half(self):
        """Width of each dummy, in um."""
        return snap(self.w) // 2 / 1000

    @property
    def ports(self):
        return ["IN", "OUT", "CLK", "CLKB", "VNB", "VPB"]

    @property
    def devices(self):
        """Device count of the schematic: two main devices and four dummies."""
        return 6


# Clock of each gate, by device type and role
CLOCKS = {("n", "main"): "CLK", ("p", "main"): "CLKB", ("n", "dummy"): "CLKB", ("p", "dummy"): "CLK"}

# Top metal of each clock's gate stacks
CLOCK_METALS = {"CLK": "met2", "CLKB": "met3"}


def islands(switch):
    """Return each diffusion island from left to right as (role, width in nm, nets of its two regions)."""
    width, half = snap(switch.w), snap(switch.half)
    return [("dummy", half, ("IN", "IN")), ("main", width, ("IN", "OUT")), ("dummy", half, ("OUT", "OUT"))]


def island_pitch(switch):
    return 2 * REGION + snap(switch.l) + RULES["diff_space"]


def gate_centres(switch):
    """Return the x of each island's gate centre."""
    return [index * island_pitch(switch) + REGION + snap(switch.l) // 2 for index in range(3)]


def rails(switch):
    """Return the met1 rails of IN and OUT as (left, right) x pairs, clear of the gate stacks."""
    centres = gate_centres(switch)
    in_right = centres[0] - PAD_MET1 // 2 - RULES["met1_space"]
    out_left = centres[-1] + PAD_MET1 // 2 + RULES["met1_space"]
    return {"IN": (in_right - STRIPE, in_right), "OUT": (out_left, out_left + STRIPE)}


def row(switch, device_type):
    """Draw one row of three islands with its contacts, bars, gate stacks and tap, gates on top.

    The diffusion starts at y = 0. Return the drawing, the y of the gate stacks and the width of the
    top metal of the stacks on each metal.
    """
    drawing = Drawing(f"{switch.name}_{device_type}")
    length = snap(switch.l)
    pitch = island_pitch(switch)
    end = RULES["licon_diff_enclosure_end"]
    half_licon = RULES["licon_size"] // 2

    # Draw the islands and their contact columns
    diffs, stripes, li_top, stripe_top = [], [], 0, 0
    for index, (role, width, nets) in enumerate(islands(switch)):
        left = index * pitch
        diffs.append(drawing.rect("diff", Box(left, 0, left + 2 * REGION + length, width)))
        for side, net in enumerate(nets):
            centre = left + REGION // 2 + side * (REGION + length)
            column = Box(centre - half_licon, end, centre + half_licon, width - end)
            licons = cut_array(drawing, "licon", column, columns=1, rows=column_contacts(column.height))
            li = licons.grown(0, RULES["li_licon_enclosure_end"])
            li = drawing.rect("li", stretched(li, height=-(-RULES["li_min_area_nm2"] // RULES["li_width"])))
            mcons = cut_array(drawing, "mcon", li, columns=1)
            li_top = max(li_top, li.top)
            stripe_top = max(stripe_top, mcons.top + RULES["met1_mcon_enclosure_end"])
            stripes.append((net, centre, mcons.top + RULES["met1_mcon_enclosure_end"]))

    # Place the gate stacks above the widest island
    height = max(width for _, width, _ in islands(switch))
    stack_y = up(max(height + RULES["poly_licon_diff_space"] + half_licon,
                     li_top + RULES["li_space"] + PAD_POLY // 2,
                     stripe_top + RULES["met1_space"] + PAD_MET1 // 2))

    # Draw the gates and their stacks
    pads = {}
    for (role, _, _), centre in zip(islands(switch), gate_centres(switch)):
        drawing.rect("poly", Box(centre - length // 2, -RULES["poly_endcap"], centre + length // 2, stack_y))
        metal = CLOCK_METALS[CLOCKS[(device_type, role)]]
        cut = Box(centre - half_licon, stack_y - half_licon, centre + half_licon, stack_y + half_licon)
        pads[metal] = stack(drawing, "poly", metal, cut).width

    # Join the stripes on bars, IN on the left and OUT on the right
    for net, (rail_left, rail_right) in rails(switch).items():
        centres = [centre for name, centre, _ in stripes if name == net]
        left = min(rail_left, centres[0] - STRIPE // 2)
        right = max(rail_right, centres[-1] + STRIPE // 2)
        drawing.rect("met1", Box(left, BAR_BOTTOM, right, BAR_TOP))
    for net, centre, top in stripes:
        drawing.rect("met1", Box(centre - STRIPE // 2, BAR_BOTTOM, centre + STRIPE // 2, top))

    # Draw the body tap below the bars
    body = "VNB" if device_type == "n" else "VPB"
    body_tap(drawing, device_type, Box(rails(switch)["IN"][0], TAP_TOP - TAP_HEIGHT,
                                       rails(switch)["OUT"][1], TAP_TOP), body)

    # Draw the implants, and the well of the pfet row
    implant(drawing, device_type, reduce(Box.union, diffs))
    return drawing, stack_y, pads


def draw(switch):
    """Draw the switch: the nfet row, the clock buses, and the pfet row mirrored above them."""
    drawing = Drawing(switch.name)
    nfets, stack_y, pads = row(switch, "n")
    pfets, _, _ = row(switch, "p")
    centres = gate_centres(switch)

    # Place the clock buses between the rows, clear of the met2 in the CLKB stacks below
    clk_y = stack_y + PAD_MET2 // 2 + RULES["met2_space"] + BUS // 2
    clkb_y = clk_y + BUS
    offset = clk_y + clkb_y
    drawing.place(nfets)
    pfets.mirror()
    drawing.place(pfets, dy=offset)
    pfet_stack_y = offset - stack_y

    # Run each gate stack's top metal to its bus, at full width so that no notch forms beside the jumper
    for (device_type, y) in (("n", stack_y), ("p", pfet_stack_y)):
        for (role, _, _), centre in zip(islands(switch), centres):
            clock = CLOCKS[(device_type, role)]
            bus_y = clk_y if clock == "CLK" else clkb_y
            metal = CLOCK_METALS[clock]
            half = pads[metal] // 2
            drawing.rect(metal, Box(centre - half, min(y, bus_y), centre + half, max(y, bus_y)))

    # Draw the clock buses and their pins
    left = centres[0] - max(pads.values()) // 2
    right = centres[-1] + max(pads.values()) // 2
    pin(drawing, "met2", "CLK", Box(left, clk_y - BUS // 2, right, clk_y + BUS // 2))
    pin(drawing, "met3", "CLKB", Box(left, clkb_y - BUS // 2, right, clkb_y + BUS // 2))

    # Run the IN and OUT rails from the nfet bars to the pfet bars
    for net, (rail_left, rail_right) in rails(switch).items():
        pin(drawing, "met1", net, Box(rail_left, BAR_BOTTOM, rail_right, offset - BAR_BOTTOM))
    return drawing


def schematic(switch):
    """Write the switch's subcircuit from its parameters alone."""
    n, p = tech.MODELS["n"], tech.MODELS["p"]
    w, half, l = f"{switch.w:g}", f"{switch.half:g}", f"{switch.l:g}"
    ports = " ".join(switch.ports)
    lines = [f"* {switch.name}: transmission gate with half-size dummies, written by gazlet.primitives.switch",
             f".subckt {switch.name} {ports}",
             "* main devices, closed while CLK is high",
             f"XMN IN CLK OUT VNB {n} W={w} L={l}",
             f"XMP IN CLKB OUT VPB {p} W={w} L={l}",
             "* half-size dummies on the opposite phase, source and drain on one side",
             f"XDN_IN IN CLKB IN VNB {n} W={half} L={l}",
             f"XDP_IN IN CLK IN VPB {p} W={half} L={l}",
             f"XDN_OUT OUT CLKB OUT VNB {n} W={half} L={l}",
             f"XDP_OUT OUT CLK OUT VPB {p} W={half} L={l}",
             ".ends"]
    return "\n".join(lines) + "\n"

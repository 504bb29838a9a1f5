"""MOS finger array"""

from dataclasses import dataclass

from gazlet import tech
from gazlet.layout import Box, Drawing, cut_array, pin, snap
from gazlet.layout.contacts import count, stretched, up_to_grid as up
from gazlet.primitives.checks import ParameterError, check_choice, check_grid, check_kit, check_range, check_whole

RULES = tech.RULES

# Source and drain region width
REGION = RULES["licon_size"] + 2 * RULES["licon_gate_space"]

# Met1 stripe width for via1
STRIPE = RULES["via1_size"] + 2 * RULES["met1_via1_enclosure"]

# Gate contact pad
PAD_WIDTH = RULES["licon_size"] + 2 * RULES["licon_poly_enclosure"]
PAD_HEIGHT = RULES["licon_size"] + 2 * RULES["licon_poly_enclosure_end"]

# Strap ends past the last cut
LI_END = 90
MET1_END = 60

# Tap strip, one contact row
TAP_HEIGHT = RULES["licon_size"] + 2 * RULES["licon_tap_enclosure"]

# Gate length step, so that the gate centre and its contacts stay on the grid
GATE_GRID = (2 * tech.GRID_NM, ", so that the gate centre and its contacts stay on the grid")

# Pitch of the met2 drain tracks
TRACK_PITCH = RULES["via1_size"] + 2 * RULES["met2_via1_enclosure"] + RULES["met2_space"]

# Keep the tap 200 nm from the dummy pads, which clears both the poly and the npc around them
TAP_GAP = 200


@dataclass(frozen=True)
class MosArray:
    """Parameters of one finger array.

    type is "n" (nfet_01v8) or "p" (pfet_01v8). w is the width of each finger and l the gate length,
    in um. dummies adds one gate at each end, tied with both its diffusions to the source. gate_side
    puts the gate strap on the "top" or "bottom" of the array. tap draws the body tap strip on the
    other side; a cell without it takes its body from a ring around it.
    """

    name: str
    type: str
    w: float
    l: float
    fingers: int
    dummies: bool = False
    gate_side: str = "top"
    tap: bool = True
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        check_choice("type", self.type, ("n", "p"))
        check_range("w", self.w, *tech.MOS_LIMITS["w"], unit="um")
        check_range("l", self.l, *tech.MOS_LIMITS["l"], unit="um")
        check_whole("fingers", self.fingers, *tech.MOS_LIMITS["fingers"])
        if self.dummies and self.fingers % 2:
            raise ParameterError(f"fingers must be even with end dummies, so that both ends are source, not {self.fingers}")
        check_choice("gate_side", self.gate_side, ("top", "bottom"))
        check_grid("w", self.w)
        check_grid("l", self.l, *GATE_GRID)

    @property
    def model(self):
        return tech.MODELS[self.type]

    @property
    def ports(self):
        return ["D", "G", "S", "B"]

    @property
    def devices(self):
        """Device count of the schematic, dummies included."""
        return self.fingers + 2 * self.dummies


def region_nets(array):
    """Return the net of each diffusion region from left to right."""
    nets = ["S" if index % 2 == 0 else "D" for index in range(array.fingers + 1)]
    return ["S", *nets, "S"] if array.dummies else nets


def draw(array, nets=None, diode=None):
    """Draw the finger array and return its Drawing.

    nets names the net of each diffusion region from left to right, "S" for the source. Every other
    net is a drain with its own met2 track, labelled with its name. By default the regions alternate
    between S and D. diode names a drain whose stripes also join the gate bus.
    """
    drawing = Drawing(array.name)
    width, length = snap(array.w), snap(array.l)
    pitch = REGION + length
    nets = nets or region_nets(array)
    if len(nets) != len(region_nets(array)) or "S" not in nets:
        raise ValueError(f"{array.name}: {len(nets)} region nets for {len(region_nets(array))} regions, with S among them")
    drains = list(dict.fromkeys(net for net in nets if net != "S"))
    if not drains or (diode and diode not in drains):
        raise ValueError(f"{array.name}: no drain region, or the diode net {diode} is not a drain")
    gates = len(nets) - 1
    diff = drawing.rect("diff", Box(0, 0, gates * pitch + REGION, width))

    # Source and drain contacts
    stripes = {net: [] for net in nets}
    mcon_top = 0
    for index, net in enumerate(nets):
        centre = index * pitch + REGION // 2
        half = RULES["licon_size"] // 2
        end = RULES["licon_diff_enclosure_end"]
        column = Box(centre - half, end, centre + half, width - end)
        licons = cut_array(drawing, "licon", column, columns=1, rows=column_contacts(column.height))
        li = licons.grown(0, RULES["li_licon_enclosure_end"])
        li = stretched(li, height=-(-RULES["li_min_area_nm2"] // RULES["li_width"]))
        drawing.rect("li", li)
        mcons = cut_array(drawing, "mcon", li, columns=1)
        mcon_top = max(mcon_top, mcons.top)
        stripes[net].append(centre)

    # Dummy gate pads, below the diffusion
    pad_top = -RULES["poly_endcap"] - RULES["poly_space"]
    pad_bottom = pad_top - PAD_HEIGHT
    pad_centre = (pad_top + pad_bottom) // 2
    source_bus = Box(0, pad_centre - RULES["mcon_size"] // 2 - RULES["met1_mcon_enclosure_end"],
                     gates * pitch + REGION, pad_centre + RULES["mcon_size"] // 2 + RULES["met1_mcon_enclosure_end"])

    # Gate strap, above the diffusion and the stripes
    stripe_top = mcon_top + RULES["met1_mcon_enclosure_end"]
    gate_centre = max(width + RULES["poly_endcap"] + PAD_HEIGHT // 2,
                      width + RULES["poly_licon_diff_space"] + RULES["licon_size"] // 2,
                      stripe_top + RULES["met1_space"] + RULES["met1_mcon_enclosure"] + RULES["mcon_size"] // 2)
    gate_centre = up(gate_centre)
    strap_bottom = gate_centre - PAD_HEIGHT // 2

    # Gates
    real_centres = []
    for index in range(gates):
        left = index * pitch + REGION
        centre = left + length // 2
        dummy = array.dummies and index in (0, gates - 1)
        if dummy:
            drawing.rect("poly", Box(left, pad_top, left + length, width + RULES["poly_endcap"]))
            dummy_pad(drawing, centre, length, pad_bottom, pad_top)
        else:
            drawing.rect("poly", Box(left, -RULES["poly_endcap"], left + length, strap_bottom))
            real_centres.append(centre)

    # Gate strap and its contacts
    overhang = max(0, PAD_WIDTH // 2 - length // 2)
    first, last = real_centres[0], real_centres[-1]
    drawing.rect("poly", Box(first - length // 2 - overhang, strap_bottom,
                             last + length // 2 + overhang, strap_bottom + PAD_HEIGHT))
    half = RULES["licon_size"] // 2
    for centre in real_centres:
        drawing.rect("licon", Box(centre - half, gate_centre - half, centre + half, gate_centre + half))
        drawing.rect("mcon", Box(centre - half, gate_centre - half, centre + half, gate_centre + half))
    enclosure = RULES["npc_licon_enclosure"]
    drawing.rect("npc", Box(first - half - enclosure, gate_centre - half - enclosure,
                            last + half + enclosure, gate_centre + half + enclosure))
    drawing.rect("li", Box(first - half - LI_END, gate_centre - half, last + half + LI_END, gate_centre + half))
    gate_bus = Box(first - half - MET1_END, gate_centre - half - RULES["met1_mcon_enclosure"],
                   last + half + MET1_END, gate_centre + half + RULES["met1_mcon_enclosure"])
    gate_bus = stretched(gate_bus, width=-(-RULES["met1_min_area_nm2"] // gate_bus.height))

    # Reach a diode drain at an end of the array, which lies past the outer gates
    if diode:
        ends = [centre for centre in stripes[diode] if not first <= centre <= last]
        if ends:
            gate_bus = gate_bus.union(Box(min(ends) - STRIPE // 2, gate_bus.bottom, max(ends) + STRIPE // 2, gate_bus.top))
    if diode:
        drawing.rect("met1", gate_bus)
    else:
        pin(drawing, "met1", "G", gate_bus)

    # Source stripes and bus
    for centre in stripes["S"]:
        drawing.rect("met1", Box(centre - STRIPE // 2, source_bus.top - STRIPE, centre + STRIPE // 2, stripe_top))
    pin(drawing, "met1", "S", source_bus)

    # Drain stripes, via1 and one met2 track for each drain net
    drain_bottom = source_bus.top + RULES["met1_space"]
    half_via = RULES["via1_size"] // 2
    for number, net in enumerate(drains):
        track = up((max(0, drain_bottom) + min(width, stripe_top)) // 2 + (2 * number - len(drains) + 1) * TRACK_PITCH // 2)
        if track - half_via - RULES["met1_via1_enclosure_end"] < drain_bottom or \
                track + half_via + RULES["met1_via1_enclosure_end"] > stripe_top:
            raise ValueError(f"{array.name}: {len(drains)} drain tracks do not fit on fingers {array.w} um wide")
        top = gate_bus.top if net == diode else stripe_top
        for centre in stripes[net]:
            drawing.rect("met1", Box(centre - STRIPE // 2, drain_bottom, centre + STRIPE // 2, top))
            drawing.rect("via1", Box(centre - half_via, track - half_via, centre + half_via, track + half_via))
        drain_bus = Box(stripes[net][0] - half_via - RULES["met2_via1_enclosure_end"],
                        track - half_via - RULES["met2_via1_enclosure"],
                        stripes[net][-1] + half_via + RULES["met2_via1_enclosure_end"],
                        track + half_via + RULES["met2_via1_enclosure"])
        pin(drawing, "met2", net, drain_bus)

    # Body tap
    if array.tap:
        tap_top = pad_bottom - TAP_GAP
        body_tap(drawing, array.type, Box(diff.left, tap_top - TAP_HEIGHT, diff.right, tap_top), "B")

    # Implants and well
    implant(drawing, array.type, diff)
    if array.gate_side == "bottom":
        drawing.mirror()
    return drawing


def column_contacts(height):
    """Return the licons of a source or drain column: as many as fit, less one where that count is even.

    Magic's resistance extraction places a device's source and drain nodes at the middle of the gate
    edge. A 2 um finger with six licons, none there, extracted with 92 ohms on its source, and with
    five centred licons 49 ohms, so the column keeps an odd count with one licon on the middle.
    """
    fits = count(height, RULES["licon_size"], RULES["licon_space"])
    return fits if fits % 2 else fits - 1


def dummy_pad(drawing, centre, length, bottom, top):
    """Draw a dummy gate's contact pad and tie it down to the source bus."""
    half_pad = max(PAD_WIDTH, length) // 2
    half = RULES["licon_size"] // 2
    middle = (bottom + top) // 2
    drawing.rect("poly", Box(centre - half_pad, bottom, centre + half_pad, top))
    drawing.rect("licon", Box(centre - half, middle - half, centre + half, middle + half))
    drawing.rect("mcon", Box(centre - half, middle - half, centre + half, middle + half))
    drawing.rect("li", Box(centre - half - LI_END, middle - half, centre + half + LI_END, middle + half))
    enclosure = RULES["npc_licon_enclosure"]
    drawing.rect("npc", Box(centre - half - enclosure, middle - half - enclosure,
                            centre + half + enclosure, middle + half + enclosure))


def body_tap(drawing, device_type, box, net):
    """Draw a tap strip with a contact row and its met1 bus, labelled as net."""
    drawing.rect("tap", box)
    licons = cut_array(drawing, "licon", box.grown(-RULES["licon_tap_enclosure"]), rows=1)
    drawing.rect("li", licons.grown(RULES["li_licon_enclosure_end"], 0))
    mcons = cut_array(drawing, "mcon", licons.grown(RULES["li_licon_enclosure_end"], 0), rows=1)
    bus = mcons.grown(MET1_END, RULES["met1_mcon_enclosure"])
    bus = stretched(bus, width=-(-RULES["met1_min_area_nm2"] // bus.height))
    pin(drawing, "met1", net, bus)
    tap_implant = "nsdm" if device_type == "p" else "psdm"
    drawing.rect(tap_implant, box.grown(RULES["implant_enclosure"]))


def implant(drawing, device_type, diff):
    """Draw the diffusion implant, and the n-well of a pfet array."""
    drawing.rect("nsdm" if device_type == "n" else "psdm", diff.grown(RULES["implant_enclosure"]))
    if device_type == "p":
        well = diff.grown(RULES["nwell_diff_enclosure"])
        if "tap" in drawing.boxes:
            well = well.union(drawing.boxes["tap"][-1].grown(RULES["nwell_diff_enclosure"]))
        drawing.rect("nwell", well)


def schematic(array):
    """Write the finger array's subcircuit from its parameters alone."""
    model, w, l = array.model, f"{array.w:g}", f"{array.l:g}"
    lines = [f"* {array.name}: {array.type}fet_01v8 finger array, written by gazlet.primitives.mos",
             f".subckt {array.name} D G S B"]
    for finger in range(array.fingers):
        drain, source = ("D", "S") if finger % 2 == 0 else ("S", "D")
        lines.append(f"XM{finger + 1} {drain} G {source} B {model} W={w} L={l}")
    if array.dummies:
        for side in ("left", "right"):
            lines.append(f"* {side} end dummy, all terminals but the body on the source")
            lines.append(f"XDUMMY_{side.upper()} S S S B {model} W={w} L={l}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

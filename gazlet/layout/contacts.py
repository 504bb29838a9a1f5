"""Contact and via stacks"""

from gazlet import tech
from gazlet.layout.shapes import Box

RULES = tech.RULES

# Cut layer, size, spacing and the metals below and above it
LEVELS = {
    "licon": ("licon", RULES["licon_size"], RULES["licon_space"], None, "li"),
    "mcon": ("mcon", RULES["mcon_size"], RULES["mcon_space"], "li", "met1"),
    "via1": ("via1", RULES["via1_size"], RULES["via1_space"], "met1", "met2"),
    "via2": ("via2", RULES["via2_size"], RULES["via2_space"], "met2", "met3"),
    "via3": ("via3", RULES["via3_size"], RULES["via3_space"], "met3", "met4"),
}

# Enclosure of each cut by the metal below and above, on all four sides
ENCLOSURE = {
    "mcon": (0, RULES["met1_mcon_enclosure_end"]),
    "via1": (RULES["met1_via1_enclosure_end"], RULES["met2_via1_enclosure_end"]),
    "via2": (RULES["met2_via2_enclosure_end"], RULES["met3_via2_enclosure"]),
    "via3": (RULES["met3_via3_enclosure_end"], RULES["met4_via3_enclosure"]),
}

# Minimum area of each metal
MIN_AREAS = {name: RULES.get(f"{name}_min_area_nm2", 0) for name in ("li", "met1", "met2", "met3", "met4")}

# Enclosure of a licon by the layer it contacts, on all four sides
CONTACTED = {
    "diff": RULES["licon_diff_enclosure_end"],
    "tap": RULES["licon_tap_enclosure"],
    "poly": RULES["licon_poly_enclosure_end"],
}

# Metal order from li up
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}
WIDTHS = {"diff": RULES["diff_width"], "tap": RULES["diff_width"], "poly": RULES["poly_width"],
          "li": RULES["li_width"], "met1": RULES["met1_width"], "met2": RULES["met2_width"],
          "met3": RULES["met3_width"], "met4": RULES["met4_width"]}


def count(length, size, space):
    """Return how many cuts of a size and spacing fit in a length, at least one."""
    return max(1, (length + space) // (size + space))


def cut_array(drawing, cut, box, columns=None, rows=None):
    """Draw a centred array of cuts inside box and return the box around the cuts."""
    layer, size, space, _, _ = LEVELS[cut]
    columns = columns or count(box.width, size, space)
    rows = rows or count(box.height, size, space)
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = on_grid(box.left + (box.width - span_x) // 2)
    bottom = on_grid(box.bottom + (box.height - span_y) // 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            drawing.rect(layer, Box(x, y, x + size, y + size))
    return Box(left, bottom, left + span_x, bottom + span_y)


def on_grid(nanometres):
    """Round down to the drawing grid."""
    return nanometres - nanometres % tech.GRID_NM


def up_to_grid(nanometres):
    """Round up to the drawing grid."""
    return -(-nanometres // tech.GRID_NM) * tech.GRID_NM


def stack(drawing, bottom, top, box):
    """Draw cuts and metals from one layer up to a metal, each cut array centred in box.

    bottom is a metal, or "diff", "tap" or "poly", whose pad the stack draws around its licons.
    A diffusion or tap pad still needs its implant from the caller. Every metal encloses its cuts by
    the larger of its two enclosure rules on all sides, so that the rules on pairs of adjacent edges
    hold in any orientation. Return the box of the top metal.
    """
    metal_boxes = {}

    # Licons onto diffusion, tap or poly
    if bottom in CONTACTED:
        enclosure = CONTACTED[bottom]
        licons = cut_array(drawing, "licon", box)
        drawing.rect(bottom, widened(licons.grown(enclosure), WIDTHS[bottom]))
        if bottom == "poly":
            drawing.rect("npc", licons.grown(RULES["npc_licon_enclosure"]))
        metal_boxes["li"] = widened(licons.grown(RULES["li_licon_enclosure_end"]), WIDTHS["li"])
        bottom = "li"
    if top not in METALS or bottom not in METALS or METALS.index(top) < METALS.index(bottom):
        raise ValueError(f"a stack runs upward to a metal, not from {bottom} to {top}")

    # Vias up to the top metal
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low + 1, high + 1):
        metal = METALS[level]
        cut = CUTS[metal]
        cuts = cut_array(drawing, cut, box)
        below, above = ENCLOSURE[cut]
        for name, enclosure in ((METALS[level - 1], below), (metal, above)):
            grown = widened(cuts.grown(enclosure), WIDTHS[name])
            metal_boxes[name] = grown if name not in metal_boxes else metal_boxes[name].union(grown)
    if not metal_boxes:
        raise ValueError(f"a stack from {bottom} to {top} draws nothing")
    for name, metal_box in metal_boxes.items():
        metal_boxes[name] = drawing.rect(name, with_area(metal_box, MIN_AREAS[name]))
    return metal_boxes[top]


def with_area(box, area):
    """Grow a box about its centre, one grid step at a time on its shorter side, to a minimum area."""
    while box.width * box.height < area:
        box = box.grown(tech.GRID_NM, 0) if box.width <= box.height else box.grown(0, tech.GRID_NM)
    return box


def stretched(box, width=0, height=0):
    """Grow a box about its centre, in x to at least a width and in y to at least a height."""
    grow_x = up_to_grid(-(-max(0, width - box.width) // 2))
    grow_y = up_to_grid(-(-max(0, height - box.height) // 2))
    return box.grown(grow_x, grow_y)


def widened(box, width):
    """Grow a box symmetrically until both sides reach a width."""
    return stretched(box, width, width)

"""Tile rows and their routing channel"""

from dataclasses import dataclass, field

import klayout.db as db

from gazlet import tech
from gazlet.layout import Box, Drawing, cut_array, stack

RULES = tech.RULES

# Met3 riser from a pin to the channel, wide enough to enclose a via2 on every side
RISER = 340

# Risers and channel tracks of the supplies, wide to keep their drop small. A 0.3 um met2 track
# across the channel has about 300 ohm, which moved the local vss and vdd of mirror halves by
# tens of mV after extraction.
SUPPLIES = ("vdd", "vss")
SUPPLY_RISER = 800
SUPPLY_TRACK = 4000

# Least gap between two risers, and the step of a search for a free place
RISER_SPACE = 320
SEARCH_STEP = 50

# Channel tracks on met2, each wide enough for a via2 with its side enclosure, and the space
# between tracks. Tracks run hundreds of um side by side, and at the 0.28 um that met2 next to
# a wide supply track needs, pz took about 30 fF from its neighbour, so they keep 1 um apart.
TRACK = 300
TRACK_PITCH = 1300

# Riser past the edge of its last track, which keeps the via2's met3 enclosure at the riser's end
RISER_END = 100

# Shifts of a column to the right, in steps, before its risers are given up
SHIFTS = 300
SHIFT_STEP = 100

# Gap between tiles, and between a row and the channel
GAP = 1500
CHANNEL_MARGIN = 1000

# Met2 pad around a via2 on a drain track, long along the track
TRACK_PAD = (RULES["via2_size"] + 2 * RULES["met2_via2_enclosure_end"],
             RULES["via2_size"] + 2 * RULES["met2_via2_enclosure"])

# Met1 pad of a via1 with its end enclosure on every side, and its met2 pad under a via2
MET1_PAD = RULES["via1_size"] + 2 * RULES["met1_via1_enclosure_end"]
MET2_PAD = RULES["via2_size"] + 2 * RULES["met2_via2_enclosure_end"]

# Met1 bus pulled out past the end of an array to its via stack
END_CLEARANCE = 600

# Overlap of a gate tab with its bus
TAB_OVERLAP = 40

# Pin layers of a tile, which a block leaves out
PIN_LAYERS = set(tech.PIN_LAYERS.values())


class RouteError(ValueError):
    """A tile or a net that the rows cannot place or route."""


@dataclass
class Tile:
    """One placed primitive.

    kind is "mos", "island", "pair", "resistor" or "mimcap". nets maps the primitive's pin labels to
    the block's nets; a label that is not there stays unconnected. clearance is the least space to
    the next tile, larger around a deep n-well.
    """

    name: str
    kind: str
    drawing: Drawing
    nets: dict
    clearance: int = GAP


@dataclass
class Riser:
    """A met3 riser from a pin at (x, start) to the channel."""

    net: str
    x: int
    width: int
    start: int
    down: bool = False


@dataclass
class Row:
    """A row of tile columns, drawn with the channel above it."""

    drawing: Drawing
    risers: list = field(default_factory=list)
    top: int = 0
    placed: dict = field(default_factory=dict)


def pins(drawing):
    """Return each pin of a drawing as (label, metal, box), from its pin shapes and labels."""
    found = []
    label_of = {value: name for name, value in tech.LABEL_LAYERS.items()}
    for index in drawing.layout.layer_indexes():
        info = drawing.layout.get_info(index)
        metal = label_of.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in drawing.cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            boxes = [box for box in drawing.boxes.get(tech.PIN_LAYERS[metal], [])
                     if box.left <= text.x <= box.right and box.bottom <= text.y <= box.top]
            if not boxes:
                raise RouteError(f"{drawing.name}: label {text.string} on {metal} has no pin shape under it")
            found.append((text.string, metal, boxes[0]))
    if not found:
        raise RouteError(f"{drawing.name}: no pins")
    return sorted(found, key=lambda pin_found: (pin_found[0], pin_found[2].left, pin_found[2].bottom))


def copy_shapes(target, source, dx=0, dy=0):
    """Copy a drawing's shapes into another, moved, without its pin shapes and labels."""
    for name, boxes in source.boxes.items():
        if name in PIN_LAYERS:
            continue
        for box in boxes:
            target.rect(name, Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy))


class Places:
    """The x places that risers take, so that no two come closer than their spacing."""

    def __init__(self):
        self.taken = []

    def free(self, x, width, space=RISER_SPACE):
        return all(abs(x - other) * 2 >= width + other_width + 2 * space for other, other_width in self.taken)

    def take(self, x, width, owner, space=RISER_SPACE):
        if not self.free(x, width, space):
            raise RouteError(f"{owner}: a riser at x = {x} nm comes too close to another")
        self.taken.append((x, width))

    def search(self, low, high, width, owner, prefer="low"):
        """Return the first free place from low to high, from high down to low, or from the middle out."""
        places = range(low, high + 1, SEARCH_STEP)
        if prefer == "middle":
            middle = (low + high) // 2
            places = sorted(places, key=lambda x: abs(x - middle))
        for x in (places if prefer in ("low", "middle") else reversed(places)):
            x -= x % tech.GRID_NM
            if self.free(x, width):
                return x
        raise RouteError(f"{owner}: no free riser place from x = {low} to {high} nm")

    def copy(self):
        other = Places()
        other.taken = list(self.taken)
        return other


def metal_near(drawing, layer, box, space):
    """Return whether a drawing holds a shape on a layer within space of a box."""
    grown = box.grown(space)
    return any(not (other.right <= grown.left or other.left >= grown.right or
                    other.top <= grown.bottom or other.bottom >= grown.top)
               for other in drawing.boxes.get(layer, []))


def lift(drawing, x, y):
    """Draw via1 and via2 at (x, y) with their met1 and met2 pads, under a riser that starts there."""
    stack(drawing, "met1", "met2", Box(x - MET1_PAD // 2, y - MET1_PAD // 2, x + MET1_PAD // 2, y + MET1_PAD // 2))
    drawing.rect("met2", Box(x - MET2_PAD // 2, y - MET2_PAD // 2, x + MET2_PAD // 2, y + MET2_PAD // 2))
    via = RULES["via2_size"] // 2
    drawing.rect("via2", Box(x - via, y - via, x + via, y + via))
    return y - RISER // 2


def via2_on_track(drawing, x, track):
    """Draw a via2 on a met2 track at x with its pad, under a riser that starts there."""
    y = (track.bottom + track.top) // 2
    y -= y % tech.GRID_NM
    drawing.rect("met2", Box(x - TRACK_PAD[0] // 2, y - TRACK_PAD[1] // 2, x + TRACK_PAD[0] // 2, y + TRACK_PAD[1] // 2))
    via = RULES["via2_size"] // 2
    drawing.rect("via2", Box(x - via, y - via, x + via, y + via))
    return y - RISER // 2


def ring_side(drawing, pin_box, top=True):
    """Return the met1 side of a ring opposite the labelled side, found among the drawing's met1."""
    sides = [box for box in drawing.boxes["met1"] if box.left == pin_box.left and box.right == pin_box.right
             and box.height == pin_box.height and box != pin_box]
    if not sides:
        raise RouteError(f"{drawing.name}: no ring side opposite the pin at {pin_box}")
    return max(sides, key=lambda box: box.bottom) if top else min(sides, key=lambda box: box.bottom)


class RowBuilder:
    """Build a row of columns in a drawing, with the channel above, taking riser places from a shared set."""

    def __init__(self, name, places):
        self.row = Row(Drawing(name))
        self.places = places

    def add_column(self, tiles, x):
        """Place a column of tiles from the bottom up at x or to its right; return its right edge."""
        for _ in range(SHIFTS):
            places = self.places.copy()
            column = Drawing(f"{self.row.drawing.name}_column")
            column.placed = {}
            try:
                risers, right, top = self.draw_column(column, tiles, x, places)
            except Collision as error:
                last = error
                x += SHIFT_STEP
                continue
            self.places.taken = places.taken
            copy_shapes(self.row.drawing, column)
            self.row.placed.update(column.placed)
            self.row.risers.extend(risers)
            self.row.top = max(self.row.top, top)
            return right
        raise RouteError(f"column {[tile.name for tile in tiles]} found no place in {SHIFTS} shifts: {last}")

    def draw_column(self, column, tiles, x, places):
        """Draw a column's tiles and their ways to risers; return the risers, its right edge and its top."""
        risers = []
        y = 0
        right = x
        left_room = END_CLEARANCE + lifted_room(tiles, "left")
        for tile in tiles:
            extent = tile.drawing.extent()
            dx = x + left_room - extent.left
            dy = y - extent.bottom
            copy_shapes(column, tile.drawing, dx, dy)
            column.placed[tile.name] = Box(extent.left + dx, extent.bottom + dy, extent.right + dx, extent.top + dy)
            risers.extend(access(column, tile, dx, dy, places, x))
            right = max(right, extent.right + dx)
            y += extent.height + max(tile.clearance, GAP)
        right = max([right] + [riser.x + riser.width // 2 for riser in risers])
        return risers, right, y - GAP


class Collision(RouteError):
    """A forced riser place that another riser already takes."""


def end_lifts(tile):
    """Return how many pins of a tile leave past its left and its right end."""
    if tile.kind == "mos":
        labels = {label for label, _, _ in pins(tile.drawing)}
        return int("B" in labels and "B" in tile.nets), int("S" in labels and "S" in tile.nets)
    if tile.kind == "pair":
        return int("B" in tile.nets), 0
    return 0, 0


def lifted_room(tiles, side):
    """Return the room a column keeps on one side for the end lifts of all its tiles."""
    count = sum(end_lifts(tile)[0 if side == "left" else 1] for tile in tiles)
    return 2 * count * (RISER + RISER_SPACE + SEARCH_STEP)


def access(column, tile, dx, dy, places, column_left):
    """Draw the way from each connected pin of a placed tile up to a riser, and return the risers.

    No riser lies left of column_left, where the column before keeps its own clearance.
    """
    risers = []
    found = [(label, metal, Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy))
             for label, metal, box in pins(tile.drawing)]
    extent = tile.drawing.extent()
    extent = Box(extent.left + dx, extent.bottom + dy, extent.right + dx, extent.top + dy)
    owner = tile.name

    def forced(x, width):
        if not places.free(x, width, RULES["met3_space"]):
            raise Collision(f"{owner}: forced riser at {x}")
        places.take(x, width, owner, RULES["met3_space"])

    # Take the pins with one possible place first, and rings, which have many, last
    found.sort(key=lambda pin_found: pin_found[0] in ("B", "W"))
    for label, metal, box in found:
        net = tile.nets.get(label)
        if net is None:
            continue
        width = SUPPLY_RISER if net in SUPPLIES else RISER

        # Straps and collectors already on met3
        if metal == "met3":
            if box.height >= box.width:
                x = (box.left + box.right) // 2
                forced(x, box.width)
                risers.append(Riser(net, x, box.width, box.bottom))
            else:
                x = places.search(box.left + width // 2, box.right - width // 2, width, owner)
                places.take(x, width, owner)
                risers.append(Riser(net, x, width, box.bottom))
            continue

        # Drain tracks on met2: a via2 where no other track is near
        if metal == "met2":
            x = drain_place(column, box, places, owner, extent, width)
            places.take(x, width, owner)
            if x - TRACK_PAD[0] // 2 < box.left or x + TRACK_PAD[0] // 2 > box.right:
                column.rect("met2", Box(min(box.left, x), box.bottom, max(box.right, x), box.top))
            risers.append(Riser(net, x, width, via2_on_track(column, x, box)))
            continue

        # Met1 buses by kind and label
        if tile.kind in ("mos", "island") and label == "G":
            x = tab_place(column, box, places, owner, extent, width)
            places.take(x, width, owner)
            y = box.top - TAB_OVERLAP + MET1_PAD // 2
            if x + MET1_PAD // 2 > box.right or x - MET1_PAD // 2 < box.left:
                column.rect("met1", Box(min(box.left, x - MET1_PAD // 2), box.bottom,
                                        max(box.right, x + MET1_PAD // 2), box.top))
            risers.append(Riser(net, x, width, lift(column, x, y)))
        elif tile.kind in ("mos", "pair") and label in ("S", "B"):
            side = "left" if label == "B" else "right"
            x = end_place(extent, box, side, places, owner, column_left, width)
            places.take(x, width, owner)
            y = (box.bottom + box.top) // 2
            y -= y % tech.GRID_NM
            if side == "right":
                column.rect("met1", Box(box.right - 10, box.bottom, x + MET1_PAD // 2, box.top))
            else:
                column.rect("met1", Box(x - MET1_PAD // 2, box.bottom, box.left + 10, box.top))
            risers.append(Riser(net, x, width, lift(column, x, y)))
        elif tile.kind == "island" and label == "S":
            join_to_ring(column, tile, box, found)
        elif tile.kind in ("island", "resistor") and label in ("B", "W"):
            side = ring_side(column, box)
            x = places.search(side.left + 2 * width, side.right - 2 * width, width, owner, prefer="middle")
            places.take(x, width, owner)
            y = (side.bottom + side.top) // 2
            y -= y % tech.GRID_NM
            risers.append(Riser(net, x, width, lift(column, x, y)))
        elif tile.kind == "resistor" and label in ("P", "N"):
            try:
                x = places.search(box.left, box.right, width, owner)
            except RouteError as error:
                raise Collision(str(error)) from error
            if abs(x - (box.left + box.right) // 2) > RISER:
                raise Collision(f"{owner}: pin {label} has no free riser place over it")
            places.take(x, width, owner)
            y = (box.bottom + box.top) // 2
            y -= y % tech.GRID_NM
            risers.append(Riser(net, x, width, lift(column, x, y)))
        else:
            raise RouteError(f"{owner}: no way to reach pin {label} of a {tile.kind} tile")
    return risers


def drain_place(drawing, track, places, owner, extent, width=RISER):
    """Return a free x for a via2 on a drain track, or along the track's line within the tile.

    The pad, and the piece of met2 that extends the track to it, keep their space from every other
    met2 of the tile.
    """
    y = (track.bottom + track.top) // 2
    y -= y % tech.GRID_NM
    others = [box for box in drawing.boxes["met2"] if box != track and not inside(box, track)]
    low, high = extent.left + TRACK_PAD[0] // 2, extent.right - TRACK_PAD[0] // 2
    centre = (track.left + track.right) // 2
    for offset in range(0, max(centre - low, high - centre) + 1, SEARCH_STEP):
        for x in (centre - offset, centre + offset):
            x -= x % tech.GRID_NM
            if not low <= x <= high or not places.free(x, width):
                continue
            pad = Box(x - TRACK_PAD[0] // 2, y - TRACK_PAD[1] // 2, x + TRACK_PAD[0] // 2, y + TRACK_PAD[1] // 2)
            reach = pad
            if x < track.left:
                reach = pad.union(Box(x, track.bottom, track.left, track.top))
            elif x > track.right:
                reach = pad.union(Box(track.right, track.bottom, x, track.top))
            if all(separated(reach, other, RULES["met2_space"]) for other in others):
                return x
    raise Collision(f"{owner}: no free via2 place on or along the drain track at {track}")


def tab_place(drawing, bus, places, owner, extent, width=RISER):
    """Return a free x for a gate's via stack above its bus, on the bus or along its line within the tile.

    A short gate bus, such as a single long finger's, may have no free place over it, so the search
    goes on along the bus's line, to which the caller extends the bus.
    """
    y = bus.top - TAB_OVERLAP + MET1_PAD // 2
    centre = (bus.left + bus.right) // 2
    reach = max(centre - extent.left, extent.right - centre)
    for offset in range(0, reach, SEARCH_STEP):
        for x in (centre - offset, centre + offset):
            x -= x % tech.GRID_NM
            if not extent.left + MET1_PAD // 2 <= x <= extent.right - MET1_PAD // 2 or not places.free(x, width):
                continue
            met2 = Box(x - MET2_PAD // 2, y - MET2_PAD // 2, x + MET2_PAD // 2, y + MET2_PAD // 2)
            if not metal_near(drawing, "met2", met2, RULES["met2_space"]):
                return x
    raise Collision(f"{owner}: no free place for the gate's via stack over {bus}")


def end_place(extent, bus, side, places, owner, column_left, width=RISER):
    """Return a free x past one end of a tile for a bus pulled out to its via stack."""
    if side == "right":
        return places.search(extent.right + END_CLEARANCE, extent.right + 40 * RISER, width, owner)
    try:
        return places.search(max(extent.left - 40 * RISER, column_left + width // 2), extent.left - END_CLEARANCE,
                             width, owner, prefer="high")
    except RouteError as error:
        raise Collision(str(error)) from error


def join_to_ring(drawing, tile, bus, found):
    """Run an island's source bus sideways onto its p-tap ring, which carries the same net."""
    ring = [box for label, metal, box in found if label == "B"]
    if not ring or tile.nets.get("S") != tile.nets.get("B"):
        raise RouteError(f"{tile.name}: the source joins the ring only when both are one net")
    left_side = min((box for box in drawing.boxes["met1"] if box.height > box.width and box.left < bus.left
                     and box.bottom <= bus.bottom and box.top >= bus.top), key=lambda box: bus.left - box.right)
    drawing.rect("met1", Box(left_side.left, bus.bottom, bus.left + 10, bus.top))


def inside(box, outer):
    return box.left >= outer.left and box.right <= outer.right and box.bottom >= outer.bottom and box.top <= outer.top


def separated(box, other, space):
    return (other.right + space <= box.left or other.left - space >= box.right or
            other.top + space <= box.bottom or other.bottom - space >= box.top)


@dataclass
class Track:
    spans: list = field(default_factory=list)

    def free(self, low, high):
        return all(high + 2 * GAP <= start or low - 2 * GAP >= end for start, end in self.spans)


def spans_of(risers, stubs=()):
    """Return the x span of each net's track, from its risers, and short spans for stubs at the right."""
    spans = {}
    for riser in risers:
        start, end = spans.get(riser.net, (riser.x, riser.x))
        spans[riser.net] = (min(start, riser.x - riser.width // 2 - 200), max(end, riser.x + riser.width // 2 + 200))
    right = max(end for _, end in spans.values())
    for number, net in enumerate(stubs):
        spans[net] = (right + 1000 + number * 3000, right + 3000 + number * 3000)
    return spans


def assign(spans, shielded=None):
    """Give each net its channel tracks, as track numbers from the bottom.

    The shielded net takes a track of its own between two vss tracks, and the other nets share
    tracks where their spans keep apart.
    """
    tracks = []
    chosen = {}
    # Run the vss tracks at least along the whole shielded span, and keep the shielded track alone
    if shielded:
        spans["vss"] = (min(spans["vss"][0], spans[shielded][0]), max(spans["vss"][1], spans[shielded][1]))
        for net in ("vss", shielded, "vss"):
            tracks.append(Track([spans[net]]))
            chosen.setdefault(net, []).append(len(tracks) - 1)
    alone = chosen[shielded][0] if shielded else None
    for net in sorted((net for net in spans if net not in chosen), key=lambda net: spans[net][0]):
        start, end = spans[net]
        number = next((number for number, track in enumerate(tracks)
                       if number != alone and track.free(start, end)), None)
        if number is None:
            tracks.append(Track())
            number = len(tracks) - 1
        tracks[number].spans.append((start, end))
        chosen[net] = [number]
    return chosen, len(tracks)


def track_widths(chosen, count):
    """Return the width of each track, the widest of the nets on it."""
    widths = [TRACK] * count
    for net, numbers in chosen.items():
        for number in numbers:
            widths[number] = max(widths[number], SUPPLY_TRACK if net in SUPPLIES else TRACK)
    return widths


def channel_height(chosen, count):
    """Return the height of the tracks from the lowest one's bottom to the highest one's top."""
    return sum(track_widths(chosen, count)) + (count - 1) * (TRACK_PITCH - TRACK)


def draw_channel(block, risers, spans, chosen, low):
    """Draw the tracks from y = low up, and each riser from its pin to its net's tracks; return the tracks."""
    count = 1 + max(number for numbers in chosen.values() for number in numbers)
    widths = track_widths(chosen, count)
    bottoms = [low + sum(widths[:number]) + number * (TRACK_PITCH - TRACK) for number in range(count)]
    boxes = {}
    for net, numbers in chosen.items():
        start, end = spans[net]
        for number in numbers:
            track = Box(start, bottoms[number], end, bottoms[number] + widths[number])
            boxes.setdefault(net, []).append(block.rect("met2", track))
    for riser in risers:
        tracks = boxes[riser.net]
        if riser.down:
            lower, upper = min(track.bottom for track in tracks) - RISER_END, riser.start
        else:
            lower, upper = riser.start, max(track.top for track in tracks) + RISER_END
        block.rect("met3", Box(riser.x - riser.width // 2, lower, riser.x + riser.width // 2, upper))
        for track in tracks:
            crossing = Box(riser.x - riser.width // 2, track.bottom, riser.x + riser.width // 2, track.top)
            cut_array(block, "via2", crossing.grown(-RULES["met2_via2_enclosure_end"]))
    return boxes

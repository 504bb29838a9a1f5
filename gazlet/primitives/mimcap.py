"""Unit MiM capacitor array"""

import math
from dataclasses import dataclass
from fractions import Fraction

from gazlet import tech
from gazlet.layout import Box, Drawing, cut_array, pin, snap
from gazlet.layout.contacts import stretched
from gazlet.primitives.checks import ParameterError, check_grid, check_kit, check_range, check_whole

RULES = tech.RULES

# Device model of one unit
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# MiM rules in nm, from the kit's rules as Magic checks them
CAPM_RULES = {
    # Longest unit side. The KLayout deck's capm.6 message names 20 um, but its check flags only a
    # capm that outlasts a 20 um shrink from every side, which is more than 40 um both ways.
    "capm_length_max": 20000,
    "capm_via3_enclosure": 140,
    "capm_via3_space": 140,
    # Magic's capm.11: metal3 that does not surround a capm keeps 1.34 um from it
    "capm_met3_space": 1340,
    # Metal3 wider than 3 um, such as a plate, keeps 0.4 um from other metal3 (met3.3d)
    "met3_wide_space": 400,
}

# Live rows and columns a generator accepts
SIDES = (1, 16)

# Shortest unit side the generator draws, in nm. It lies above the kit's 1 um (capm.1), so that a
# cluster at the top of a capm and one JUMPER_STEP up from its bottom keep a jumper and a space apart.
MIN_SIDE = 2500

# Met3 plate beyond the capm on its left, right and top sides, over the 0.14 um of capm.3
PLATE_MARGIN = 200

# Met2 bottom-plate tracks below each capm: width, pitch and the gap below the capm. The gap keeps
# met2 and via2 0.14 um off the capm, which the KLayout deck's CAPM section asks where it means met3.
TRACK = 300
TRACK_PITCH = 500
TRACK_GAP = 150

# Plate below the lowest track, which holds the via2 with room to spare
TRACK_FLOOR = 50

# Gap between the plates of two columns that carries at most one met4 top-plate bus
CHANNEL = 2400

# Met4 bus of a top plate, and the gap between two buses of one channel, wide to keep their coupling low
BUS = 400
BUS_GAP = 1500

# Met4 tab from a top-plate pad to its bus
TAB = 400

# Via3 landing of a met3 jumper that takes a tab under the buses in its way, from the capm beside it,
# so that the jumper keeps Magic's 1.34 um from the capm
LANDING = CAPM_RULES["capm_met3_space"] + RULES["met3_via3_enclosure_end"]

# First bus of a channel with jumpers, from the capm beside it: the landing, its met4 pad and a space
LANDING_SPAN = LANDING + RULES["via3_size"] + RULES["met4_via3_enclosure"] + RULES["met4_space"]

# Extra inset of a top-plate cluster on a capm's left edge, so that the jumpers that enter a channel
# from its two sides in one row never meet
JUMPER_STEP = 800

# Met3 collectors outside the array, one a net
COLLECTOR = 400
COLLECTOR_PITCH = 1200

# Via3 cluster of a top plate, at most this many cuts
CLUSTER = 2

# Group names: one capital letter each
LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


@dataclass(frozen=True)
class MimArray:
    """Parameters of one unit MiM capacitor array.

    rows x columns live units of sky130_fd_pr__cap_mim_m3_1, each unit_w wide and unit_l long in
    um, stand inside a ring of dummy units. groups names each group with its unit count, as a
    mapping or as (name, units) pairs, the names single capital letters. pattern gives the group of
    each live unit row by row from the bottom row, each row from left to right. Left empty, it is
    the common-centroid order that the generator picks.
    """

    name: str
    unit_w: float
    unit_l: float
    rows: int
    columns: int
    groups: tuple
    pattern: str = ""
    kit: str = tech.KIT

    def __post_init__(self):
        check_kit(self.kit)
        for side, value in (("unit_w", self.unit_w), ("unit_l", self.unit_l)):
            check_range(side, value, MIN_SIDE / 1000, CAPM_RULES["capm_length_max"] / 1000, unit="um")
            check_grid(side, value)
        check_whole("rows", self.rows, *SIDES)
        check_whole("columns", self.columns, *SIDES)
        object.__setattr__(self, "groups", group_pairs(self.groups, self.rows * self.columns))

        # Pick or check the pattern
        if not isinstance(self.pattern, str):
            raise ParameterError(f"pattern must be a text of group letters, not {self.pattern!r}")
        if not self.pattern:
            object.__setattr__(self, "pattern", common_centroid(self.rows, self.columns, self.groups))
        check_pattern(self.pattern, self.rows, self.columns, self.groups)

    @property
    def names(self):
        return [group for group, _ in self.groups]

    @property
    def unit_counts(self):
        return dict(self.groups)

    @property
    def ports(self):
        return [port for group in self.names for port in group_ports(group)] + ["DUMMY"]

    @property
    def dummies(self):
        return 2 * (self.rows + self.columns) + 4

    @property
    def devices(self):
        return self.rows * self.columns + self.dummies

    @property
    def grid(self):
        """Return the group of each live unit as rows of letters, the bottom row first."""
        return [self.pattern[row * self.columns:(row + 1) * self.columns] for row in range(self.rows)]

    @property
    def centroid_errors(self):
        """Return the distance of each group's centroid from the array centre, in um."""
        pitch_x, pitch_y = pitches(self)
        errors = {}
        for group, (row, column) in centroid_offsets(self.grid, self.names).items():
            errors[group] = math.hypot(float(column) * pitch_x, float(row) * pitch_y) / 1000
        return errors

    @property
    def centroid_error(self):
        """Return the largest centroid distance of any group, in um."""
        return max(self.centroid_errors.values())


def group_ports(group):
    """Return the top and bottom port of a group."""
    return f"TOP_{group}", f"BOTTOM_{group}"


def group_pairs(groups, live):
    """Return groups as a tuple of (name, units) pairs after checking them against the live unit count."""
    try:
        pairs = tuple(groups.items()) if isinstance(groups, dict) else tuple(tuple(pair) for pair in groups)
    except TypeError as error:
        raise ParameterError(f"groups must map names to unit counts, not {groups!r}") from error
    if not pairs:
        raise ParameterError("groups must name at least one group")
    for pair in pairs:
        if len(pair) != 2:
            raise ParameterError(f"each group is a name and a unit count, not {pair!r}")
        group, units = pair
        if not isinstance(group, str) or len(group) != 1 or group not in LETTERS:
            raise ParameterError(f"a group name is one capital letter, not {group!r}")
        check_whole(f"units of group {group}", units, 1, live)
    names = [group for group, _ in pairs]
    if len(set(names)) != len(names):
        raise ParameterError(f"group names must differ, not {names}")
    if sum(units for _, units in pairs) != live:
        raise ParameterError(f"the groups hold {sum(units for _, units in pairs)} units, and the array has {live}")
    return pairs


def check_pattern(pattern, rows, columns, groups):
    """Raise unless a pattern gives every live unit a known group and each group its unit count."""
    counts = dict(groups)
    if len(pattern) != rows * columns:
        raise ParameterError(f"pattern must hold {rows * columns} letters, one a live unit, not {len(pattern)}")
    unknown = sorted(set(pattern) - set(counts))
    if unknown:
        raise ParameterError(f"pattern names groups {unknown} that groups does not define")
    empty = [group for group in counts if group not in pattern]
    if empty:
        raise ParameterError(f"pattern gives groups {empty} no unit")
    for group, units in counts.items():
        if pattern.count(group) != units:
            raise ParameterError(f"pattern gives group {group} {pattern.count(group)} units, not {units}")


def centroid_offsets(grid, names):
    """Return each group's centroid less the array centre, as (row, column) Fractions of unit pitches."""
    rows, columns = len(grid), len(grid[0])
    centre = (Fraction(rows - 1, 2), Fraction(columns - 1, 2))
    offsets = {}
    for group in names:
        places = [(row, column) for row in range(rows) for column in range(columns) if grid[row][column] == group]
        if not places:
            raise ValueError(f"group {group} has no unit in {grid}")
        offsets[group] = (Fraction(sum(row for row, _ in places), len(places)) - centre[0],
                          Fraction(sum(column for _, column in places), len(places)) - centre[1])
    return offsets


def orbits(rows, columns):
    """Return the live units in pairs that a half turn about the centre swaps, the centre alone, inner ones first."""
    found = []
    for row in range(rows):
        for column in range(columns):
            partner = (rows - 1 - row, columns - 1 - column)
            if partner >= (row, column):
                found.append(tuple(sorted({(row, column), partner})))
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    return sorted(found, key=lambda places: ((places[0][0] - middle[0]) ** 2 + (places[0][1] - middle[1]) ** 2,
                                             places[0]))


def common_centroid(rows, columns, groups):
    """Return a pattern that puts each group's centroid on the array centre as far as the counts allow.

    The units come in pairs that a half turn about the centre swaps. Each pair, from the centre
    outward, goes to the group with the largest share of its units still to place, so the groups
    spread over the array. A group with an odd count takes the centre unit of an odd array, or
    shares one of the innermost pairs with another odd group.
    """
    total = dict(groups)
    order = [group for group, _ in groups]
    left = dict(total)
    places = orbits(rows, columns)
    grid = {}

    def ranked(need):
        candidates = [group for group in order if left[group] >= need]
        return sorted(candidates, key=lambda group: (-Fraction(left[group], total[group]), order.index(group)))

    for index, orbit in enumerate(places):
        odd = [group for group in ranked(1) if left[group] % 2]
        singles = sum(1 for later in places[index:] if len(later) == 1)
        if len(orbit) == 1:
            chosen = [(odd or ranked(1))[0]]
        elif len(odd) > singles:
            chosen = odd[:2]
        else:
            chosen = [ranked(2)[0]] * 2
        for place, group in zip(orbit, chosen):
            grid[place] = group
            left[group] -= 1
    return "".join(grid[(row, column)] for row in range(rows) for column in range(columns))


def pitches(cell):
    """Return the unit pitch in x and in y, in nm."""
    width, length = snap(cell.unit_w), snap(cell.unit_l)
    return width + 2 * PLATE_MARGIN + channel_width(cell), length + CAPM_RULES["capm_met3_space"] + zone_depth(cell)


def channels(cell):
    """Return the channel of each live unit, and the groups whose buses run in each channel, left to right.

    Channel k lies between columns k and k + 1 of the whole grid, dummies included, so live column j
    has channel j on its left and j + 1 on its right. Units left of the middle use the channel on
    their right and units right of it the one on their left, so that the buses run in the inner
    channels and the outer ones stay empty. A unit of a middle column takes the side where its group
    already has a bus, or else the side with fewer buses, the right on a tie. In each channel the
    buses of groups that enter mostly from the left stand on the left.
    """
    middle = Fraction(cell.columns - 1, 2)
    chosen = {}
    for row in range(cell.rows):
        for column in range(cell.columns):
            if column < middle:
                chosen[(row, column)] = column + 1
            elif column > middle:
                chosen[(row, column)] = column

    # Place the middle column's units
    if middle.denominator == 1:
        column = int(middle)
        for row in range(cell.rows):
            group = cell.grid[row][column]
            held = {side: {cell.grid[place[0]][place[1]] for place, channel in chosen.items() if channel == side}
                    for side in (column, column + 1)}
            having = [side for side in (column + 1, column) if group in held[side]]
            chosen[(row, column)] = having[0] if having else min((column + 1, column), key=lambda side: len(held[side]))

    # Order each channel's buses by the side their tabs enter from
    balance = {}
    for (row, column), channel in chosen.items():
        group = cell.grid[row][column]
        entry = 1 if channel == column else -1
        balance.setdefault(channel, {}).setdefault(group, 0)
        balance[channel][group] += entry
    order = {channel: sorted(groups, key=lambda group: (groups[group], cell.names.index(group)))
             for channel, groups in balance.items()}
    return chosen, order


def channel_width(cell):
    """Return the gap between the plates of two columns: room for the fullest channel's buses and jumpers."""
    _, order = channels(cell)
    most = max(len(groups) for groups in order.values())
    if most == 1:
        return CHANNEL
    span = most * BUS + (most - 1) * BUS_GAP
    return 2 * (LANDING_SPAN - PLATE_MARGIN) + span


def track_slots(cell):
    """Return the number of bottom-plate tracks below each row: the most groups any live row holds."""
    return max(len(set(row)) for row in cell.grid)


def zone_depth(cell):
    """Return how far a plate reaches below its capm to cover the tracks of its row, in nm."""
    return TRACK_GAP + (track_slots(cell) - 1) * TRACK_PITCH + TRACK + TRACK_FLOOR


def draw(cell):
    """Draw the array with its dummy ring, buses and collectors, and return its Drawing.

    Unit (row, column) of the whole grid, dummies included, has its capm's lower left corner at
    (column * pitch_x, row * pitch_y). Each live top plate reaches met4 through a via3 cluster and
    a tab into the inner channel beside it, where its group's bus runs to a met3 collector above or
    below the array. Each bottom plate covers the met2 tracks of its row and drops via2 on its
    group's track, and the tracks run left to met3 collectors beside the array. Each dummy's top
    plate is shorted to its own plate through met4, the dummy columns' plates join in met3, and the
    dummy rows' plates share one met2 track each.
    """
    drawing = Drawing(cell.name)
    width, length = snap(cell.unit_w), snap(cell.unit_l)
    pitch_x, pitch_y = pitches(cell)
    depth = zone_depth(cell)
    rows, columns = cell.rows + 2, cell.columns + 2

    def group_at(row, column):
        live = 1 <= row <= cell.rows and 1 <= column <= cell.columns
        return cell.grid[row - 1][column - 1] if live else None

    def capm_box(row, column):
        x, y = column * pitch_x, row * pitch_y
        return Box(x, y, x + width, y + length)

    def plate_box(row, column):
        capm = capm_box(row, column)
        return Box(capm.left - PLATE_MARGIN, capm.bottom - depth, capm.right + PLATE_MARGIN, capm.top + PLATE_MARGIN)

    def track_box(row, slot, left, right):
        top = row * pitch_y - TRACK_GAP - slot * TRACK_PITCH
        return Box(left, top - TRACK, right, top)

    # Draw each unit's capm and plate
    for row in range(rows):
        for column in range(columns):
            drawing.rect("capm", capm_box(row, column))
            drawing.rect("met3", plate_box(row, column))

    # Join the dummy columns' plates in met3
    for column in (0, columns - 1):
        for row in range(rows - 1):
            below, above = plate_box(row, column), plate_box(row + 1, column)
            drawing.rect("met3", Box(below.left, below.top, below.right, above.bottom))

    # Short each dummy's top plate to its bottom plate
    for row in range(rows):
        for column in range(columns):
            if group_at(row, column) is None:
                dummy_short(drawing, capm_box(row, column))

    # Draw the dummy rows' tracks, with via2 under every plate
    for row in (0, rows - 1):
        left, right = plate_box(row, 0).left, plate_box(row, columns - 1).right
        track = drawing.rect("met2", track_box(row, 0, left, right))
        for column in range(columns):
            plate_vias(drawing, plate_box(row, column), track)

    # Place the bottom collectors left of the array, the first group's nearest
    collector_right = {}
    for index, group in enumerate(cell.names):
        collector_right[group] = -CAPM_RULES["capm_met3_space"] - index * COLLECTOR_PITCH
    bottom_reach = {group: [] for group in cell.names}

    # Run each live row's tracks from the collectors to the last unit of their group
    for row in range(1, cell.rows + 1):
        held = [group for group in cell.names if group in cell.grid[row - 1]]
        for slot, group in enumerate(held):
            units = [column for column in range(1, cell.columns + 1) if group_at(row, column) == group]
            left = collector_right[group] - COLLECTOR
            track = drawing.rect("met2", track_box(row, slot, left, plate_box(row, units[-1]).right - TRACK))
            for column in units:
                plate_vias(drawing, plate_box(row, column), track)
            bottom_reach[group].append(track)

    # Draw the bottom collectors, with via2 on their own tracks
    for group in cell.names:
        right = collector_right[group]
        tracks = bottom_reach[group]
        low = min(track.bottom for track in tracks) - 2 * RULES["met3_via2_enclosure"]
        high = max(track.top for track in tracks) + 2 * RULES["met3_via2_enclosure"]
        least = -(-RULES["met3_min_area_nm2"] // COLLECTOR)
        collector = stretched(Box(right - COLLECTOR, low, right, high), height=least)
        for track in tracks:
            cut_array(drawing, "via2", Box(collector.left, track.bottom, collector.right, track.top), rows=1)
        pin(drawing, "met3", group_ports(group)[1], collector)

    # Contact each live top plate in its channel, under the buses in its way where there are any
    buses = {}
    chosen, order = channels(cell)
    rising = directions(cell)
    for (row, column), channel in sorted(chosen.items()):
        group = cell.grid[row][column]
        capm = capm_box(row + 1, column + 1)
        x_values = bus_centres(cell, channel, order[channel])
        entry = "left" if channel == column + 1 else "right"
        index = order[channel].index(group)
        in_way = index > 0 if entry == "left" else index < len(order[channel]) - 1
        tab = top_contact(drawing, capm, entry, x_values[group], in_way, rising[group])
        buses.setdefault((group, x_values[group]), []).append(tab)

    # Place the top collectors above or below the array, the first of each side nearest
    above = capm_box(rows - 1, 0).top + CAPM_RULES["capm_met3_space"]
    below = -max(CAPM_RULES["capm_met3_space"], depth + CAPM_RULES["met3_wide_space"]) - COLLECTOR
    collectors = {}
    for group in cell.names:
        step = sum(1 for other in collectors if rising[other] == rising[group]) * COLLECTOR_PITCH
        bottom = above + step if rising[group] else below - step
        collectors[group] = Box(0, bottom, 0, bottom + COLLECTOR)

    # Run each bus from its farthest tab to its collector
    spans = {}
    overhang = (BUS - RULES["via3_size"]) // 2
    for (group, x), tabs in buses.items():
        collector = collectors[group]
        if rising[group]:
            low, high = min(tab.bottom for tab in tabs), collector.top + overhang
        else:
            low, high = collector.bottom - overhang, max(tab.top for tab in tabs)
        bus = drawing.rect("met4", Box(x - BUS // 2, low, x + BUS // 2, high))
        cut_array(drawing, "via3", Box(bus.left, collector.bottom, bus.right, collector.top), rows=1, columns=1)
        spans.setdefault(group, []).append(bus)

    # Draw the top collectors
    for group in cell.names:
        collector = collectors[group]
        left = min(bus.left for bus in spans[group]) - (COLLECTOR - RULES["via3_size"]) // 2
        right = max(bus.right for bus in spans[group]) + (COLLECTOR - RULES["via3_size"]) // 2
        pin(drawing, "met3", group_ports(group)[0], Box(left, collector.bottom, right, collector.top))

    # Label the dummy net on the left dummy column
    plate = plate_box(rows // 2, 0)
    pin(drawing, "met3", "DUMMY", Box(plate.left, plate.bottom, plate.right, plate.bottom + COLLECTOR))
    return drawing


def directions(cell):
    """Return for each group whether its buses rise to collectors above the array or fall to ones below.

    Two buses side by side in a channel couple along the whole run that they share, so neighbours
    go opposite ways where they can. Each group in turn takes the direction that fewer of its
    already placed neighbours have, and the first group rises.
    """
    _, order = channels(cell)
    neighbours = {group: [] for group in cell.names}
    for groups in order.values():
        for first, second in zip(groups, groups[1:]):
            neighbours[first].append(second)
            neighbours[second].append(first)
    rising = {}
    for group in cell.names:
        placed = [rising[other] for other in neighbours[group] if other in rising]
        rising[group] = placed.count(True) <= placed.count(False)
    return rising


def bus_centres(cell, channel, groups):
    """Return the x of each group's bus in channel k, between columns k and k + 1 of the whole grid, in nm."""
    pitch_x, _ = pitches(cell)
    middle = channel * pitch_x + snap(cell.unit_w) + PLATE_MARGIN + channel_width(cell) // 2
    span = len(groups) * BUS + (len(groups) - 1) * BUS_GAP
    first = middle - span // 2 + BUS // 2
    first -= first % tech.GRID_NM
    return {group: first + index * (BUS + BUS_GAP) for index, group in enumerate(groups)}


def cluster_count(length):
    """Return how many via3 of a top-plate cluster fit along a capm side, at most CLUSTER."""
    room = length - 2 * CAPM_RULES["capm_via3_enclosure"]
    return min(CLUSTER, (room + RULES["via3_space"]) // (RULES["via3_size"] + RULES["via3_space"]))


def top_contact(drawing, capm, entry, bus_x, in_way, rising):
    """Contact a top plate from a via3 cluster in one corner and run it to its bus; return the tab.

    entry is the side from which the tab enters the channel: "left" when the channel lies right of
    the capm. The cluster sits at the top of the capm when the bus rises to a collector above the
    array and at the bottom when it falls, to keep the bus short, and one JUMPER_STEP further in on
    the capm's left edge. Where other buses stand in the way, the tab drops through via3 to a met3
    jumper beyond the capm's 1.34 um and rises again under its own bus.
    """
    size, space = RULES["via3_size"], RULES["via3_space"]
    enclosure = CAPM_RULES["capm_via3_enclosure"]
    count = cluster_count(capm.height - 2 * JUMPER_STEP)
    span = count * size + (count - 1) * space
    inset = enclosure + (0 if entry == "left" else JUMPER_STEP)
    bottom = capm.top - inset - span if rising else capm.bottom + inset
    left = capm.right - enclosure - size if entry == "left" else capm.left + enclosure
    vias = cut_array(drawing, "via3", Box(left, bottom, left + size, bottom + span), columns=1, rows=count)
    pad = drawing.rect("met4", vias.grown(RULES["met4_via3_enclosure"]))
    middle = pad.centre[1] - pad.centre[1] % tech.GRID_NM
    toward = 1 if entry == "left" else -1

    # Run a narrow tab straight to the bus
    if not in_way:
        reach = bus_x + toward * BUS // 2
        return drawing.rect("met4", Box(min(pad.left, reach), middle - TAB // 2,
                                        max(pad.right, reach), middle + TAB // 2))

    # Drop to a jumper beside the capm and rise under the bus
    edge = capm.right if entry == "left" else capm.left
    near = edge + toward * LANDING
    far = near + toward * size
    landing = Box(min(near, far), middle - size // 2, max(near, far), middle + size // 2)
    cut_array(drawing, "via3", landing)
    landing_pad = landing.grown(RULES["met4_via3_enclosure"])
    drawing.rect("met4", Box(min(pad.left, landing_pad.left), middle - TAB // 2,
                             max(pad.right, landing_pad.right), middle + TAB // 2))
    drawing.rect("met4", landing_pad)
    rise = Box(bus_x - size // 2, middle - size // 2, bus_x + size // 2, middle + size // 2)
    cut_array(drawing, "via3", rise)
    jumper = landing.union(rise).grown(RULES["met3_via3_enclosure_end"])
    drawing.rect("met3", jumper)
    return Box(bus_x - BUS // 2, middle - TAB // 2, bus_x + BUS // 2, middle + TAB // 2)


def dummy_short(drawing, capm):
    """Tie a dummy's top plate to its own plate: a via3 row inside the capm's bottom edge, one on the plate below."""
    size, space = RULES["via3_size"], RULES["via3_space"]
    count = cluster_count(capm.width)
    span = count * size + (count - 1) * space
    left = capm.left + (capm.width - span) // 2
    left -= left % tech.GRID_NM
    inner = capm.bottom + CAPM_RULES["capm_via3_enclosure"]
    outer = capm.bottom - CAPM_RULES["capm_via3_space"] - size
    upper = cut_array(drawing, "via3", Box(left, inner, left + span, inner + size), columns=count, rows=1)
    lower = cut_array(drawing, "via3", Box(left, outer, left + span, outer + size), columns=count, rows=1)
    drawing.rect("met4", upper.union(lower).grown(RULES["met4_via3_enclosure"]))


def plate_vias(drawing, plate, track):
    """Drop a row of via2 from a plate onto a track below it, the track's end enclosure kept inside the plate."""
    inset = TRACK + RULES["met2_via2_enclosure_end"]
    cut_array(drawing, "via2", Box(plate.left + inset, track.bottom, plate.right - inset, track.top), rows=1)


def schematic(cell):
    """Write the array's subcircuit from its parameters alone: one instance line a unit, top plate first."""
    w, l = f"{cell.unit_w:g}", f"{cell.unit_l:g}"
    lines = [f"* {cell.name}: {cell.rows} x {cell.columns} MiM units of {w} x {l} um in a ring of "
             f"{cell.dummies} dummies, rows {' '.join(cell.grid)} from the bottom, "
             "written by gazlet.primitives.mimcap",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for group, units in cell.groups:
        top, bottom = group_ports(group)
        lines.append(f"* group {group}, {units} units")
        for unit in range(1, units + 1):
            lines.append(f"XC{group}{unit} {top} {bottom} {MODEL} w={w} l={l}")
    lines.append("* dummy ring, both plates on DUMMY")
    for unit in range(1, cell.dummies + 1):
        lines.append(f"XCDUMMY{unit} DUMMY DUMMY {MODEL} w={w} l={l}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

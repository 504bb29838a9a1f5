"""Guard check of the preamplifier input"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from gazlet import tech
from gazlet.checks import cuts

# Input pin text
PIN = "in"

# Parts that guard each input gate, in the order of the report
PARTS = ("p-tap ring", "deep n-well", "n-well ring")

# Conductors of the flood. capm is one too, as the MiM top plate that a via3 reaches.
METALS = ("li", "met1", "met2", "met3", "met4")
CONDUCTORS = ("poly", *METALS, "capm")

# Cut layers and the two conductors each one joins. A via3 over capm joins the MiM top plate to
# met4 and not the met3 bottom plate under it, so that the flood does not cross Cf.
JOINS = (
    ("licon", "poly", "li"),
    ("mcon", "li", "met1"),
    ("via1", "met1", "met2"),
    ("via2", "met2", "met3"),
    ("via3_capm", "capm", "met4"),
    ("via3", "met3", "met4"),
)

# Metal of each label and pin layer
TEXT_LAYERS = {pair: metal for table in (tech.LABEL_LAYERS, tech.PIN_LAYERS) for metal, pair in table.items()}


def read(path):
    """Read a GDS file; return its layout, its one top cell flattened, and the texts the top cell holds itself.

    The texts are taken before the flattening, so that a label inside a placed cell is no top pin.
    They are (metal, db.Text) pairs. A missing or unreadable file, or one without exactly one top
    cell, raises cuts.CensusError from the cut census's reader.
    """
    layout, top = cuts.read(path)

    # Collect the top cell's own texts
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = TEXT_LAYERS.get((info.layer, info.datatype))
        if metal is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            texts.append((metal, shape.text))

    # Flatten
    top.flatten(True)
    return layout, top, texts


def regions(layout, top):
    """Return the merged region of every layer that the check reads, with the derived flood layers."""
    def merged(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

    names = ("dnwell", "nwell", "diff", "tap", "psdm", "nsdm", "poly", "poly_resistor", "licon", "mcon",
             "via1", "via2", "via3", "capm", *METALS)
    found = {name: merged(name) for name in names}

    # Split poly at every res_xhigh_po body marker, so that the flood stops at a resistor head
    # instead of running on through Rf to pre
    found["poly"] = found["poly"] - found["poly_resistor"]

    # Split via3 into the cuts on capm and the rest
    found["via3_capm"] = found["via3"].overlapping(found["capm"])
    found["via3"] = found["via3"] - found["via3_capm"]

    # Merge the p+ and n+ taps
    found["ptap"] = (found["tap"] & found["psdm"]).merged()
    found["ntap"] = (found["tap"] & found["nsdm"]).merged()
    return found


def pins(texts):
    """Return the (metal, db.Text) pairs of the input pin."""
    return [(metal, text) for metal, text in texts if text.string == PIN]


def flood(found, start):
    """Return the net that touches the start texts, as the region of it on each conductor.

    start maps a metal to a db.Texts. A cut joins two conductors where it overlaps both, and the
    flood repeats until no conductor gains a shape.
    """
    net = {name: db.Region() for name in CONDUCTORS}
    for metal, texts in start.items():
        net[metal] = found[metal].interacting(texts)

    # Grow across every cut until the net stops growing
    growing = True
    while growing:
        growing = False
        for cut, lower, upper in JOINS:
            for here, there in ((lower, upper), (upper, lower)):
                cuts = found[cut].overlapping(net[here])
                if cuts.is_empty():
                    continue
                reached = found[there].overlapping(cuts + net[there])
                if reached.count() > net[there].count():
                    net[there] = reached
                    growing = True
    return net


def gates(found, net):
    """Return each gate of the net, the poly of the net over diff, ordered from the left and then the bottom."""
    channels = (net["poly"] & found["diff"]).merged()
    return sorted(channels.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def holes_around(region, gate):
    """Return (polygon, hole) pairs of the region's polygons whose hole holds the whole gate, both as Regions.

    A ring that a gap opens is no longer a polygon with a hole, so it never counts.
    """
    box = gate.bbox()
    inside = db.Region(gate)
    found = []
    for polygon in region.each():
        if not polygon.bbox().contains(box.p1) or not polygon.bbox().contains(box.p2):
            continue
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            if (inside - hole).is_empty():
                found.append((db.Region(polygon), hole))
    return found


def ptap_ring(found, gate):
    """Return why the gate has no p-tap ring, or None when it has one.

    A p-tap ring is a polygon of merged (tap AND psdm) with a hole that holds the whole gate.
    """
    if holes_around(found["ptap"], gate):
        return None
    return "no closed ring of tap and psdm encloses it"


def deep_nwell(found, gate):
    """Return why the gate has no deep n-well, or None when it has one.

    The gate has deep n-well when it lies wholly inside the merged dnwell. A gate edge on the dnwell
    edge still counts as inside.
    """
    if (db.Region(gate) - found["dnwell"]).is_empty():
        return None
    return "it is not wholly inside dnwell"


def nwell_ring(found, gate):
    """Return why the gate has no n-well ring, or None when it has one.

    An n-well ring is a polygon of merged nwell with a hole that holds the whole gate. The ring
    lies inside the dnwell or over its edge: its hole lies inside the dnwell and no inner edge of
    it runs on or outside the dnwell edge, so that the ring and the dnwell close the p-well
    around the gate. The ring holds its tie, a closed ring of (tap AND nsdm) with a hole that
    holds the gate, wholly inside the ring's nwell.
    """
    rings = holes_around(found["nwell"], gate)
    if not rings:
        return "no closed nwell ring encloses it"

    # Keep the rings that close on the dnwell
    closed = [(ring, hole) for ring, hole in rings if within(hole, found["dnwell"])]
    if not closed:
        return "the nwell ring around it does not lie inside or over the dnwell edge"

    # Find the tie in one of them
    ties = holes_around(found["ntap"], gate)
    for ring, _ in closed:
        if any((tie - ring).is_empty() for tie, _ in ties):
            return None
    return "the nwell ring around it holds no closed ring of tap and nsdm"


def within(hole, dnwell):
    """Return True when a hole lies inside the dnwell with none of its edges on or outside the dnwell edge."""
    edges = hole.edges()
    return (hole - dnwell).is_empty() and (edges - edges.inside_part(dnwell)).is_empty()


def position(gate):
    """Return the centre of a gate in um as text."""
    centre = gate.bbox().center()
    return f"({centre.x * tech.DBU_UM:.3f}, {centre.y * tech.DBU_UM:.3f}) um"


def check(path, report=print):
    """Check that every input gate lies inside a closed p-tap ring and in deep n-well with its n-well ring.

    The input gates are the poly over diff of the net that the top cell's "in" label touches,
    flooded through li, licon, mcon, met1 to met4, via1 to via3 and poly on the flattened top
    cell. report takes each progress and result line as the check makes it. Return the exit
    code and the result lines: 0 with one PASS line, 1 with one FAIL line per missing part or
    pin, or 2 with one ERROR line for a file that cannot be read.
    """
    results = []

    def result(line):
        results.append(line)
        report(line)

    # Read the layout
    report(f"guard: reading {path}")
    try:
        layout, top, texts = read(path)
        found = regions(layout, top)
    except cuts.CensusError as error:
        result(f"ERROR guard: {error}")
        return 2, results

    # Find the input pin
    labels = pins(texts)
    if not labels:
        result(f'FAIL guard: pin {PIN} missing: top cell {top.name} has no text "{PIN}" on a label or pin '
               f"layer of {', '.join(METALS)}")
        return 1, results
    start = {}
    for metal, text in labels:
        where = f"({text.x * tech.DBU_UM:.3f}, {text.y * tech.DBU_UM:.3f}) um"
        report(f"guard: top cell {top.name}, pin {PIN} on {metal} at {where}")
        if found[metal].interacting(db.Texts(text)).is_empty():
            result(f"FAIL guard: pin {PIN} at {where} lies on no {metal} shape")
        start.setdefault(metal, db.Texts()).insert(text)
    if results:
        return 1, results

    # Flood the net and find its gates
    net = flood(found, start)
    layers = [name for name in CONDUCTORS if not net[name].is_empty()]
    inputs = gates(found, net)
    report(f"guard: the {PIN} net spans {', '.join(layers)} and reaches {len(inputs)} "
           f"gate{'' if len(inputs) == 1 else 's'}")
    if not inputs:
        result(f"FAIL guard: input gate missing: the {PIN} net reaches no poly over diff")
        return 1, results

    # Judge every gate
    rules = dict(zip(PARTS, (ptap_ring, deep_nwell, nwell_ring)))
    failures = []
    for number, gate in enumerate(inputs, 1):
        box = gate.bbox()
        reasons = {part: rule(found, gate) for part, rule in rules.items()}
        shown = ", ".join(f"{part} {'no' if reasons[part] else 'yes'}" for part in PARTS)
        report(f"guard: gate {number} at {position(gate)}, {box.width() * tech.DBU_UM:.3f} x "
               f"{box.height() * tech.DBU_UM:.3f} um: {shown}")
        failures += [f"FAIL guard: {part} missing at gate {number} {position(gate)}: {reason}"
                     for part, reason in reasons.items() if reason]

    # Report the verdict
    for line in failures:
        result(line)
    if failures:
        return 1, results
    result(f"PASS guard: all {len(inputs)} gates on {PIN} lie inside a closed p-tap ring and in deep n-well "
           "with its n-well ring")
    return 0, results


def main(argv=None):
    """Run the check on the GDS named on the command line and return its exit status."""
    parser = argparse.ArgumentParser(description="Check the guard ring and deep n-well around the gates on the in pin.")
    parser.add_argument("gds", type=Path, help="GDS file with one top cell")
    arguments = parser.parse_args(argv)
    code, _ = check(arguments.gds, report=lambda line: print(line, flush=True))
    return code


if __name__ == "__main__":
    sys.exit(main())

"""Readout channel layout"""

import argparse
import sys
from pathlib import Path

from gazlet import schematics
from gazlet.blocks.rows import (CHANNEL_MARGIN, GAP, Places, RowBuilder, Tile, assign, channel_height, copy_shapes,
                                draw_channel, spans_of)
from gazlet.layout import Box, Drawing, pin
from gazlet.primitives import island, mimcap, mos, pair, resistor
from gazlet.primitives.island import Island
from gazlet.primitives.mimcap import MimArray
from gazlet.primitives.mos import MosArray
from gazlet.primitives.pair import Pair
from gazlet.primitives.resistor import Resistor

CELL = "gazlet_channel"
PARAMETERS = schematics.BLOCKS / "channel.toml"

# Ports in the schematic's order, then the probe ports among them
PORTS = ["in", "out", "vref", "ibias", "clk", "vdd", "vss", "pre", "pz", "sum", "blr", "blrb", "blrf"]

# Ports with no device on them yet, drawn as a labelled piece of track
STUBS = ["clk"]

# Space around the deep n-well island, past the kit's 4.5 um from deep n-well to other n-well
ISLAND_CLEARANCE = 5000

def mim_shapes(units):
    """Return the (rows, columns) of each array for a capacitor of so many units.

    An array is as square as the count allows, with no side over 16 units. A count that no single
    array holds is split into the fewest equal arrays that do, so 200 units become two 10 x 10 arrays.
    """
    for parts in range(1, units + 1):
        if units % parts:
            continue
        each = units // parts
        rows = max(divisor for divisor in range(1, int(each ** 0.5) + 1) if each % divisor == 0)
        if each // rows <= mimcap.SIDES[1]:
            return [(rows, each // rows)] * parts
    raise ValueError(f"no MiM arrays hold {units} units")


class Tiles:
    """Tiles of the channel, built from the parameter file."""

    def __init__(self, values):
        self.values = values
        self.tiles = {}

    def mos(self, name, device_type, width, length, regions, gate, source, body=None, diode=None):
        """Add a finger array whose regions carry the given nets, "S" for the source."""
        fingers = len(regions) - 1
        array = MosArray(f"{CELL}_{name}", device_type, width, length, fingers)
        drawing = mos.draw(array, nets=regions, diode=diode)
        nets = {net: net for net in regions if net != "S"}
        nets["S"] = source
        nets["B"] = body or ("vss" if device_type == "n" else "vdd")
        if not diode:
            nets["G"] = gate
        self.tiles[name] = Tile(name, "mos", drawing, nets)

    def alternating(self, drains, fingers):
        """Return region nets for fingers that share drains in turn, two fingers a drain region."""
        regions = ["S"]
        for index in range(fingers // 2):
            regions += [drains[index % len(drains)], "S"]
        return regions

    def mim(self, name, units, top, bottom):
        """Add the MiM arrays of a capacitor, as one tile or as tiles NAME1, NAME2 and so on."""
        shapes = mim_shapes(units)
        side = self.values["capacitor_side"]
        for number, (rows, columns) in enumerate(shapes, 1):
            tile = name if len(shapes) == 1 else f"{name}{number}"
            array = MimArray(f"{CELL}_{tile}", side, side, rows, columns, (("A", rows * columns),))
            self.tiles[tile] = Tile(tile, "mimcap", mimcap.draw(array), {"TOP_A": top, "BOTTOM_A": bottom})

    def resistor(self, name, width, length, segments, first, second):
        cell = Resistor(f"{CELL}_{name}", width, length, segments)
        self.tiles[name] = Tile(name, "resistor", resistor.draw(cell), {"P": first, "N": second, "B": "vss"})

    def pair(self, name, width, length, fingers, drains, gates, tail):
        cell = Pair(f"{CELL}_{name}", "n", width, length, fingers)
        nets = {"DA": drains[0], "DB": drains[1], "GA": gates[0], "GB": gates[1], "S": tail, "B": "vss"}
        self.tiles[name] = Tile(name, "pair", pair.draw(cell), nets)


def input_tile(values):
    """Return the input nfet in its deep n-well island, inside its p-tap ring and n-well ring."""
    device = MosArray(f"{CELL}_input_device", "n", values["input_width"], values["input_length"],
                      values["input_fingers"], tap=False)
    cell = Island(f"{CELL}_input", device, 1.2, 0.8, 0.5, margin=0.5)
    nets = {"D": "d1", "G": "in", "S": "vss", "B": "vss", "W": "vdd"}
    return Tile("input", "island", island.draw(cell), nets, clearance=ISLAND_CLEARANCE)


def tiles(values):
    """Return every tile of the channel by name."""
    v = values
    t = Tiles(values)

    # Bias reference
    t.mos("reference", "n", v["reference_width"], v["reference_length"], ["S", "ibias", "S", "pb", "S"],
          "ibias", "vss", diode="ibias")
    t.mos("reference_sinks", "n", v["reference_width"], v["reference_length"], ["bt", "S", "pl", "S", "vcp"],
          "ibias", "vss")
    t.mos("pfet_reference", "p", v["reference_width"], v["reference_length"], ["S", "pb", "S", "nsr", "S"],
          "pb", "vdd", diode="pb")
    t.mos("load_reference", "p", v["load_width"], v["load_length"], ["S", "pl", "S"], "pl", "vdd", diode="pl")
    t.mos("pcascode_bias", "p", v["pcascode_bias_width"], v["pcascode_bias_length"], ["S", "vcp"], "vcp", "vdd",
          diode="vcp")
    t.mos("shaper_reference", "n", v["shaper_sink_width"], v["shaper_sink_length"], ["S", "nsr", "S"], "nsr", "vss",
          diode="nsr")

    # Bias filters, one tile a series nfet
    for chain, start, end in (("load", "pl", "pbl"), ("pcascode", "vcp", "vcpl"), ("shaper", "nsr", "nbl")):
        count = v[f"{chain}_filter_nfet_segments"]
        nodes = [start, *(f"{start}_filter{index}" for index in range(1, count)), end]
        for index in range(count):
            t.mos(f"{chain}_filter_nfet{index + 1}", "n", v["filter_width"], v["filter_length"],
                  ["S", nodes[index + 1]], "vdd", nodes[index])
    t.mim("load_filter", v["load_filter_units"], "pbl", "vdd")
    t.mim("pcascode_filter", v["pcascode_filter_units"], "vcpl", "vdd")
    t.mim("shaper_filter", v["shaper_filter_units"], "nbl", "vss")

    # Preamplifier
    t.tiles["input"] = input_tile(v)
    t.mos("cascode", "n", v["cascode_width"], v["cascode_length"], t.alternating(["pre"], v["cascode_fingers"]),
          "gcn", "d1")
    t.mos("booster", "n", v["booster_width"], v["booster_length"], t.alternating(["gcn"], v["booster_fingers"]),
          "d1", "vss")
    t.mos("booster_source", "p", v["booster_source_width"], v["booster_source_length"], ["S", "gcn"], "pbl", "vdd")
    half = v["load_fingers"] // 2
    for part in (1, 2):
        t.mos(f"load{part}", "p", v["load_width"], v["load_length"], t.alternating(["d2"], half), "pbl", "vdd")
    half = v["pcascode_fingers"] // 2
    for part in (1, 2):
        t.mos(f"pcascode{part}", "p", v["pcascode_width"], v["pcascode_length"], t.alternating(["pre"], half),
              "vcpl", "d2", body="vdd")
    t.mim("feedback_capacitor", v["feedback_capacitor_units"], "pre", "in")
    t.mim("coupling_capacitor", v["coupling_capacitor_units"], "pz", "pre")
    t.resistor("feedback_resistor", v["feedback_resistor_width"], v["feedback_resistor_length"],
               v["feedback_resistor_segments"], "in", "pre")
    t.resistor("polezero_resistor", v["feedback_resistor_width"], v["polezero_resistor_length"],
               v["polezero_resistor_segments"], "pre", "pz")

    # Shaper
    t.mos("shaper_mirror", "p", v["shaper_mirror_width"], v["shaper_mirror_length"],
          t.alternating(["s3", "s4"], v["shaper_mirror_fingers"] + v["shaper_mirror_output_fingers"]),
          "s3", "vdd", diode="s3")
    t.pair("shaper_pair", v["shaper_pair_width"], v["shaper_pair_length"], v["shaper_pair_fingers"],
           ("s3", "s4"), ("sum", "vref"), "st")
    half = (v["shaper_tail_fingers"] + v["shaper_output_fingers"]) // 2
    for part in (1, 2):
        t.mos(f"shaper_sink{part}", "n", v["shaper_sink_width"], v["shaper_sink_length"],
              t.alternating(["st", "out"], half), "nbl", "vss")
    t.mos("shaper_driver", "p", v["shaper_driver_width"], v["shaper_driver_length"],
          t.alternating(["out"], v["shaper_driver_fingers"]), "s4", "vdd")
    t.mim("miller", v["miller_units"], "s4", "out")
    t.mim("shaper_capacitor", v["shaper_capacitor_units"], "out", "sum")
    width, length = v["shaper_resistor_width"], v["shaper_resistor_length"]
    t.resistor("input_resistor", width, length, v["input_resistor_segments"], "pz", "sum")
    t.resistor("shaper_feedback", width, length, v["shaper_feedback_segments"], "sum", "out")
    t.resistor("restorer_resistor", width, length, v["restorer_resistor_segments"], "blrb", "sum")

    # BLR transconductor
    divider = ["S"] + ["na1", "S"] * (v["divider_fingers"] // 2) + ["na2"]
    t.mos("divider", "n", v["reference_width"], v["reference_length"], divider, "na1", "vss", diode="na1")
    divider = ["S"] + ["na2", "S"] * (v["pfet_divider_fingers"] // 2) + ["nna"]
    t.mos("pfet_divider", "p", v["reference_width"], v["reference_length"], divider, "na2", "vdd", diode="na2")
    t.mos("nano", "n", v["nano_width"], v["nano_length"], ["S", "nna", "S", "ot"], "nna", "vss", diode="nna")
    t.mos("sources", "p", v["reference_width"], v["reference_length"], ["na1", "S", "vcn2"], "pb", "vdd")
    t.mos("cascode_gate_upper", "n", v["reference_width"], v["reference_length"], ["S", "vcn2"], "vcn2", "vm",
          diode="vcn2")
    t.mos("cascode_gate_lower", "n", v["reference_width"], v["reference_length"], ["S", "vm"], "vm", "vss",
          diode="vm")
    t.mos("ota_mirror", "p", v["ota_mirror_width"], v["ota_mirror_length"], ["y1", "S", "y2"], "x1", "vdd")
    t.mos("ota_mirror_cascode_reference", "p", v["ota_cascode_width"], v["ota_cascode_length"], ["S", "x1"], "pb",
          "y1")
    t.mos("ota_mirror_cascode_output", "p", v["ota_cascode_width"], v["ota_cascode_length"], ["S", "blr"], "pb",
          "y2")
    t.mos("ota_cascode_reference", "n", v["ota_cascode_width"], v["ota_cascode_length"], ["S", "x1"], "vcn2", "c1")
    t.mos("ota_cascode_output", "n", v["ota_cascode_width"], v["ota_cascode_length"], ["S", "blr"], "vcn2", "c2")
    t.mos("ota_pair_plus", "n", v["ota_pair_width"], v["ota_pair_length"], ["S", "c1"], "out", "ot")
    t.mos("ota_pair_minus", "n", v["ota_pair_width"], v["ota_pair_length"], ["S", "c2"], "vref", "ot")
    t.mim("restorer_capacitor", v["restorer_capacitor_units"], "blr", "vss")
    t.mim("lowpass_capacitor", v["lowpass_capacitor_units"], "blrf", "vss")
    t.resistor("lowpass_resistor", v["feedback_resistor_width"], v["feedback_resistor_length"],
               v["lowpass_resistor_segments"], "blr", "blrf")

    # BLR buffer
    t.mos("buffer_mirror", "p", v["buffer_mirror_width"], v["buffer_mirror_length"], ["b3", "S", "blrb"], "b3", "vdd",
          diode="b3")
    t.pair("buffer_pair", v["buffer_pair_width"], v["buffer_pair_length"], v["buffer_pair_fingers"],
           ("b3", "blrb"), ("blrf", "blrb"), "bt")
    return t.tiles


# Columns of each row from left to right, each from the row's outer edge in to the channel. A
# MiM array or a pair, which draw met3 of their own, comes first in its column, so that no other
# tile's riser crosses it. The bottom row follows the signal from in to out, so that pz and sum,
# whose capacitance to other nets divides the signal, stay short.
BOTTOM = [
    ["input"],
    ["feedback_capacitor"],
    ["feedback_resistor"],
    ["booster", "cascode"],
    ["pcascode1"],
    ["pcascode2"],
    ["load1", "booster_source"],
    ["load2"],
    ["coupling_capacitor"],
    ["polezero_resistor"],
    ["input_resistor"],
    ["shaper_capacitor", "shaper_sink1", "shaper_sink2"],
    ["shaper_feedback"],
    ["restorer_resistor"],
    ["shaper_pair"],
    ["shaper_mirror", "shaper_driver"],
    ["miller"],
]
TOP = [
    ["load_filter"],
    ["pcascode_filter", *(f"pcascode_filter_nfet{index}" for index in range(1, 7))],
    ["shaper_filter", *(f"shaper_filter_nfet{index}" for index in range(1, 7))],
    [*(f"load_filter_nfet{index}" for index in range(1, 7))],
    ["reference", "pfet_reference"],
    ["reference_sinks", "load_reference"],
    ["pcascode_bias", "shaper_reference"],
    ["restorer_capacitor1"],
    ["restorer_capacitor2"],
    ["lowpass_capacitor"],
    ["lowpass_resistor"],
    ["buffer_pair"],
    ["buffer_mirror"],
    ["divider", "pfet_divider"],
    ["nano", "sources"],
    ["cascode_gate_upper", "cascode_gate_lower"],
    ["ota_mirror"],
    ["ota_mirror_cascode_reference"],
    ["ota_mirror_cascode_output"],
    ["ota_cascode_reference"],
    ["ota_cascode_output"],
    ["ota_pair_plus"],
    ["ota_pair_minus"],
]


def draw(values):
    """Draw the channel from its parameters and return its Drawing."""
    built = tiles(values)
    places = Places()

    # Build both rows with the channel above them
    rows = []
    for name, columns in (("bottom", BOTTOM), ("top", TOP)):
        builder = RowBuilder(f"{CELL}_{name}", places)
        x = 0
        for column in columns:
            x = builder.add_column([built[tile] for tile in column], x) + GAP
        rows.append(builder.row)
    bottom, top = rows

    # Plan the channel's tracks
    risers = bottom.risers + top.risers
    spans = spans_of(risers, STUBS)
    chosen, count = assign(spans, shielded="in")
    low = bottom.top + CHANNEL_MARGIN
    high = low + channel_height(chosen, count) + CHANNEL_MARGIN

    # Turn the top row over the channel
    block = Drawing(CELL)
    copy_shapes(block, bottom.drawing)
    top.drawing.mirror()
    shift = high + top.top
    copy_shapes(block, top.drawing, dy=shift)
    for riser in top.risers:
        riser.start = shift - riser.start
        riser.down = True
    block.placed = dict(bottom.placed)
    for name, box in top.placed.items():
        block.placed[name] = Box(box.left, shift - box.top, box.right, shift - box.bottom)

    # Route and label the ports
    tracks = draw_channel(block, risers, spans, chosen, low)
    for net in PORTS:
        track = tracks[net][0]
        pin(block, "met2", net, Box(track.left, track.bottom, track.left + 1000, track.top))
    return block


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="channel parameter file")
    parser.add_argument("--out", type=Path, default=Path("build/gds") / f"{CELL}.gds", help="GDS to write")
    arguments = parser.parse_args(argv)
    block = draw(schematics.read_parameters(arguments.parameters))
    block.write(arguments.out)
    extent = block.extent()
    print(f"wrote {arguments.out}: {extent.width / 1000:.1f} x {extent.height / 1000:.1f} um", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Signed-off parameter grid"""

from gazlet.primitives import guardring, island, mimcap, mirror, mos, pair, resistor, switch
from gazlet.primitives.guardring import RingCell
from gazlet.primitives.island import Island
from gazlet.primitives.mimcap import MimArray
from gazlet.primitives.mirror import Mirror
from gazlet.primitives.mos import MosArray
from gazlet.primitives.pair import Pair
from gazlet.primitives.resistor import Resistor
from gazlet.primitives.switch import Switch

# MOS finger arrays, three points of each type and the two-finger sizes of the readout channel
MOS = [
    MosArray("gazlet_nfet_w1_l0p15_f1", "n", 1.0, 0.15, 1),
    MosArray("gazlet_nfet_w1_l0p5_f4_dummies", "n", 1.0, 0.5, 4, dummies=True),
    MosArray("gazlet_nfet_w2_l1_f8", "n", 2.0, 1.0, 8, gate_side="bottom"),
    MosArray("gazlet_pfet_w1_l0p15_f1", "p", 1.0, 0.15, 1),
    MosArray("gazlet_pfet_w1_l0p5_f4_dummies", "p", 1.0, 0.5, 4, dummies=True),
    MosArray("gazlet_pfet_w2_l1_f8", "p", 2.0, 1.0, 8, gate_side="bottom"),
    MosArray("gazlet_nfet_w10_l0p2_f2", "n", 10.0, 0.2, 2),
    MosArray("gazlet_nfet_w10_l1_f2", "n", 10.0, 1.0, 2),
    MosArray("gazlet_nfet_w2_l2_f2", "n", 2.0, 2.0, 2),
    MosArray("gazlet_nfet_w2_l4_f2", "n", 2.0, 4.0, 2),
    MosArray("gazlet_nfet_w0p5_l20_f2", "n", 0.5, 20.0, 2),
    MosArray("gazlet_pfet_w2_l3_f2", "p", 2.0, 3.0, 2),
    MosArray("gazlet_pfet_w4_l1_f2", "p", 4.0, 1.0, 2),
    MosArray("gazlet_pfet_w0p42_l8_f2", "p", 0.42, 8.0, 2),
    MosArray("gazlet_pfet_w0p42_l4_f2", "p", 0.42, 4.0, 2),
    MosArray("gazlet_pfet_w2_l4_f2", "p", 2.0, 4.0, 2),
    MosArray("gazlet_pfet_w2_l2_f2", "p", 2.0, 2.0, 2),
    MosArray("gazlet_pfet_w4_l2_f2", "p", 4.0, 2.0, 2),
    MosArray("gazlet_pfet_w4_l0p3_f2", "p", 4.0, 0.3, 2),
]

# Guard rings, two points of each kind, each around one small array
RINGS = [
    RingCell("gazlet_ptap_ring_w0p41", "ptap", 0.41, 0.36,
             MosArray("gazlet_ptap_ring_w0p41_device", "n", 1.0, 0.15, 1, tap=False)),
    RingCell("gazlet_ptap_ring_w0p8", "ptap", 0.8, 0.5,
             MosArray("gazlet_ptap_ring_w0p8_device", "n", 2.0, 0.5, 2, tap=False), margin=0.5),
    RingCell("gazlet_nwell_ring_w0p48", "nwell", 0.48, 0.36,
             MosArray("gazlet_nwell_ring_w0p48_device", "n", 1.0, 0.15, 1)),
    RingCell("gazlet_nwell_ring_w1", "nwell", 1.0, 0.6,
             MosArray("gazlet_nwell_ring_w1_device", "n", 2.0, 0.5, 2), margin=0.5),
]

# Deep n-well islands, each around one nfet array without its own tap. Two small points come
# first, then the finger size of the readout channel's input device. Keep that point at two
# fingers, not the channel's 120, because the mos bench drew 15 to 24 mA through thirty 10 um
# fingers at 0.9 V. Fingers of L 0.15 um and W 3 um or more miss the bench's limit at ff_cold,
# as doc/primitives.rst says, so the input device uses 2.5 um fingers.
ISLANDS = [
    Island("gazlet_dnw_island_w1_l0p15_f1",
           MosArray("gazlet_dnw_island_w1_l0p15_f1_device", "n", 1.0, 0.15, 1, tap=False), 0.85, 0.41, 0.36),
    Island("gazlet_dnw_island_w2_l0p5_f4",
           MosArray("gazlet_dnw_island_w2_l0p5_f4_device", "n", 2.0, 0.5, 4, tap=False), 1.2, 0.8, 0.5, margin=0.5),
    Island("gazlet_dnw_island_w2p5_l0p15_f2",
           MosArray("gazlet_dnw_island_w2p5_l0p15_f2_device", "n", 2.5, 0.15, 2, tap=False), 1.2, 0.8, 0.5,
           margin=0.5),
]

# Current mirrors 1:1, 1:2 and 1:4 of each type. The 1:1 mirrors take two reference units,
# because a symmetric pattern of one unit against one does not exist.
MIRRORS = [
    Mirror("gazlet_nmirror_w2_l1_1to1", "n", 2.0, 1.0, 1, reference_units=2),
    Mirror("gazlet_nmirror_w2_l1_1to2", "n", 2.0, 1.0, 2),
    Mirror("gazlet_nmirror_w2_l1_1to4", "n", 2.0, 1.0, 4),
    Mirror("gazlet_pmirror_w2_l1_1to1", "p", 2.0, 1.0, 1, reference_units=2),
    Mirror("gazlet_pmirror_w2_l1_1to2", "p", 2.0, 1.0, 2),
    Mirror("gazlet_pmirror_w2_l1_1to4", "p", 2.0, 1.0, 4),
]

# Common-centroid pairs of W 2 um and L 0.5 um, an nfet of two fingers a device and a pfet of four,
# then the two nfet pairs of the readout channel
PAIRS = [
    Pair("gazlet_npair_w2_l0p5_f2", "n", 2.0, 0.5, 2),
    Pair("gazlet_ppair_w2_l0p5_f4", "p", 2.0, 0.5, 4),
    Pair("gazlet_npair_w4_l0p5_f8", "n", 4.0, 0.5, 8),
    Pair("gazlet_npair_w2_l1_f2", "n", 2.0, 1.0, 2),
]

# Charge-injection-cancelled switches: the smallest, whose half-size dummies are 0.42 um wide, and W 2 um
SWITCHES = [
    Switch("gazlet_switch_w0p84_l0p15", 0.84, 0.15),
    Switch("gazlet_switch_w2_l0p15", 2.0, 0.15),
]

# Segmented res_xhigh_po resistors, one point per width with the first of 114 squares, then the
# three sizes of the readout channel
RESISTORS = [
    Resistor("gazlet_xres_w0p35_l10_s4", 0.35, 10.0, 4),
    Resistor("gazlet_xres_w0p69_l5_s3", 0.69, 5.0, 3),
    Resistor("gazlet_xres_w1p41_l20_s2", 1.41, 20.0, 2),
    Resistor("gazlet_xres_w0p35_l68_s4", 0.35, 68.0, 4),
    Resistor("gazlet_xres_w0p35_l53_s4", 0.35, 53.0, 4),
    Resistor("gazlet_xres_w0p69_l8_s4", 0.69, 8.0, 4),
]

# Unit MiM arrays of 4.85 um units, 50 fF each at the nominal corner: a 2x2 of two diagonals, a
# 3x3 of two groups, a 3x3 of the centre, the corners and the edges, and a 2x2 of one group
MIMCAPS = [
    MimArray("gazlet_mimcap_u4p85_2x2_g2", 4.85, 4.85, 2, 2, (("A", 2), ("B", 2))),
    MimArray("gazlet_mimcap_u4p85_3x3_g2", 4.85, 4.85, 3, 3, (("A", 5), ("B", 4))),
    MimArray("gazlet_mimcap_u4p85_3x3_g3", 4.85, 4.85, 3, 3, (("A", 1), ("B", 4), ("C", 4)), pattern="BCBCACBCB"),
    MimArray("gazlet_mimcap_u4p85_2x2_g1", 4.85, 4.85, 2, 2, (("A", 4),)),
]

# Drawing and schematic functions of each cell kind
WRITERS = {
    MosArray: (mos.draw, mos.schematic),
    RingCell: (guardring.draw, guardring.schematic),
    Island: (island.draw, island.schematic),
    Mirror: (mirror.draw, mirror.schematic),
    Pair: (pair.draw, pair.schematic),
    Switch: (switch.draw, switch.schematic),
    Resistor: (resistor.draw, resistor.schematic),
    MimArray: (mimcap.draw, mimcap.schematic),
}


def cells():
    """Return every signed-off grid cell in the order of signoff/primitives.toml."""
    return [*MOS, *RINGS, *ISLANDS, *MIRRORS, *PAIRS, *SWITCHES, *RESISTORS, *MIMCAPS]


def draw(cell):
    return WRITERS[type(cell)][0](cell)


def schematic(cell):
    return WRITERS[type(cell)][1](cell)

"""SKY130 layers and rules"""

# Kit and process
KIT = "sky130"
PROCESS = "sky130A"

# Database unit and drawing grid, in nm
DBU_UM = 0.001
GRID_NM = 5

# GDS layer and datatype of each drawn layer
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "poly_resistor": (66, 13),
    "rpm": (86, 20),
    "urpm": (79, 20),
}

# Pin and label purposes of each routing layer
PIN_LAYERS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}
LABEL_LAYERS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# Device models of the kit, by primitive type
MODELS = {
    "n": "sky130_fd_pr__nfet_01v8",
    "p": "sky130_fd_pr__pfet_01v8",
}

# Rule values in nm. Each is the kit's minimum unless its comment says why it is larger.
RULES = {
    "diff_width": 150,
    "diff_space": 270,
    "poly_width": 150,
    "poly_space": 210,
    "poly_endcap": 130,
    "poly_diff_space": 75,
    "licon_size": 170,
    "licon_space": 170,
    "licon_diff_enclosure": 40,
    "licon_diff_enclosure_end": 60,
    # Keep 5 nm over the 55 nm minimum, so that a rounded gate edge never lands on the contact
    "licon_gate_space": 60,
    "licon_poly_enclosure": 50,
    "licon_poly_enclosure_end": 80,
    # Magic holds a poly contact 235 nm from p diffusion (licon.9 with psdm.5a), and n diffusion takes the same
    "poly_licon_diff_space": 235,
    "npc_licon_enclosure": 100,
    "npc_space": 270,
    # Isolated tap: 120 nm on one pair of sides, taken on both here
    "licon_tap_enclosure": 120,
    "li_width": 170,
    "li_space": 170,
    "li_licon_enclosure_end": 80,
    "li_min_area_nm2": 56100,
    "mcon_size": 170,
    "mcon_space": 190,
    "met1_width": 140,
    "met1_space": 140,
    "met1_mcon_enclosure": 30,
    "met1_mcon_enclosure_end": 60,
    "met1_min_area_nm2": 83000,
    "via1_size": 150,
    "via1_space": 170,
    "met1_via1_enclosure": 55,
    "met1_via1_enclosure_end": 85,
    "met2_width": 140,
    "met2_space": 140,
    "met2_via1_enclosure": 55,
    "met2_via1_enclosure_end": 85,
    "met2_min_area_nm2": 67600,
    "via2_size": 200,
    "via2_space": 200,
    "met2_via2_enclosure": 40,
    "met2_via2_enclosure_end": 85,
    "met3_via2_enclosure": 65,
    "met3_width": 300,
    "met3_min_area_nm2": 240000,
    "met3_space": 300,
    "via3_size": 200,
    "via3_space": 200,
    "met3_via3_enclosure": 60,
    "met3_via3_enclosure_end": 90,
    "met4_via3_enclosure": 65,
    "met4_width": 300,
    "met4_min_area_nm2": 240000,
    "met4_space": 300,
    "implant_enclosure": 125,
    "implant_width": 380,
    "implant_space": 380,
    "nwell_width": 840,
    "nwell_space": 1270,
    "nwell_diff_enclosure": 180,
    "nwell_ndiff_space": 340,
    "diff_source_extension": 250,
}

# Device limits that the generators accept, in um
MOS_LIMITS = {
    "w": (0.42, 100.0),
    "l": (0.15, 20.0),
    "fingers": (1, 128),
}

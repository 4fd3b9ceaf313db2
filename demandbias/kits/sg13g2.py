"""SG13G2 layer map, device recognition and the rule values our primitives draw to."""

NAME = "sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
DBU_UM = 0.001
GRID = 5

# The kit's models take sizes in metres, so netlists write them in um with the suffix
SIZE_SUFFIX = "u"

# GDS layer, datatype, by the names of the kit's KLayout layer properties (sg13g2.lyp)
LAYERS = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "nSD.drawing": (7, 0),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2.drawing": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD.drawing": (14, 0),
    "Via1.drawing": (19, 0),
    "SalBlock.drawing": (28, 0),
    "Via2.drawing": (29, 0),
    "Metal3.drawing": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell.drawing": (31, 0),
    "MIM.drawing": (36, 0),
    "ThickGateOx.drawing": (44, 0),
    "Metal5.drawing": (67, 0),
    "Recog.diode": (99, 31),
    "EXTBlock.drawing": (111, 0),
    "TopVia1.drawing": (125, 0),
    "TopMetal1.drawing": (126, 0),
    "PolyRes.drawing": (128, 0),
    "Vmim.drawing": (129, 0),
}

# Layer roles of the primitives. SG13G2 has no local interconnect, so the stack moves up by one metal: Metal1
# takes the contacts, Metal2 the pads, drops and straps, and Metal3 the channel tracks. The primitives keep the
# shape they have on SKY130. n+ diffusion is Activ outside pSD, so the n implant draws nothing.
LAYER_ROLES = {
    "nwell": "NWell.drawing",
    "diff": "Activ.drawing",
    "tap": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "contact": "Cont.drawing",
    "poly_contact_mark": None,
    "n_implant": None,
    "p_implant": "pSD.drawing",
    "local": "Metal1.drawing",
    "local_via": "Via1.drawing",
    "lower": "Metal2.drawing",
    "via": "Via2.drawing",
    "upper": "Metal3.drawing",
    "local_label": "Metal1.text",
    "lower_label": "Metal2.text",
    "upper_label": "Metal3.text",
    "lower_pin": "Metal2.pin",
    "upper_pin": "Metal3.pin",
    "thick_oxide": "ThickGateOx.drawing",
    "resistor_body": "PolyRes.drawing",
    "resistor_marker": None,
    "resistor_n_implant": "nSD.drawing",
    "resistor_block": "EXTBlock.drawing",
    "salicide_block": "SalBlock.drawing",
}

# Nominal supplies in V: the control supply and the gate-drive supply of the power devices
SUPPLIES = {"vdd": 1.2, "vddh": 3.0}

# Gate-oxide ratings in V, from the SG13G2 Process Specification, sections 2.1 and 2.2 (LV) and 2.4 and 2.5 (HV)
RATINGS = {"control": 1.65, "power": 3.3}

# The device role that each part of a block takes on this kit
PARTS = {
    "control_n": "sg13_lv_nmos",
    "control_p": "sg13_lv_pmos",
    "power_n": "sg13_hv_nmos",
    "power_p": "sg13_hv_pmos",
    "high_value_resistor": "rhigh",
}

# Device role -> kit model and the layers that make it. The kit's LV models hold for lengths up to 10 um. A finger
# is at least as wide as a contact in its diffusion, since the primitive draws no dogbone. The HV gates stop at the
# shortest length for which the SG13G2 Process Specification (sections 2.4 and 2.5) rates the oxide at 3.3 V.
DEVICES = {
    "sg13_lv_nmos": {
        "model": "sg13_lv_nmos",
        "polarity": "n",
        "implant": "n_implant",
        "thick_oxide": False,
        "min_w": 300,
        "min_l": 130,
        "max_l": 10000,
    },
    "sg13_lv_pmos": {
        "model": "sg13_lv_pmos",
        "polarity": "p",
        "implant": "p_implant",
        "thick_oxide": False,
        "min_w": 300,
        "min_l": 130,
        "max_l": 10000,
    },
    "sg13_hv_nmos": {
        "model": "sg13_hv_nmos",
        "polarity": "n",
        "implant": "n_implant",
        "thick_oxide": True,
        "min_w": 300,
        "min_l": 600,
        "max_l": 20000,
    },
    "sg13_hv_pmos": {
        "model": "sg13_hv_pmos",
        "polarity": "p",
        "implant": "p_implant",
        "thick_oxide": True,
        "min_w": 300,
        "min_l": 500,
        "max_l": 20000,
    },
}

# High-value poly resistor. The kit's LVS deck finds the body where PolyRes, EXTBlock, pSD, nSD and SalBlock
# overlap GatPoly, so PolyRes is drawn bar by bar and exactly the body's length, which is the l it extracts. Each
# head has one row of contacts, because the contacts' distance to the salicide block is fixed both ways.
RESISTORS = {
    "rhigh": {
        "models": {500: "rhigh"},
        "width_parameter": True,
        "sheet_ohm": 1360,
        "min_l": 500,
        "head": "row",
        "markers": [
            ("p_implant", "resistor.implant_enclosure", "string"),
            ("resistor_n_implant", "resistor.implant_enclosure", "string"),
            ("resistor_block", "resistor.implant_enclosure", "string"),
            ("salicide_block", "resistor.salicide_enclosure", "body"),
        ],
    },
}

# Layers that the kit's LVS deck reads as each further device of the tile
RECOGNITION = {
    "cap_cmim": ("MIM.drawing", "Metal5.drawing", "TopMetal1.drawing", "Vmim.drawing"),
    "dantenna": ("Activ.drawing", "Recog.diode"),
    "dpantenna": ("Activ.drawing", "pSD.drawing", "NWell.drawing", "Recog.diode"),
}

# Rule values in nm (areas in nm^2), named as in the SG13G2 Layout Rules
RULES = {
    "NW.b1": 1800,        # PWell width between NWell regions of different nets
    "NW.e": 240,          # NWell enclosure of an NWell tie in N+Activ
    "NW.e1": 620,         # NWell enclosure of an NWell tie in N+Activ inside ThickGateOx
    "Act.a": 150,         # Activ width
    "Act.b": 210,         # Activ space
    "TGO.c": 340,         # ThickGateOx extension over GatPoly over Activ
    "TGO.e": 860,         # ThickGateOx space
    "Gat.b": 180,         # GatPoly space
    "Gat.b1": 250,        # space between unrelated 3.3 V GatPoly over Activ regions
    "Gat.c": 180,         # GatPoly extension over Activ (end cap)
    "pSD.b": 310,         # pSD space or notch
    "pSD.c1": 30,         # pSD enclosure of P+Activ in PWell
    "pSD.i": 300,         # pSD enclosure of a PFET gate
    "pSD.i1": 400,        # pSD enclosure of a PFET gate inside ThickGateOx
    "Cnt.a": 160,         # Cont width, minimum and maximum
    "Cnt.b": 180,         # Cont space
    "Cnt.c": 70,          # Activ enclosure of Cont
    "Cnt.d": 70,          # GatPoly enclosure of Cont
    "Cnt.e": 140,         # Cont on GatPoly space to Activ
    "Cnt.f": 110,         # Cont on Activ space to GatPoly
    "M1.b": 180,          # Metal1 space
    "M1.c1": 50,          # Metal1 endcap enclosure of Cont
    "M1.d": 90000,        # Metal1 area, nm^2
    "V1.a": 190,          # Via1 width, minimum and maximum
    "V1.b": 220,          # Via1 space
    "V1.c": 10,           # Metal1 enclosure of Via1
    "V1.c1": 50,          # Metal1 endcap enclosure of Via1
    "M2.b": 210,          # Metal2 space
    "M2.c": 5,            # Metal2 enclosure of Via1
    "M2.c1": 50,          # Metal2 endcap enclosure of Via1
    "M2.d": 144000,       # Metal2 area, nm^2
    "V2.a": 190,          # Via2 width, minimum and maximum
    "V2.b": 220,          # Via2 space
    "V2.c": 5,            # Metal2 enclosure of Via2
    "V2.c1": 50,          # Metal2 endcap enclosure of Via2
    "M3.b": 210,          # Metal3 space
    "M3.c": 5,            # Metal3 enclosure of Via2
    "M3.c1": 50,          # Metal3 endcap enclosure of Via2
    "M3.d": 144000,       # Metal3 area, nm^2
    "M3.e": 240,          # Metal3 space where a line is wider than 0.39 um over a parallel run of 1 um
    "Sal.c": 200,         # SalBlock extension over Activ or GatPoly
    "Rhi.c": 180,         # pSD and nSD enclosure of an rhigh bar
    "Rhi.d": 200,         # SalBlock space to an rhigh contact, minimum and maximum
    "Rhi.e": 180,         # EXTBlock enclosure of an rhigh bar
}

# Rule roles of the primitives -> the kit's rule names, or a tuple of names whose largest value holds. The kit has
# no rule for a diffusion extension past the gate, because the contact stack sets it, nor for a poly contact marker.
# The resistor's implants and blocks share one shape, as wide as its salicide block, which Rhi.b asks of pSD and nSD.
# Thick-oxide rows keep the Activ width and space and the NWell space of thin-oxide rows, since the Layout Rules
# give no values of their own for them inside ThickGateOx.
RULE_ROLES = {
    "gate.min_width": "Act.a",
    "gate.thick_min_width": "Act.a",
    "diff.space": "Act.b",
    "diff.thick_space": "Act.b",
    "nwell.tap_enclosure": "NW.e",
    "nwell.thick_tap_enclosure": "NW.e1",
    "nwell.space": "NW.b1",
    "nwell.thick_space": "NW.b1",
    "poly.space": "Gat.b",
    "gate.thick_space": "Gat.b1",
    "gate.diff_extension": None,
    "gate.endcap": "Gat.c",
    "contact.size": "Cnt.a",
    "contact.space": "Cnt.b",
    "contact.diff_enclosure": "Cnt.c",
    "contact.diff_end_enclosure": "Cnt.c",
    "contact.tap_end_enclosure": "Cnt.c",
    "contact.poly_enclosure": "Cnt.d",
    "contact.poly_end_enclosure": "Cnt.d",
    "contact.gate_space": "Cnt.f",
    "poly_contact.diff_space": "Cnt.e",
    "poly_contact.pdiff_space": "Cnt.e",
    "poly_contact.mark_enclosure": None,
    "implant.enclosure": "pSD.i",
    "implant.thick_enclosure": "pSD.i1",
    "tap.implant_enclosure": "pSD.c1",
    "thick_oxide.enclosure": "TGO.c",
    "thick_oxide.space": "TGO.e",
    "local.space": "M1.b",
    "local.contact_end_enclosure": "M1.c1",
    "local.via_enclosure": "V1.c",
    "local.via_end_enclosure": "V1.c1",
    "local.min_area": "M1.d",
    "local_via.size": "V1.a",
    "local_via.space": "V1.b",
    "lower.space": "M2.b",
    "lower.local_via_enclosure": "M2.c",
    "lower.local_via_end_enclosure": "M2.c1",
    "lower.min_area": "M2.d",
    "via.size": "V2.a",
    "via.space": "V2.b",
    "lower.via_enclosure": "V2.c",
    "lower.via_end_enclosure": "V2.c1",
    "upper.space": "M3.b",
    "upper.wide_space": "M3.e",
    "upper.min_area": "M3.d",
    "implant.space": "pSD.b",
    "upper.via_enclosure": "M3.c",
    "upper.via_end_enclosure": "M3.c1",
    "resistor.implant_enclosure": ("Rhi.c", "Rhi.e", "Sal.c"),
    "resistor.salicide_enclosure": "Sal.c",
    "resistor.contact_gap": "Rhi.d",
    "resistor.bar_space": None,
    "resistor.marker_width": None,
    "resistor.space": "pSD.b",
}

# MIM capacitor between Metal5 and TopMetal1, and the junction diodes of the clamps
PARTS.update({"capacitor": "cap_cmim", "clamp_low": "dantenna", "clamp_high": "dpantenna"})
CAPACITORS = {
    "cap_cmim": {"model": "cap_cmim", "density_ff_um2": 1.5, "perimeter_ff_um": 0.04},
}
DIODES = {
    "dantenna": {"model": "dantenna", "element": "x", "kind": "n_in_substrate"},
    "dpantenna": {"model": "dpantenna", "element": "x", "kind": "p_in_well"},
}

# A junction is the Activ under the diode recognition layer (Recog.diode, SG13G2 Layout Rules, section 2), which
# must not hold nSD. A dantenna must lie outside NWell and a dpantenna inside it (Ant.h and Ant.i, section 7.1).
LAYER_ROLES.update({"diode_marker": "Recog.diode"})
RULES.update({
    "pSD.c": 180,         # pSD enclosure of P+Activ in NWell
    "pSD.d": 180,         # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 30,         # pSD space to N+Activ in NWell
    "Act.d": 122000,      # Activ area, nm^2
    "Cnt.b1": 200,        # Cont space in an array of more than 4 rows and more than 4 columns
})
RULE_ROLES.update({
    "diode.implant_enclosure": "pSD.c",
    "diode.implant_space": ("pSD.d", "pSD.d1"),
    "diff.min_area": "Act.d",
    "contact.array_space": "Cnt.b1",
})

# The MIM array: MIM over a Metal5 bottom plate, contacted by Vmim to a TopMetal1 cover, with both plates brought
# down through Via4, Metal4 and Via3 to Metal3 and on to Metal2. The Layout Rules (MIM section) allow Vmim in place
# of TopVia1 inside MIM, so Vmim keeps TopVia1's size, space and TopMetal1 enclosure. A plate-level island of
# another net keeps the largest Metal5 space, that of wide lines.
LAYERS.update({"Via3.drawing": (49, 0), "Metal4.drawing": (50, 0), "Via4.drawing": (66, 0)})
LAYER_ROLES.update({
    "riser_via": "Via3.drawing",
    "riser": "Metal4.drawing",
    "plate_via": "Via4.drawing",
    "plate": "Metal5.drawing",
    "mim": "MIM.drawing",
    "mim_via": "Vmim.drawing",
    "cover_via": "TopVia1.drawing",
    "cover": "TopMetal1.drawing",
})
RULES.update({
    "V2.b1": 290,         # Via2 space in an array of more than 3 rows and columns
    "V3.a": 190,          # Via3 width, minimum and maximum
    "V3.b": 220,          # Via3 space
    "V3.b1": 290,         # Via3 space in an array of more than 3 rows and columns
    "V3.c1": 50,          # Metal3 endcap enclosure of Via3
    "M4.c1": 50,          # Metal4 endcap enclosure of Via3
    "M4.d": 144000,       # Metal4 area, nm^2
    "V4.a": 190,          # Via4 width, minimum and maximum
    "V4.b": 220,          # Via4 space
    "V4.b1": 290,         # Via4 space in an array of more than 3 rows and columns
    "V4.c1": 50,          # Metal4 endcap enclosure of Via4
    "M5.b": 210,          # Metal5 space
    "M5.c1": 50,          # Metal5 endcap enclosure of Via4
    "M5.d": 144000,       # Metal5 area, nm^2
    "M5.e": 240,          # Metal5 space where a line is wider than 0.39 um over a parallel run of 1 um
    "M5.f": 600,          # Metal5 space where a line is wider than 10 um over a parallel run of 10 um
    "TV1.a": 420,         # TopVia1 width, minimum and maximum
    "TV1.b": 420,         # TopVia1 space
    "TV1.c": 100,         # Metal5 enclosure of TopVia1
    "TV1.d": 420,         # TopMetal1 enclosure of TopVia1
    "TM1.a": 1640,        # TopMetal1 width
    "MIM.a": 1140,        # MIM width
    "MIM.b": 600,         # MIM space
    "MIM.c": 600,         # Metal5 enclosure of MIM
    "MIM.d": 360,         # MIM enclosure of TopVia1
    "MIM.g": 5625000000,  # MIM area per device, maximum, nm^2
})
RULE_ROLES.update({
    "mim.min_width": "MIM.a",
    "mim.max_area": "MIM.g",
    "mim.space": "MIM.b",
    "mim.mim_via_enclosure": "MIM.d",
    "mim.plate_via_space": None,
    "mim_via.size": "TV1.a",
    "mim_via.space": "TV1.b",
    "plate.mim_enclosure": "MIM.c",
    "plate.space": ("M5.b", "M5.e", "M5.f"),
    "plate.min_area": "M5.d",
    "cover.mim_via_enclosure": "TV1.d",
    "cover.min_width": "TM1.a",
    "cover.min_area": None,
    "riser.min_area": "M4.d",
    "via.array_space": "V2.b1",
    "riser_via.size": "V3.a",
    "riser_via.space": "V3.b",
    "riser_via.array_space": "V3.b1",
    "riser_via.below_enclosure": "V3.c1",
    "riser_via.above_enclosure": "M4.c1",
    "plate_via.size": "V4.a",
    "plate_via.space": "V4.b",
    "plate_via.array_space": "V4.b1",
    "plate_via.below_enclosure": "V4.c1",
    "plate_via.above_enclosure": "M5.c1",
    "cover_via.size": "TV1.a",
    "cover_via.space": "TV1.b",
    "cover_via.array_space": None,
    "cover_via.below_enclosure": "TV1.c",
    "cover_via.above_enclosure": "TV1.d",
})

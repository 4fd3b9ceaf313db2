"""SKY130 layer map, device recognition and the rule values our primitives draw to."""

NAME = "sky130"
SIGNOFF_KIT = "sky130"
DBU_UM = 0.001
GRID = 5

# The kit's models scale sizes to um, so netlists write bare numbers
SIZE_SUFFIX = ""

# GDS layer, datatype
LAYERS = {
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
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "boundary": (235, 4),
    "hvi": (75, 20),
}

# Layer roles of the primitives. The local interconnect li takes the contacts, met1 the pads, drops and straps,
# and met2 the channel tracks.
LAYER_ROLES = {
    "nwell": "nwell",
    "diff": "diff",
    "tap": "tap",
    "poly": "poly",
    "contact": "licon",
    "poly_contact_mark": "npc",
    "n_implant": "nsdm",
    "p_implant": "psdm",
    "local": "li",
    "local_via": "mcon",
    "lower": "met1",
    "via": "via1",
    "upper": "met2",
    "local_label": "li_label",
    "lower_label": "met1_label",
    "upper_label": "met2_label",
    "lower_pin": "met1_pin",
    "upper_pin": "met2_pin",
    "thick_oxide": "hvi",
}

# Nominal supplies in V: the control supply and the gate-drive supply of the power devices
SUPPLIES = {"vdd": 1.8, "vddh": 5.0}

# Gate-oxide ratings in V, from the SKY130 device documentation (operating voltages where the SPICE models are valid)
RATINGS = {"control": 1.95, "power": 5.5}

# The device role that each part of a block takes on this kit
PARTS = {
    "control_n": "nfet_01v8",
    "control_p": "pfet_01v8",
    "power_n": "nfet_g5v0d10v5",
    "power_p": "pfet_g5v0d10v5",
    "high_value_resistor": "res_xhigh_po",
}

# Device role -> kit model and the layers that make it. The 5 V devices are drawn in hvi, and their gates stop at
# the shortest length of the kit's models, which hvpoly.13 also sets. We draw no hvntm, because the mask data
# derive it from the HV n+ diffusion (hvntm.X.1), and Magic reads a thick-oxide NMOS without it.
DEVICES = {
    "nfet_01v8": {
        "model": "sky130_fd_pr__nfet_01v8",
        "polarity": "n",
        "implant": "n_implant",
        "well": None,
        "thick_oxide": False,
        "min_w": 420,
        "min_l": 150,
        "max_l": 20000,
    },
    "pfet_01v8": {
        "model": "sky130_fd_pr__pfet_01v8",
        "polarity": "p",
        "implant": "p_implant",
        "well": "nwell",
        "thick_oxide": False,
        "min_w": 420,
        "min_l": 150,
        "max_l": 20000,
    },
    "nfet_g5v0d10v5": {
        "model": "sky130_fd_pr__nfet_g5v0d10v5",
        "polarity": "n",
        "implant": "n_implant",
        "well": None,
        "thick_oxide": True,
        "min_w": 420,
        "min_l": 500,
        "max_l": 20000,
    },
    "pfet_g5v0d10v5": {
        "model": "sky130_fd_pr__pfet_g5v0d10v5",
        "polarity": "p",
        "implant": "p_implant",
        "well": "nwell",
        "thick_oxide": True,
        "min_w": 420,
        "min_l": 500,
        "max_l": 20000,
    },
}

# Rule values in nm, named after the kit's periphery rules
RULES = {
    "difftap.1": 150,     # diff and tap width
    "difftap.2": 420,     # transistor width
    "difftap.3": 270,     # diff and tap spacing
    "difftap.8": 180,     # nwell enclosure of p+ diff
    "difftap.9": 340,     # nwell spacing to n+ diff
    "difftap.10": 180,    # nwell enclosure of n+ tap
    "difftap.11": 130,    # p+ tap spacing to nwell
    "nwell.1": 840,       # nwell width
    "nwell.2a": 1270,     # nwell spacing
    "poly.1a": 150,       # poly width
    "poly.2": 210,        # poly spacing
    "poly.4": 75,         # poly spacing to diff
    "poly.5": 55,         # poly spacing to tap
    "poly.7": 250,        # diff extension past gate
    "poly.8": 130,        # poly end cap past diff
    "licon.1": 170,       # licon size
    "licon.2": 170,       # licon spacing
    "licon.5a": 40,       # diff enclosure of licon
    "licon.5c": 60,       # diff enclosure of licon, one direction
    "licon.7": 120,       # tap enclosure of licon, one direction
    "licon.8": 50,        # poly enclosure of licon
    "licon.8a": 80,       # poly enclosure of licon, one direction
    "licon.11": 55,       # diff licon spacing to gate
    "licon.14": 190,      # poly licon spacing to diff
    "licon.9": 235,       # poly licon spacing to p+ diff (licon.9 with psdm.5a)
    "licon.15": 100,      # npc enclosure of poly licon
    "licon.4": 90,        # npc spacing to diff licon
    "npc.1": 270,         # npc width
    "npc.2": 270,         # npc spacing
    "nsdm.1": 380,        # implant spacing
    "nsdm.2": 380,        # implant width
    "nsdm.enc": 125,      # implant enclosure of diff and tap (nsd.5a, psd.5a)
    "li.1": 170,          # li width
    "li.3": 170,          # li spacing
    "li.5": 80,           # li enclosure of licon, one direction
    "li.6": 56100,        # li area, nm^2
    "ct.1": 170,          # mcon size
    "ct.2": 190,          # mcon spacing
    "ct.4": 0,            # li enclosure of mcon
    "m1.1": 140,          # met1 width
    "m1.2": 140,          # met1 spacing
    "m1.4": 30,           # met1 enclosure of mcon
    "m1.5": 60,           # met1 enclosure of mcon, one direction
    "m1.6": 83000,        # met1 area, nm^2
    "via.1a": 150,        # via1 size
    "via.2": 170,         # via1 spacing
    "via.4a": 55,         # met1 enclosure of via1
    "via.5a": 85,         # met1 enclosure of via1, one direction
    "m2.1": 140,          # met2 width
    "m2.2": 140,          # met2 spacing
    "m2.4": 55,           # met2 enclosure of via1
    "m2.5": 85,           # met2 enclosure of via1, one direction
    "m2.6": 67600,        # met2 area, nm^2
}

# Thick-oxide (5 V) devices, named as in the periphery rules' hvi, hvnwell, hvdifftap and hvpoly sections
RULES.update({
    "hvi.1": 600,             # hvi width
    "hvi.2a": 700,            # hvi spacing
    "hvi.5": 700,             # hvi spacing to nwell
    "hvnwell.8": 2000,        # HV nwell spacing to any nwell on another net
    "hvdifftap.14": 290,      # diff width inside hvi
    "hvdifftap.15a": 300,     # HV diff spacing
    "hvdifftap.15b": 370,     # n+ diff spacing to non-abutting p+ tap inside hvi
    "hvdifftap.17": 330,      # HV nwell enclosure of p+ diff
    "hvdifftap.19": 330,      # HV nwell enclosure of n+ tap
    "hvdifftap.22": 180,      # hvi enclosure of diff and tap
    "hvdifftap.23": 180,      # diff and tap outside hvi spacing to hvi
    "hvpoly.13": 500,         # gate length inside hvi
})

# Rule roles of the primitives -> the kit's rule names
RULE_ROLES = {
    "gate.min_width": "difftap.2",
    "gate.thick_min_width": "hvdifftap.14",
    "diff.space": "difftap.3",
    "diff.thick_space": ("hvdifftap.15a", "hvdifftap.15b"),
    "nwell.tap_enclosure": "difftap.10",
    "nwell.thick_tap_enclosure": "hvdifftap.19",
    "nwell.space": "nwell.2a",
    "nwell.thick_space": "hvnwell.8",
    "poly.space": "poly.2",
    "gate.thick_space": "poly.2",
    "gate.diff_extension": "poly.7",
    "gate.endcap": "poly.8",
    "contact.size": "licon.1",
    "contact.space": "licon.2",
    "contact.diff_enclosure": "licon.5a",
    "contact.diff_end_enclosure": "licon.5c",
    "contact.tap_end_enclosure": "licon.7",
    "contact.poly_enclosure": "licon.8",
    "contact.poly_end_enclosure": "licon.8a",
    "contact.gate_space": "licon.11",
    "poly_contact.diff_space": "licon.14",
    "poly_contact.pdiff_space": "licon.9",
    "poly_contact.mark_enclosure": "licon.15",
    "implant.enclosure": "nsdm.enc",
    "implant.thick_enclosure": "nsdm.enc",
    "tap.implant_enclosure": "nsdm.enc",
    "thick_oxide.enclosure": "hvdifftap.22",
    "thick_oxide.space": "hvi.2a",
    "local.space": "li.3",
    "local.contact_end_enclosure": "li.5",
    "local.via_enclosure": "ct.4",
    "local.via_end_enclosure": "ct.4",
    "local.min_area": "li.6",
    "local_via.size": "ct.1",
    "local_via.space": "ct.2",
    "lower.space": "m1.2",
    "lower.local_via_enclosure": "m1.4",
    "lower.local_via_end_enclosure": "m1.5",
    "lower.min_area": "m1.6",
    "via.size": "via.1a",
    "via.space": "via.2",
    "lower.via_enclosure": "via.4a",
    "lower.via_end_enclosure": "via.5a",
    "upper.space": "m2.2",
    "upper.wide_space": None,
    "upper.min_area": "m2.6",
    "implant.space": "nsdm.1",
    "upper.via_enclosure": "m2.4",
    "upper.via_end_enclosure": "m2.5",
}

# High-value P+ poly resistor: urpm, poly.res (66/13) and npc make the body, licon slots the heads; rpm must
# stay off, because it turns the device into the 300 Ohm/sq res_high_po
LAYERS.update({"poly_res": (66, 13), "urpm": (79, 20)})
LAYER_ROLES.update({"resistor_body": "poly_res", "resistor_marker": "urpm"})
RESISTORS = {
    "res_xhigh_po": {
        "models": {350: "sky130_fd_pr__res_xhigh_po_0p35", 690: "sky130_fd_pr__res_xhigh_po_0p69"},
        "sheet_ohm": 2000,
        "min_l": 510,
        "head": "slot",
        "markers": [
            ("poly_contact_mark", "resistor.mark_enclosure", "string"),
            ("p_implant", "resistor.implant_enclosure", "string"),
            ("resistor_marker", "resistor.marker_enclosure", "string"),
        ],
    },
}
RULES.update({
    "licon.1b": 190,      # resistor head slot width
    "licon.1c": 2000,     # resistor head slot length
    "licon.2c": 510,      # slot to slot gap across neighbouring bars
    "rpm.3": 200,         # urpm enclosure of poly
    "rpm.4": 110,         # psdm enclosure of poly
    "rpm.5": 95,          # npc enclosure of poly
    "urpm.1a": 1270,      # urpm width
    "urpm.2": 840,        # urpm spacing
    "poly.9": 480,        # poly resistor spacing to other poly, diff and tap
})
RULE_ROLES.update({
    "resistor.slot_width": "licon.1b",
    "resistor.slot_length": "licon.1c",
    "resistor.slot_space": "licon.2c",
    "resistor.marker_enclosure": "rpm.3",
    "resistor.implant_enclosure": "rpm.4",
    "resistor.mark_enclosure": "rpm.5",
    "resistor.marker_width": "urpm.1a",
    "resistor.space": "poly.9",
    "resistor.bar_space": "poly.9",
    "resistor.contact_gap": None,
})

# MIM capacitor between met3 and capm, and the junction diodes of the clamps, which are bare junction models
PARTS.update({"capacitor": "cap_mim_m3_1", "clamp_low": "diode_pw2nd_05v5", "clamp_high": "diode_pd2nw_05v5"})
CAPACITORS = {
    "cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1", "density_ff_um2": 2.0, "perimeter_ff_um": 0.19},
}
DIODES = {
    "diode_pw2nd_05v5": {"model": "sky130_fd_pr__diode_pw2nd_05v5", "element": "d", "kind": "n_in_substrate"},
    "diode_pd2nw_05v5": {"model": "sky130_fd_pr__diode_pd2nw_05v5", "element": "d", "kind": "p_in_well"},
}

# A junction is the diffusion under the diode identification layer (areaid.de, 81:23 in the kit's GDS layer table),
# which Magic needs to read it as a diode rather than as plain diffusion. Its implant encloses it as a transistor's
# does, and the opposite implant of its tap ring may abut that implant.
LAYERS.update({"areaid_de": (81, 23)})
LAYER_ROLES.update({"diode_marker": "areaid_de"})
RULE_ROLES.update({
    "diode.implant_enclosure": "nsdm.enc",
    "diode.implant_space": None,
    "diff.min_area": None,
    "contact.array_space": None,
})

# The MIM array: capm over a met3 bottom plate, contacted by via3 to a met4 cover, with both plates brought down
# through via2 and via1 to met1. Rules are named as in the periphery rules' capm, via2, met3, via3 and met4
# sections, as the kit's KLayout deck reports them.
LAYERS.update({"via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)})
LAYER_ROLES.update({
    "riser_via": None,
    "riser": None,
    "plate_via": "via2",
    "plate": "met3",
    "mim": "capm",
    "mim_via": "via3",
    "cover_via": "via3",
    "cover": "met4",
})
RULES.update({
    "capm.1": 1000,       # capm width
    "capm.2a": 840,       # capm spacing
    "capm.2b": 1200,      # met3 bottom plate spacing
    "capm.3": 140,        # met3 enclosure of capm
    "capm.4": 140,        # capm enclosure of via3
    "capm.8": 140,        # capm spacing to via2
    "via2.1a": 200,       # via2 size
    "via2.2": 200,        # via2 spacing
    "via2.5": 85,         # met2 enclosure of via2, one direction
    "m3.4": 65,           # met3 enclosure of via2
    "m3.6": 240000,       # met3 area, nm^2
    "via3.1": 200,        # via3 size
    "via3.2": 200,        # via3 spacing
    "via3.5": 90,         # met3 enclosure of via3, one direction
    "m4.1": 300,          # met4 width
    "m4.3": 65,           # met4 enclosure of via3
    "m4.4a": 240000,      # met4 area, nm^2
})
RULE_ROLES.update({
    "mim.min_width": "capm.1",
    "mim.max_area": None,
    "mim.space": "capm.2a",
    "mim.mim_via_enclosure": "capm.4",
    "mim.plate_via_space": "capm.8",
    "mim_via.size": "via3.1",
    "mim_via.space": "via3.2",
    "plate.mim_enclosure": "capm.3",
    "plate.space": "capm.2b",
    "plate.min_area": "m3.6",
    "cover.mim_via_enclosure": "m4.3",
    "cover.min_width": "m4.1",
    "cover.min_area": "m4.4a",
    "riser.min_area": None,
    "via.array_space": None,
    "riser_via.size": None,
    "riser_via.space": None,
    "riser_via.array_space": None,
    "riser_via.below_enclosure": None,
    "riser_via.above_enclosure": None,
    "plate_via.size": "via2.1a",
    "plate_via.space": "via2.2",
    "plate_via.array_space": None,
    "plate_via.below_enclosure": "via2.5",
    "plate_via.above_enclosure": "m3.4",
    "cover_via.size": "via3.1",
    "cover_via.space": "via3.2",
    "cover_via.array_space": None,
    "cover_via.below_enclosure": "via3.5",
    "cover_via.above_enclosure": "m4.3",
})

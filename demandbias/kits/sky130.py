"""SKY130 layer map, device recognition and the rule values our primitives draw to."""

NAME = "sky130"
SIGNOFF_KIT = "sky130"
DBU_UM = 0.001
GRID = 5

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
}

# Device role -> kit model and the layers that make it
DEVICES = {
    "nfet_01v8": {
        "model": "sky130_fd_pr__nfet_01v8",
        "polarity": "n",
        "implant": "nsdm",
        "tap_implant": "psdm",
        "well": None,
        "min_w": 420,
        "min_l": 150,
        "max_l": 20000,
    },
    "pfet_01v8": {
        "model": "sky130_fd_pr__pfet_01v8",
        "polarity": "p",
        "implant": "psdm",
        "tap_implant": "nsdm",
        "well": "nwell",
        "min_w": 420,
        "min_l": 150,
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
    "li.6": 56100,        # li area, nm^2 / 1 (value in nm^2)
    "ct.1": 170,          # mcon size
    "ct.2": 190,          # mcon spacing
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

# High-value P+ poly resistor: urpm, poly.res (66/13) and npc make the body, licon slots the heads; rpm must
# stay off, because it turns the device into the 300 Ohm/sq res_high_po
LAYERS.update({"poly_res": (66, 13), "urpm": (79, 20)})
RESISTORS = {
    "res_xhigh_po": {
        "models": {350: "sky130_fd_pr__res_xhigh_po_0p35", 690: "sky130_fd_pr__res_xhigh_po_0p69"},
        "sheet_ohm": 2000,
        "min_l": 510,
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

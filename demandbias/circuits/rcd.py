"""sice_rcd: the reverse-current detector, its two-stage comparator sice_rcdcomp behind two HV isolation switches."""

from .description import Block, Cluster, Composite, Device, Group, Resistor

COMP_PORTS = ("vdd", "vss", "inp", "tail", "load", "out", "en")
PORTS = ("vdd", "vss", "vlp", "vln", "sel_rcd", "en_rcd", "rcd_tail", "rcd_load", "rcd_out")

# Sizes in nm per kit; a pair or load count is the fingers of each side
SIZES = {
    "sky130": {
        "pair": {"width": 5000, "length": 3000, "fingers": 8},
        "offset": {"width": 690, "length": 3300},
        "load": {"width": 4000, "length": 8000, "fingers": 2},
        "swing": {"width": 4000, "length": 1000},
        "stage": {"width": 2000, "length": 500},
        "clamp": {"width": 2000, "length": 500, "stack": 2},
        "catch": {"width": 1000, "length": 500},
        "buffer": {"p_width": 420, "p_length": 1000, "n_width": 4000, "length": 500},
        "logic": {"p_width": 420, "n_width": 420, "length": 500},
        "switch": {"width": 4000, "length": 500},
        "pull": {"width": 420, "length": 4000},
    },
    "sg13g2": {
        "pair": {"width": 4000, "length": 8000, "fingers": 4},
        "offset": {"width": 500, "length": 4300},
        "load": {"width": 4000, "length": 10000, "fingers": 2},
        "swing": {"width": 300, "length": 10000},
        "stage": {"width": 4000, "length": 1000},
        "clamp": {"stack": 0},
        "catch": {"width": 1000, "length": 1000},
        "buffer": {"p_width": 1000, "n_width": 500, "length": 500},
        "logic": {"p_width": 300, "n_width": 300, "length": 130},
        "switch": {"width": 4000, "length": 600},
        "pull": {"width": 300, "length": 4000},
    },
}


def clamp_names(clamp):
    if not clamp["stack"]:
        return ()
    return tuple(f"mn_clamp_{i}" for i in range(1, clamp["stack"] + 1)) + ("mn_clamp_en",)


def clamp_stack(role, clamp):
    """Diode-connected NMOS in series from load down, then a switch on en, so the clamp draws nothing when off."""
    names = clamp_names(clamp)
    if not names:
        return []
    nets = ["load"] + [f"clamp_{i}" for i in range(1, clamp["stack"] + 1)]
    devices = [Device(name, role, clamp["width"], (clamp["length"],), (top,), low, top)
               for name, top, low in zip(names, nets, nets[1:])]
    return devices + [Device(names[-1], role, clamp["width"], (clamp["length"],), ("en",), "vss", nets[-1])]


def describe_comp(kit):
    sizes = SIZES[kit.name]
    p, n = kit.part("control_p"), kit.part("control_n")
    pair, load, offset = sizes["pair"], sizes["load"], sizes["offset"]
    swing, stage, buffer, logic = sizes["swing"], sizes["stage"], sizes["buffer"], sizes["logic"]
    clamp, catch = sizes["clamp"], sizes["catch"]

    def mos(name, role, size, gate, source, drain, width="width", fingers=1, body=None, length="length"):
        return Device(name, role, size[width], (size.get(length, size["length"]),), (gate,), source, drain, fingers,
                      body)

    devices = [
        # input pair in its own well at tail; the resistor under mp_in_a sets the designed trip point below ground
        mos("mp_in_a", p, pair, "inp", "deg", "d1", fingers=pair["fingers"], body="tail"),
        mos("mp_in_b", p, pair, "vss", "tail", "d2", fingers=pair["fingers"], body="tail"),
        mos("mn_load_a", n, load, "d2", "vss", "d2", fingers=load["fingers"]),
        mos("mn_load_b", n, load, "d2", "vss", "d1", fingers=load["fingers"]),

        # keeps mn_load_b out of deep triode while the sensed node is high. A cluster draws gates and drains
        # upwards and sources downwards, so d1 is named the drain here and leaves only upwards outside the pair.
        mos("mn_swing", n, swing, "tail", "tail", "d1"),

        # second stage pulled up by the load branch, then the buffer. Their outputs are named sources, so that
        # each output leaves downwards and its gate upwards; side by side the two drops are Miller capacitance.
        mos("mn_stage", n, stage, "d1", "load", "vss"),

        # while the second stage is pulled low, d1 is caught a threshold above it instead of rising to the tail,
        # so the next edge starts next to the stage's threshold
        mos("mn_catch", n, catch, "d1", "load", "d1"),
        mos("mp_out", p, buffer, "load", "out", "vdd", "p_width", length="p_length"),
        mos("mn_out", n, buffer, "load", "out", "vss", "n_width"),

        # holds the second stage below the bias's cascode compliance while mn_stage is off, so that the load
        # branch stays in saturation and does not kick nb, and with it the tail current, when the output flips
        *clamp_stack(n, clamp),

        # disabled: first stage low, second stage high, so out rests low
        mos("mp_en", p, logic, "en", "vdd", "en_b", "p_width"),
        mos("mn_en", n, logic, "en", "vss", "en_b", "n_width"),
        mos("mn_off", n, logic, "en_b", "vss", "d1", "n_width"),
        mos("mp_off", p, logic, "en", "vdd", "load", "p_width"),
    ]
    resistors = [Resistor("r_offset", kit.part("high_value_resistor"), offset["width"], offset["length"], 1, "tail", "deg")]
    groups = [
        Group("pair_p", ("mp_in_a", "mp_in_b"), "tail", kind="common_centroid"),
        Group("load_n", ("mn_load_a", "mn_load_b"), "vss", kind="interdigitated"),
    ]
    clusters = [
        Cluster("misc_p", ("mp_out", "mp_en", "mp_off"), "vdd"),
        Cluster("misc_n", ("mn_swing", "mn_stage", "mn_catch", "mn_out", "mn_en", "mn_off", *clamp_names(clamp)), "vss"),
    ]
    floorplan = ("r_offset", "pair_p", "load_n", "misc_n", "misc_p")

    # both stages' outputs are high-impedance, and d1 sees load through the second stage's gain
    quiet = ("d1", "load")
    return Block("sice_rcdcomp", COMP_PORTS, "vdd", "vss", devices, resistors, groups, clusters, floorplan,
                 quiet=quiet).validate(kit)


def describe(kit):
    sizes = SIZES[kit.name]
    p, n, hv = kit.part("control_p"), kit.part("control_n"), kit.part("power_n")
    logic, switch, pull = sizes["logic"], sizes["switch"], sizes["pull"]

    def mos(name, role, size, gate, source, drain, width="width"):
        return Device(name, role, size[width], (size["length"],), (gate,), source, drain)

    devices = [
        # select: gate_p = en_rcd and sel_rcd, gate_n = en_rcd and not sel_rcd, both NOR gates of inverted inputs
        mos("mp_en_inv", p, logic, "en_rcd", "vdd", "en_b", "p_width"),
        mos("mn_en_inv", n, logic, "en_rcd", "vss", "en_b", "n_width"),
        mos("mp_sel_inv", p, logic, "sel_rcd", "vdd", "sel_b", "p_width"),
        mos("mn_sel_inv", n, logic, "sel_rcd", "vss", "sel_b", "n_width"),
        mos("mp_gp_a", p, logic, "en_b", "vdd", "gp_mid", "p_width"),
        mos("mp_gp_b", p, logic, "sel_b", "gp_mid", "gate_p", "p_width"),
        mos("mn_gp_a", n, logic, "en_b", "vss", "gate_p", "n_width"),
        mos("mn_gp_b", n, logic, "sel_b", "vss", "gate_p", "n_width"),
        mos("mp_gn_a", p, logic, "en_b", "vdd", "gn_mid", "p_width"),
        mos("mp_gn_b", p, logic, "sel_rcd", "gn_mid", "gate_n", "p_width"),
        mos("mn_gn_a", n, logic, "en_b", "vss", "gate_n", "n_width"),
        mos("mn_gn_b", n, logic, "sel_rcd", "vss", "gate_n", "n_width"),

        # isolation switches: the HV drain takes the flip swing, the source stays below vdd minus a threshold
        mos("mn_iso_p", hv, switch, "gate_p", "sense", "vlp"),
        mos("mn_iso_n", hv, switch, "gate_n", "sense", "vln"),

        # holds the comparator input at ground while neither switch is on
        mos("mn_pull", n, pull, "en_b", "vss", "sense"),
    ]
    clusters = [
        Cluster("logic_p", tuple(device.name for device in devices if device.name.startswith("mp_")), "vdd"),
        Cluster("logic_n", ("mn_en_inv", "mn_sel_inv", "mn_gp_a", "mn_gp_b", "mn_gn_a", "mn_gn_b", "mn_pull"), "vss"),
        Cluster("switches", ("mn_iso_p", "mn_iso_n"), "vss"),
    ]
    own_ports = ("vdd", "vss", "vlp", "vln", "sel_rcd", "en_rcd", "sense")
    own = Block("sice_rcd", own_ports, "vdd", "vss", devices, [], [], clusters, ("logic_p", "logic_n", "switches")).validate(kit)
    comp = describe_comp(kit)
    wiring = {"vdd": "vdd", "vss": "vss", "inp": "sense", "tail": "rcd_tail", "load": "rcd_load", "out": "rcd_out",
              "en": "en_rcd"}
    return Composite("sice_rcd", PORTS, [("xcomp", comp, wiring)], own=own).validate()

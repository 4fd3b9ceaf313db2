"""sice_dyncomp: the peak detector's clocked comparator, a PMOS-input double-tail latch with a replica reference."""

from .description import Block, Capacitor, Cluster, Device, Group, Resistor

COMP_PORTS = ("vdd", "vss", "inp", "clk", "d_pk")

# Sizes in nm per kit; a pair count is the fingers of each side, a capacitor count its unit cells
SIZES = {
    "sky130": {
        "pair": {"width": 5000, "length": 2000, "fingers": 4},
        "tail": {"width": 420, "length": 12000},
        "reset": {"width": 420, "length": 150},
        "gate": {"width": 2000, "length": 500, "fingers": 2},
        "latch_n": {"width": 1000, "length": 500, "fingers": 2},
        "latch_p": {"width": 1000, "length": 500, "fingers": 2},
        "precharge": {"width": 420, "length": 150},
        "logic": {"p_width": 420, "n_width": 420, "length": 150},
        "series": {"width": 350, "length": 10000, "segments": 1},
        "replica_r": {"width": 350, "length": 125000, "segments": 28},
        "replica_c": {"width": 25000, "length": 25000, "units": 4},
        "trim": {"width": 2000, "length": 2000, "a_units": 13, "b_units": 18},
        "clamp": {"width": 1000, "length": 500},
        "gate_c": {"width": 17000, "length": 17000, "units": 1},
    },
    "sg13g2": {
        "pair": {"width": 4000, "length": 2000, "fingers": 4},
        "tail": {"width": 300, "length": 4000},
        "reset": {"width": 300, "length": 130},
        "gate": {"width": 2000, "length": 500, "fingers": 2},
        "latch_n": {"width": 1000, "length": 500, "fingers": 2},
        "latch_p": {"width": 1000, "length": 500, "fingers": 2},
        "precharge": {"width": 300, "length": 130},
        "logic": {"p_width": 300, "n_width": 300, "length": 130},
        "series": {"width": 500, "length": 4000, "segments": 1},
        "replica_r": {"width": 500, "length": 367500, "segments": 20},
        "replica_c": {"width": 29000, "length": 29000, "units": 4},
        "trim": {"width": 1600, "length": 1600, "a_units": 11, "b_units": 32},
        "clamp": {"width": 780, "length": 780},
        "gate_c": {"width": 20000, "length": 20000, "units": 1},
    },
}


def describe_comp(kit):
    sizes = SIZES[kit.name]
    p, n = kit.part("control_p"), kit.part("control_n")
    poly, mim = kit.part("high_value_resistor"), kit.part("capacitor")
    pair, tail, reset, gate = sizes["pair"], sizes["tail"], sizes["reset"], sizes["gate"]
    latch_n, latch_p, precharge, logic = sizes["latch_n"], sizes["latch_p"], sizes["precharge"], sizes["logic"]
    series, replica_r, replica_c, trim, clamp = (sizes[key] for key in ("series", "replica_r", "replica_c", "trim", "clamp"))

    def mos(name, role, size, gate_net, source, drain, width="width", fingers=1, body=None):
        return Device(name, role, size[width], (size["length"],), (gate_net,), source, drain, fingers, body)

    devices = [
        # first stage: the pair integrates onto xa and xb from a weak tail, which the decision switches off, so
        # that cs stays about one threshold above the inputs
        mos("mp_tail", p, tail, "tail_g", "vdd", "cs"),
        mos("mp_in_a", p, pair, "gp", "cs", "xa", fingers=pair["fingers"], body="cs"),
        mos("mp_in_b", p, pair, "gn", "cs", "xb", fingers=pair["fingers"], body="cs"),
        mos("mn_reset_a", n, reset, "clk_b", "vss", "xa"),
        mos("mn_reset_b", n, reset, "clk_b", "vss", "xb"),

        # second stage: a latch precharged high while clk is low; the side whose gate rises faster falls
        mos("mn_gate_a", n, gate, "xa", "vss", "sa", fingers=gate["fingers"]),
        mos("mn_gate_b", n, gate, "xb", "vss", "sb", fingers=gate["fingers"]),
        mos("mn_latch_a", n, latch_n, "ob", "sa", "oa", fingers=latch_n["fingers"]),
        mos("mn_latch_b", n, latch_n, "oa", "sb", "ob", fingers=latch_n["fingers"]),
        mos("mp_latch_a", p, latch_p, "ob", "vdd", "oa", fingers=latch_p["fingers"]),
        mos("mp_latch_b", p, latch_p, "oa", "vdd", "ob", fingers=latch_p["fingers"]),
        mos("mp_pre_a", p, precharge, "clk", "vdd", "oa"),
        mos("mp_pre_b", p, precharge, "clk", "vdd", "ob"),

        # oa and ob each drive one inverter, so that the logic behind loads and kicks both sides alike
        mos("mp_buffer_a", p, logic, "oa", "vdd", "na", "p_width"),
        mos("mn_buffer_a", n, logic, "oa", "vss", "na", "n_width"),
        mos("mp_buffer_b", p, logic, "ob", "vdd", "nb", "p_width"),
        mos("mn_buffer_b", n, logic, "ob", "vss", "nb", "n_width"),

        # clock inverter, and the tail's gate as not (clk and not (na or nb))
        mos("mp_clk", p, logic, "clk", "vdd", "clk_b", "p_width"),
        mos("mn_clk", n, logic, "clk", "vss", "clk_b", "n_width"),
        mos("mp_go_a", p, logic, "na", "vdd", "go_1", "p_width"),
        mos("mp_go_b", p, logic, "nb", "go_1", "go", "p_width"),
        mos("mn_go_a", n, logic, "na", "vss", "go", "n_width"),
        mos("mn_go_b", n, logic, "nb", "vss", "go", "n_width"),
        mos("mp_stop_clk", p, logic, "clk", "vdd", "tail_g", "p_width"),
        mos("mp_stop_go", p, logic, "go", "vdd", "tail_g", "p_width"),
        mos("mn_stop_clk", n, logic, "clk", "vss", "stop_1", "n_width"),
        mos("mn_stop_go", n, logic, "go", "stop_1", "tail_g", "n_width"),

        # output latch of two NOR gates, holding the decision through the reset; na rises when inp is low
        mos("mp_set", p, logic, "na", "vdd", "set_1", "p_width"),
        mos("mp_set_hold", p, logic, "q", "set_1", "qb", "p_width"),
        mos("mn_set", n, logic, "na", "vss", "qb", "n_width"),
        mos("mn_set_hold", n, logic, "q", "vss", "qb", "n_width"),
        mos("mp_clear", p, logic, "nb", "vdd", "clear_1", "p_width"),
        mos("mp_clear_hold", p, logic, "qb", "clear_1", "q", "p_width"),
        mos("mn_clear", n, logic, "nb", "vss", "q", "n_width"),
        mos("mn_clear_hold", n, logic, "qb", "vss", "q", "n_width"),
        mos("mp_out", p, logic, "qb", "vdd", "d_pk", "p_width"),
        mos("mn_out", n, logic, "qb", "vss", "d_pk", "n_width"),

        # second clamps behind the series resistors
        mos("mn_clamp_high_a", n, clamp, "gp", "vss", "gp"),
        mos("mn_clamp_low_a", n, clamp, "vss", "vss", "gp"),
        mos("mn_clamp_high_b", n, clamp, "gn", "vss", "gn"),
        mos("mn_clamp_low_b", n, clamp, "vss", "vss", "gn"),
    ]

    # each input behind its series resistor; the reference sees the filter's impedance
    resistors = [
        Resistor("r_series_a", poly, series["width"], series["length"], series["segments"], "inp", "gp"),
        Resistor("r_series_b", poly, series["width"], series["length"], series["segments"], "ref", "gn"),
        Resistor("r_replica", poly, replica_r["width"], replica_r["length"], replica_r["segments"], "ref", "vss"),
    ]
    capacitors = [
        Capacitor("c_replica", mim, replica_c["width"], replica_c["length"], replica_c["units"], "ref", "vss"),

        # the gates' own capacitors take the kick of each clock edge, so that little of it passes the series
        # resistors, whose mismatch would turn it into offset
        *([Capacitor("c_gate_a", mim, sizes["gate_c"]["width"], sizes["gate_c"]["length"], sizes["gate_c"]["units"], "gp", "vss"),
           Capacitor("c_gate_b", mim, sizes["gate_c"]["width"], sizes["gate_c"]["length"], sizes["gate_c"]["units"], "gn", "vss")]
          if "gate_c" in sizes else []),

        # the larger load on xb sets the designed trip point above ground
        Capacitor("c_trim_a", mim, trim["width"], trim["length"], trim["a_units"], "xa", "vss"),
        Capacitor("c_trim_b", mim, trim["width"], trim["length"], trim["b_units"], "xb", "vss"),
    ]
    groups = [
        Group("pair_p", ("mp_in_a", "mp_in_b"), "cs", kind="common_centroid"),
        Group("gate_n", ("mn_gate_a", "mn_gate_b"), "vss", kind="interdigitated"),
        Group("latch_n", ("mn_latch_a", "mn_latch_b"), "vss", kind="interdigitated"),
        Group("latch_p", ("mp_latch_a", "mp_latch_b"), "vdd", kind="interdigitated"),
    ]
    clusters = [
        Cluster("misc_p", ("mp_tail", "mp_pre_a", "mp_pre_b", "mp_buffer_a", "mp_buffer_b", "mp_clk", "mp_go_a",
                           "mp_go_b", "mp_stop_clk", "mp_stop_go", "mp_set", "mp_set_hold", "mp_clear",
                           "mp_clear_hold", "mp_out"), "vdd"),
        Cluster("misc_n", ("mn_clamp_high_a", "mn_clamp_low_a", "mn_clamp_high_b", "mn_clamp_low_b", "mn_reset_a",
                           "mn_reset_b", "mn_buffer_a", "mn_buffer_b", "mn_clk", "mn_go_a", "mn_go_b", "mn_stop_clk",
                           "mn_stop_go", "mn_set", "mn_set_hold", "mn_clear", "mn_clear_hold", "mn_out"), "vss"),
    ]
    gate_caps = ("c_gate_b", "c_gate_a") if "gate_c" in sizes else ("", "")
    floorplan = tuple(name for name in ("c_replica", "r_replica", "r_series_b", gate_caps[0], "pair_p", gate_caps[1], "r_series_a",
                                        "c_trim_a", "c_trim_b", "gate_n", "latch_n", "latch_p", "misc_n", "misc_p") if name)

    # the 20 MOhm inputs and the integration nodes take kickback from any neighbour
    quiet = ("inp", "ref", "gp", "gn", "xa", "xb")
    return Block("sice_dyncomp", COMP_PORTS, "vdd", "vss", devices, resistors, groups, clusters, floorplan,
                 quiet=quiet, capacitors=capacitors).validate(kit)

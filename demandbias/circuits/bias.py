"""sice_bias: the nanoampere current reference and its mirrored distribution."""

from .description import Block, Cluster, Device, Group, Resistor

# vdd_core feeds only the reference core's PMOS, so that a bench can read the reference current; the tile ties it to vdd
PORTS = ("vdd", "vss", "en_rcd", "ibias_osc", "ibias_pg", "ibias_rcd_tail", "ibias_rcd_load", "vdd_core")

# Output branches and their nominal current in units of the reference unit
BRANCHES = {
    "osc": {"port": "ibias_osc", "ratio": 2, "burst": False},
    "pgen": {"port": "ibias_pg", "ratio": 2, "burst": False},
    "tail": {"port": "ibias_rcd_tail", "ratio": 20, "burst": True},
    "load": {"port": "ibias_rcd_load", "ratio": 20, "burst": True},
}

# Bench operating points per kit: the voltage that each output is loaded at, where the block that it feeds will hold
# it, and the start of ngspice's operating-point search (pg below vdd, and nb), near the reference's own point
BENCH = {
    "sky130": {"loads": {"osc": 0.5, "pgen": 0.5, "tail": 0.8, "load": "vdd/2"}, "pg_drop": 1.0, "nb": 0.45},
    "sg13g2": {"loads": {"osc": 0.3, "pgen": 0.3, "tail": 0.5, "load": "vdd/2"}, "pg_drop": 0.3, "nb": 0.18},
}
CORE_UNITS = 2
FINGERS_PER_UNIT = 1

# The unit current at tt on both kits' schematics, in nA; the benches' load resistors carry it at their load voltage
UNIT_NA = 25

# A unit current outside this range, in nA, is not an operating point of the reference at any corner
UNIT_RANGE_NA = (5, 100)

# Sizes in nm per kit
SIZES = {
    "sky130": {
        "unit_p": {"width": 6000, "mirror": 20000, "cascode": 600},
        "unit_n": {"width": 4000, "length": 4000},
        "ratio": 8,
        "resistor": {"width": 690, "length": 35300, "segments": 12},
        "sense_p": {"width": 1000, "length": 20000},
        "sense_n": {"width": 1000, "length": 20000, "count": 4},
        "kick_inverter": {"p_width": 4000, "p_length": 500, "n_width": 1000, "n_length": 1000},
        "kick": {"width": 2000, "length": 500},
        "reset": {"hold": (1000, 500), "detect": (2000, 150), "release": (420, 1000), "clear": (1000, 500),
                  "hold_cap": (6000, 6000)},
        "inverter": {"p_width": 840, "n_width": 420, "length": 500},
        "switch": {"width": 4000, "length": 500},
    },
    "sg13g2": {
        "unit_p": {"width": 6000, "mirror": 10000, "cascode": 130},
        "unit_n": {"width": 1000, "length": 4000},
        "ratio": 8,
        "resistor": {"width": 500, "length": 36000, "segments": 12},
        "sense_p": {"width": 1000, "length": 2000},
        "sense_n": {"width": 300, "length": 130, "count": 5},
        "kick_inverter": {"p_width": 2000, "p_length": 500, "n_width": 1000, "n_length": 8000},
        "kick": {"width": 300, "length": 130},
        "inverter": {"p_width": 600, "n_width": 300, "length": 130},
        "switch": {"width": 4000, "length": 500},
    },
}


def describe(kit):
    sizes = SIZES[kit.name]
    p, n = kit.part("control_p"), kit.part("control_n")
    unit_p, unit_n = sizes["unit_p"], sizes["unit_n"]
    stack = (unit_p["mirror"], unit_p["cascode"])
    devices = []

    # distribution array: mirror gate pg; the cascodes take nb, which is 0 V at zero current, so they never block start-up
    def branch(name, drain, units, source="vdd"):
        devices.append(Device(f"mp_{name}", p, unit_p["width"], stack, ("pg", "nb"), source, drain, units))

    branch("core_a", "nb", CORE_UNITS, "vdd_core")
    branch("core_b", "pg", CORE_UNITS, "vdd_core")
    for name, spec in BRANCHES.items():
        branch(name, f"{name}_sw" if spec["burst"] else spec["port"], spec["ratio"] * FINGERS_PER_UNIT)

    # reference core
    devices.append(Device("mn_ref", n, unit_n["width"], (unit_n["length"],), ("nb",), "vss", "nb", CORE_UNITS))
    devices.append(Device("mn_ratio", n, unit_n["width"], (unit_n["length"],), ("nb",), "nr", "pg", CORE_UNITS * sizes["ratio"]))

    # start-up: while no current flows, sense sits at 0 V and the kick device pulls pg down. Once the core runs, a
    # weak copy of its current lifts sense above the inverter's threshold and the kick gate goes to exactly 0 V.
    sense_p, sense_n = sizes["sense_p"], sizes["sense_n"]
    devices.append(Device("mp_sense", p, sense_p["width"], (sense_p["length"],), ("pg",), "vdd", "sense"))
    chain = ["sense"] + [f"sense_{index}" for index in range(1, sense_n["count"])] + ["vss"]
    for index in range(sense_n["count"]):
        devices.append(Device(f"mn_sense_{index + 1}", n, sense_n["width"], (sense_n["length"],),
                              (chain[index],), chain[index + 1], chain[index]))
    kick_inverter, kick = sizes["kick_inverter"], sizes["kick"]
    devices.append(Device("mp_kick_inv", p, kick_inverter["p_width"], (kick_inverter["p_length"],), ("sense",), "vdd", "kick"))
    devices.append(Device("mn_kick_inv", n, kick_inverter["n_width"], (kick_inverter["n_length"],), ("sense",), "vss", "kick"))
    devices.append(Device("mn_kick", n, kick["width"], (kick["length"],), ("kick",), "vss", "pg"))

    # sense reset: mp_hold, a PMOS diode whose well is hold, charges hold towards vdd, and mn_hold_cap keeps it while
    # the supply is off. Once vdd falls below hold by a PMOS threshold, mp_detect lifts reset to hold and mn_clear
    # empties sense, so that the kick sees sense at 0 V when the supply returns, as at a first power-up. mn_release
    # holds reset at 0 V while vdd is up; hold and reset carry no current then. mp_hold is short, so that hold charges
    # close to vdd soon after power-up even at slow and cold, and mp_detect is wide and short, so that reset passes
    # mn_clear's threshold before the falling supply reaches 0 V there.
    reset = sizes.get("reset")
    if reset:
        def one(name, role, gate, source, drain, body=None):
            width, length = reset[name.split("_", 1)[1]]
            devices.append(Device(name, role, width, (length,), (gate,), source, drain, body=body))

        one("mp_hold", p, "hold", "vdd", "hold", "hold")
        one("mp_detect", p, "vdd", "hold", "reset", "hold")
        one("mn_release", n, "vdd", "vss", "reset")
        one("mn_clear", n, "reset", "vss", "sense")
        one("mn_hold_cap", n, "hold", "vss", "vss")

    # burst enable
    inverter, switch = sizes["inverter"], sizes["switch"]
    devices.append(Device("mp_enable", p, inverter["p_width"], (inverter["length"],), ("en_rcd",), "vdd", "en_rcd_b"))
    devices.append(Device("mn_enable", n, inverter["n_width"], (inverter["length"],), ("en_rcd",), "vss", "en_rcd_b"))
    for name, spec in BRANCHES.items():
        if spec["burst"]:
            devices.append(Device(f"mp_switch_{name}", p, switch["width"], (switch["length"],), ("en_rcd_b",),
                                  f"{name}_sw", spec["port"]))

    resistor = sizes["resistor"]
    resistors = [Resistor("r_ref", kit.part("high_value_resistor"), resistor["width"], resistor["length"], resistor["segments"], "nr", "vss")]

    p_array = tuple(device.name for device in devices if device.name.startswith("mp_") and device.lengths == stack)
    groups = [
        Group("array_p", p_array, "vdd"),
        Group("pair_n", ("mn_ref", "mn_ratio"), "vss"),
    ]
    reset_n = ("mn_release", "mn_clear", "mn_hold_cap") if reset else ()
    clusters = [
        Cluster("misc_n", ("mn_enable", "mn_kick_inv", "mn_kick", *[f"mn_sense_{i + 1}" for i in range(sense_n["count"])],
                           *reset_n), "vss"),
        Cluster("misc_p", ("mp_enable", "mp_kick_inv", "mp_sense",
                           *[f"mp_switch_{name}" for name, spec in BRANCHES.items() if spec["burst"]]), "vdd"),
    ]
    if reset:
        clusters.append(Cluster("reset_p", ("mp_hold", "mp_detect"), "hold"))
    floorplan = ("array_p", "misc_p", *(("reset_p",) if reset else ()), "pair_n", "misc_n", "r_ref")
    return Block("sice_bias", PORTS, "vdd", "vss", devices, resistors, groups, clusters, floorplan).validate(kit)

"""sice_bias: the nanoampere current reference and its mirrored distribution."""

from .description import Block, Cluster, Device, Group, Resistor

PORTS = ("vdd", "vss", "en_rcd", "ibias_osc", "ibias_pg", "ibias_rcd_tail", "ibias_rcd_load")

# Output branches of the distribution in unit fingers, and the voltage each is loaded at in the benches
BRANCHES = {
    "osc": {"port": "ibias_osc", "units": 2, "load": 0.5, "burst": False},
    "pgen": {"port": "ibias_pg", "units": 2, "load": 0.5, "burst": False},
    "tail": {"port": "ibias_rcd_tail", "units": 20, "load": 0.8, "burst": True},
    "load": {"port": "ibias_rcd_load", "units": 20, "load": 0.9, "burst": True},
}
CORE_UNITS = 2

# Sizes in nm per kit
SIZES = {
    "sky130": {
        "unit_p": {"width": 2000, "mirror": 20000, "cascode": 4000},
        "unit_n": {"width": 4000, "length": 4000},
        "ratio": 8,
        "cascode_bias": {"width": 420, "length": 20000},
        "cascode_sink": {"width": 2000, "length": 4000},
        "startup": {"width": 420, "length": 4000, "count": 2},
        "inverter": {"width": 1000, "length": 500},
        "switch": {"width": 2000, "length": 500},
        "resistor": {"width": 690, "length": 37000, "segments": 12},
    },
}


def describe(kit):
    sizes = SIZES[kit.name]
    p, n = "pfet_01v8", "nfet_01v8"
    unit_p, unit_n = sizes["unit_p"], sizes["unit_n"]
    stack = (unit_p["mirror"], unit_p["cascode"])
    devices = []

    # distribution array: mirror gate pg, cascode gate pc
    def branch(name, drain, units):
        devices.append(Device(f"mp_{name}", p, unit_p["width"], stack, ("pg", "pc"), "vdd", drain, units))

    branch("core_a", "nb", CORE_UNITS)
    branch("core_b", "pg", CORE_UNITS)
    for name, spec in BRANCHES.items():
        branch(name, f"{name}_sw" if spec["burst"] else spec["port"], spec["units"])

    # reference core
    devices.append(Device("mn_ref", n, unit_n["width"], (unit_n["length"],), ("nb",), "vss", "nb", CORE_UNITS))
    devices.append(Device("mn_ratio", n, unit_n["width"], (unit_n["length"],), ("nb",), "nr", "pg", CORE_UNITS * sizes["ratio"]))

    # cascode bias
    bias, sink = sizes["cascode_bias"], sizes["cascode_sink"]
    devices.append(Device("mp_cascode_bias", p, bias["width"], (bias["length"],), ("pc",), "vdd", "pc"))
    devices.append(Device("mn_cascode_sink", n, sink["width"], (sink["length"],), ("nb",), "vss", "pc"))

    # start-up: diodes in series from pc to nb, far below threshold once the loop runs. They draw from the cascode
    # bias diode, because at zero current pc sits near vdd and holds every cascode off, so pg alone could not start it
    startup = sizes["startup"]
    chain = ["pc"] + [f"startup_{index}" for index in range(1, startup["count"])] + ["nb"]
    for index in range(startup["count"]):
        devices.append(Device(f"mn_startup_{index + 1}", n, startup["width"], (startup["length"],),
                              (chain[index],), chain[index + 1], chain[index]))

    # burst enable
    inverter, switch = sizes["inverter"], sizes["switch"]
    devices.append(Device("mp_enable", p, inverter["width"], (inverter["length"],), ("en_rcd",), "vdd", "en_rcd_b"))
    devices.append(Device("mn_enable", n, inverter["width"], (inverter["length"],), ("en_rcd",), "vss", "en_rcd_b"))
    for name, spec in BRANCHES.items():
        if spec["burst"]:
            devices.append(Device(f"mp_switch_{name}", p, switch["width"], (switch["length"],), ("en_rcd_b",),
                                  f"{name}_sw", spec["port"]))

    resistor = sizes["resistor"]
    resistors = [Resistor("r_ref", "res_xhigh_po", resistor["width"], resistor["length"], resistor["segments"], "nr", "vss")]

    p_array = tuple(device.name for device in devices if device.name.startswith("mp_") and device.lengths == stack)
    groups = [
        Group("array_p", p_array, "vdd"),
        Group("pair_n", ("mn_ref", "mn_ratio"), "vss"),
    ]
    clusters = [
        Cluster("misc_n", ("mn_cascode_sink", "mn_enable", *[f"mn_startup_{i + 1}" for i in range(startup["count"])]), "vss"),
        Cluster("misc_p", ("mp_cascode_bias", "mp_enable", *[f"mp_switch_{name}" for name, spec in BRANCHES.items() if spec["burst"]]), "vdd"),
    ]
    floorplan = ("array_p", "misc_p", "pair_n", "misc_n", "r_ref")
    return Block("sice_bias", PORTS, "vdd", "vss", devices, resistors, groups, clusters, floorplan).validate(kit)

"""sice_tile: the bias and sensing tile, which grows block by block."""

from . import bias
from .description import Composite

PORTS = ("vdd", "vss", "en_rcd", "ibias_osc", "ibias_pg")


def describe(kit):
    bias_block = bias.describe(kit)
    wiring = {port: port for port in bias_block.ports}
    wiring["ibias_rcd_tail"] = "rcd_tail"
    wiring["ibias_rcd_load"] = "rcd_load"
    wiring["vdd_core"] = "vdd"
    return Composite("sice_tile", PORTS, [("xbias", bias_block, wiring)]).validate()

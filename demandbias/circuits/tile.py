"""sice_tile: the bias and sensing tile, which grows block by block."""

from . import bias, rcd
from .description import Composite

PORTS = ("vdd", "vss", "en_rcd", "ibias_osc", "ibias_pg", "vlp", "vln", "sel_rcd", "rcd_out")


def describe(kit):
    bias_block = bias.describe(kit)
    bias_wiring = {port: port for port in bias_block.ports}
    bias_wiring["ibias_rcd_tail"] = "rcd_tail"
    bias_wiring["ibias_rcd_load"] = "rcd_load"
    bias_wiring["vdd_core"] = "vdd"
    detector = rcd.describe(kit)
    detector_wiring = {port: port for port in detector.ports}
    # The burst's two outputs run straight up from sice_bias to the detector, which stands just left of them, instead
    # of side by side across the tile to the joining columns on its left: rcd_load is the comparator's
    # high-impedance second stage, and rcd_tail the input pair's common source
    return Composite("sice_tile", PORTS, [("xbias", bias_block, bias_wiring), ("xrcd", detector, detector_wiring)],
                     straight=("rcd_tail", "rcd_load")).validate()

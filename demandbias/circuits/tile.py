"""sice_tile: the bias and sensing tile, which grows block by block."""

from dataclasses import dataclass, field

from . import bias

PORTS = ("vdd", "vss", "en_rcd", "ibias_osc", "ibias_pg")


@dataclass
class Tile:
    name: str
    ports: tuple
    blocks: list = field(default_factory=list)  # (instance name, block, {block port: tile net})


def describe(kit):
    bias_block = bias.describe(kit)
    wiring = {port: port for port in bias_block.ports}
    wiring["ibias_rcd_tail"] = "rcd_tail"
    wiring["ibias_rcd_load"] = "rcd_load"
    wiring["vdd_core"] = "vdd"
    return Tile("sice_tile", PORTS, [("xbias", bias_block, wiring)])


def subckt(tile):
    lines = [f".subckt {tile.name} {' '.join(tile.ports)}"]
    for instance, block, wiring in tile.blocks:
        lines.append(f"X{instance[1:]} {' '.join(wiring[port] for port in block.ports)} {block.name}")
    lines.append(f".ends {tile.name}")
    return "\n".join(lines) + "\n"

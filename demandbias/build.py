"""Build every view of each kit's tile from the block descriptions."""

import copy
import json
from pathlib import Path

import klayout.db as kdb

from . import netlist
from .circuits import bias, peak, tile
from .circuits.description import Composite
from .kits import load
from .layout.compose import draw_cell


def intent(block, kit):
    """What the layout check needs to know of each matched group: its devices by their nets, and what it must have."""
    groups = []
    for group in block.groups:
        members = [block.device(name) for name in group.members]
        groups.append({
            "name": group.name,
            "kind": group.kind,
            "rail": group.rail,
            "needs": ["centroid", "dummies", "ring"],
            "devices": [{"name": device.name, "role": device.role, "source": device.source, "drain": device.drain,
                         "gates": list(device.gates), "fingers": device.fingers} for device in members],
        })
    return {"cell": block.name, "kit": kit.name, "groups": groups}


def filter_impedance(kit):
    """The filter's impedance for the comparator benches, drawn from the kit's own resistor and capacitor as the
    comparator's replica is, so that both follow the same corner."""
    replica = peak.describe_comp(kit)
    resistor = copy.deepcopy(next(item for item in replica.resistors if item.name == "r_replica"))
    capacitor = copy.deepcopy(next(item for item in replica.capacitors if item.name == "c_replica"))
    resistor.name, resistor.a, resistor.b, resistor.body = "r_filter", "source", "node", "ground"
    capacitor.name, capacitor.top, capacitor.bottom = "c_filter", "node", "ground"
    lines = [".subckt filter_impedance source node ground", *netlist.resistor_cards(replica, kit, resistor),
             *netlist.capacitor_cards(kit, capacitor), ".ends filter_impedance"]
    return "\n".join(lines) + "\n"


def bench_params(kit):
    bench = bias.BENCH[kit.name]
    lines = [f"* Bench parameters of the {kit.name} tile, written by python -m demandbias build; do not edit"]
    for name in bias.BRANCHES:
        lines.append(f".param v_{name}_load={bench['loads'][name]}")
    # always-on outputs loaded by a resistor instead of a source, for benches whose supply collapses
    for name, spec in bias.BRANCHES.items():
        if not spec["burst"]:
            ohms = bench["loads"][name] / (spec["ratio"] * bias.UNIT_NA * 1e-9)
            lines.append(f".param r_{name}_load={ohms:.4g}")
    lines.append(f".param pg_start_drop={bench['pg_drop']} nb_start={bench['nb']}")
    lines.append(f".param control_rating={kit.ratings['control']} power_rating={kit.ratings['power']}")
    return "\n".join(lines) + "\n" + filter_impedance(kit)


def build(kit_name, out="build"):
    kit = load(kit_name)
    folder = Path(out, kit.name)
    for sub in ("netlist", "gds", "intent"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    the_tile = tile.describe(kit)
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    drawn = {}

    # every cell in its own GDS and netlist, with the cells that it holds; the peak detector's comparator stands
    # alone until the peak detector joins the tile
    for cell in [*the_tile.cells(), peak.describe_comp(kit)]:
        kdb_cell, _ = draw_cell(kit, layout, cell, drawn)
        held = cell.cells() if isinstance(cell, Composite) else [cell]
        netlist.write(folder / "netlist" / f"{cell.name}.spice", held, kit, f"{cell.name} on {kit.name}")
        block = cell.own if isinstance(cell, Composite) else cell
        if block is not None:
            (folder / "intent" / f"{cell.name}.json").write_text(json.dumps(intent(block, kit), indent=1) + "\n")
        layout.write(str(folder / "gds" / f"{cell.name}.gds"), _only(layout, kdb_cell))
    (folder / "bench_params.spice").write_text(bench_params(kit))
    return folder


def _only(layout, cell):
    options = kdb.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    return options

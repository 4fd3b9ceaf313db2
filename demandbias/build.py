"""Build every view of each kit's tile from the block descriptions."""

import json
from pathlib import Path

import klayout.db as kdb

from . import netlist
from .circuits import bias, tile
from .kits import load
from .layout.block import draw_block
from .layout.contacts import via
from .layout.drawing import Drawing, Rect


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


def bench_params(kit):
    bench = bias.BENCH[kit.name]
    lines = [f"* Bench parameters of the {kit.name} tile, written by python -m demandbias build; do not edit"]
    for name in bias.BRANCHES:
        lines.append(f".param v_{name}_load={bench['loads'][name]}")
    lines.append(f".param pg_start_drop={bench['pg_drop']} nb_start={bench['nb']}")
    return "\n".join(lines) + "\n"


def build(kit_name, out="build"):
    kit = load(kit_name)
    folder = Path(out, kit.name)
    for sub in ("netlist", "gds", "intent"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    the_tile = tile.describe(kit)
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    top = Drawing(kit, layout, the_tile.name)
    tile_cell = top.cell
    texts = []

    for instance, block, wiring in the_tile.blocks:
        drawing, rows, channels = draw_block(kit, layout, block)
        netlist.write(folder / "netlist" / f"{block.name}.spice", [block], kit, f"{block.name} on {kit.name}")
        (folder / "intent" / f"{block.name}.json").write_text(json.dumps(intent(block, kit), indent=1) + "\n")
        tile_cell.insert(kdb.CellInstArray(drawing.cell.cell_index(), kdb.Trans()))
        for port, net in wiring.items():
            if net in the_tile.ports and port == net:
                shape = channels.port_shape(port)
                texts.append((net, Rect(shape.x1, shape.y1, shape.x1 + shape.height, shape.y2)))
        joins = {}
        for port, net in wiring.items():
            joins.setdefault(net, []).append(port)
        for net, ports in joins.items():
            if len(ports) > 1:
                join_tracks(top, [channels.port_shape(port) for port in ports], net, channels.core.x1 - 2 * channels.margin)
        layout.write(str(folder / "gds" / f"{block.name}.gds"), _only(layout, drawing.cell))

    metal, label, pin = (kit.layer(role) for role in ("upper", "upper_label", "upper_pin"))
    for net, rect in texts:
        tile_cell.shapes(layout.layer(*metal)).insert(rect.box())
        tile_cell.shapes(layout.layer(*pin)).insert(rect.box())
        tile_cell.shapes(layout.layer(*label)).insert(kdb.Text(net, kdb.Trans(rect.cx, rect.cy)))
    layout.write(str(folder / "gds" / f"{the_tile.name}.gds"), _only(layout, tile_cell))
    blocks = [block for _, block, _ in the_tile.blocks]
    netlist.write(folder / "netlist" / f"{the_tile.name}.spice", [*blocks, tile.subckt(the_tile)], kit,
                  f"{the_tile.name} on {kit.name}")
    (folder / "bench_params.spice").write_text(bench_params(kit))
    return folder


def join_tracks(drawing, tracks, net, x):
    """Tie block ports that the tile puts on one net: each track runs out left to a lower-metal column at x."""
    half = drawing.rule("via.size") // 2 + drawing.rule("lower.via_enclosure")
    for track in tracks:
        drawing.box("upper", Rect(x - half - drawing.rule("upper.via_end_enclosure"), track.y1, track.x1 + track.height, track.y2), net)
        via(drawing, x, track.cy, net)
    drawing.box("lower", Rect(x - half, min(track.cy for track in tracks), x + half, max(track.cy for track in tracks)), net)


def _only(layout, cell):
    options = kdb.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    return options

"""Composite cells: parts stacked bottom to top, joined by net through lower-metal columns on their left."""

import klayout.db as kdb

from ..circuits.description import Composite
from .block import draw_block
from .contacts import via
from .drawing import Drawing, LayoutError, Rect


def draw_cell(kit, layout, cell, drawn=None):
    """Draw a block or composite once per layout; returns its cell and one upper-metal shape for each port."""
    drawn = {} if drawn is None else drawn
    if cell.name in drawn:
        return drawn[cell.name]
    if isinstance(cell, Composite):
        result = _draw_composite(kit, layout, cell, drawn)
    else:
        drawing, _, channels = draw_block(kit, layout, cell)
        result = (drawing.cell, {port: channels.port_shape(port) for port in cell.ports})
    drawn[cell.name] = result
    return result


def stack_gap(kit):
    return kit.rule("nwell.space") + 2 * (kit.rule("via.size") + 2 * kit.rule("lower.via_end_enclosure"))


def _draw_composite(kit, layout, composite, drawn):
    # own devices at the bottom, in the composite's own cell
    shapes = []
    if composite.own is not None:
        drawing, _, channels = draw_block(kit, layout, composite.own, labels=False)
        shapes += [(port, channels.port_shape(port)) for port in composite.own.ports]
    else:
        drawing = Drawing(kit, layout, composite.name)
    cell = drawing.cell
    box = cell.bbox()
    left = box.left if not box.empty() else 0
    y = box.top + stack_gap(kit) if not box.empty() else 0

    # parts, left-aligned, one above the other; a part that a straight net reaches from below stands right of it
    for instance, part, wiring in composite.parts:
        part_cell, part_ports = draw_cell(kit, layout, part, drawn)
        part_box = part_cell.bbox()
        x = left - part_box.left
        below = [shape.cx for net, shape in shapes if net in composite.straight and net in wiring.values()]
        if below:
            clear = kit.snap(min(below) - stack_gap(kit) - part_box.right)
            if clear < x:
                raise LayoutError(f"{composite.name}: {instance} cannot stand left of its straight nets' columns, "
                                  "whose ports lie too far left in the part below")
            x = clear
        shift = kdb.Trans(x, y - part_box.bottom)
        cell.insert(kdb.CellInstArray(part_cell.cell_index(), shift))
        for port, shape in part_ports.items():
            moved = shape.moved(shift.disp.x, shift.disp.y)
            shapes.append((wiring[port], moved))
            drawing.metal["upper"].append((moved, wiring[port]))
        y += part_box.height() + stack_gap(kit)

    # nets that two shapes carry meet in a column left of everything
    by_net = {}
    for net, shape in shapes:
        by_net.setdefault(net, []).append(shape)
    half = kit.rule("via.size") // 2 + kit.rule("lower.via_enclosure")
    pitch = 2 * half + kit.rule("lower.space") + kit.rule("via.space")
    x = kit.snap(cell.bbox().left - stack_gap(kit))
    ports = {}
    for net in composite.straight:
        join_straight(drawing, *by_net.pop(net), net)
    for net in sorted(by_net):
        tracks = by_net[net]
        if len(tracks) > 1:
            ports[net] = join_tracks(drawing, tracks, net, x)[0]
            x -= pitch
        else:
            ports[net] = tracks[0]

    # labels
    missing = [port for port in composite.ports if port not in ports]
    if missing:
        raise LayoutError(f"{composite.name}: port {', '.join(missing)} has no shape")
    for port in composite.ports:
        shape = ports[port]
        drawing.port("upper", Rect(shape.x1, shape.y1, shape.x1 + shape.height, shape.y2), port)
    return cell, {port: ports[port] for port in composite.ports}


def join_tracks(drawing, tracks, net, x):
    """Tie upper-metal tracks of one net: each runs out left to a lower-metal column at x. Returns the run-outs."""
    half = drawing.rule("via.size") // 2 + drawing.rule("lower.via_enclosure")
    runs = []
    for track in tracks:
        run = Rect(x - half - drawing.rule("upper.via_end_enclosure"), track.y1, track.x1 + track.height, track.y2)
        drawing.box("upper", run, net)
        via(drawing, x, track.cy, net)
        runs.append(run)
    drawing.box("lower", Rect(x - half, min(track.cy for track in tracks), x + half, max(track.cy for track in tracks)), net)
    return runs


def join_straight(drawing, lower, upper, net):
    """Tie the track of a lower part to that of a part above it: a lower-metal column straight up from the middle of
    the lower track, and the upper track carried right to meet it."""
    if upper.cy <= lower.cy or upper.x1 >= lower.cx:
        raise LayoutError(f"straight net {net}: its upper track must lie above its lower track and reach in from the left")
    half = drawing.rule("via.size") // 2 + drawing.rule("lower.via_enclosure")
    x = lower.cx
    reach = drawing.rule("via.size") // 2 + drawing.rule("upper.via_end_enclosure")
    drawing.box("upper", Rect(upper.x1, upper.y1, max(upper.x2, x + reach), upper.y2), net)
    drawing.box("lower", Rect(x - half, lower.cy, x + half, upper.cy), net)
    via(drawing, x, lower.cy, net)
    via(drawing, x, upper.cy, net)

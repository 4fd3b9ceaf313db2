"""A block's layout from its description: rows left to right, channels above and below, ports labelled."""

import klayout.db as kdb

from ..circuits.description import PAIRS, Capacitor, Cluster, Diode, Group, Resistor
from .drawing import Drawing, LayoutError, Rect
from .mirror import draw_cluster, draw_mirror, is_thick
from .pair import draw_common_centroid, draw_interdigitated
from .route import Channels, column_pitch, column_slots, plan_bridges



def _draw_part(drawing, block, part, x):
    kit = drawing.kit
    if isinstance(part, Group):
        members = [block.device(name) for name in part.members]
        first = members[0]
        if part.kind == "mirror":
            counts = {device.name: device.fingers for device in members}
            nets = {device.name: {"source": device.source, "drain": device.drain} for device in members}
            return draw_mirror(drawing, part.name, first.role, first.width, first.lengths, counts, nets, first.gates,
                               part.rail, part.dummies, x, 0)
        if part.kind not in PAIRS:
            raise LayoutError(f"group {part.name} is of kind {part.kind!r}, which no primitive draws")
        nets = {device.name: {"gate": device.gates[0], "source": device.source, "drain": device.drain} for device in members}
        draw = draw_interdigitated if part.kind == "interdigitated" else draw_common_centroid
        return draw(drawing, part.name, first.role, first.width, first.lengths[0], first.fingers, nets, part.rail,
                    x, 0, part.dummies)
    if isinstance(part, Cluster):
        devices = []
        polarity = None
        for name in part.members:
            device = block.device(name)
            polarity = "n" if kit.device(device.role)["polarity"] == "p" else "p"
            devices.append((device.name, device.role, device.width, device.lengths[0], device.fingers,
                            {"source": device.source, "drain": device.drain, "gate": device.gates[0]}))
        return draw_cluster(drawing, part.name, devices, part.rail, polarity, x, 0)
    if isinstance(part, Resistor):
        from .passives import draw_resistor
        return draw_resistor(drawing, part, block.ground, x, 0)
    if isinstance(part, Capacitor):
        from .capacitor import draw_capacitor
        return draw_capacitor(drawing, part, block.ground, x, 0)
    if isinstance(part, Diode):
        from .diode import draw_diode
        return draw_diode(drawing, part, block.ground, x, 0)
    raise TypeError(part)


def _thick(kit, row):
    return is_thick(kit, getattr(row, "fingers", ()))


def _place(kit, drawing, block, widths=None):
    """Draw the floorplan's parts left to right; widths, where given, is the least gap after each part."""
    gap = kit.rule("nwell.space")
    rows = []
    for index, name in enumerate(block.floorplan):
        part = block.part(name)

        # a dry run measures how far the part reaches left of where its first finger starts
        scratch = kdb.Layout()
        scratch.dbu = drawing.layout.dbu
        trial = _draw_part(Drawing(kit, scratch, "trial"), block, part, 0)

        # wider well spacing on both sides of a thick-oxide row
        x_next = 0
        if rows:
            least = kit.rule("nwell.thick_space") if _thick(kit, rows[-1]) or _thick(kit, trial) else gap
            x_next = rows[-1].outline.x2 + max(least, widths[index - 1] if widths else 0)
        rows.append(_draw_part(drawing, block, part, x_next - trial.outline.x1))
    return rows


def _gap_columns(kit, block, rows, plan):
    """Each gap's bridge nets in pin order, their slots, and the width that the gap needs for them."""
    half, pitch = column_pitch(kit)
    order = list(dict.fromkeys(pin.net for row in rows for pin in row.pins))
    gaps = []
    for index in range(len(rows)):
        nets = [net for net in order if plan.get(net) == index]
        slots, count = column_slots(nets, block.quiet)
        space = kit.rule("lower.space")
        gaps.append((slots, 2 * space + 2 * half + (count - 1) * pitch if count else 0))
    return gaps


def draw_block(kit, layout, block, labels=True):
    """Draw the block as a new cell of layout; returns the drawing, its rows and its channels. A composite's own
    devices are drawn without port labels, since the composite labels only its own ports."""
    gap = kit.rule("nwell.space")

    # A first placement gives each net's pins. Every net with pins in both channels then takes its bridge column in
    # the gap between rows, or past the last row, that adds the least track, and the gaps widen to hold them.
    scratch = kdb.Layout()
    scratch.dbu = layout.dbu
    planned = _place(kit, Drawing(kit, scratch, "plan"), block)
    candidates = [(left.outline.x2 + right.outline.x1) // 2 for left, right in zip(planned, planned[1:])]
    candidates.append(planned[-1].outline.x2 + gap)
    plan = plan_bridges([pin for row in planned for pin in row.pins], candidates)
    gaps = _gap_columns(kit, block, planned, plan)
    drawing = Drawing(kit, layout, block.name)
    rows = _place(kit, drawing, block, [width for _, width in gaps[:-1]])

    core = rows[0].outline
    for row in rows[1:]:
        core = core.union(row.outline)
    channels = Channels(drawing, core, rails=(block.supply, block.ground), quiet=block.quiet)
    half, pitch = column_pitch(kit)
    bridges = {}
    for index, (slots, _) in enumerate(gaps):
        start = rows[index].outline.x2 + (kit.rule("lower.space") + half if index < len(rows) - 1 else gap)
        for net, slot in slots.items():
            bridges[net] = kit.snap(start + slot * pitch)
    pins = [pin for row in rows for pin in row.pins]
    channels.route(pins, bridges)
    for port in block.ports if labels else ():
        shape = channels.port_shape(port)
        end = Rect(shape.x1, shape.y1, shape.x1 + shape.height, shape.y2)
        drawing.port("upper", end, port)
    return drawing, rows, channels

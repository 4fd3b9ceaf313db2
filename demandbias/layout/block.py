"""A block's layout from its description: rows left to right, channels above and below, ports labelled."""

import klayout.db as kdb

from ..circuits.description import PAIRS, Cluster, Group, Resistor
from .drawing import Drawing, LayoutError, Rect
from .mirror import draw_cluster, draw_mirror, is_thick
from .pair import draw_common_centroid, draw_interdigitated
from .route import Channels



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
    raise TypeError(part)


def _thick(kit, row):
    return is_thick(kit, getattr(row, "fingers", ()))


def draw_block(kit, layout, block, labels=True):
    """Draw the block as a new cell of layout; returns the drawing and its rows. A composite's own devices are
    drawn without port labels, since the composite labels only its own ports."""
    drawing = Drawing(kit, layout, block.name)
    gap = kit.rule("nwell.space")
    rows, x_next = [], 0
    for name in block.floorplan:
        part = block.part(name)

        # a dry run measures how far the part reaches left of where its first finger starts
        scratch = kdb.Layout()
        scratch.dbu = layout.dbu
        trial = _draw_part(Drawing(kit, scratch, "trial"), block, part, 0)

        # wider well spacing on both sides of a thick-oxide row
        if rows and (_thick(kit, rows[-1]) or _thick(kit, trial)):
            x_next = rows[-1].outline.x2 + kit.rule("nwell.thick_space")
        x = x_next - trial.outline.x1
        row = _draw_part(drawing, block, part, x)
        rows.append(row)
        x_next = row.outline.x2 + gap

    core = rows[0].outline
    for row in rows[1:]:
        core = core.union(row.outline)
    channels = Channels(drawing, core, rails=(block.supply, block.ground))
    pins = [pin for row in rows for pin in row.pins]
    channels.route(pins, core.x2 + gap)
    for port in block.ports if labels else ():
        shape = channels.port_shape(port)
        end = Rect(shape.x1, shape.y1, shape.x1 + shape.height, shape.y2)
        drawing.port("upper", end, port)
    return drawing, rows, channels

"""Matched pairs of two devices: the interdigitated row and the cross-coupled quad, each with dummies in a guard ring.

Every finger keeps its own diffusion, as in the mirror rows, so A and B alternate at the finger pitch rather than on
one shared strip. The quad turns its lower row over, drains outwards, and gathers the sources between the rows.
"""

import klayout.db as kdb

from .contacts import via
from .drawing import Drawing, LayoutError, Rect
from .dummy import draw_dummy
from .mirror import DUMMY, Row, _clearance, _ring_around
from .mos import FingerShape, Pin, draw_finger
from .ring import ring_width

TERMINALS = ("gate", "source", "drain")


def _pattern(a, b, count):
    return [(a, b, b, a)[index % 4] for index in range(count)]


def interdigitated_order(a, b, fingers):
    """A B B A repeated along one row.

    Each block of four has both centroids at its own centre. An odd count has no such order, because the column
    numbers 0 to 2n - 1 add up to n (2n - 1), which is then odd and cannot be split equally between A and B.
    """
    if fingers % 2:
        raise LayoutError(f"an interdigitated pair needs an even finger count per device, not {fingers}")
    return _pattern(a, b, 2 * fingers)


def quad_order(a, b, fingers):
    """Lower row A B B A repeated, upper row its complement.

    Every column then holds one finger of each device, so the x centroids agree whatever the column spacing, and
    every row holds half of each device, which sets the y centroids together. An odd count cannot be halved.
    """
    if fingers % 2:
        raise LayoutError(f"a common-centroid quad needs an even finger count per device, not {fingers}")
    lower = _pattern(a, b, fingers)
    return [lower, [b if device == a else a for device in lower]]


def _names(name, nets, fingers, dummies):
    if len(nets) != 2:
        raise LayoutError(f"pair {name} needs exactly two devices, not {len(nets)}")
    for device, terminals in nets.items():
        missing = [terminal for terminal in TERMINALS if not terminals.get(terminal)]
        if missing:
            raise LayoutError(f"pair {name}: device {device} has no {', '.join(missing)} net")
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"pair {name} has {fingers} fingers per device; it needs at least one")
    if dummies < 1:
        raise LayoutError(f"pair {name}: a matched row needs a dummy at each end")
    return list(nets)


def _tap(kit, role):
    return "n" if kit.device(role)["polarity"] == "p" else "p"


def draw_interdigitated(drawing, name, role, width, length, fingers, nets, rail, x, y, dummies=1):
    """A and B fingers alternating in one row at one pitch, dummies at both ends, in a guard ring.

    nets maps each of the two devices to its gate, source and drain. Every finger keeps its own pins: sources leave
    downwards, gates and drains upwards.
    """
    kit = drawing.kit
    a, b = _names(name, nets, fingers, dummies)
    shape = FingerShape(kit, role, width, [length])
    order = [DUMMY] * dummies + interdigitated_order(a, b, fingers) + [DUMMY] * dummies
    row = Row(name)
    columns = []
    for column, device in enumerate(order):
        x_column = x + column * shape.pitch
        if device is DUMMY:
            finger, pins = draw_dummy(drawing, shape, x_column, y, rail, 0, 1, None)
            row.pins += pins
        else:
            terminals = nets[device]
            finger = draw_finger(drawing, shape, x_column, y, _finger_nets(terminals))
            row.pins += [Pin(terminals["gate"], finger.gate_pads[0], "up"),
                         Pin(terminals["source"], finger.source_pad, "down"),
                         Pin(terminals["drain"], finger.drain_pad, "up")]
        columns.append((device, finger))
    row.rows = [columns]
    row.fingers = list(columns)
    row.ring = _ring_around(drawing, row.fingers, _tap(kit, role), rail)
    row.pins += row.ring.pins
    return row


def _finger_nets(terminals, flipped=False):
    ends = ("drain", "source") if flipped else ("source", "drain")
    return {"source": terminals[ends[0]], "drain": terminals[ends[1]], "gates": [terminals["gate"]]}


def _reach(kit, shape, half):
    """How far a finger's lower metal, links to its pads included, reaches left and right of its diffusion."""
    scratch = kdb.Layout()
    scratch.dbu = kit.dbu
    finger = draw_finger(Drawing(kit, scratch, "reach"), shape, 0, 0, {"source": "s", "drain": "d", "gates": ["g"]})
    pads = [finger.source_pad, finger.drain_pad, *finger.gate_pads]
    left = -min(min(pad.x1, pad.cx - half) for pad in pads)
    right = max(max(pad.x2, pad.cx + half) for pad in pads) - shape.width
    return left, right


def draw_common_centroid(drawing, name, role, width, length, fingers, nets, rail, x, y, dummies=1):
    """The cross-coupled quad: two rows in complementary A B B A order, a tap bar between them, in a guard ring.

    The lower row is drawn with source and drain exchanged, so both rows send drains and gates to their own channel
    and face each other with their sources. A common source is one lower-metal strap over the bar. Separate sources
    keep that strap for B and give A two upper-metal straps, one on each side of it, so that no link crosses another
    net in its own metal. The sources rise to the channels between the two middle columns, whose step widens where
    the pitch leaves the riser too little room. Every column holds one finger of each device, so the wider step
    moves neither centroid.
    """
    kit = drawing.kit
    rule = drawing.rule
    a, b = _names(name, nets, fingers, dummies)
    shape = FingerShape(kit, role, width, [length])
    half = rule("via.size") // 2 + rule("lower.via_enclosure")
    space = rule("lower.space")
    lower, upper = quad_order(a, b, fingers)

    # column positions, with room for the riser after the left half
    left, right = _reach(kit, shape, half)
    split = dummies + fingers // 2
    riser = kit.snap(x + (split - 1) * shape.pitch + shape.width + right + space + half)
    after = max(x + split * shape.pitch, kit.snap(riser + half + space + left))
    xs = [x + column * shape.pitch if column < split else after + (column - split) * shape.pitch
          for column in range(fingers + 2 * dummies)]

    # lower row, tap bar, upper row
    row = Row(name)
    ends = [DUMMY] * dummies
    _quad_row(drawing, row, shape, xs, y, ends + lower + ends, nets, rail, split, "down")
    first = row.rows[0][0][1]
    clearance = _clearance(kit, shape.thick)
    bar = first.extent.y2 + clearance
    upper_y = bar + ring_width(kit) + clearance + first.diff.y1 - first.extent.y1
    _quad_row(drawing, row, shape, xs, upper_y, ends + upper + ends, nets, rail, split, "up")
    row.ring = _ring_around(drawing, row.fingers, _tap(kit, role), rail, [bar])
    row.pins += row.ring.pins

    # inner ends of the dummies tied out to the ring's straps. The tie passes close to the dummies' gate pads on a
    # short finger, so each gate pad is joined to it rather than left a notch away.
    for index, columns in enumerate(row.rows):
        for ends, strap in ((columns[:dummies], row.ring.straps[0]), (columns[-dummies:], row.ring.straps[1])):
            pads = [finger.drain_pad if index == 0 else finger.source_pad for _, finger in ends]
            tie = Rect(min(strap.x1, *(pad.x1 for pad in pads)), pads[0].y1, max(strap.x2, *(pad.x2 for pad in pads)), pads[0].y2)
            drawing.box("lower", tie, rail)
            for _, finger in ends:
                gate = finger.gate_pads[0]
                drawing.box("lower", Rect(gate.x1, min(gate.y1, tie.y1), gate.x2, max(gate.y2, tie.y2)), rail)

    row.pins += _sources(drawing, row, nets, a, b, bar + kit.snap(ring_width(kit) // 2), riser)
    return row


def _quad_row(drawing, row, shape, xs, y, order, nets, rail, split, outward):
    """One row of the quad. Drains and gates leave outwards; the lower row is turned over, so its drains face down."""
    flipped = outward == "down"
    columns = []
    for column, name in enumerate(order):
        terminals = {"gate": rail, "source": rail, "drain": rail} if name is DUMMY else nets[name]
        finger = draw_finger(drawing, shape, xs[column], y, _finger_nets(terminals, flipped))
        outer = finger.source_pad if flipped else finger.drain_pad
        row.pins += [Pin(terminals["gate"], finger.gate_pads[0], outward), Pin(terminals["drain"], outer, outward)]
        columns.append((name, finger))
    row.rows.append(columns)
    row.fingers += columns

    # implant and thick oxide carried across the gap, so that the row stays one region
    x1, x2 = columns[split - 1][1].diff.x2, columns[split][1].diff.x1
    device = shape.device
    drawing.box(device["implant"], Rect(x1, y - shape.implant, x2, y + shape.height + shape.implant))
    if device.get("thick_oxide"):
        oxide = drawing.rule("thick_oxide.enclosure")
        drawing.box("thick_oxide", Rect(x1, y - oxide, x2, y + shape.height + oxide))


def _sources(drawing, row, nets, a, b, middle, riser):
    """Links from the inner end of every active finger to its source strap, and the pins of the risers."""
    kit = drawing.kit
    rule = drawing.rule
    half = rule("via.size") // 2 + rule("lower.via_enclosure")
    landing = rule("via.size") + 2 * rule("lower.via_end_enclosure")
    track = rule("via.size") + 2 * rule("upper.via_enclosure")
    end = rule("via.size") // 2 + rule("upper.via_end_enclosure")
    strap_net, upper_net = nets[b]["source"], nets[a]["source"]

    # A's straps stand one lower-metal space off B's, on the side of the row that they serve
    offset = kit.snap(half + rule("lower.space") + landing / 2)
    heights = {0: middle - offset, 1: middle + offset}
    inner = []
    for index, columns in enumerate(row.rows):
        for device, finger in columns:
            if device is not DUMMY:
                inner.append((nets[device]["source"], finger.drain_pad if index == 0 else finger.source_pad, index))

    spans = {0: [riser], 1: [riser]}
    for net, pad, index in inner:
        target = middle
        if net != strap_net:
            target = heights[index]
            via(drawing, pad.cx, target, net)
            spans[index].append(pad.cx)
        drawing.box("lower", Rect(pad.cx - half, pad.cy, pad.cx + half, target), net)
    xs = [pad.cx for net, pad, _ in inner if net == strap_net] + [riser]
    strap = drawing.box("lower", Rect(min(xs) - half, middle - half, max(xs) + half, middle + half), strap_net)
    if upper_net == strap_net:
        return [Pin(strap_net, strap, "up", riser)]

    for index, y in heights.items():
        drawing.box("upper", Rect(min(spans[index]) - end, y - track // 2, max(spans[index]) + end, y + track // 2), upper_net)
    drawing.box("upper", Rect(riser - track // 2, heights[0], riser + track // 2, heights[1]), upper_net)
    via(drawing, riser, heights[1], upper_net)
    start = Rect(riser - half, heights[1] - landing // 2, riser + half, heights[1] + landing // 2)
    return [Pin(upper_net, start, "up", riser), Pin(strap_net, strap, "down", riser)]

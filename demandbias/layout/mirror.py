"""Rows of unit fingers: the common-centroid mirror with dummies, and plain clusters of single devices."""

from dataclasses import dataclass, field

from .drawing import LayoutError, Rect
from .dummy import draw_dummy, dummy_nets
from .mos import FingerShape, Pin, draw_finger
from .ring import draw_ring, ring_width

DUMMY = None


@dataclass
class Row:
    """Fingers drawn side by side inside one guard ring, with the pins they leave for the router."""

    name: str
    fingers: list = field(default_factory=list)  # (device name or None for a dummy, Finger)
    rows: list = field(default_factory=list)  # the same fingers, one list a row
    pins: list = field(default_factory=list)
    ring: object = None

    @property
    def outline(self):
        return self.ring.well if self.ring.well is not None else self.ring.outer


def centroid_order(counts):
    """A row order of fingers whose halves mirror each other, so that every device's centroid is the row's centre.

    counts maps device name to finger count, in the order of the description. At most one device may have an
    odd count; its odd finger takes the centre.
    """
    if not counts:
        raise LayoutError("a matched row needs at least one device")
    for name, count in counts.items():
        if count < 1:
            raise LayoutError(f"device {name} has {count} fingers; a matched device needs at least one")
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise LayoutError(f"only one device of a common-centroid row may have an odd finger count, not {', '.join(odd)}")
    half = {name: count // 2 for name, count in counts.items()}
    slots = sum(half.values())
    placed = dict.fromkeys(half, 0)
    left = []
    for slot in range(slots):
        # the device that lags its even share of the half row the most goes next
        def lag(name):
            return half[name] * (slot + 1) / slots - placed[name]
        name = max((name for name in half if placed[name] < half[name]), key=lag)
        placed[name] += 1
        left.append(name)
    return left + odd + left[::-1]


def _finger_row(drawing, shapes, names, nets_of, x, y):
    """Fingers side by side; where neighbours differ in shape, the next one's poly head sets the step."""
    fingers = []
    for index, (shape, name) in enumerate(zip(shapes, names)):
        fingers.append((name, draw_finger(drawing, shape, x, y, nets_of(name))))
        following = shapes[index + 1] if index + 1 < len(shapes) else shape
        x += shape.pitch + following.left - shape.left
    return fingers


def _clearance(kit, thick):
    """Space between the fingers' outline (implant and poly heads included) and the inside of their ring."""
    if thick:
        return max(kit.rule("diff.thick_space"), kit.rule("local.space"), kit.rule("implant.thick_enclosure"))
    return max(kit.rule("diff.space"), kit.rule("local.space"), kit.rule("implant.enclosure"))


def is_thick(kit, fingers):
    return any(kit.device(finger.role).get("thick_oxide") for _, finger in fingers)


def _ring_around(drawing, fingers, polarity, rail, bars=()):
    extent = fingers[0][1].extent
    for _, finger in fingers[1:]:
        extent = extent.union(finger.extent)
    thick = is_thick(drawing.kit, fingers)
    return draw_ring(drawing, extent.grown(_clearance(drawing.kit, thick)), polarity, rail, bars, thick)


def draw_mirror(drawing, name, role, width, lengths, counts, nets, gate_nets, rail, dummies, x, y):
    """The unit-finger mirror: every device a count of identical fingers, in common centroid, dummies at both ends.

    nets maps each device to its source and drain nets. All devices share the gate nets, one per gate of the
    stack, which lower-metal straps join across the active fingers. A stack of two gates is drawn as two rows, the
    source-side gate below, with a tap bar between them, so that no diffusion lies far from a tap; each finger's
    two halves are joined in the lower metal across the bar.
    """
    kit = drawing.kit
    rule = drawing.rule
    if len(gate_nets) != len(lengths):
        raise LayoutError(f"mirror {name}: {len(lengths)} gates but {len(gate_nets)} gate nets")
    if len(lengths) > 2:
        raise LayoutError(f"mirror {name}: a stack of more than two gates has no route for its middle strap")
    if dummies < 1:
        raise LayoutError(f"mirror {name}: a matched row needs a dummy at each end")
    shapes = [FingerShape(kit, role, width, [length]) for length in lengths]
    order = [DUMMY] * dummies + centroid_order(counts) + [DUMMY] * dummies
    clearance = _clearance(kit, shapes[0].thick)
    implant = shapes[0].implant
    band = ring_width(kit)
    stack = len(lengths)

    # finger numbers per device, in placement order, name the inner nodes as the netlist does
    numbers, seen = [], {}
    for device in order:
        seen[device] = seen.get(device, 0) + 1
        numbers.append(seen[device])

    def inner(column):
        return f"{name + '_dummy' if order[column] is DUMMY else order[column]}_{numbers[column]}_s"

    def nets_of(column, index):
        device = order[column]
        if device is DUMMY:
            return dummy_nets(rail, index, stack, inner(column))
        source = nets[device]["source"] if index == 0 else f"{inner(column)}{index}"
        drain = nets[device]["drain"] if index == stack - 1 else f"{inner(column)}{index + 1}"
        return {"source": source, "drain": drain, "gates": [gate_nets[index]]}

    row = Row(name)
    bars, row_y = [], y
    for index, shape in enumerate(shapes):
        columns = []
        for column, device in enumerate(order):
            x_column = x + column * shape.pitch
            if device is DUMMY:
                finger, pins = draw_dummy(drawing, shape, x_column, row_y, rail, index, stack, inner(column))
                row.pins += pins
            else:
                finger = draw_finger(drawing, shape, x_column, row_y, nets_of(column, index))
            columns.append((device, finger))
        row.rows.append(columns)
        row.fingers += columns
        if index < stack - 1:
            bar = row_y + shape.height + implant + clearance
            bars.append(bar)
            row_y = bar + band + clearance + implant

    # each finger's halves joined across the tap bar
    half = rule("via.size") // 2 + rule("lower.via_enclosure")
    for lower, upper in zip(row.rows, row.rows[1:]):
        for column, ((_, below), (_, above)) in enumerate(zip(lower, upper)):
            link = Rect(below.drain_pad.cx - half, below.drain_pad.cy, below.drain_pad.cx + half, above.source_pad.cy)
            drawing.box("lower", link, nets_of(column, 0)["drain"])

    # gate straps across the active fingers; the lower row's gate leaves downwards, the upper row's upwards
    for index, (columns, net) in enumerate(zip(row.rows, gate_nets)):
        active = [finger for device, finger in columns if device is not DUMMY]
        pads = [finger.gate_pads[0] for finger in active]
        direction = "down" if index == 0 else "up"
        strap = _strap(drawing, active[0], pads)
        if strap is None:
            row.pins += [Pin(net, pad, direction) for pad in pads]
        else:
            drawing.box("lower", strap, net)
            row.pins.append(Pin(net, active[len(active) // 2].gate_pads[0], direction))

    for index, columns in enumerate(row.rows):
        for column, (device, finger) in enumerate(columns):
            if device is DUMMY:
                continue
            if index == 0:
                row.pins.append(Pin(nets_of(column, 0)["source"], finger.source_pad, "down"))
            if index == stack - 1:
                row.pins.append(Pin(nets_of(column, index)["drain"], finger.drain_pad, "up"))

    tap = "n" if kit.device(role)["polarity"] == "p" else "p"
    row.ring = _ring_around(drawing, row.fingers, tap, rail, bars)
    row.pins += row.ring.pins
    return row


def _strap(drawing, finger, pads):
    """The gate strap across a row at its pads' height, or as thin as a via's landing where a pad grown for its area
    would come too close to the source and drain pads that it crosses. A gate too short for either gets no strap,
    and each finger's gate then drops to the channel on its own."""
    space = drawing.rule("lower.space")
    pad = pads[0]
    if pad.y1 - finger.source_pad.y2 < space or finger.drain_pad.y1 - pad.y2 < space:
        half = drawing.rule("local_via.size") // 2 + drawing.rule("lower.local_via_enclosure")
        pad = Rect(pad.x1, pad.cy - half, pad.x2, pad.cy + half)
        if pad.y1 - finger.source_pad.y2 < space or finger.drain_pad.y1 - pad.y2 < space:
            return None
    return Rect(pads[0].x1, pad.y1, pads[-1].x2, pad.y2)


def draw_cluster(drawing, name, devices, rail, polarity, x, y):
    """Single devices of one polarity side by side in one ring, each finger with its own pins.

    devices is a list of (device name, role, width, length, fingers, nets) with one gate each.
    """
    kit = drawing.kit
    shapes, names, nets = [], [], {}
    for device, role, width, length, count, device_nets in devices:
        shape = FingerShape(kit, role, width, [length])
        shapes += [shape] * count
        names += [device] * count
        nets[device] = {"source": device_nets["source"], "drain": device_nets["drain"], "gates": [device_nets["gate"]]}
    row = Row(name)
    row.fingers = _finger_row(drawing, shapes, names, lambda device: nets[device], x, y)
    for device, finger in row.fingers:
        row.pins.append(Pin(nets[device]["gates"][0], finger.gate_pads[0], "up"))
        row.pins.append(Pin(nets[device]["source"], finger.source_pad, "down"))
        row.pins.append(Pin(nets[device]["drain"], finger.drain_pad, "up"))
    row.ring = _ring_around(drawing, row.fingers, polarity, rail)
    row.pins += row.ring.pins
    return row

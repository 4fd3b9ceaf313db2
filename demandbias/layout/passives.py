"""High-value poly resistor strings: straight bars joined at alternate ends in the local metal, so the current snakes."""

from dataclasses import dataclass, field

from .contacts import cut_positions, local_to_lower
from .drawing import LayoutError, Rect
from .mos import Pin


@dataclass
class String:
    name: str
    bars: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    outline: Rect = None
    fingers: list = field(default_factory=list)
    ring: object = None


def _head(drawing, spec, x0, width, edge, downwards):
    """Contact one head of a bar whose body ends at edge; returns the head's poly length and its local-metal shape.

    A slot head is one long contact that starts at the body's end. A row head is one row of square contacts at a
    fixed distance from the body, which on SG13G2 is both the least and the most that the salicide block allows.
    """
    rule = drawing.rule
    end = rule("local.contact_end_enclosure")
    sign = -1 if downwards else 1
    if spec["head"] == "slot":
        slot, length = rule("resistor.slot_width"), rule("resistor.slot_length")
        left = x0 + (width - slot) // 2
        drawing.box("contact", Rect(left, edge, left + slot, edge + sign * length))
        return length + end, Rect(x0, edge - sign * end, x0 + width, edge + sign * (length + end))
    gap, cut = rule("resistor.contact_gap"), rule("contact.size")
    near = edge + sign * gap
    region = Rect(x0 + rule("contact.poly_enclosure"), near, x0 + width - rule("contact.poly_enclosure"), near + sign * cut)
    for cut_rect in cut_positions(drawing.kit, region, cut, rule("contact.space")):
        drawing.box("contact", cut_rect)
    return gap + cut + rule("contact.poly_end_enclosure"), Rect(x0, near - sign * end, x0 + width, near + sign * (cut + end))


def draw_resistor(drawing, resistor, ground, x, y):
    """Draw resistor's bars side by side from (x, y); port a is the first bar's lower head."""
    kit = drawing.kit
    rule = drawing.rule
    spec = kit.resistors[resistor.role]
    width, length, count = resistor.width, resistor.length, resistor.segments
    if width not in spec["models"]:
        raise LayoutError(f"{resistor.name}: {resistor.role} is drawn only at widths {sorted(spec['models'])} nm")
    if length < spec["min_l"]:
        raise LayoutError(f"{resistor.name}: a bar of {length} nm is shorter than {spec['min_l']} nm")

    # bar gap: poly and local-metal spacing, facing head slots, and the kit's own resistor spacing
    gap = max(rule("poly.space"), rule("local.space"), rule("resistor.bar_space"))
    if spec["head"] == "slot":
        gap = max(gap, rule("resistor.slot_space") - (width - rule("resistor.slot_width")))
    pitch = width + gap
    string = String(resistor.name)
    heads = []
    for index in range(count):
        x0 = x + index * pitch
        head, lower = _head(drawing, spec, x0, width, y, downwards=True)
        _, upper = _head(drawing, spec, x0, width, y + length, downwards=False)
        drawing.box("poly", Rect(x0, y - head, x0 + width, y + length + head))
        string.bars.append(drawing.box("resistor_body", Rect(x0, y, x0 + width, y + length)))
        heads.append((lower, upper))

    # local-metal heads, each bar joined to the next at alternate ends
    nets = [resistor.a] + [f"{resistor.name}_{index}" for index in range(1, count)] + [resistor.b]
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        drawing.box("local", heads[index][side].union(heads[index + 1][side]), nets[index + 1])
    last_free = 1 if count % 2 else 0
    drawing.box("local", heads[0][0], resistor.a)
    drawing.box("local", heads[-1][last_free], resistor.b)

    # markers and implants over the whole string, or over its body rows only
    span = Rect(x, y - head, x + (count - 1) * pitch + width, y + length + head)
    outline = span
    for layer, enclosure, reach in spec["markers"]:
        grow = rule(enclosure)
        shape = span.grown(grow) if reach == "string" else Rect(span.x1 - grow, y, span.x2 + grow, y + length)
        if layer == "resistor_marker":
            grow_x = kit.snap(max(0, rule("resistor.marker_width") - shape.width) / 2)
            grow_y = kit.snap(max(0, rule("resistor.marker_width") - shape.height) / 2)
            shape = shape.grown(grow_x, grow_y)
        drawing.box(layer, shape)
        outline = outline.union(shape)
    string.outline = outline.grown(rule("resistor.space"))

    # ports: lower-metal pads over the free heads
    ends = [(resistor.a, heads[0][0], "down"), (resistor.b, heads[-1][last_free], "up" if last_free else "down")]
    for net, rect, direction in ends:
        pad_region = Rect(rect.x1, rect.cy - rule("local_via.size"), rect.x2, rect.cy + rule("local_via.size"))
        pad = local_to_lower(drawing, pad_region, net, horizontal=False)
        string.pins.append(Pin(net, pad, direction))
    return string

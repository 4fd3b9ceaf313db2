"""High-value poly resistor strings: straight bars joined at alternate ends in li, so the current snakes."""

from dataclasses import dataclass, field

from .contacts import li_to_met1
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
    slot, slot_length, end = rule("licon.1b"), rule("licon.1c"), rule("li.5")
    head = slot_length + end

    # bar gap: poly and li spacing, the facing head slots, and the resistor's spacing to other poly
    gap = max(rule("poly.2"), rule("li.3"), rule("licon.2c") - (width - slot), rule("poly.9"))
    pitch = width + gap
    string = String(resistor.name)
    heads = []
    for index in range(count):
        x0 = x + index * pitch
        drawing.box("poly", Rect(x0, y - head, x0 + width, y + length + head))
        body = drawing.box("poly_res", Rect(x0, y, x0 + width, y + length))
        string.bars.append(body)
        left = x0 + (width - slot) // 2
        drawing.box("licon", Rect(left, y - slot_length, left + slot, y))
        drawing.box("licon", Rect(left, y + length, left + slot, y + length + slot_length))
        heads.append((Rect(x0, y - head, x0 + width, y + end), Rect(x0, y + length - end, x0 + width, y + length + head)))

    # li heads, each bar joined to the next at alternate ends
    nets = [resistor.a] + [f"{resistor.name}_{index}" for index in range(1, count)] + [resistor.b]
    for index in range(count - 1):
        side = 1 if index % 2 == 0 else 0
        drawing.box("li", heads[index][side].union(heads[index + 1][side]), nets[index + 1])
    last_free = 1 if count % 2 else 0
    drawing.box("li", heads[0][0], resistor.a)
    drawing.box("li", heads[-1][last_free], resistor.b)

    # markers and implants over the whole string
    span = Rect(x, y - head, x + (count - 1) * pitch + width, y + length + head)
    drawing.box("npc", span.grown(rule("rpm.5")))
    drawing.box("psdm", span.grown(rule("rpm.4")))
    marker = span.grown(rule("rpm.3"))
    grow_x = kit.snap(max(0, rule("urpm.1a") - marker.width) / 2)
    grow_y = kit.snap(max(0, rule("urpm.1a") - marker.height) / 2)
    marker = drawing.box("urpm", marker.grown(grow_x, grow_y))
    string.outline = marker.grown(rule("poly.9"))

    # ports: metal-1 pads over the free heads
    ends = [(resistor.a, heads[0][0], "down"), (resistor.b, heads[-1][last_free], "up" if last_free else "down")]
    for net, rect, direction in ends:
        pad_region = Rect(rect.x1, rect.cy - rule("ct.1"), rect.x2, rect.cy + rule("ct.1"))
        pad = li_to_met1(drawing, pad_region, net, horizontal=False)
        string.pins.append(Pin(net, pad, direction))
    return string

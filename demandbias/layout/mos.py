"""The unit finger: one contacted diffusion strip with one gate, or a stack of gates in series."""

from dataclasses import dataclass, field

from .contacts import cuts, li_to_met1, met1_pad
from .drawing import LayoutError, Rect


@dataclass
class Pin:
    """A metal-1 pad that the channel router joins to its net's track."""

    net: str
    pad: Rect
    direction: str  # "up" or "down"
    x: int = None

    def __post_init__(self):
        if self.x is None:
            self.x = self.pad.cx


@dataclass
class Finger:
    role: str
    width: int
    lengths: list
    diff: Rect
    gates: list = field(default_factory=list)
    source_pad: Rect = None
    drain_pad: Rect = None
    gate_pads: list = field(default_factory=list)
    extent: Rect = None

    @property
    def centre(self):
        """Gate-area centroid of the finger, in nm."""
        area = sum(gate.width * gate.height for gate in self.gates)
        x = sum(gate.cx * gate.width * gate.height for gate in self.gates) / area
        y = sum(gate.cy * gate.width * gate.height for gate in self.gates) / area
        return x, y


class FingerShape:
    """Fixed dimensions of a finger of one role, width and gate stack, all from the kit's rules."""

    def __init__(self, kit, role, width, lengths):
        device = kit.device(role)
        if not lengths:
            raise LayoutError("a finger needs at least one gate")
        for length in lengths:
            if not device["min_l"] <= length <= device["max_l"]:
                raise LayoutError(f"gate length {length} nm is outside {device['min_l']} to {device['max_l']} nm for {role}")
        if width < max(device["min_w"], kit.rule("difftap.2")):
            raise LayoutError(f"finger width {width} nm is under the transistor width rule of {role}")
        if width % kit.grid or any(length % kit.grid for length in lengths):
            raise LayoutError(f"finger sizes must lie on the {kit.grid} nm grid")
        self.kit, self.role, self.width, self.lengths = kit, role, width, list(lengths)
        self.device = device
        rule = kit.rule
        cut = rule("licon.1")

        # source and drain ends
        self.end = kit.snap(max(rule("licon.5c") + cut + rule("licon.11"), rule("poly.7")))

        # poly head: the contact keeps the p+ diff spacing on both roles so every finger has one shape
        self.head_gap = max(rule("licon.14"), rule("licon.9"))
        self.head = self.head_gap + cut + rule("licon.8a")
        self.left = self.head
        self.right = rule("poly.8")
        self.height = 2 * self.end + sum(lengths) + rule("poly.2") * (len(lengths) - 1)
        self.pitch = kit.snap(self.width + self.right + rule("poly.2") + self.left)

        # gate contact pads must not touch within a stack
        pad_half = met1_pad(kit, Rect(0, 0, cut, cut), horizontal=False).height // 2
        starts = self.gate_starts()
        for lower, upper, low_len, up_len in zip(starts, starts[1:], lengths, lengths[1:]):
            if (upper + up_len // 2) - (lower + low_len // 2) < 2 * pad_half + rule("m1.2"):
                raise LayoutError("gates of a stack are too short for a contact head each")

    def gate_starts(self):
        starts, y = [], self.end
        for length in self.lengths:
            starts.append(y)
            y += length + self.kit.rule("poly.2")
        return starts


def draw_finger(drawing, shape, x, y, nets):
    """Draw a finger with its diffusion's lower left corner at (x, y).

    nets holds "source", "drain" and "gates" (one net per gate, source side first).
    """
    rule = drawing.rule
    device = shape.device
    width, height = shape.width, shape.height
    cut = rule("licon.1")
    diff = drawing.box("diff", Rect(x, y, x + width, y + height))
    implant = rule("nsdm.enc")
    drawing.box(device["implant"], Rect(x - implant, y - implant, x + width + implant, y + height + implant))
    finger = Finger(shape.role, width, shape.lengths, diff)

    # gates and their contact heads
    for start, length, net in zip(shape.gate_starts(), shape.lengths, nets["gates"]):
        gy1, gy2 = y + start, y + start + length
        drawing.box("poly", Rect(x - shape.head, gy1, x + width + shape.right, gy2))
        finger.gates.append(Rect(x, gy1, x + width, gy2))
        centre = (gy1 + gy2) // 2
        cx2 = x - shape.head_gap
        contact = drawing.box("licon", Rect(cx2 - cut, centre - cut // 2, cx2, centre + cut // 2))
        enclosure = rule("licon.8")
        drawing.box("poly", Rect(x - shape.head, contact.y1 - enclosure, contact.x2 + enclosure, contact.y2 + enclosure))
        npc = rule("licon.15")
        drawing.box("npc", contact.grown(npc))
        li = drawing.box("li", Rect(contact.x1 - rule("li.5"), contact.y1, contact.x2 + rule("li.5"), contact.y2), net)
        pad = li_to_met1(drawing, li, net, horizontal=False)
        finger.gate_pads.append(pad)

    # source and drain contacts
    for which, y1 in (("source", y), ("drain", y + height - shape.end)):
        y_cut = y1 + rule("licon.5c") if which == "source" else y + height - rule("licon.5c") - cut
        region = Rect(x + rule("licon.5a"), y_cut, x + width - rule("licon.5a"), y_cut + cut)
        placed = cuts(drawing, "licon", region, "licon.1", "licon.2")
        li_rect = Rect(placed[0].x1, y_cut - rule("li.5"), placed[-1].x2, y_cut + cut + rule("li.5"))
        net = nets[which]
        drawing.box("li", li_rect, net)
        pad = li_to_met1(drawing, li_rect, net)
        setattr(finger, f"{which}_pad", pad)

    finger.extent = Rect(x - shape.left, y - implant, x + width + shape.right, y + height + implant)
    return finger

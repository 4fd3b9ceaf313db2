"""The unit finger: one contacted diffusion strip with one gate, or a stack of gates in series."""

from dataclasses import dataclass, field

from .contacts import cut_positions, local_stack, local_to_lower, lower_pad
from .drawing import LayoutError, Rect


@dataclass
class Pin:
    """A lower-metal pad that the channel router joins to its net's track."""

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
        self.thick = bool(device.get("thick_oxide"))
        if width < max(device["min_w"], kit.rule("gate.thick_min_width" if self.thick else "gate.min_width")):
            raise LayoutError(f"finger width {width} nm is under the transistor width rule of {role}")
        if width % kit.grid or any(length % kit.grid for length in lengths):
            raise LayoutError(f"finger sizes must lie on the {kit.grid} nm grid")
        self.kit, self.role, self.width, self.lengths = kit, role, width, list(lengths)
        self.device = device
        rule = kit.rule
        self.implant = rule("implant.thick_enclosure" if self.thick else "implant.enclosure")
        self.gate_space = rule("gate.thick_space" if self.thick else "poly.space")
        cut = rule("contact.size")

        # source and drain ends. Below a certain gate length the local metal over the two contact rows would come
        # closer than its spacing rule, so the rows move away from the gate.
        span = sum(lengths) + self.gate_space * (len(lengths) - 1)
        crowded = rule("local.space") + 2 * rule("local.contact_end_enclosure") - span
        contact_gap = max(rule("contact.gate_space"), -(-crowded // 2))
        self.end = kit.snap(max(rule("contact.diff_end_enclosure") + cut + contact_gap, rule("gate.diff_extension")))

        # poly head: the contact keeps the p+ diff spacing on both roles so every finger has one shape
        self.head_gap = max(rule("poly_contact.diff_space"), rule("poly_contact.pdiff_space"))
        self.head_gap = max(self.head_gap, self._pad_clearance())
        self.head = self.head_gap + cut + rule("contact.poly_end_enclosure")
        self.left = self.head
        self.right = rule("gate.endcap")
        self.height = 2 * self.end + span
        self.pitch = kit.snap(self.width + self.right + rule("poly.space") + self.left)

        # gate contact pads must not touch within a stack
        via = rule("local_via.size")
        pad_half = lower_pad(kit, Rect(0, 0, via, via), horizontal=False).height // 2
        starts = self.gate_starts()
        for lower, upper, low_len, up_len in zip(starts, starts[1:], lengths, lengths[1:]):
            if (upper + up_len // 2) - (lower + low_len // 2) < 2 * pad_half + rule("lower.space"):
                raise LayoutError("gates of a stack are too short for a contact head each")

    def _pad_clearance(self):
        """Smallest poly head gap that keeps the gate's pad and drop clear of the source and drain pads.

        On kits whose lower metal has a large area rule the source and drain pads of a narrow finger outgrow the
        diffusion, so the gate contact moves out.
        """
        rule = self.kit.rule
        cut = rule("contact.size")
        source_pad = local_stack(self.kit, self.contact_row(0, 0, "source")[1])[2]
        end = rule("local.contact_end_enclosure")
        gate_local = Rect(-cut // 2 - end, -cut // 2, cut // 2 + end, cut // 2)
        gate_pad = local_stack(self.kit, gate_local, horizontal=False)[2]
        drop = rule("via.size") // 2 + rule("lower.via_enclosure")
        return self.kit.snap(max(gate_pad.x2, drop) + rule("lower.space") - source_pad.x1 - cut // 2)

    def contact_row(self, x, y, which):
        """The contacts and the local-metal shape over them at the source or drain end of a finger at (x, y)."""
        rule = self.kit.rule
        cut = rule("contact.size")
        end = rule("contact.diff_end_enclosure")
        y_cut = y + end if which == "source" else y + self.height - end - cut
        side = rule("contact.diff_enclosure")
        region = Rect(x + side, y_cut, x + self.width - side, y_cut + cut)
        placed = cut_positions(self.kit, region, cut, rule("contact.space"))
        local_end = rule("local.contact_end_enclosure")
        return placed, Rect(placed[0].x1, y_cut - local_end, placed[-1].x2, y_cut + cut + local_end)

    def gate_starts(self):
        starts, y = [], self.end
        for length in self.lengths:
            starts.append(y)
            y += length + self.gate_space
        return starts


def draw_finger(drawing, shape, x, y, nets):
    """Draw a finger with its diffusion's lower left corner at (x, y).

    nets holds "source", "drain" and "gates" (one net per gate, source side first).
    """
    rule = drawing.rule
    device = shape.device
    width, height = shape.width, shape.height
    cut = rule("contact.size")
    diff = drawing.box("diff", Rect(x, y, x + width, y + height))
    implant = shape.implant
    drawing.box(device["implant"], _cover(shape, diff, implant, rule("implant.space")))
    outline = Rect(x - shape.left, y - implant, x + width + shape.right, y + height + implant)
    if shape.thick:
        oxide = drawing.box("thick_oxide", _cover(shape, diff, rule("thick_oxide.enclosure"), rule("thick_oxide.space")))
        outline = outline.union(oxide)
    finger = Finger(shape.role, width, shape.lengths, diff)

    # gates and their contact heads
    for start, length, net in zip(shape.gate_starts(), shape.lengths, nets["gates"]):
        gy1, gy2 = y + start, y + start + length
        drawing.box("poly", Rect(x - shape.head, gy1, x + width + shape.right, gy2))
        finger.gates.append(Rect(x, gy1, x + width, gy2))
        centre = (gy1 + gy2) // 2
        cx2 = x - shape.head_gap
        contact = drawing.box("contact", Rect(cx2 - cut, centre - cut // 2, cx2, centre + cut // 2))
        enclosure = rule("contact.poly_enclosure")

        # a gate shorter than the contact leaves no poly beyond it on the diffusion side, so the head takes the end
        # enclosure there as well as on its far side
        beyond = rule("contact.poly_end_enclosure") if length < cut else enclosure
        drawing.box("poly", Rect(x - shape.head, contact.y1 - enclosure, contact.x2 + beyond, contact.y2 + enclosure))
        drawing.box("poly_contact_mark", contact.grown(rule("poly_contact.mark_enclosure")))
        end = rule("local.contact_end_enclosure")
        local = drawing.box("local", Rect(contact.x1 - end, contact.y1, contact.x2 + end, contact.y2), net)
        pad = local_to_lower(drawing, local, net, horizontal=False)
        finger.gate_pads.append(pad)

    # source and drain contacts
    for which in ("source", "drain"):
        placed, local_rect = shape.contact_row(x, y, which)
        for cut_rect in placed:
            drawing.box("contact", cut_rect)
        net = nets[which]
        drawing.box("local", local_rect, net)
        pad = local_to_lower(drawing, local_rect, net)
        setattr(finger, f"{which}_pad", pad)

    finger.extent = outline
    return finger


def _cover(shape, diff, enclosure, space):
    """A layer that encloses the diffusion. Where neighbours' shapes would stand closer than their spacing rule,
    each fills its whole pitch so that they merge."""
    cover = diff.grown(enclosure)
    if shape.pitch - diff.width - 2 * enclosure < space:
        gap = shape.pitch - diff.width - shape.left - shape.right
        cover = Rect(min(cover.x1, diff.x1 - shape.left - gap // 2), cover.y1,
                     max(cover.x2, diff.x2 + shape.right + gap - gap // 2), cover.y2)
    return cover

"""Junction diodes: one contacted diffusion inside the tap ring that ties the other side of the junction."""

from dataclasses import dataclass, field

from .contacts import cut_positions, local_stack, local_to_lower
from .drawing import LayoutError, Rect
from .mos import Pin
from .ring import draw_ring


@dataclass
class Junction:
    name: str
    diffusion: Rect = None
    pins: list = field(default_factory=list)
    outline: Rect = None
    fingers: list = field(default_factory=list)
    ring: object = None


def _size(kit, diode, which):
    value = getattr(diode, which)
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"diode {diode.name}: its {which} is {value!r}, where a whole number of nm is needed")
    least = kit.snap(kit.rule("contact.size") + 2 * kit.rule("contact.diff_end_enclosure"))
    if value < least:
        raise LayoutError(f"diode {diode.name}: a {which} of {value} nm is under the {least} nm that one contact needs")
    if value % kit.grid:
        raise LayoutError(f"diode {diode.name}: a {which} of {value} nm is off the {kit.grid} nm grid")
    return value


def _contact_grid(drawing, region):
    """Contacts filling a region in rows and columns; a large array takes the kit's wider array spacing."""
    kit = drawing.kit
    size, space = kit.rule("contact.size"), kit.rule("contact.space")

    def grid(space):
        across = cut_positions(kit, Rect(region.x1, region.cy, region.x2, region.cy + 1), size, space)
        up = cut_positions(kit, Rect(region.cx, region.y1, region.cx + 1, region.y2), size, space)
        return [cut.x1 for cut in across], [cut.y1 for cut in up]

    columns, rows = grid(space)
    if len(columns) > 4 and len(rows) > 4:
        columns, rows = grid(max(space, kit.rule("contact.array_space")))
    return [drawing.box("contact", Rect(x, y, x + size, y + size)) for y in rows for x in columns]


def draw_diode(drawing, diode, ground, x, y):
    """Draw diode's junction with its lower left corner at (x, y), inside a ring that ties the well or substrate.

    An n+ junction in the substrate has a p+ tap ring on its anode, which must be the ground, and a p+ junction has
    its own n-well with an n+ tap ring on its cathode. The junction leaves one pin upwards.
    """
    kit = drawing.kit
    rule = drawing.rule
    if diode.role not in kit.diodes:
        raise LayoutError(f"diode {diode.name}: kit {kit.name} has no diode {diode.role!r}")
    kind = kit.diodes[diode.role]["kind"]
    width, length = _size(kit, diode, "width"), _size(kit, diode, "length")
    if width * length < rule("diff.min_area"):
        raise LayoutError(f"diode {diode.name}: {width} by {length} nm is under the diffusion's least area")
    if kind == "n_in_substrate":
        if diode.anode != ground:
            raise LayoutError(f"diode {diode.name}: its anode is the substrate, so it must be {ground}, not {diode.anode}")
        net, ring_net, implant, polarity = diode.cathode, diode.anode, "n_implant", "p"
    elif kind == "p_in_well":
        net, ring_net, implant, polarity = diode.anode, diode.cathode, "p_implant", "n"
    else:
        raise LayoutError(f"diode {diode.name}: no primitive draws a diode of kind {kind!r}")

    # junction, its implant and its marker
    junction = Junction(diode.name)
    diffusion = drawing.box("diff", Rect(x, y, x + width, y + length))
    junction.diffusion = diffusion
    drawing.box(implant, diffusion.grown(rule("diode.implant_enclosure")))
    drawing.box("diode_marker", diffusion)

    # contacts, local metal and the pad
    placed = _contact_grid(drawing, diffusion.grown(-rule("contact.diff_end_enclosure")))
    end = rule("local.contact_end_enclosure")
    local = Rect(placed[0].x1 - end, placed[0].y1 - end, placed[-1].x2 + end, placed[-1].y2 + end)
    drawing.box("local", local, net)
    landing, _, pad = local_stack(kit, local)
    local_to_lower(drawing, local, net)
    junction.pins.append(Pin(net, pad, "up"))

    # Ring around the junction. Both implants must fit between the two diffusions, with the kit's space from an
    # implant to unlike diffusion, and the junction's metal keeps its spacing to the ring's.
    reach = rule("diode.implant_space")
    if kit.has_layer(implant):
        reach += rule("diode.implant_enclosure")
    if kit.has_layer("p_implant" if polarity == "p" else "n_implant"):
        reach += rule("tap.implant_enclosure")
    inner = diffusion.grown(kit.snap(max(rule("diff.space"), reach)))
    inner = inner.union((landing or local).grown(rule("local.space"))).union(pad.grown(rule("lower.space")))
    junction.ring = draw_ring(drawing, inner, polarity, ring_net)
    junction.pins += junction.ring.pins
    junction.outline = junction.ring.well if junction.ring.well is not None else junction.ring.outer
    return junction

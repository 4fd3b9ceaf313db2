"""Guard ring: a closed tap ring, contacted all round, strapped in the lower metal to its rail on both sides."""

from dataclasses import dataclass, field

from .contacts import cuts
from .drawing import Rect
from .mos import Pin


@dataclass
class Ring:
    net: str
    polarity: str
    outer: Rect
    inner: Rect
    well: Rect = None
    straps: list = field(default_factory=list)
    pins: list = field(default_factory=list)


def ring_width(kit):
    return kit.snap(kit.rule("contact.size") + 2 * kit.rule("contact.tap_end_enclosure"))


def draw_ring(drawing, inner, polarity, net, bars=(), thick_oxide=False):
    """Draw a ring just outside the rectangle inner, with optional tap bars across it between rows.

    polarity "n" draws an n+ tap ring in an nwell that covers the ring and all it encloses (for PMOS),
    "p" a p+ tap ring on the substrate (for NMOS). bars lists the lower edge of each bar, which is as wide as
    the ring's sides. A ring around thick-oxide fingers lies in thick oxide itself, together with its well.
    """
    kit = drawing.kit
    rule = drawing.rule
    band = ring_width(kit)
    outer = inner.grown(band)
    sides = {
        "bottom": Rect(outer.x1, outer.y1, outer.x2, inner.y1),
        "top": Rect(outer.x1, inner.y2, outer.x2, outer.y2),
        "left": Rect(outer.x1, inner.y1, inner.x1, inner.y2),
        "right": Rect(inner.x2, inner.y1, outer.x2, inner.y2),
    }
    for index, y in enumerate(bars):
        sides[f"bar{index}"] = Rect(inner.x1, y, inner.x2, y + band)
    implant = "n_implant" if polarity == "n" else "p_implant"
    enclosure = rule("tap.implant_enclosure")
    ring = Ring(net, polarity, outer, inner)
    for name, side in sides.items():
        drawing.box("tap", side)
        drawing.box("local", side, net)

        # keep cuts off the corners, which the top and bottom bands already contact
        if name in ("left", "right") or name.startswith("bar"):
            space = rule("contact.space")
            region = Rect(side.x1, side.y1 + space, side.x2, side.y2 - space)
            if name.startswith("bar"):
                region = Rect(side.x1 + space, side.y1, side.x2 - space, side.y2)
        else:
            end = rule("contact.tap_end_enclosure")
            region = Rect(side.x1 + end, side.y1, side.x2 - end, side.y2)
        cuts(drawing, "contact", region, "contact.size", "contact.space")
    drawing.box(implant, Rect(outer.x1 - enclosure, outer.y1 - enclosure, outer.x2 + enclosure, inner.y1 + enclosure))
    drawing.box(implant, Rect(outer.x1 - enclosure, inner.y2 - enclosure, outer.x2 + enclosure, outer.y2 + enclosure))
    drawing.box(implant, Rect(outer.x1 - enclosure, outer.y1 - enclosure, inner.x1 + enclosure, outer.y2 + enclosure))
    drawing.box(implant, Rect(inner.x2 - enclosure, outer.y1 - enclosure, outer.x2 + enclosure, outer.y2 + enclosure))

    for name, side in sides.items():
        if name.startswith("bar"):
            drawing.box(implant, side.grown(enclosure))

    # lower-metal straps on the left and right bands, which also carry the rail to the routing channels
    for name in ("left", "right"):
        side = sides[name]
        column = Rect(side.x1, outer.y1, side.x2, outer.y2)
        space = rule("local_via.space") + rule("local.via_end_enclosure")
        cuts(drawing, "local_via", Rect(column.x1, column.y1 + space, column.x2, column.y2 - space), "local_via.size", "local_via.space")
        strap = drawing.box("lower", column, net)
        ring.straps.append(strap)
        ring.pins += [Pin(net, strap, "up"), Pin(net, strap, "down")]

    if polarity == "n":
        enclosure = rule("nwell.thick_tap_enclosure" if thick_oxide else "nwell.tap_enclosure")
        ring.well = drawing.box("nwell", outer.grown(enclosure))

    # Thick oxide covers the whole ring and its well, since the taps would otherwise sit too close to its edge and
    # the gaps between fingers are narrower than its spacing. SKY130 also wants every HV well inside hvi (hvnwell.9).
    if thick_oxide:
        covered = ring.well if ring.well is not None else outer
        drawing.box("thick_oxide", covered.grown(rule("thick_oxide.enclosure")))
    return ring

"""Guard ring: a closed tap ring, contacted all round, strapped in metal 1 to its rail on both sides."""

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
    return kit.snap(kit.rule("licon.1") + 2 * kit.rule("licon.7"))


def draw_ring(drawing, inner, polarity, net, bars=()):
    """Draw a ring just outside the rectangle inner, with optional tap bars across it between rows.

    polarity "n" draws an n+ tap ring in an nwell that covers the ring and all it encloses (for PMOS),
    "p" a p+ tap ring on the substrate (for NMOS). bars lists the lower edge of each bar, which is as wide as
    the ring's sides.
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
    implant = "nsdm" if polarity == "n" else "psdm"
    enclosure = rule("nsdm.enc")
    ring = Ring(net, polarity, outer, inner)
    for name, side in sides.items():
        drawing.box("tap", side)
        drawing.box("li", side, net)

        # keep cuts off the corners, which the top and bottom bands already contact
        if name in ("left", "right") or name.startswith("bar"):
            region = Rect(side.x1, side.y1 + rule("licon.2"), side.x2, side.y2 - rule("licon.2"))
            if name.startswith("bar"):
                region = Rect(side.x1 + rule("licon.2"), side.y1, side.x2 - rule("licon.2"), side.y2)
        else:
            region = Rect(side.x1 + rule("licon.7"), side.y1, side.x2 - rule("licon.7"), side.y2)
        cuts(drawing, "licon", region, "licon.1", "licon.2")
    drawing.box(implant, Rect(outer.x1 - enclosure, outer.y1 - enclosure, outer.x2 + enclosure, inner.y1 + enclosure))
    drawing.box(implant, Rect(outer.x1 - enclosure, inner.y2 - enclosure, outer.x2 + enclosure, outer.y2 + enclosure))
    drawing.box(implant, Rect(outer.x1 - enclosure, outer.y1 - enclosure, inner.x1 + enclosure, outer.y2 + enclosure))
    drawing.box(implant, Rect(inner.x2 - enclosure, outer.y1 - enclosure, outer.x2 + enclosure, outer.y2 + enclosure))

    for name, side in sides.items():
        if name.startswith("bar"):
            drawing.box(implant, side.grown(enclosure))

    # metal-1 straps on the left and right bands, which also carry the rail to the routing channels
    for name in ("left", "right"):
        side = sides[name]
        column = Rect(side.x1, outer.y1, side.x2, outer.y2)
        cuts(drawing, "mcon", Rect(column.x1, column.y1 + rule("ct.2"), column.x2, column.y2 - rule("ct.2")), "ct.1", "ct.2")
        strap = drawing.box("met1", column, net)
        ring.straps.append(strap)
        ring.pins += [Pin(net, strap, "up"), Pin(net, strap, "down")]

    if polarity == "n":
        ring.well = drawing.box("nwell", outer.grown(rule("difftap.10")))
    return ring

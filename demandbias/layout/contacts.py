"""Contact rows and the small stacks that join diffusion, poly, li and metal."""

from .drawing import LayoutError, Rect


def _row(start, stop, size, space):
    """Positions of as many cuts as fit between start and stop, centred."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        raise LayoutError(f"no room for a {size} nm cut between {start} and {stop}")
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2
    return [first + index * (size + space) for index in range(count)]


def cuts(drawing, layer, region, size_rule, space_rule):
    """Fill a region with square cuts on the kit's grid, in a row along its longer side."""
    size, space = drawing.rule(size_rule), drawing.rule(space_rule)
    grid = drawing.kit.grid
    placed = []
    if region.width >= region.height:
        y = region.cy - size // 2
        for x in _row(region.x1, region.x2, size, space):
            x = (x // grid) * grid
            placed.append(drawing.box(layer, Rect(x, y, x + size, y + size)))
    else:
        x = region.cx - size // 2
        for y in _row(region.y1, region.y2, size, space):
            y = (y // grid) * grid
            placed.append(drawing.box(layer, Rect(x, y, x + size, y + size)))
    return placed


def li_to_met1(drawing, li_rect, net, horizontal=True):
    """mcon cuts along an li shape and a metal-1 pad over them that meets the area rule."""
    placed = cuts(drawing, "mcon", li_rect, "ct.1", "ct.2")
    span = Rect(min(cut.x1 for cut in placed), min(cut.y1 for cut in placed), max(cut.x2 for cut in placed), max(cut.y2 for cut in placed))
    return drawing.box("met1", met1_pad(drawing.kit, span, horizontal), net)


def met1_pad(kit, span, horizontal=True):
    """The metal-1 pad over a span of mcon cuts: enclosed on all sides, more at the ends, and no smaller than the area rule."""
    side, end = kit.rule("m1.4"), kit.rule("m1.5")
    if horizontal:
        pad = Rect(span.x1 - side, span.y1 - end, span.x2 + side, span.y2 + end)
    else:
        pad = Rect(span.x1 - end, span.y1 - side, span.x2 + end, span.y2 + side)
    grow = kit.grid
    while pad.width * pad.height < kit.rule("m1.6"):
        if pad.width >= pad.height:
            pad = Rect(pad.x1, pad.y1 - grow, pad.x2, pad.y2 + grow)
        else:
            pad = Rect(pad.x1 - grow, pad.y1, pad.x2 + grow, pad.y2)
    return pad


def via1(drawing, x, y, net, met1_net=None):
    """A via1 centred near (x, y) with metal-1 and metal-2 landing pads."""
    size = drawing.rule("via.1a")
    grid = drawing.kit.grid
    x1 = ((x - size // 2) // grid) * grid
    y1 = ((y - size // 2) // grid) * grid
    cut = drawing.box("via1", Rect(x1, y1, x1 + size, y1 + size))
    side1, end1 = drawing.rule("via.4a"), drawing.rule("via.5a")
    side2, end2 = drawing.rule("m2.4"), drawing.rule("m2.5")
    drawing.box("met1", Rect(cut.x1 - side1, cut.y1 - end1, cut.x2 + side1, cut.y2 + end1), met1_net or net)
    drawing.box("met2", Rect(cut.x1 - end2, cut.y1 - side2, cut.x2 + end2, cut.y2 + side2), net)
    return cut

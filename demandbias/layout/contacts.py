"""Contact rows and the small stacks that join diffusion, poly, the local metal and the routing metals."""

from .drawing import LayoutError, Rect


def _row(start, stop, size, space):
    """Positions of as many cuts as fit between start and stop, centred."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        raise LayoutError(f"no room for a {size} nm cut between {start} and {stop}")
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2
    return [first + index * (size + space) for index in range(count)]


def cut_positions(kit, region, size, space):
    """Square cuts on the kit's grid that fill a region, in a row along its longer side."""
    grid = kit.grid
    placed = []
    if region.width >= region.height:
        y = region.cy - size // 2
        for x in _row(region.x1, region.x2, size, space):
            x = (x // grid) * grid
            placed.append(Rect(x, y, x + size, y + size))
    else:
        x = region.cx - size // 2
        for y in _row(region.y1, region.y2, size, space):
            y = (y // grid) * grid
            placed.append(Rect(x, y, x + size, y + size))
    return placed


def cuts(drawing, layer, region, size_rule, space_rule):
    """Fill a region with square cuts on the kit's grid, in a row along its longer side."""
    size, space = drawing.rule(size_rule), drawing.rule(space_rule)
    return [drawing.box(layer, cut) for cut in cut_positions(drawing.kit, region, size, space)]


def local_stack(kit, local_rect, horizontal=True):
    """The shapes that join a local-metal shape to a lower-metal pad: an added local landing (or None), the local vias
    and the pad.

    Where the kit wants the local metal to enclose its vias, or to meet an area, the local shape is widened to a
    landing that does.
    """
    rule = kit.rule
    size = rule("local_via.size")
    side, end = rule("local.via_enclosure"), rule("local.via_end_enclosure")
    region, landing = local_rect, None
    if side or end:
        along = local_rect.width >= local_rect.height
        width, height = (size + 2 * end, size + 2 * side) if along else (size + 2 * side, size + 2 * end)
        grow_x = kit.snap(max(0, width - local_rect.width) / 2)
        grow_y = kit.snap(max(0, height - local_rect.height) / 2)
        grown = local_rect.grown(grow_x, grow_y)
        while grown.width * grown.height < rule("local.min_area"):
            grown = grown.grown(kit.grid, 0) if horizontal else grown.grown(0, kit.grid)
        if (grown.x1, grown.y1, grown.x2, grown.y2) != (local_rect.x1, local_rect.y1, local_rect.x2, local_rect.y2):
            landing = grown
        ends = (end, side) if along else (side, end)
        region = Rect(grown.x1 + ends[0], grown.y1 + ends[1], grown.x2 - ends[0], grown.y2 - ends[1])
    placed = cut_positions(kit, region, size, rule("local_via.space"))
    span = Rect(min(cut.x1 for cut in placed), min(cut.y1 for cut in placed), max(cut.x2 for cut in placed), max(cut.y2 for cut in placed))
    return landing, placed, lower_pad(kit, span, horizontal)


def local_to_lower(drawing, local_rect, net, horizontal=True):
    """Vias along a local-metal shape and a lower-metal pad over them that meets the area rule."""
    landing, placed, pad = local_stack(drawing.kit, local_rect, horizontal)
    if landing is not None:
        drawing.box("local", landing, net)
    for cut in placed:
        drawing.box("local_via", cut)
    return drawing.box("lower", pad, net)


def lower_pad(kit, span, horizontal=True):
    """The lower-metal pad over a span of local vias: enclosed on all sides, more at the ends, and no smaller than the
    area rule. A horizontal pad (over a source or drain) grows sideways to meet the area, so that it keeps its
    distance to the other end of a short finger; a vertical one (over a gate head) grows up and down."""
    side, end = kit.rule("lower.local_via_enclosure"), kit.rule("lower.local_via_end_enclosure")
    if horizontal:
        pad = Rect(span.x1 - side, span.y1 - end, span.x2 + side, span.y2 + end)
    else:
        pad = Rect(span.x1 - end, span.y1 - side, span.x2 + end, span.y2 + side)
    while pad.width * pad.height < kit.rule("lower.min_area"):
        pad = pad.grown(kit.grid, 0) if horizontal else pad.grown(0, kit.grid)
    return pad


def via(drawing, x, y, net, lower_net=None):
    """A via between the routing metals centred near (x, y), with lower and upper landing pads."""
    size = drawing.rule("via.size")
    grid = drawing.kit.grid
    x1 = ((x - size // 2) // grid) * grid
    y1 = ((y - size // 2) // grid) * grid
    cut = drawing.box("via", Rect(x1, y1, x1 + size, y1 + size))
    side1, end1 = drawing.rule("lower.via_enclosure"), drawing.rule("lower.via_end_enclosure")
    side2, end2 = drawing.rule("upper.via_enclosure"), drawing.rule("upper.via_end_enclosure")
    drawing.box("lower", Rect(cut.x1 - side1, cut.y1 - end1, cut.x2 + side1, cut.y2 + end1), lower_net or net)
    drawing.box("upper", Rect(cut.x1 - end2, cut.y1 - side2, cut.x2 + end2, cut.y2 + side2), net)
    return cut

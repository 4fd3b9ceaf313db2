"""MIM capacitor arrays: unit cells on one bottom plate under one cover, both plates brought down to the lower metal."""

import math
from dataclasses import dataclass, field

from .drawing import LayoutError, Rect
from .mos import Pin

# Metals from the block's lower metal up to the cover over the top plate, each with the via that lands on it from
# below. A kit without a riser joins the plate straight to the upper metal.
LADDER = (("lower", None), ("upper", "via"), ("riser", "riser_via"), ("plate", "plate_via"), ("cover", "cover_via"))


@dataclass
class Array:
    name: str
    units: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    outline: Rect = None
    plate: Rect = None


def _enclosures(via):
    """Rule roles of the enclosure of a via by the metal below and the metal above it."""
    if via == "via":
        return "lower.via_end_enclosure", "upper.via_end_enclosure"
    return f"{via}.below_enclosure", f"{via}.above_enclosure"


def _run(start, stop, size, space):
    return max(0, (stop - start + space) // (size + space))


def cut_grid(kit, region, size, space, array_space=0):
    """Square cuts on the kit's grid filling a region in rows and columns, centred. A large array keeps the wider
    space that some kits ask of arrays of more than three rows and three columns."""
    columns, rows = _run(region.x1, region.x2, size, space), _run(region.y1, region.y2, size, space)
    if columns > 3 and rows > 3 and array_space > space:
        space = array_space
        columns, rows = _run(region.x1, region.x2, size, space), _run(region.y1, region.y2, size, space)
    if columns < 1 or rows < 1:
        raise LayoutError(f"no room for a {size} nm cut in {region}")
    pitch = size + space
    x0 = region.x1 + (region.width - columns * pitch + space) // 2 // kit.grid * kit.grid
    y0 = region.y1 + (region.height - rows * pitch + space) // 2 // kit.grid * kit.grid
    return [Rect(x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size)
            for row in range(rows) for column in range(columns)]


def ladder(kit):
    return [(metal, via) for metal, via in LADDER if kit.has_layer(metal)]


def tower_side(kit):
    """Side of the square via towers: two cuts each way at every level, and no metal under its width or area."""
    rule = kit.rule
    side = rule("cover.min_width")
    for metal, via in ladder(kit):
        side = max(side, math.isqrt(rule(f"{metal}.min_area")) + 1)
        if via:
            below, above = _enclosures(via)
            side = max(side, 2 * max(rule(below), rule(above)) + 2 * rule(f"{via}.size") + rule(f"{via}.space"))
    return kit.snap(side)


def _tower(drawing, rect, net, top_via):
    """Metals and vias over rect from the lower metal up to and including top_via; the metal above that via is
    the caller's."""
    rule = drawing.rule
    for metal, via in ladder(drawing.kit):
        if via:
            below, above = _enclosures(via)
            region = rect.grown(-max(rule(below), rule(above)))
            for cut in cut_grid(drawing.kit, region, rule(f"{via}.size"), rule(f"{via}.space"), rule(f"{via}.array_space")):
                drawing.box(via, cut)
            if via == top_via:
                return
        drawing.box(metal, rect, net)
    raise LayoutError(f"kit {drawing.kit.name} has no via {top_via} in its capacitor stack")


def _check(kit, capacitor):
    rule = kit.rule
    if capacitor.role not in kit.capacitors:
        raise LayoutError(f"{capacitor.name}: kit {kit.name} has no capacitor {capacitor.role!r}")
    if not isinstance(capacitor.units, int) or capacitor.units < 1:
        raise LayoutError(f"{capacitor.name}: {capacitor.units!r} units; an array needs at least one")
    for side in (capacitor.width, capacitor.length):
        if not isinstance(side, int) or side % kit.grid:
            raise LayoutError(f"{capacitor.name}: unit side {side!r} is no whole number of nm on the {kit.grid} nm grid")
        if side < rule("mim.min_width"):
            raise LayoutError(f"{capacitor.name}: unit side of {side} nm is under the MIM width rule "
                              f"{kit.rule_name('mim.min_width')} of {rule('mim.min_width')} nm")
    if rule("mim.max_area") and capacitor.width * capacitor.length > rule("mim.max_area"):
        raise LayoutError(f"{capacitor.name}: a unit of {capacitor.width} by {capacitor.length} nm exceeds the MIM area "
                          f"rule {kit.rule_name('mim.max_area')}")


def draw_capacitor(drawing, capacitor, ground, x, y):
    """Draw capacitor's unit cells in rows from (x, y), the lower left corner of the first unit's top plate.

    The bottom plate leaves upward through a via tower on its top edge, the top plate downward through its cover
    and a tower below the bottom plate. ground takes no part, since a MIM cell has no body.
    """
    kit = drawing.kit
    rule = drawing.rule
    _check(kit, capacitor)
    width, length = capacitor.width, capacitor.length
    array = Array(capacitor.name)

    # unit cells, as near a square as the count allows
    columns = math.ceil(math.sqrt(capacitor.units))
    gap = rule("mim.space")
    cut_inset = max(rule("mim.mim_via_enclosure"), rule("cover.mim_via_enclosure"))
    for index in range(capacitor.units):
        column, row = index % columns, index // columns
        x0, y0 = x + column * (width + gap), y + row * (length + gap)
        unit = drawing.box("mim", Rect(x0, y0, x0 + width, y0 + length))
        for cut in cut_grid(kit, unit.grown(-cut_inset), rule("mim_via.size"), rule("mim_via.space")):
            drawing.box("mim_via", cut)
        array.units.append(unit)
    span = array.units[0]
    for unit in array.units[1:]:
        span = span.union(unit)

    # bottom plate, with its tower on a strip above the units
    side = tower_side(kit)
    enclosure = rule("plate.mim_enclosure")
    tower_x = kit.snap(span.cx - side // 2)
    bottom_y = span.y2 + max(enclosure, rule("mim.plate_via_space"))
    bottom = Rect(tower_x, bottom_y, tower_x + side, bottom_y + side)
    array.plate = drawing.box("plate", Rect(span.x1 - enclosure, span.y1 - enclosure, span.x2 + enclosure, bottom.y2),
                              capacitor.bottom)
    _tower(drawing, bottom, capacitor.bottom, "plate_via")

    # Top plate: the cover over every unit and a strap down to an island of plate metal clear of the bottom plate.
    # The cover is at least as wide as the strap, because SG13G2's deck reads a step in TopMetal1 that meets a MIM
    # corner as TopMetal1 too close to MIM (MIM.e).
    island_top = array.plate.y1 - rule("plate.space")
    top = Rect(tower_x, island_top - side, tower_x + side, island_top)
    cover = Rect(min(span.x1, top.x1), span.y1, max(span.x2, top.x2), span.y2)
    drawing.box("cover", cover, capacitor.top)
    drawing.box("cover", Rect(top.x1, top.y1, top.x2, span.y1), capacitor.top)
    _tower(drawing, top, capacitor.top, "cover_via")

    array.pins = [Pin(capacitor.top, top, "down"), Pin(capacitor.bottom, bottom, "up")]
    array.outline = array.plate.union(top).union(cover).grown(rule("plate.space"))
    return array

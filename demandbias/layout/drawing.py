"""A cell being drawn on one kit's layer map, in integer nanometres."""

import klayout.db as kdb


class LayoutError(RuntimeError):
    pass


class Rect:
    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((int(x1), int(x2)))
        self.y1, self.y2 = sorted((int(y1), int(y2)))

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def gap(self, other):
        """Edge-to-edge distance, negative when the two overlap."""
        dx = max(other.x1 - self.x2, self.x1 - other.x2)
        dy = max(other.y1 - self.y2, self.y1 - other.y2)
        if dx < 0 and dy < 0:
            return max(dx, dy)
        return max(dx, dy) if min(dx, dy) < 0 else int((dx * dx + dy * dy) ** 0.5)

    def box(self):
        return kdb.Box(self.x1, self.y1, self.x2, self.y2)

    def __repr__(self):
        return f"Rect({self.x1}, {self.y1}, {self.x2}, {self.y2})"


class Drawing:
    """One cell of a layout, with the metal shapes of each net kept for spacing checks while routing."""

    def __init__(self, kit, layout, name):
        self.kit = kit
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.metal = {"local": [], "lower": [], "upper": []}
        self._layers = {}

    def rule(self, name):
        return self.kit.rule(name)

    def _layer(self, role):
        if role not in self._layers:
            found = self.kit.layer(role)
            self._layers[role] = None if found is None else self.layout.layer(*found)
        return self._layers[role]

    def box(self, layer, rect, net=None):
        """Draw rect on a layer role; a role that the kit draws nothing for is skipped."""
        if rect.width <= 0 or rect.height <= 0:
            raise LayoutError(f"empty {layer} box {rect}")
        index = self._layer(layer)
        if index is None:
            return rect
        self.cell.shapes(index).insert(rect.box())
        if layer in self.metal:
            self.metal[layer].append((rect, net))
        return rect

    def label(self, layer, x, y, text):
        if self._layer(layer) is None:
            raise LayoutError(f"kit {self.kit.name} has no label layer for {layer}")
        self.cell.shapes(self._layer(layer)).insert(kdb.Text(text, kdb.Trans(int(x), int(y))))

    def port(self, metal, rect, net):
        """A labelled pin on a metal shape, as the sign-off extraction reads ports."""
        self.label(f"{metal}_label", rect.cx, rect.cy, net)
        pin = f"{metal}_pin"
        if self.kit.has_layer(pin):
            self.box(pin, rect)

    def check_spacing(self, layer, rect, net, rule):
        """Refuse a metal shape closer than its spacing rule to another net's metal."""
        space = self.rule(rule)
        for other, other_net in self.metal[layer]:
            if other_net is None or net is None or other_net == net:
                continue
            if rect.gap(other) < space:
                raise LayoutError(f"{layer} of net {net} at {rect} lies within {space} nm of net {other_net} at {other}")

    def bbox(self):
        box = self.cell.bbox()
        return Rect(box.left, box.bottom, box.right, box.top)

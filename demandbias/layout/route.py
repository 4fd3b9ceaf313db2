"""Channel routing: lower-metal drops from every pin to one upper-metal track per net, above and below the rows."""

from .contacts import via
from .drawing import LayoutError, Rect


class Channels:
    """Track plan for the channels above and below a core, drawn once every pin is known."""

    def __init__(self, drawing, core, rails=()):
        self.drawing = drawing
        self.core = core
        self.rails = set(rails)
        rule = drawing.rule

        # a signal track is exactly a via's upper landing; rails are twice as wide
        self.track = rule("via.size") + 2 * rule("upper.via_enclosure")
        self.rail_track = 2 * self.track
        # rails are wide enough on some kits to need the wide-line spacing
        self.space = max(rule("upper.space"), rule("upper.wide_space"))
        self.margin = 2 * (rule("via.size") + 2 * rule("lower.via_end_enclosure"))
        self.tracks = {"up": {}, "down": {}}

    def width(self, net):
        return self.rail_track if net in self.rails else self.track

    def _plan(self, pins):
        """Give each net one track in each channel that it uses, rails outermost."""
        for direction in ("up", "down"):
            nets = []
            for pin in pins:
                if pin.direction == direction and pin.net not in nets:
                    nets.append(pin.net)
            nets.sort(key=lambda net: net in self.rails)
            if direction == "up":
                y = self.core.y2 + self.margin
                for net in nets:
                    self.tracks[direction][net] = Rect(0, y, 0, y + self.width(net))
                    y += self.width(net) + self.space
            else:
                y = self.core.y1 - self.margin
                for net in nets:
                    self.tracks[direction][net] = Rect(0, y - self.width(net), 0, y)
                    y -= self.width(net) + self.space

    def route(self, pins, bridge_x):
        """Draw every drop and track; nets that use both channels get a bridge column right of bridge_x."""
        drawing = self.drawing
        self._plan(pins)
        spans = {direction: {} for direction in self.tracks}
        half = drawing.rule("via.size") // 2 + drawing.rule("lower.via_enclosure")

        for pin in pins:
            track = self.tracks[pin.direction][pin.net]
            y_via = track.cy
            if pin.direction == "up":
                drop = Rect(pin.x - half, pin.pad.cy, pin.x + half, y_via)
            else:
                drop = Rect(pin.x - half, y_via, pin.x + half, pin.pad.cy)
            drawing.check_spacing("lower", drop, pin.net, "lower.space")
            drawing.box("lower", drop, pin.net)
            via(drawing, pin.x, y_via, pin.net)
            low, high = spans[pin.direction].get(pin.net, (pin.x, pin.x))
            spans[pin.direction][pin.net] = (min(low, pin.x), max(high, pin.x))

        both = [net for net in self.tracks["up"] if net in self.tracks["down"]]
        pitch = 2 * half + drawing.rule("lower.space") + drawing.rule("via.space")
        for index, net in enumerate(both):
            x = drawing.kit.snap(bridge_x + index * pitch)
            top, bottom = self.tracks["up"][net], self.tracks["down"][net]
            column = Rect(x - half, bottom.cy, x + half, top.cy)
            drawing.check_spacing("lower", column, net, "lower.space")
            drawing.box("lower", column, net)
            for direction, track in (("up", top), ("down", bottom)):
                via(drawing, x, track.cy, net)
                low, high = spans[direction][net]
                spans[direction][net] = (min(low, x), max(high, x))

        end = drawing.rule("upper.via_end_enclosure") + drawing.rule("via.size")
        self.drawn = {}
        for direction, nets in spans.items():
            for net, (low, high) in nets.items():
                track = self.tracks[direction][net]
                rect = Rect(low - end, track.y1, high + end, track.y2)
                short = drawing.kit.snap(max(0, drawing.rule("upper.min_area") / track.height - rect.width) / 2)
                rect = rect.grown(short, 0)
                drawing.box("upper", rect, net)
                self.drawn[(direction, net)] = rect
        return self.drawn

    def port_shape(self, net):
        for direction in ("up", "down"):
            if (direction, net) in self.drawn:
                return self.drawn[(direction, net)]
        raise LayoutError(f"port {net} has no track: no device or ring reaches it")

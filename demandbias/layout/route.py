"""Channel routing: metal-1 drops from every pin to one metal-2 track per net, above and below the rows."""

from .contacts import via1
from .drawing import LayoutError, Rect


class Channels:
    """Track plan for the channels above and below a core, drawn once every pin is known."""

    def __init__(self, drawing, core, rails=()):
        self.drawing = drawing
        self.core = core
        self.rails = set(rails)
        rule = drawing.rule

        # a signal track is exactly a via's metal-2 landing; rails are twice as wide
        self.track = rule("via.1a") + 2 * rule("m2.4")
        self.rail_track = 2 * self.track
        self.space = rule("m2.2")
        self.margin = 2 * (rule("via.1a") + 2 * rule("via.5a"))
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
        half = drawing.rule("via.1a") // 2 + drawing.rule("via.4a")

        for pin in pins:
            track = self.tracks[pin.direction][pin.net]
            y_via = track.cy
            if pin.direction == "up":
                drop = Rect(pin.x - half, pin.pad.cy, pin.x + half, y_via)
            else:
                drop = Rect(pin.x - half, y_via, pin.x + half, pin.pad.cy)
            drawing.check_spacing("met1", drop, pin.net, "m1.2")
            drawing.box("met1", drop, pin.net)
            via1(drawing, pin.x, y_via, pin.net)
            low, high = spans[pin.direction].get(pin.net, (pin.x, pin.x))
            spans[pin.direction][pin.net] = (min(low, pin.x), max(high, pin.x))

        both = [net for net in self.tracks["up"] if net in self.tracks["down"]]
        pitch = 2 * half + drawing.rule("m1.2") + drawing.rule("via.2")
        for index, net in enumerate(both):
            x = drawing.kit.snap(bridge_x + index * pitch)
            top, bottom = self.tracks["up"][net], self.tracks["down"][net]
            column = Rect(x - half, bottom.cy, x + half, top.cy)
            drawing.check_spacing("met1", column, net, "m1.2")
            drawing.box("met1", column, net)
            for direction, track in (("up", top), ("down", bottom)):
                via1(drawing, x, track.cy, net)
                low, high = spans[direction][net]
                spans[direction][net] = (min(low, x), max(high, x))

        end = drawing.rule("m2.5") + drawing.rule("via.1a")
        self.drawn = {}
        for direction, nets in spans.items():
            for net, (low, high) in nets.items():
                track = self.tracks[direction][net]
                rect = Rect(low - end, track.y1, high + end, track.y2)
                drawing.box("met2", rect, net)
                self.drawn[(direction, net)] = rect
        return self.drawn

    def port_shape(self, net):
        for direction in ("up", "down"):
            if (direction, net) in self.drawn:
                return self.drawn[(direction, net)]
        raise LayoutError(f"port {net} has no track: no device or ring reaches it")

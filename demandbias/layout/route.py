"""Channel routing: lower-metal drops from every pin to one upper-metal track per net, above and below the rows."""

from .contacts import via
from .drawing import LayoutError, Rect


def column_pitch(kit):
    """Half the width of a bridge column, and the pitch of columns side by side."""
    half = kit.rule("via.size") // 2 + kit.rule("lower.via_enclosure")
    return half, 2 * half + kit.rule("lower.space") + kit.rule("via.space")


def column_slots(nets, quiet=()):
    """Slot of each net's bridge column in one gap, and the slots that the gap needs; a quiet net's column keeps a
    free slot to either side."""
    slots, slot = {}, 0
    for index, net in enumerate(nets):
        if net in quiet and index:
            slot += 1
        slots[net] = slot
        slot += 2 if net in quiet else 1
    return slots, slot


def plan_bridges(pins, candidates):
    """For each net with pins in both channels, the index of the candidate x whose bridge column adds the least
    track to the net's two spans; a tie goes to the rightmost candidate."""
    spans = {}
    for pin in pins:
        sides = spans.setdefault(pin.net, {})
        low, high = sides.get(pin.direction, (pin.x, pin.x))
        sides[pin.direction] = (min(low, pin.x), max(high, pin.x))
    plan = {}
    for net, sides in spans.items():
        if len(sides) < 2:
            continue

        def added(x):
            return sum(max(0, low - x, x - high) for low, high in sides.values())

        plan[net] = min(range(len(candidates)), key=lambda index: (added(candidates[index]), -index))
    return plan


class Channels:
    """Track plan for the channels above and below a core, drawn once every pin is known."""

    def __init__(self, drawing, core, rails=(), quiet=()):
        self.drawing = drawing
        self.core = core
        self.rails = set(rails)
        self.quiet = set(quiet)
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
        """Give each net one track in each channel that it uses, rails outermost. A quiet net's track has an empty
        track on either side, because a long run beside a switching net couples into a high-impedance node."""
        for direction in ("up", "down"):
            nets = []
            for pin in pins:
                if pin.direction == direction and pin.net not in nets:
                    nets.append(pin.net)
            nets.sort(key=lambda net: net in self.rails)
            free = self.track + self.space
            if direction == "up":
                y = self.core.y2 + self.margin
                for index, net in enumerate(nets):
                    if net in self.quiet and index:
                        y += free
                    self.tracks[direction][net] = Rect(0, y, 0, y + self.width(net))
                    y += self.width(net) + self.space + (free if net in self.quiet else 0)
            else:
                y = self.core.y1 - self.margin
                for index, net in enumerate(nets):
                    if net in self.quiet and index:
                        y -= free
                    self.tracks[direction][net] = Rect(0, y - self.width(net), 0, y)
                    y -= self.width(net) + self.space + (free if net in self.quiet else 0)

    def route(self, pins, bridges):
        """Draw every drop and track; a net that uses both channels is joined by a lower-metal column at the x that
        bridges gives it."""
        drawing = self.drawing
        self._plan(pins)
        spans = {direction: {} for direction in self.tracks}
        half, _ = column_pitch(drawing.kit)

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
        for net in both:
            if net not in bridges:
                raise LayoutError(f"net {net} uses both channels and has no bridge column")
            x = bridges[net]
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

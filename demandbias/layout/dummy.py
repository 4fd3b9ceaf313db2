"""Dummy fingers: the same finger as the row's, with gate, source and drain on the rail, at each end of a row."""

from .mos import Pin, draw_finger


def dummy_nets(rail, index, stack, inner):
    """Nets of the gate of a dummy stack at height index; only the inner nodes between its gates stay apart."""
    source = rail if index == 0 else f"{inner}{index}"
    drain = rail if index == stack - 1 else f"{inner}{index + 1}"
    return {"source": source, "drain": drain, "gates": [rail]}


def draw_dummy(drawing, shape, x, y, rail, index, stack, inner):
    """One dummy finger of row index of a stack, and the pins that tie it to the rail."""
    finger = draw_finger(drawing, shape, x, y, dummy_nets(rail, index, stack, inner))
    pins = [Pin(rail, finger.gate_pads[0], "down" if index == 0 else "up")]
    if index == 0:
        pins.append(Pin(rail, finger.source_pad, "down"))
    if index == stack - 1:
        pins.append(Pin(rail, finger.drain_pad, "up"))
    return finger, pins

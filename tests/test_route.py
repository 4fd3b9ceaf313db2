from demandbias.layout.drawing import Rect
from demandbias.layout.mos import Pin
from demandbias.layout.route import column_slots, plan_bridges


def pin(net, x, direction):
    return Pin(net, Rect(x - 5, 0, x + 5, 10), direction, x)


def test_bridge_goes_where_it_adds_least_track():
    pins = [pin("a", 0, "up"), pin("a", 10, "up"), pin("a", 30, "down"), pin("a", 40, "down")]
    assert plan_bridges(pins, [5, 20, 50]) == {"a": 1}
    assert plan_bridges(pins, [50, 20, 5]) == {"a": 1}


def test_bridge_tie_goes_right_and_one_channel_needs_none():
    pins = [pin("a", 0, "up"), pin("a", 40, "up"), pin("a", 10, "down"), pin("a", 30, "down"), pin("b", 5, "up")]
    assert plan_bridges(pins, [15, 25]) == {"a": 1}


def test_quiet_columns_keep_a_free_slot_either_side():
    assert column_slots(["a", "b", "c"]) == ({"a": 0, "b": 1, "c": 2}, 3)
    assert column_slots(["a", "q", "c"], quiet=("q",)) == ({"a": 0, "q": 2, "c": 4}, 5)
    assert column_slots(["q", "r"], quiet=("q", "r")) == ({"q": 0, "r": 3}, 5)
    assert column_slots([]) == ({}, 0)

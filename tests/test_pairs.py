import copy
import json
from fractions import Fraction

import klayout.db as kdb
import pytest

from demandbias.build import intent
from demandbias.circuits import rcd
from demandbias.circuits.description import Block, DescriptionError, Device, Group
from demandbias.kits import KitError, load
from demandbias.layout import pair
from demandbias.layout.block import _draw_part, draw_block
from demandbias.layout.drawing import Drawing, LayoutError
from demandbias.layout.mos import FingerShape, draw_finger

KINDS = ("interdigitated", "common_centroid")

PARTS = {name: ("control_n", "control_p", "power_n", "power_p") for name in ("sky130", "sg13g2")}
WIDTH, LENGTH = 2000, 1000


def pair_block(kit, kind, part="control_n", fingers=4, sources=("tail", "tail"), gates=("ga", "gb"), dummies=1):
    """Two devices with their own drains, alone in a block, every net of theirs a port."""
    role = kit.part(part)
    rail = "vdd" if kit.device(role)["polarity"] == "p" else "vss"
    devices = [Device("ma", role, WIDTH, (LENGTH,), (gates[0],), sources[0], "da", fingers),
               Device("mb", role, WIDTH, (LENGTH,), (gates[1],), sources[1], "db", fingers)]
    ports = tuple(dict.fromkeys(("da", "db", *gates, *sources)))
    group = Group("pair", ("ma", "mb"), rail, dummies, kind=kind)
    return Block(f"pair_{kind}", ports, "vdd", "vss", devices, [], [group], [], ("pair",))


def write_pair(kit, block, path):
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    draw_block(kit, layout, block.validate(kit))
    layout.write(str(path))
    return path


# Reading the GDS back

def extract(path, kit):
    """Every transistor that KLayout's own extraction finds in the GDS, as (source, gate, drain) net names and the
    gate's boxes in database units."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(role):
        return l2n.make_layer(layout.layer(*kit.layer(role)), role)

    diff, poly = layer("diff"), layer("poly")
    gate, source_drain = poly & diff, diff - poly
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": source_drain, "G": gate, "P": poly})

    # conductors, contact to top metal, and the port labels
    metals = [layer(role) for role in ("contact", "local", "local_via", "lower", "via", "upper")]
    for conductor in (poly, source_drain, *metals):
        l2n.connect(conductor)
    l2n.connect(poly, metals[0])
    l2n.connect(source_drain, metals[0])
    for lower, upper in zip(metals, metals[1:]):
        l2n.connect(lower, upper)
    l2n.connect(metals[-1], l2n.make_text_layer(layout.layer(*kit.layer("upper_label")), "upper_label"))
    l2n.extract_netlist()

    found = []
    for device in l2n.netlist().circuit_by_name(top.name).each_device():
        nets = tuple(device.net_for_terminal(terminal) for terminal in ("S", "G", "D"))
        gate_id = device.device_class().terminal_id("G")
        reference = next(terminal for terminal in nets[1].each_terminal()
                         if terminal.device().id() == device.id() and terminal.terminal_id() == gate_id)
        boxes = [polygon.bbox() for region in l2n.shapes_of_terminal(reference).values() for polygon in region.each()]
        names = tuple(net.name or net.expanded_name() for net in nets)
        found.append((names, boxes))
    return found


def sort_devices(found, block):
    """A's and B's gate boxes, told apart by their labelled nets, and the dummies, whose terminals share one net."""
    fingers = {device.name: [] for device in block.devices}
    dummies = []
    for (source, gate, drain), boxes in found:
        matches = [device.name for device in block.devices
                   if device.gates[0] == gate and {source, drain} == {device.source, device.drain}]
        if len(matches) == 1:
            fingers[matches[0]] += boxes
        elif source == gate == drain and not matches:
            dummies += boxes
        else:
            raise AssertionError(f"a transistor with source {source}, gate {gate} and drain {drain} is no finger of the pair")
    return fingers, dummies


def centroid(boxes):
    """Gate-area centroid of a device, exact, in database units."""
    if not boxes:
        raise ValueError("a device with no gate has no centroid")
    if any(box.width() <= 0 or box.height() <= 0 for box in boxes):
        raise ValueError("a gate with no area")
    area = sum(box.width() * box.height() for box in boxes)
    x = Fraction(sum(box.width() * box.height() * (box.left + box.right) for box in boxes), 2 * area)
    y = Fraction(sum(box.width() * box.height() * (box.bottom + box.top) for box in boxes), 2 * area)
    return x, y


def check_centroids(first, second, tolerance=1):
    """Both devices' centroids, or AssertionError where they lie more than tolerance apart in x or in y."""
    a, b = centroid(first), centroid(second)
    offset = max(abs(a[0] - b[0]), abs(a[1] - b[1]))
    if offset > tolerance:
        raise AssertionError(f"centroids {tuple(map(float, a))} and {tuple(map(float, b))} lie {float(offset)} apart")
    return a, b


def drawn_pair(kit, tmp_path, kind, **options):
    block = pair_block(kit, kind, **options)
    path = write_pair(kit, block, tmp_path / f"{block.name}.gds")
    return block, path, sort_devices(extract(path, kit), block)


# Centroids

CASES = [(kit, kind, part, fingers, sources) for kit, parts in PARTS.items() for kind in KINDS for part in parts
         for fingers, sources in ((4, ("tail", "tail")), (2, ("sa", "sb")), (6, ("sa", "sb")))]


@pytest.mark.parametrize("kit_name, kind, part, fingers, sources", CASES)
def test_centroids_of_a_and_b_coincide(tmp_path, kit_name, kind, part, fingers, sources):
    kit = load(kit_name)
    block, path, (devices, dummies) = drawn_pair(kit, tmp_path, kind, part=part, fingers=fingers, sources=sources)
    assert len(devices["ma"]) == len(devices["mb"]) == fingers
    assert len(dummies) == (4 if kind == "common_centroid" else 2)
    assert {box.width() for box in devices["ma"] + devices["mb"] + dummies} == {WIDTH}
    assert {box.height() for box in devices["ma"] + devices["mb"] + dummies} == {LENGTH}
    a, b = check_centroids(devices["ma"], devices["mb"])
    assert a == b


@pytest.mark.parametrize("kind", KINDS)
def test_mirror_load_with_the_diode_first(kit, tmp_path, kind):
    block, path, (devices, dummies) = drawn_pair(kit, tmp_path, kind, gates=("da", "da"), sources=("vss", "vss"))
    assert len(devices["ma"]) == len(devices["mb"]) == 4
    check_centroids(devices["ma"], devices["mb"])


def swap(order, first, second):
    order = list(order)
    order[first], order[second] = order[second], order[first]
    return order


def test_swapped_fingers_fail_the_interdigitated_check(kit, tmp_path, monkeypatch):
    unchanged = pair.interdigitated_order
    monkeypatch.setattr(pair, "interdigitated_order", lambda a, b, fingers: swap(unchanged(a, b, fingers), 0, 1))
    block, path, (devices, dummies) = drawn_pair(kit, tmp_path, "interdigitated")
    with pytest.raises(AssertionError, match="apart"):
        check_centroids(devices["ma"], devices["mb"])


@pytest.mark.parametrize("axis", ["x", "y"])
def test_swapped_fingers_fail_the_quad_check(kit, tmp_path, monkeypatch, axis):
    unchanged = pair.quad_order

    def moved(a, b, fingers):
        lower, upper = unchanged(a, b, fingers)
        if axis == "x":
            return [swap(lower, 0, 1), upper]
        lower[0], upper[0] = upper[0], lower[0]
        return [lower, upper]

    monkeypatch.setattr(pair, "quad_order", moved)
    block, path, (devices, dummies) = drawn_pair(kit, tmp_path, "common_centroid")
    a, b = centroid(devices["ma"]), centroid(devices["mb"])
    moved_axis, kept_axis = (0, 1) if axis == "x" else (1, 0)
    assert a[moved_axis] != b[moved_axis] and a[kept_axis] == b[kept_axis]
    with pytest.raises(AssertionError, match="apart"):
        check_centroids(devices["ma"], devices["mb"])


def boxes_at(*centres):
    return [kdb.Box(x - 1000, y - 500, x + 1000, y + 500) for x, y in centres]


@pytest.mark.parametrize("dx, dy", [(1, 0), (0, 1), (1, 1), (0, 0)])
def test_centroid_check_holds_one_unit_apart(dx, dy):
    check_centroids(boxes_at((0, 0), (4000, 0)), boxes_at((dx, dy), (4000 + dx, dy)))
    check_centroids(boxes_at((dx, dy), (4000 + dx, dy)), boxes_at((0, 0), (4000, 0)))


@pytest.mark.parametrize("dx, dy", [(2, 0), (0, 2), (2, 1), (1, 2), (30, 0), (0, 30)])
def test_centroid_check_fails_past_one_unit_in_either_axis_and_order(dx, dy):
    with pytest.raises(AssertionError, match="apart"):
        check_centroids(boxes_at((0, 0), (4000, 0)), boxes_at((dx, dy), (4000 + dx, dy)))
    with pytest.raises(AssertionError, match="apart"):
        check_centroids(boxes_at((dx, dy), (4000 + dx, dy)), boxes_at((0, 0), (4000, 0)))


def test_centroid_check_just_past_the_limit_by_half_a_unit():
    # one of two fingers moved by 3 units moves its device's centroid by 1.5
    with pytest.raises(AssertionError, match="1.5 apart"):
        check_centroids(boxes_at((0, 0), (4000, 0)), boxes_at((0, 0), (4003, 0)))


def test_centroid_check_refuses_missing_and_empty_gates():
    with pytest.raises(ValueError, match="no gate"):
        check_centroids([], boxes_at((0, 0)))
    with pytest.raises(ValueError, match="no gate"):
        check_centroids(boxes_at((0, 0)), [])
    with pytest.raises(ValueError, match="no area"):
        check_centroids([kdb.Box(0, 0, 0, 500)], boxes_at((0, 0)))


# Dummies and guard ring

def rows_of(devices, dummies):
    """Fingers by row, bottom first, each left to right as (left edge of the gate, "A", "B" or None for a dummy)."""
    placed = [(box, name) for name, boxes in (("A", devices["ma"]), ("B", devices["mb"]), (None, dummies)) for box in boxes]
    rows = {}
    for box, name in placed:
        rows.setdefault(box.center().y, []).append((box.left, name))
    return [sorted(row) for _, row in sorted(rows.items())]


@pytest.mark.parametrize("dummies", [1, 2])
@pytest.mark.parametrize("kind, expected", [
    ("interdigitated", [["A", "B", "B", "A", "A", "B", "B", "A"]]),
    ("common_centroid", [["A", "B", "B", "A"], ["B", "A", "A", "B"]]),
])
def test_order_and_dummies_at_each_row_end(kit, tmp_path, kind, expected, dummies):
    block, path, (devices, dummies_found) = drawn_pair(kit, tmp_path, kind, dummies=dummies)
    rows = rows_of(devices, dummies_found)
    ends = [None] * dummies
    assert [[name for _, name in row] for row in rows] == [ends + names + ends for names in expected]

    # one pitch along each row; the quad widens its centre step where the riser needs room
    for row in rows:
        steps = [right - left for (left, _), (right, _) in zip(row, row[1:])]
        centre = len(steps) // 2
        if kind == "common_centroid":
            assert steps[centre] >= steps[0]
            del steps[centre]
        assert len(set(steps)) == 1


@pytest.mark.parametrize("kind, holes", [("interdigitated", 1), ("common_centroid", 2)])
def test_the_ring_is_closed_round_every_finger(kit, tmp_path, kind, holes):
    block, path, (devices, dummies) = drawn_pair(kit, tmp_path, kind)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    taps = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer("tap")))).merged()
    rings = [polygon for polygon in taps.each() if polygon.holes()]
    assert len(rings) == 1 and rings[0].holes() == holes

    # each opening of the ring, the bar between the quad's rows included, holds one whole row
    gates = kdb.Region()
    for box in [*devices["ma"], *devices["mb"], *dummies]:
        gates.insert(box)
    inside = [gates.inside(kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(hole))))).count() for hole in range(holes)]
    assert sum(inside) == gates.count() == 2 * 4 + 2 * holes
    assert len(set(inside)) == 1


# Refused inputs

def draw_alone(kit, kind, fingers=4, nets=None, dummies=1):
    drawing = Drawing(kit, kdb.Layout(), "alone")
    nets = nets or {"ma": {"gate": "ga", "source": "s", "drain": "da"}, "mb": {"gate": "gb", "source": "s", "drain": "db"}}
    draw = pair.draw_interdigitated if kind == "interdigitated" else pair.draw_common_centroid
    return draw(drawing, "alone", kit.part("control_n"), WIDTH, LENGTH, fingers, nets, "vss", 0, 0, dummies)


@pytest.mark.parametrize("kind", KINDS)
def test_least_finger_count_and_a_row_without_dummies(kit, kind):
    row = draw_alone(kit, kind, fingers=2)
    assert len(row.fingers) == 4 + 2 * len(row.rows)
    with pytest.raises(LayoutError, match="needs a dummy at each end"):
        draw_alone(kit, kind, dummies=0)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("fingers, message", [(0, "0 fingers per device"), (-2, "-2 fingers"), (3, "even finger count"),
                                              (1, "even finger count")])
def test_finger_counts_that_no_order_can_match(kit, kind, fingers, message):
    with pytest.raises(LayoutError, match=message):
        draw_alone(kit, kind, fingers)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("nets, message", [
    ({"ma": {"gate": "ga", "source": "s", "drain": "da"}}, "exactly two devices, not 1"),
    ({"ma": {"gate": "ga", "source": "s", "drain": "da"}, "mb": {"gate": "gb", "source": "s"}}, "mb has no drain"),
    ({"ma": {"gate": "", "source": "s", "drain": "da"}, "mb": {"gate": "gb", "source": "s", "drain": "db"}}, "ma has no gate"),
])
def test_missing_nets_are_refused(kit, kind, nets, message):
    with pytest.raises(LayoutError, match=message):
        draw_alone(kit, kind, nets=nets)


def garbled(kit, change, kind="interdigitated"):
    block = copy.deepcopy(pair_block(kit, kind))
    change(block)
    return block


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("change, message", [
    (lambda block: setattr(block.device("mb"), "width", WIDTH + 10), "mixes fingers; mb differs from ma"),
    (lambda block: setattr(block.device("ma"), "width", WIDTH + 10), "mixes fingers; mb differs from ma"),
    (lambda block: setattr(block.device("mb"), "fingers", 6), "mixes fingers; mb differs from ma"),
    (lambda block: setattr(block.device("mb"), "lengths", (LENGTH + 10,)), "mixes fingers"),
    (lambda block: setattr(block.device("ma"), "fingers", 5), "5 fingers per device"),
    (lambda block: setattr(block.groups[0], "kind", "spiral"), "kind 'spiral', which is none of"),
    (lambda block: setattr(block.groups[0], "members", ("ma",)), "has 1 members; it needs exactly two"),
    (lambda block: setattr(block.groups[0], "members", ()), "has 0 members; it needs exactly two"),
])
def test_garbled_pair_groups_are_refused(kit, kind, change, message):
    with pytest.raises(DescriptionError, match=message):
        garbled(kit, change, kind).validate(kit)


def test_pair_of_stacked_devices_is_refused(kit):
    def stack(block):
        for device in block.devices:
            device.lengths, device.gates = (LENGTH, LENGTH), (device.gates[0], "nb")
    with pytest.raises(DescriptionError, match="stack of 2 gates; a pair takes one"):
        garbled(kit, stack).validate(kit)


def test_unknown_kind_is_refused_when_drawn(kit):
    block = garbled(kit, lambda block: setattr(block.groups[0], "kind", "spiral"))
    with pytest.raises(LayoutError, match="kind 'spiral', which no primitive draws"):
        _draw_part(Drawing(kit, kdb.Layout(), "alone"), block, block.groups[0], 0)


def test_a_mirror_group_still_needs_one_gate_net(kit):
    block = garbled(kit, lambda block: setattr(block.groups[0], "kind", "mirror"))
    with pytest.raises(DescriptionError, match="mixes fingers"):
        block.validate(kit)


# Netlist and intent

@pytest.mark.parametrize("kind, rows", [("interdigitated", 1), ("common_centroid", 2)])
def test_dummies_and_kind_reach_the_netlist_and_intent(kit, kind, rows):
    block = pair_block(kit, kind).validate(kit)
    dummy = block.dummies()[0]
    assert dummy.fingers == 2 * rows and dummy.lengths == (LENGTH,)
    record = json.loads(json.dumps(intent(block, kit)))
    assert [group["kind"] for group in record["groups"]] == [kind]
    assert {device["name"]: device["gates"] for device in record["groups"][0]["devices"]} == {"ma": ["ga"], "mb": ["gb"]}


# Fingers at the kits' limits

@pytest.mark.parametrize("part", ["control_n", "control_p"])
def test_short_gates_keep_the_local_space(kit, part):
    role = kit.part(part)
    device = kit.device(role)
    least = device["min_l"]
    crowded = kit.rule("local.space") + 2 * kit.rule("local.contact_end_enclosure") - 2 * kit.rule("contact.gate_space")
    for length in sorted({max(least, value) for value in (least, crowded - kit.grid, crowded, crowded + kit.grid)}):
        drawing = Drawing(kit, kdb.Layout(), "short")
        draw_finger(drawing, FingerShape(kit, role, device["min_w"], [length]), 0, 0, {"source": "s", "drain": "d", "gates": ["g"]})
        sources = [rect for rect, net in drawing.metal["local"] if net == "s"]
        drains = [rect for rect, net in drawing.metal["local"] if net == "d"]
        assert min(source.gap(drain) for source in sources for drain in drains) >= kit.rule("local.space"), length


@pytest.mark.parametrize("kind", KINDS)
def test_thick_oxide_is_one_region_over_the_ring(sg13g2, tmp_path, kind):
    block = pair_block(sg13g2, kind, part="power_p")
    path = write_pair(sg13g2, block, tmp_path / "power_p.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(role):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*sg13g2.layer(role)))).merged()

    assert region("thick_oxide").count() == 1
    assert (region("tap") - region("thick_oxide")).is_empty()
    gates = region("poly") & region("diff")
    assert region("p_implant").enclosing_check(gates, sg13g2.rule("implant.thick_enclosure")).is_empty()


# The detector's pairs as built

def test_detector_pairs_keep_their_centroids_as_built(kit, tmp_path):
    comp = rcd.describe_comp(kit)
    path = write_pair(kit, comp, tmp_path / "sice_rcdcomp.gds")
    found = extract(path, kit)

    # inner nets carry no label, the resistor's body reads as wire and the extraction may swap source and drain,
    # so each finger is told by its gate and by the terminal that is not the pair's tail
    def fingers(test):
        return [box for (source, gate, drain), boxes in found if test(gate, {source, drain}) for box in boxes]

    def outputs(gate_net):
        return {net for (source, gate, drain), _ in found if gate == gate_net and "tail" in {source, drain}
                for net in (source, drain)} - {"tail"}

    first_stage, mirror = outputs("inp"), outputs("vss")
    assert len(first_stage) == len(mirror) == 1 and first_stage != mirror
    input_a = fingers(lambda gate, ends: gate == "inp" and ends == {"tail"} | first_stage)
    input_b = fingers(lambda gate, ends: gate == "vss" and ends == {"tail"} | mirror)
    load_a = fingers(lambda gate, ends: {gate} == mirror and ends == {"vss"} | mirror)
    load_b = fingers(lambda gate, ends: {gate} == mirror and ends == {"vss"} | first_stage)

    pair, load = comp.device("mp_in_a"), comp.device("mn_load_a")
    assert len(input_a) == len(input_b) == pair.fingers
    assert len(load_a) == len(load_b) == load.fingers
    for first, second in ((input_a, input_b), (load_a, load_b)):
        a, b = check_centroids(first, second)
        assert a == b

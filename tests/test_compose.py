import klayout.db as kdb
import pytest

from demandbias import netlist
from demandbias.circuits.description import Block, Cluster, Composite, DescriptionError, Device
from demandbias.layout.compose import draw_cell
from demandbias.layout.drawing import LayoutError


def inverter(kit, name, ports=("vdd", "vss", "a", "y")):
    n, p = kit.part("control_n"), kit.part("control_p")
    size = kit.device(n)
    width, length = max(size["min_w"], 1000), max(size["min_l"], 500)
    devices = [Device("mn", n, width, (length,), ("a",), "vss", "y"), Device("mp", p, width, (length,), ("a",), "vdd", "y")]
    clusters = [Cluster("cn", ("mn",), "vss"), Cluster("cp", ("mp",), "vdd")]
    return Block(name, ports, "vdd", "vss", devices, [], [], clusters, ("cp", "cn")).validate(kit)


def chain(kit):
    """Two inverters in a row, the first one the composite's own devices."""
    first = inverter(kit, "chain", ("vdd", "vss", "a", "y"))
    second = inverter(kit, "stage")
    wiring = {"vdd": "vdd", "vss": "vss", "a": "y", "y": "out"}
    return Composite("chain", ("vdd", "vss", "a", "out"), [("xstage", second, wiring)], own=first).validate()


def test_cells_come_after_the_cells_they_hold(kit):
    ports = ("vdd", "vss", "a", "out")
    outer = Composite("outer", ports, [("xchain", chain(kit), dict(zip(ports, ports)))]).validate()
    assert [cell.name for cell in outer.cells()] == ["stage", "chain", "outer"]


def test_netlist_holds_own_devices_and_instances(kit):
    text = netlist.subckt(chain(kit), kit)
    lines = text.splitlines()
    assert lines[0] == ".subckt chain vdd vss a out"
    assert sum(line.startswith("Xmn_1 y a vss vss") for line in lines) == 1
    assert "Xstage vdd vss y out stage" in lines


def test_wrong_wiring_and_unreached_ports_are_refused(kit):
    stage = inverter(kit, "stage")
    with pytest.raises(DescriptionError, match="xstage wires a, vdd, vss where stage has ports a, vdd, vss, y"):
        Composite("c", ("vdd",), [("xstage", stage, {"vdd": "vdd", "vss": "vss", "a": "a"})]).validate()
    with pytest.raises(DescriptionError, match="port nowhere reaches no part"):
        Composite("c", ("vdd", "nowhere"), [("xstage", stage, dict(zip(stage.ports, stage.ports)))]).validate()
    with pytest.raises(DescriptionError, match="described as block stage"):
        Composite("c", ("vdd",), [], own=stage).validate()


def test_layout_stacks_the_part_and_joins_shared_nets(kit, tmp_path):
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    cell, ports = draw_cell(kit, layout, chain(kit))
    assert sorted(ports) == ["a", "out", "vdd", "vss"]
    assert [layout.cell(index).name for index in cell.each_child_cell()] == ["stage"]

    # the stage sits above the own devices, and y, vdd and vss each get a column left of both
    instance = next(cell.each_inst()).bbox()
    own_taps = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.layer("tap"))).each()]
    assert instance.bottom > max(box.top for box in own_taps)
    texts = {shape.text.string for shape in cell.shapes(layout.layer(*kit.layer("upper_label"))).each() if shape.is_text()}
    assert {"a", "out", "vdd", "vss"} <= texts
    lower = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.layer("lower"))).each()]
    left = min(min(box.left for box in own_taps), instance.left)
    columns = {box.left for box in lower if box.right < left and box.height() > instance.height()}
    assert len(columns) == 3


def wide_inverter(kit, name):
    """An inverter right of a wide NMOS tied to the rails, so that its pins lie far right in the block."""
    n, p = kit.part("control_n"), kit.part("control_p")
    length = max(kit.device(n)["min_l"], 500)
    devices = [Device("mw", n, 40000, (length,), ("vss",), "vss", "vss"),
               Device("mn", n, 1000, (length,), ("a",), "vss", "y"), Device("mp", p, 1000, (length,), ("a",), "vdd", "y")]
    clusters = [Cluster("cw", ("mw",), "vss"), Cluster("cn", ("mn",), "vss"), Cluster("cp", ("mp",), "vdd")]
    return Block(name, ("vdd", "vss", "a", "y"), "vdd", "vss", devices, [], [], clusters, ("cw", "cp", "cn")).validate(kit)


def two_stages(kit, straight=("mid",), wide=True):
    """Two inverters stacked, the first one's output running straight up to the second one's input."""
    first, second = (wide_inverter if wide else inverter)(kit, "first"), inverter(kit, "second")
    parts = [("xfirst", first, {"vdd": "vdd", "vss": "vss", "a": "a", "y": "mid"}),
             ("xsecond", second, {"vdd": "vdd", "vss": "vss", "a": "mid", "y": "out"})]
    return Composite("two", ("vdd", "vss", "a", "out"), parts, straight=straight)


def test_straight_net_must_join_two_parts_and_nothing_else(kit):
    two_stages(kit).validate()
    with pytest.raises(DescriptionError, match="straight net out must join exactly two parts"):
        two_stages(kit, straight=("out",)).validate()
    with pytest.raises(DescriptionError, match="straight net vdd must join exactly two parts"):
        two_stages(kit, straight=("vdd",)).validate()


def test_straight_net_runs_up_beside_the_upper_part(kit):
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    cell, _ = draw_cell(kit, layout, two_stages(kit).validate())
    boxes = {layout.cell(instance.cell_index).name: instance.bbox() for instance in cell.each_inst()}
    lower = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.layer("lower"))).each()]

    # mid's column stands right of the upper stage and rises from the lower stage into the upper one's height; the
    # rails keep their columns left of both, and mid has none there
    right = [box for box in lower if box.left > boxes["second"].right]
    centres = [box.center().x for box in right]
    assert right and max(centres) - min(centres) <= 2
    column = max(right, key=lambda box: box.height())
    assert boxes["first"].bottom < column.bottom < boxes["first"].top < boxes["second"].bottom < column.top
    left = {box.left for box in lower if box.right < min(box.left for box in boxes.values())}
    assert len(left) == 2


def test_straight_net_from_a_port_too_far_left_is_refused(kit):
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    with pytest.raises(LayoutError, match="cannot stand left of its straight nets' columns"):
        draw_cell(kit, layout, two_stages(kit, wide=False).validate())

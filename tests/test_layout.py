import json
from collections import Counter

import gdstk
import klayout.db as kdb
import pytest

from demandbias import netlist
from demandbias.build import intent
from demandbias.circuits.description import Block, Cluster, Device
from demandbias.layout.block import draw_block


def gates_in(path, cell_name, window, kit):
    """Channel rectangles (poly over diffusion) inside a window, read back from the GDS with gdstk."""
    library = gdstk.read_gds(str(path), unit=1e-9)
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    flat = cell.copy(cell_name + "_flat").flatten()
    poly = [shape for shape in flat.polygons if (shape.layer, shape.datatype) == kit.layer("poly")]
    diff = [shape for shape in flat.polygons if (shape.layer, shape.datatype) == kit.layer("diff")]
    found = []
    for gate in gdstk.boolean(poly, diff, "and"):
        (x1, y1), (x2, y2) = gate.bounding_box()
        if window.x1 <= x1 and x2 <= window.x2 and window.y1 <= y1 and y2 <= window.y2:
            found.append((round(x2 - x1), round(y2 - y1)))
    return found


def netlist_sizes(block, kit, names):
    sizes = []
    for device in block.all_devices():
        if device.name in names:
            for card in netlist.device_cards(block, kit, device):
                words = dict(word.split("=") for word in card.split() if "=" in word)
                sizes.append(tuple(round(float(words[size].removesuffix(kit.size_suffix)) * 1000)
                                   for size in ("w", "l")))
    return sizes


def test_mirror_layout_and_netlist_agree(bias_built, kit):
    block, rows, path = bias_built
    row = next(row for row in rows if row.name == "array_p")
    group = next(group for group in block.groups if group.name == "array_p")
    drawn = gates_in(path, "sice_bias", row.ring.outer, kit)
    listed = netlist_sizes(block, kit, [*group.members, "array_p_dummy"])
    assert len(drawn) == len(listed) > 0
    assert Counter(drawn) == Counter(listed)


def test_whole_block_gate_count_matches_netlist(bias_built, kit):
    block, rows, path = bias_built
    window = rows[0].outline
    for row in rows[1:]:
        window = window.union(row.outline)
    drawn = gates_in(path, "sice_bias", window, kit)
    listed = netlist_sizes(block, kit, [device.name for device in block.all_devices()])
    assert Counter(drawn) == Counter(listed)


def test_dummies_sit_at_both_row_ends(bias_built):
    block, rows, path = bias_built
    for row in rows:
        if row.name in ("array_p", "pair_n"):
            assert row.rows
            for columns in row.rows:
                assert columns[0][0] is None and columns[-1][0] is None
                assert all(device is not None for device, _ in columns[1:-1])


def test_centroids_of_each_group_coincide(bias_built):
    block, rows, path = bias_built
    for row in rows:
        if row.name not in ("array_p", "pair_n"):
            continue
        centres = {}
        for device, finger in row.fingers:
            if device is not None:
                centres.setdefault(device, []).append(finger.centre)
        points = {device: (sum(x for x, _ in c) / len(c), sum(y for _, y in c) / len(c)) for device, c in centres.items()}
        xs = {round(x) for x, _ in points.values()}
        ys = {round(y) for _, y in points.values()}
        assert len(xs) == 1 and len(ys) == 1, points


def test_intent_names_the_groups(bias_built, kit):
    block, rows, path = bias_built
    record = json.loads(json.dumps(intent(block, kit)))
    assert record["cell"] == "sice_bias"
    names = {group["name"]: group for group in record["groups"]}
    assert set(names) == {"array_p", "pair_n"}
    assert {device["name"] for device in names["pair_n"]["devices"]} == {"mn_ref", "mn_ratio"}
    assert names["array_p"]["rail"] == "vdd"
    assert set(names["array_p"]["needs"]) == {"centroid", "dummies", "ring"}


@pytest.fixture(scope="session")
def power_built(kit, tmp_path_factory):
    """Two clusters of thick-oxide fingers at the shortest gate, drawn as a block and read back from GDS."""
    n, p = kit.part("power_n"), kit.part("power_p")
    devices = []
    for role, rail, prefix in ((n, "vss", "mn"), (p, "vdd", "mp")):
        length = kit.device(role)["min_l"]
        for index in (1, 2):
            devices.append(Device(f"{prefix}_{index}", role, 4000, (length,), (f"{prefix}_g{index}",), rail,
                                  f"{prefix}_d{index}"))
    ports = ("vdd", "vss", *sorted({net for device in devices for net in (*device.gates, device.drain)}))
    clusters = [Cluster("power_n", ("mn_1", "mn_2"), "vss"), Cluster("power_p", ("mp_1", "mp_2"), "vdd")]
    block = Block("power", ports, "vdd", "vss", devices, [], [], clusters, ("power_p", "power_n")).validate(kit)
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    drawing, rows, channels = draw_block(kit, layout, block)
    path = tmp_path_factory.mktemp(f"power_{kit.name}") / "power.gds"
    layout.write(str(path))
    back = kdb.Layout()
    back.read(str(path))
    cell = back.cell("power")

    def region(role):
        return kdb.Region(cell.begin_shapes_rec(back.layer(*kit.layer(role)))).merged()

    return {row.name: row for row in rows}, region


def test_thick_oxide_covers_every_power_gate_and_ring(power_built, kit):
    rows, region = power_built
    thick = region("thick_oxide")
    gates = region("poly") & region("diff")
    assert gates.count() == 4
    assert (gates - thick).is_empty()
    for row in rows.values():
        for shape in (row.ring.outer, row.outline):
            assert (kdb.Region(shape.box()) - thick).is_empty(), row.name


def test_power_p_takes_the_thick_oxide_well_and_implant_enclosures(power_built, kit):
    rows, region = power_built
    ring = rows["power_p"].ring
    well = kdb.Region(ring.outer.grown(kit.rule("nwell.thick_tap_enclosure")).box())
    assert (well - region("nwell")).is_empty()
    gates = region("poly") & region("diff") & kdb.Region(ring.inner.box())
    assert gates.count() == 2
    assert (gates.sized(kit.rule("implant.thick_enclosure")) - region("p_implant")).is_empty()

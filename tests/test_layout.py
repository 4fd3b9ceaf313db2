import json
from collections import Counter

import gdstk

from demandbias import netlist
from demandbias.build import intent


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

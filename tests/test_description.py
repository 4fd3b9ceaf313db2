import copy

import pytest

from demandbias.circuits import bias
from demandbias.circuits.description import DescriptionError
from demandbias.layout.drawing import LayoutError
from demandbias.layout.mirror import centroid_order


def garble(sky130, change):
    block = copy.deepcopy(bias.describe(sky130))
    change(block)
    return block


def test_bias_description_is_valid(sky130):
    block = bias.describe(sky130)
    assert block.ports[:3] == ("vdd", "vss", "en_rcd")


def test_unknown_role_is_refused(sky130):
    block = garble(sky130, lambda block: setattr(block.device("mn_ref"), "role", "nfet_99"))
    roles = "nfet_01v8, nfet_g5v0d10v5, pfet_01v8, pfet_g5v0d10v5"
    with pytest.raises(DescriptionError, match=f"mn_ref has role 'nfet_99'.*{roles}"):
        block.validate(sky130)


@pytest.mark.parametrize("fingers", [0, -2])
def test_finger_count_below_one_is_refused(sky130, fingers):
    block = garble(sky130, lambda block: setattr(block.device("mp_osc"), "fingers", fingers))
    with pytest.raises(DescriptionError, match=f"mp_osc has {fingers} fingers; it needs at least one"):
        block.validate(sky130)


def test_mixed_fingers_in_a_group_are_refused(sky130):
    block = garble(sky130, lambda block: setattr(block.device("mp_pgen"), "width", 3000))
    with pytest.raises(DescriptionError, match="group array_p mixes fingers; mp_pgen differs"):
        block.validate(sky130)


def test_device_left_out_of_the_floorplan_is_refused(sky130):
    block = garble(sky130, lambda block: setattr(block, "floorplan", block.floorplan[:-1]))
    with pytest.raises(DescriptionError, match="places no group or cluster holding r_ref"):
        block.validate(sky130)


def test_centroid_order_mirrors_every_device():
    counts = {"a": 2, "b": 2, "c": 20, "d": 4}
    order = centroid_order(counts)
    assert order == order[::-1]
    for name, count in counts.items():
        positions = [index for index, item in enumerate(order) if item == name]
        assert len(positions) == count
        assert sum(positions) / count == (len(order) - 1) / 2


def test_centroid_order_spreads_small_devices():
    order = centroid_order({"big": 8, "small": 2})
    assert order.index("small") not in (0, len(order) - 1)


def test_centroid_order_refuses_two_odd_counts_and_zero():
    with pytest.raises(LayoutError, match="only one device"):
        centroid_order({"a": 3, "b": 1})
    with pytest.raises(LayoutError, match="at least one"):
        centroid_order({"a": 0})
    assert centroid_order({"a": 2, "b": 1}) == ["a", "b", "a"]


def test_quiet_net_that_reaches_no_device_or_is_a_rail_is_refused(sky130):
    block = garble(sky130, lambda block: setattr(block, "quiet", ("nosuchnet",)))
    with pytest.raises(DescriptionError, match="quiet net nosuchnet reaches no device"):
        block.validate(sky130)
    block = garble(sky130, lambda block: setattr(block, "quiet", ("vss",)))
    with pytest.raises(DescriptionError, match="vss is a rail"):
        block.validate(sky130)

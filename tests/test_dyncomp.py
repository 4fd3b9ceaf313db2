import copy
import re

import pytest

from demandbias import netlist
from demandbias.circuits import peak
from demandbias.circuits.description import DescriptionError, Diode


def garble(kit, change):
    block = copy.deepcopy(peak.describe_comp(kit))
    change(block)
    return block


def cards(kit, prefix):
    text = netlist.subckt(peak.describe_comp(kit), kit)
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_every_passive_part_is_placed_and_netlisted(kit):
    block = peak.describe_comp(kit)
    text = netlist.subckt(block, kit)
    for capacitor in block.capacitors:
        assert len(re.findall(rf"^X{capacitor.name}_\d+ {capacitor.top} {capacitor.bottom} ", text, re.M)) == capacitor.units
    for diode in block.diodes:
        assert re.search(rf"^[DX]{diode.name} {diode.anode} {diode.cathode} ", text, re.M)


def test_replica_matches_the_filter(kit):
    block = peak.describe_comp(kit)
    resistor = next(item for item in block.resistors if item.name == "r_replica")
    ohms = resistor.segments * kit.resistors[resistor.role]["sheet_ohm"] * resistor.length / resistor.width
    capacitor = next(item for item in block.capacitors if item.name == "c_replica")
    farads = capacitor.units * capacitor.width * capacitor.length * 1e-6 * kit.capacitors[capacitor.role]["density_ff_um2"] * 1e-15

    # the bodies alone, since the heads add a few squares and the plates' edges a few percent
    assert ohms == pytest.approx(20e6, rel=0.03)
    assert farads == pytest.approx(5e-12, rel=0.05)


def test_sky130_diode_takes_um_units(sky130):
    # the kit's junction models scale area and perimeter as um2 and um, so a 1 um square is area=1 pj=4
    diode = Diode("d_low", sky130.part("clamp_low"), 1000, 1000, "vss", "gp")
    assert netlist.diode_cards(sky130, diode) == ["Dd_low vss gp sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4"]


def test_sg13g2_diode_is_a_subcircuit_with_its_size(sg13g2):
    diode = Diode("d_low", sg13g2.part("clamp_low"), 780, 780, "vss", "gp")
    assert netlist.diode_cards(sg13g2, diode) == ["Xd_low vss gp dantenna w=0.78u l=0.78u"]


def test_unknown_capacitor_role_is_refused(kit):
    block = garble(kit, lambda block: setattr(block.capacitors[0], "role", "nokit_cap"))
    with pytest.raises(DescriptionError, match="capacitor c_replica has role 'nokit_cap'"):
        block.validate(kit)


@pytest.mark.parametrize("field, value", [("units", 0), ("width", 0), ("length", -1000)])
def test_capacitor_without_a_positive_size_is_refused(kit, field, value):
    block = garble(kit, lambda block: setattr(next(item for item in block.capacitors if item.name == "c_trim_a"), field, value))
    with pytest.raises(DescriptionError, match="capacitor c_trim_a needs at least one unit of positive size"):
        block.validate(kit)


def test_unknown_diode_role_and_empty_diode_are_refused(kit):
    diode = Diode("d_low", "nokit_diode", 780, 780, "vss", "gp")
    block = garble(kit, lambda block: (block.diodes.append(diode), setattr(block, "floorplan", block.floorplan + ("d_low",))))
    with pytest.raises(DescriptionError, match="diode d_low has role 'nokit_diode'"):
        block.validate(kit)
    diode.role, diode.width = kit.part("clamp_low"), 0
    with pytest.raises(DescriptionError, match="diode d_low has width 0 and length 780; both must be whole nm above zero"):
        block.validate(kit)


def test_passive_left_out_of_the_floorplan_is_refused(kit):
    block = garble(kit, lambda block: setattr(block, "floorplan", tuple(name for name in block.floorplan if name != "c_trim_b")))
    with pytest.raises(DescriptionError, match="places no group or cluster holding c_trim_b"):
        block.validate(kit)

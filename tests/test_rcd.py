from demandbias import netlist
from demandbias.circuits import rcd, tile


def test_detector_description(kit):
    detector = rcd.describe(kit)
    comp = detector.parts[0][1]
    assert detector.ports == rcd.PORTS and comp.ports == rcd.COMP_PORTS
    assert {group.name: group.kind for group in comp.groups} == {"pair_p": "common_centroid", "load_n": "interdigitated"}
    assert kit.device(detector.own.device("mn_iso_n").role).get("thick_oxide")
    assert [cell.name for cell in tile.describe(kit).cells()] == ["sice_bias", "sice_rcdcomp", "sice_rcd", "sice_tile"]


def test_pair_dummies_sit_in_the_pair_well(kit):
    comp = rcd.describe_comp(kit)
    dummy = next(device for device in comp.dummies() if device.name == "pair_p_dummy")
    assert comp.body_of(dummy, kit) == "tail"
    assert all(card.split()[4] == "tail" for card in netlist.device_cards(comp, kit, dummy))


def test_detector_netlist_holds_the_comparator(kit):
    text = netlist.subckt(rcd.describe(kit), kit)
    assert "Xcomp vdd vss sense rcd_tail rcd_load rcd_out en_rcd sice_rcdcomp" in text.splitlines()
    assert not any(line.startswith("Xmp_in") for line in text.splitlines())

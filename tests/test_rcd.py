import klayout.db as kdb

from demandbias import netlist
from demandbias.circuits import rcd, tile
from demandbias.layout.block import draw_block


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


def test_quiet_tracks_keep_a_free_track_to_either_neighbour(kit):
    comp = rcd.describe_comp(kit)
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    _, _, channels = draw_block(kit, layout, comp)
    pitch = channels.track + channels.space
    for direction in ("up", "down"):
        tracks = sorted((rect.y1, rect.y2, net) for (side, net), rect in channels.drawn.items() if side == direction)
        for (low, high, net), (next_low, _, next_net) in zip(tracks, tracks[1:]):
            gap = next_low - high
            if {net, next_net} & set(comp.quiet):
                assert gap >= pitch + channels.space, f"{net} and {next_net} sit {gap} apart in the {direction} channel"
            else:
                assert gap == channels.space

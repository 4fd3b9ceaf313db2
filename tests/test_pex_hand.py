import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from demandbias import pex
from demandbias.captotal import CapError, capacitors, net_total

CASES = Path(__file__).parent / "cases" / "pex"

# Metal1 track over field oxide, in um
WIDTH = 2.0
LENGTH = 200.0

# SG13G2 Process Specification: CAMET1SUB (target) from section 2.17, TSTI + TILD0 and TMET1 from section 2.16
AREA_AF = 37.0
HEIGHT_UM = 0.40 + 0.64
THICKNESS_UM = 0.42

# The specification spreads CAMET1SUB by 16 % either side of its target and the closed-form edge term holds to about
# 6 %, so a sound extraction lands within these, while doubling or halving either term on this track does not.
LOW = 0.8
HIGH = 1.25


def edge_af():
    # The specification gives no fringe figure, so we take the edge term of Sakurai and Tamaru's closed form for a
    # line over a plane, with the permittivity that CAMET1SUB implies at this height.
    permittivity = AREA_AF * HEIGHT_UM
    return 1.40 * permittivity * (THICKNESS_UM / HEIGHT_UM) ** 0.222


def by_hand(width, length):
    return (width * length * AREA_AF + 2 * (width + length) * edge_af()) * 1e-18


def agreement(extracted, hand):
    ratio = extracted / hand
    if not LOW <= ratio <= HIGH:
        raise AssertionError(f"klayout-pex gives {extracted * 1e15:.2f} fF where the hand figure is "
                             f"{hand * 1e15:.2f} fF (ratio {ratio:.3f}, outside {LOW} to {HIGH})")
    return ratio


def draw_track(kit, path):
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("track")
    metal, pin, text = (layout.layer(*kit.layers[f"Metal1.{purpose}"]) for purpose in ("drawing", "pin", "text"))
    cell.shapes(metal).insert(kdb.DBox(0, 0, LENGTH, WIDTH))
    cell.shapes(pin).insert(kdb.DBox(0, 0, WIDTH, WIDTH))
    cell.shapes(text).insert(kdb.DText("a", WIDTH / 2, WIDTH / 2))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


# klayout-pex itself

def test_track_against_the_process_specification(sg13g2, tmp_path, monkeypatch):
    pex.kpex_executable()
    for name in ("FAKE_KPEX", "FAKE_SECONDS", "FAKE_NETLIST", "FAKE_LVSDB"):
        monkeypatch.delenv(name, raising=False)
    build = tmp_path / "build"
    draw_track(sg13g2, build / "sg13g2" / "gds" / "track.gds")
    schematic = build / "sg13g2" / "netlist" / "track.spice"
    schematic.parent.mkdir(parents=True)
    shutil.copy(CASES / "track.spice", schematic)

    netlist = pex.extract("track", build)
    agreement(net_total(capacitors(netlist, "track"), "a"), by_hand(WIDTH, LENGTH))


# Comparison

def test_hand_figure():
    assert edge_af() == pytest.approx(44.05, abs=0.01)
    assert by_hand(WIDTH, LENGTH) == pytest.approx(32.60e-15, abs=0.01e-15)


def test_ratio_just_inside_and_just_past_the_bound():
    hand = by_hand(WIDTH, LENGTH)
    assert agreement(hand * LOW * 1.001, hand) > LOW
    assert agreement(hand * HIGH * 0.999, hand) < HIGH
    for ratio in (LOW * 0.999, HIGH * 1.001):
        with pytest.raises(AssertionError, match="outside 0.8 to 1.25"):
            agreement(hand * ratio, hand)


# Netlist reading

def test_net_total_of_a_written_netlist():
    found = capacitors(CASES / "track_pex.spice", "track")
    assert net_total(found, "a") == pytest.approx(29.9983e-15)
    assert agreement(net_total(found, "a"), by_hand(WIDTH, LENGTH)) == pytest.approx(0.920, abs=0.001)
    with pytest.raises(CapError, match="no capacitor touches net b"):
        net_total(found, "b")


@pytest.mark.parametrize("card", ["Cext_1 sub a", "Cext_1 sub a f", "Cext_1 sub a 29.9983x", "Cext_1 sub a -29.9983f",
                                  "Cext_1 sub a 29.9983f m=2"])
def test_garbled_card(tmp_path, card):
    netlist = tmp_path / "track.spice"
    netlist.write_text((CASES / "track_pex.spice").read_text().replace("Cext_1 sub a 29.9983f", card))
    with pytest.raises(CapError, match="garbled card"):
        capacitors(netlist, "track")


def test_missing_netlist(tmp_path):
    with pytest.raises(CapError, match="does not exist"):
        capacitors(tmp_path / "track.spice", "track")

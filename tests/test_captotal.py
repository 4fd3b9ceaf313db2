import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from demandbias.captotal import GROUNDS, CapError, adjusted, capacitors, farads, floating_nets, main, total

CASES = Path(__file__).parent / "cases" / "pex"


def test_values_in_both_forms():
    assert farads("6.48646f") == pytest.approx(6.48646e-15)
    assert farads("1.27711e-14") == pytest.approx(12.7711e-15)
    assert farads("2.5P") == pytest.approx(2.5e-12)
    assert farads("1meg") == pytest.approx(1e6)
    assert farads("0") == 0


def test_totals_of_both_netlists():
    assert total(capacitors(CASES / "pair_pex.spice", "pair")) == pytest.approx((6.48646 + 2 * 13.3707) * 1e-15)
    assert total(capacitors(CASES / "pair_magic.spice", "pair")) == pytest.approx((12.7711 + 2 * 13.1556) * 1e-15)


@pytest.mark.parametrize("old, new, message", [
    ("Cext_1 a b 6.48646f", "Cext_1 a b", "garbled card"),
    ("Cext_1 a b 6.48646f", "Cext_1 a b 6,48646f", "garbled card"),
    (".ends pair", "", "has no .ends"),
    (".subckt pair", ".subckt other", "has no subckt pair"),
    (".ends pair", ".ends pair\n.subckt extra x\nC1 x 0 1f\n.ends extra", "where one flat pair was expected"),
])
def test_garbled_netlist(tmp_path, old, new, message):
    netlist = tmp_path / "pair.spice"
    netlist.write_text((CASES / "pair_pex.spice").read_text().replace(old, new))
    with pytest.raises(CapError, match=message):
        capacitors(netlist, "pair")


def test_netlist_without_capacitors(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text("* pair\n.subckt pair a b\nR1 a b 1k\n.ends pair\n")
    with pytest.raises(CapError, match="holds no capacitor"):
        capacitors(netlist, "pair")


# Command

@pytest.fixture
def folders(tmp_path):
    build, magic = tmp_path / "build", tmp_path / "magic"
    (build / "sg13g2" / "pex").mkdir(parents=True)
    magic.mkdir()
    for cell in ("pair", "track", "latch"):
        shutil.copy(CASES / f"{cell}_pex.spice", build / "sg13g2" / "pex" / f"{cell}.spice")
        shutil.copy(CASES / f"{cell}_magic.spice", magic / f"{cell}.spice")
    return build, magic


def run(folders, capsys, *cells):
    build, magic = folders
    status = main(["--kit", "sg13g2", "--build", str(build), "--magic", str(magic), *cells])
    return status, capsys.readouterr()


@pytest.mark.parametrize("cells", [("pair", "track"), ("track", "pair")])
def test_both_cells_in_either_order(folders, capsys, cells):
    status, output = run(folders, capsys, *cells)
    assert status == 0, output.err
    untied = "; Magic holds nothing outside its floating nodes"
    rows = {"pair": "pair: klayout-pex 33.2 fF, Magic 39.1 fF, ratio 0.85" + untied,
            "track": "track: klayout-pex 30.0 fF, Magic 30.0 fF, ratio 1.00" + untied}
    assert output.out.splitlines() == [rows[cell] for cell in cells]


def test_missing_netlist_fails_its_cell_only(folders, capsys):
    (folders[1] / "pair.spice").unlink()
    status, output = run(folders, capsys, "pair", "track")
    assert status == 1
    assert "error: pair:" in output.err and "magic/pair.spice does not exist" in output.err
    assert output.out.startswith("track: klayout-pex 30.0 fF")


def test_project_netlist_in_place_of_magic(folders, capsys):
    shutil.copy(CASES / "pair_pex.spice", folders[1] / "pair.spice")
    status, output = run(folders, capsys, "pair")
    assert status == 1 and "not with a title that says 'extracted by Magic'" in output.err


def test_unknown_kit(folders, capsys):
    build, magic = folders
    assert main(["--kit", "sky130", "--build", str(build), "--magic", str(magic), "pair"]) == 2
    assert "unknown kit 'sky130'" in capsys.readouterr().err


# Magic's floating nodes and doubled coupling

def test_floating_node_is_one_that_no_device_reaches():
    assert floating_nets(CASES / "latch_magic.spice", "latch") == {"body"}


def test_adjusted_total_drops_floating_nodes_and_halves_coupling():
    found = capacitors(CASES / "latch_magic.spice", "latch")
    assert total(found) == pytest.approx(40e-15)
    assert adjusted(found, {"body"}, GROUNDS) == pytest.approx(20e-15)

    # a node that is not floating keeps its ground capacitance and half its coupling
    assert adjusted(found, set(), GROUNDS) == pytest.approx(10e-15 + 5e-15 + 5e-15 + 3.5e-15 + 3e-15)


@pytest.mark.parametrize("cells", [("latch", "track"), ("track", "latch")])
def test_adjusted_ratio_in_either_order(folders, capsys, cells):
    status, output = run(folders, capsys, *cells)
    assert status == 0, output.err
    latch = ("latch: klayout-pex 20.4 fF, Magic 40.0 fF, ratio 0.51; Magic without 1 floating nodes and with coupling "
             "halved 20.0 fF, ratio 1.02")
    assert latch in output.out.splitlines()


# sice_dyncomp on SG13G2: signoff's pex check holds klayout-pex's total against Magic's, which the 20 MOhm replica's
# floating bodies and doubled coupling inflate to about twice, so that the check sits at its bound; the adjusted
# totals must agree closely

def test_dyncomp_extraction_agrees_with_magic_adjusted(tmp_path, capsys):
    root = Path(__file__).resolve().parents[1]
    netlist = root / "build/sg13g2/pex/sice_dyncomp.spice"
    if not netlist.is_file():
        subprocess.run(["make", "pex", f"PYTHON={sys.executable}"], cwd=root, check=True, capture_output=True)
    magic = tmp_path / "magic"
    done = subprocess.run(["signoff", "extract", "signoff/magic_sg13g2.toml", "sice_dyncomp", "--to", str(magic)],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert main(["--kit", "sg13g2", "--build", str(root / "build"), "--magic", str(magic), "sice_dyncomp"]) == 0
    line = capsys.readouterr().out
    ratio = float(line.rsplit("ratio ", 1)[1])
    assert 0.8 < ratio < 1.25, line

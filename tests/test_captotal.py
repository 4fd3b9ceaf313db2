import shutil
from pathlib import Path

import pytest

from demandbias.captotal import CapError, capacitors, farads, main, total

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
    for cell in ("pair", "track"):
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
    rows = {"pair": "pair: klayout-pex 33.2 fF, Magic 39.1 fF, ratio 0.85",
            "track": "track: klayout-pex 30.0 fF, Magic 30.0 fF, ratio 1.00"}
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

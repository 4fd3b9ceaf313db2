import os
import shutil
from pathlib import Path

import pytest

from demandbias import klayout_lvs
from demandbias.klayout_lvs import LvsError, check_match, main, reader_schematic

from test_pex import draw_stack

CASES = Path(__file__).parent / "cases" / "klayout_lvs"
LVSDB = (CASES / "stack_lvsdb.txt").read_text()


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def lvsdb(tmp_path, old, new):
    assert old in LVSDB
    return write(tmp_path / "case.lvsdb", LVSDB.replace(old, new))


# Schematic for the kit's reader

def test_kit_devices_become_m_r_and_c_cards():
    text = reader_schematic((CASES / "mixed.spice").read_text(), "mixed", "mixed for the reader")
    lines = text.splitlines()
    assert lines[0] == "* mixed for the reader"
    assert "Mm1 d g s vss sg13_lv_nmos w=6u l=20u" in lines
    assert "Mm2 d g vdd vdd sg13_hv_pmos w=2u l=0.45u ng=2" in lines
    assert "Cc1 d vss cap_cmim w=7u l=7u" in lines
    assert "Rr1 a b vss rhigh w=0.5u l=10u b=0" in lines
    assert "Xu1 d s vss unit" in lines
    assert [line for line in lines if line.startswith(".")] == [
        ".subckt unit a b vss", ".ends unit", ".subckt mixed d g s vdd vss", ".ends mixed"]


def test_shorted_dummies_leave_only_the_deck_copy():
    text = (".subckt row d g vss\nXm1 d g vss vss sg13_lv_nmos w=4u l=4u\n"
            "Xdummy_1 vss vss vss vss sg13_lv_nmos w=4u l=4u\nXdummy_2a dummy_s1 vss vss vss sg13_lv_nmos w=4u l=4u\n"
            ".ends row\n")
    kept = reader_schematic(text, "row", "")
    assert "Mdummy_1 vss vss vss vss" in kept
    dropped = reader_schematic(text, "row", "", drop_shorted=True)
    assert "Mdummy_1" not in dropped
    assert "Mm1 d g vss vss" in dropped and "Mdummy_2a dummy_s1 vss vss vss" in dropped


@pytest.mark.parametrize("old, new, message", [
    ("cap_cmim", "cap_mystery", "no subckt and no kit device named cap_mystery"),
    ("Xm1 d g s vss", "Xm1 d g s", "sg13_lv_nmos takes 4 nodes, not 3"),
    (".subckt mixed", ".subckt other", "no subckt mixed"),
    (".ends mixed", "", "subckt mixed has no .ends"),
])
def test_schematic_that_cannot_be_converted(old, new, message):
    text = (CASES / "mixed.spice").read_text().replace(old, new)
    with pytest.raises(LvsError, match=message):
        reader_schematic(text, "mixed", "")


# LVS database

def test_clean_match_returns_the_cell_pair():
    lvs, pair = check_match(CASES / "stack_lvsdb.txt", "stack")
    assert (pair.first().name, pair.second().name) == ("stack", "STACK")


def test_ambiguous_net_passes_but_ambiguous_circuit_fails(tmp_path):
    check_match(lvsdb(tmp_path, "N(5 5 1)", "N(5 5 W)"), "stack")
    with pytest.raises(LvsError, match="circuit stack: MatchWithWarning"):
        check_match(lvsdb(tmp_path, "X(stack STACK 1", "X(stack STACK W"), "stack")


@pytest.mark.parametrize("old, new, message", [
    ("X(stack STACK 1", "X(stack STACK 0", "circuit stack: Mismatch"),
    ("X(stack STACK 1", "X(stack STACK S", "circuit stack: Skipped"),
    ("N(5 5 1)", "N(5 5 0)", r"net \$3 of stack: Mismatch"),
    ("N(5 5 1)", "N(5 () 0)", r"net \$3 of stack is only in the layout"),
    ("P(3 3 1)", "P(3 () 0)", "port vss is only in the layout"),
    ("D(2 2 1)", "D(() 2 0)", "device M2 of stack is only in the schematic"),
    ("D(2 2 1)", "D(2 2 0)", "device M2 of stack: Mismatch"),
    ("N(2 2 1)\n   N(3 3 1)", "N(2 3 1)\n   N(3 2 1)", "label g1 of stack sits on schematic net G2"),
    ("P(1 1 1)\n   P(2 2 1)", "P(1 2 1)\n   P(2 1 1)", "port g1 of the layout stands for G2"),
    ("  Z(\n   N(1", "  L(\n   M(E B('Port mismatch \\'g1\\' vs. \\'G2\\''))\n  )\n  Z(\n   N(1",
     "Port mismatch"),
])
def test_mismatch(tmp_path, old, new, message):
    with pytest.raises(LvsError, match=message):
        check_match(lvsdb(tmp_path, old, new), "stack")


def test_report_that_is_garbled_missing_or_holds_no_comparison(tmp_path):
    with pytest.raises(LvsError, match="cannot read"):
        check_match(write(tmp_path / "cut.lvsdb", LVSDB[:len(LVSDB) // 2]), "stack")
    with pytest.raises(LvsError, match="holds no comparison"):
        check_match(write(tmp_path / "bare.lvsdb", LVSDB[:LVSDB.index("Z(")]), "stack")
    with pytest.raises(LvsError, match="no LVS database"):
        check_match(tmp_path / "absent.lvsdb", "stack")
    with pytest.raises(LvsError, match="no layout circuit other was compared"):
        check_match(CASES / "stack_lvsdb.txt", "other")


# Runs with a stand-in deck

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A build folder with the stack's views, and a stand-in for the deck's Python that reports a clean match."""
    write(tmp_path / "pdk" / klayout_lvs.DECK, "")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PYTHON_EXE", str(CASES / "fake_python"))
    monkeypatch.setenv("FAKE_LOG", str(CASES / "stack_deck_log.txt"))
    monkeypatch.setenv("FAKE_LVSDB", str(CASES / "stack_lvsdb.txt"))
    monkeypatch.delenv("FAKE_LVS", raising=False)
    build = tmp_path / "build"
    write(build / "sg13g2" / "gds" / "stack.gds", "")
    write(build / "sg13g2" / "netlist" / "stack.spice", (CASES / "stack.spice").read_text())
    return build


def run(build, capsys):
    status = main(["--build", str(build), "stack"])
    return status, capsys.readouterr()


def test_clean_run_passes(stand_in, capsys):
    status, output = run(stand_in, capsys)
    assert status == 0, output.err
    converted = (stand_in / "sg13g2" / "klayout_lvs" / "stack.spice").read_text()
    assert "Mm1 mid g1 vss vss sg13_lv_nmos w=1u l=0.13u" in converted


def test_missing_tools(stand_in, capsys, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE")
    assert run(stand_in, capsys)[1].err.startswith("error: stack: PYTHON_EXE")
    monkeypatch.setenv("PYTHON_EXE", str(CASES / "fake_python"))
    monkeypatch.setenv("PDK_ROOT", str(stand_in))
    status, output = run(stand_in, capsys)
    assert status == 1 and "the kit's LVS deck is not at" in output.err


@pytest.mark.parametrize("view", ["gds/stack.gds", "netlist/stack.spice"])
def test_missing_view(stand_in, capsys, view):
    (stand_in / "sg13g2" / view).unlink()
    status, output = run(stand_in, capsys)
    assert status == 1 and f"{view} does not exist" in output.err


def test_deck_crash_and_time_out(stand_in, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_LVS", "crash")
    assert "exited with status 1" in run(stand_in, capsys)[1].err
    monkeypatch.delenv("FAKE_LVS")

    monkeypatch.setenv("FAKE_SECONDS", "1.5")
    monkeypatch.setattr(klayout_lvs, "LVS_SECONDS", 1)
    assert "ran out of its 1 s" in run(stand_in, capsys)[1].err
    monkeypatch.setattr(klayout_lvs, "LVS_SECONDS", 3)
    assert run(stand_in, capsys)[0] == 0


def test_deck_verdict(stand_in, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("FAKE_LOG", str(write(tmp_path / "bad.log", "ERROR : Netlists don't match\n")))
    assert "reports no match" in run(stand_in, capsys)[1].err
    monkeypatch.setenv("FAKE_LOG", str(write(tmp_path / "cut.log", "Starting SG13G2 LVS Comparison\n")))
    assert "reports no match" in run(stand_in, capsys)[1].err
    monkeypatch.delenv("FAKE_LOG")
    assert "wrote no log" in run(stand_in, capsys)[1].err

    monkeypatch.setenv("FAKE_LOG", str(CASES / "stack_deck_log.txt"))
    monkeypatch.delenv("FAKE_LVSDB")
    assert "no LVS database" in run(stand_in, capsys)[1].err
    monkeypatch.setenv("FAKE_LVSDB", str(lvsdb(tmp_path, "X(stack STACK 1", "X(stack STACK 0")))
    status, output = run(stand_in, capsys)
    assert status == 1 and "circuit stack: Mismatch" in output.err


# The kit's deck

def deck_available():
    root, python = os.environ.get("PDK_ROOT"), os.environ.get("PYTHON_EXE")
    return bool(root and python and Path(root, klayout_lvs.DECK).is_file() and shutil.which("klayout"))


def test_kit_deck_on_the_stack(tmp_path, capsys):
    assert deck_available(), "the kit's LVS deck, PYTHON_EXE or klayout is missing"
    build = tmp_path / "build"
    draw_stack(build / "sg13g2" / "gds" / "stack.gds")
    schematic = write(build / "sg13g2" / "netlist" / "stack.spice", (CASES / "stack.spice").read_text())
    status, output = run(build, capsys)
    assert status == 0, output.err

    schematic.write_text(schematic.read_text().replace("Xm2 d g2 mid vss sg13_lv_nmos w=1", "Xm2 d g2 mid vss sg13_lv_nmos w=2"))
    status, output = run(build, capsys)
    assert status == 1 and "do not match" in output.err

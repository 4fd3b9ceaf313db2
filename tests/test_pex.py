import re
from pathlib import Path

import klayout.db as kdb
import pytest

from demandbias import pex
from demandbias.klayout_lvs import cards, check_match, subckts
from demandbias.pex import PexError, flat_layout, main, net_names, rewrite, spellings

CASES = Path(__file__).parent / "cases" / "pex"
LVS_CASES = Path(__file__).parent / "cases" / "klayout_lvs"
KPEX_NETLIST = (CASES / "stack_kpex.spice").read_text()
PORTS = ["d", "g1", "g2", "vss"]


def draw_stack(path):
    """Two lv nmos in series on SG13G2, the inner net mid on an unlabelled Metal1 wire, drawn on the kit's layer map."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stack")
    layers = {name: layout.layer(*pair) for name, pair in dict(
        activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), metal1=(8, 0), pin=(8, 2), text=(8, 25)).items()}

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layers[layer]).insert(kdb.DBox(x1, y1, x2, y2))

    def contact(x, y):
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def port(name, x1, y1, x2, y2):
        box("metal1", x1, y1, x2, y2)
        box("pin", x1, y1, x2, y2)
        cell.shapes(layers["text"]).insert(kdb.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))

    # Transistors
    for x, gate in ((0, "g1"), (6, "g2")):
        box("activ", x, 0, x + 1.2, 1)
        box("poly", x + 0.535, -0.3, x + 0.665, 1.3)
        box("poly", x + 0.44, 1.3, x + 0.76, 1.7)
        contact(x + 0.6, 1.5)
        port(gate, x + 0.45, 1.4, x + 0.75, 2.2)
        contact(x + 0.22, 0.5)
        contact(x + 0.98, 0.5)

    # Substrate tap
    box("activ", -2, 0, -1.5, 1)
    box("psd", -2.1, -0.1, -1.4, 1.1)
    contact(-1.75, 0.5)
    box("metal1", -1.86, 0.39, 0.33, 0.61)
    port("vss", -1.86, 0, -1.64, 1)

    # Inner net and drain
    box("metal1", 0.87, -1.2, 1.09, 0.61)
    box("metal1", 0.87, -1.2, 6.33, -0.98)
    box("metal1", 6.11, -1.2, 6.33, 0.61)
    port("d", 6.87, 0.39, 7.6, 0.61)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def names_of_stack():
    lvs, pair = check_match(LVS_CASES / "stack_lvsdb.txt", "stack")
    circuits = subckts(cards((LVS_CASES / "stack.spice").read_text()))
    return net_names(lvs.xref(), pair, spellings(circuits, "stack"))


def rewritten(text=KPEX_NETLIST, names=None):
    return rewrite(text, "stack", names_of_stack() if names is None else names, PORTS, "stack for a test")


def cards_of(text):
    return [line.split() for line in text.splitlines() if line[:1] in ("X", "C", "R")]


# Net names

def test_inner_net_and_its_pieces_take_the_schematic_name():
    text = rewritten()
    nodes = {node for words in cards_of(text) for node in words[1:3]}
    assert {"mid", "mid__0_Metal1", "mid__P1_nSD", "d__P0_nSD"} <= nodes
    assert "\\" not in text and "$3" not in text
    assert "X$2 mid__P1_nSD g1 vss vss sg13_lv_nmos" in text


def test_ports_follow_the_schematic_order():
    assert ".subckt stack d g1 g2 vss" in rewritten().splitlines()
    with pytest.raises(PexError, match="differ from the schematic's"):
        rewrite(KPEX_NETLIST, "stack", names_of_stack(), ["d", "g1", "vss"], "")


def test_bare_wiring_keeps_the_ports_of_klayout_pex():
    text = rewrite((CASES / "track_kpex.spice").read_text(), "track", {}, [], "track for a test")
    assert ".subckt track a sub" in text.splitlines()
    assert "Cext_1 sub a 29.9983f" in text


def test_instance_path_of_a_flattened_net():
    circuits = subckts(cards((CASES / "top.spice").read_text()))
    spelled = spellings(circuits, "top")
    assert spelled["A.MID"] == "Xa_mid"
    assert spelled["B.INNER.MID"] == "XB_Xinner_mid"
    assert spelled["VSS"] == "vss"


def test_two_nodes_that_would_share_a_name():
    text = KPEX_NETLIST.replace("Cext_1 \\$3 vss", "Cext_1 \\$3 mid")
    with pytest.raises(PexError, match="would both be named mid"):
        rewritten(text)


def test_unpaired_net_gets_a_plain_name():
    names = names_of_stack()
    del names["$3"]
    nodes = {node for words in cards_of(rewritten(names=names)) for node in words[1:3]}
    assert {"n_3", "n_3__0_Metal1"} <= nodes


# pre_layout

def pre_layout_counts(text):
    return [sum(word.startswith("pre_layout=") for word in words) for words in cards_of(text) if words[0].startswith("X")]


def test_pre_layout_is_set_once_on_every_mos():
    text = rewritten()
    assert pre_layout_counts(text) == [1, 1]
    assert "pre_layout=1" not in text
    again = rewritten(KPEX_NETLIST.replace("pre_layout=1", "pre_layout=0"))
    assert pre_layout_counts(again) == [1, 1]


# Garbled netlists

@pytest.mark.parametrize("text, message", [
    (KPEX_NETLIST[:KPEX_NETLIST.index("Rext_2")], "has no .ends"),
    (KPEX_NETLIST.replace("stack", "other"), "no subckt stack"),
    (KPEX_NETLIST.replace("Cext_2 \\$3.$0.Metal1 g1 0.0091f", "Cext_2 \\$3.$0.Metal1 g1"), "garbled card"),
    (KPEX_NETLIST.replace("Cext_3 d.P0.nSD g2 0.0015f", "Cext_3 d.P0.nSD g2 f"), "garbled card"),
    (KPEX_NETLIST.replace("Rext_3", "Lext_3"), "unexpected card"),
    (KPEX_NETLIST + ".SUBCKT stray a\n.ENDS stray\n", "one flat stack was expected"),
    ("", "no subckt stack"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(PexError, match=message):
        rewritten(text)


# Layout

def test_flat_layout_keeps_only_the_cells_own_labels(tmp_path):
    layout = kdb.Layout()
    inner, outer = layout.create_cell("inner"), layout.create_cell("outer")
    metal, text = layout.layer(8, 0), layout.layer(8, 25)
    inner.shapes(metal).insert(kdb.Box(0, 0, 1000, 200))
    inner.shapes(text).insert(kdb.Text("inside", 500, 100))
    outer.shapes(metal).insert(kdb.Box(0, 1000, 1000, 1200))
    outer.shapes(text).insert(kdb.Text("outside", 500, 1100))
    outer.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))
    layout.write(str(tmp_path / "outer.gds"))

    flat_layout(tmp_path / "outer.gds", "outer", tmp_path / "flat.gds")
    result = kdb.Layout()
    result.read(str(tmp_path / "flat.gds"))
    assert [cell.name for cell in result.each_cell()] == ["outer"]
    labels = [shape.text.string for shape in result.cell("outer").shapes(result.layer(8, 25)).each()]
    assert labels == ["outside"]
    assert result.cell("outer").shapes(result.layer(8, 0)).size() == 2

    with pytest.raises(PexError, match="has no cell other"):
        flat_layout(tmp_path / "outer.gds", "other", tmp_path / "flat.gds")


# Runs with a stand-in klayout-pex

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A build folder with the stack's views, and a stand-in for klayout-pex that writes the hand-written results."""
    monkeypatch.setenv("KPEX_EXE", str(CASES / "fake_kpex"))
    monkeypatch.setenv("FAKE_NETLIST", str(CASES / "stack_kpex.spice"))
    monkeypatch.setenv("FAKE_LVSDB", str(LVS_CASES / "stack_lvsdb.txt"))
    monkeypatch.delenv("FAKE_KPEX", raising=False)
    monkeypatch.delenv("FAKE_SECONDS", raising=False)
    build = tmp_path / "build"
    draw_stack(build / "sg13g2" / "gds" / "stack.gds")
    netlist = build / "sg13g2" / "netlist" / "stack.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text((LVS_CASES / "stack.spice").read_text())
    return build


def run(build, capsys, *options):
    status = main(["--kit", "sg13g2", "--build", str(build), *options, "stack"])
    return status, capsys.readouterr()


def test_unknown_kit(tmp_path, capsys):
    assert main(["--kit", "nokit", "--build", str(tmp_path), "stack"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_clean_run_writes_the_netlist_and_the_reader_copy(stand_in, capsys):
    status, output = run(stand_in, capsys, "--mode", "rc")
    assert status == 0, output.err
    folder = stand_in / "sg13g2" / "pex"
    assert "Mm2 d g2 mid vss sg13_lv_nmos w=1u l=0.13u" in (folder / "stack.lvs.spice").read_text()
    text = (folder / "stack.spice").read_text()
    assert text.startswith("* stack on sg13g2, klayout-pex 2.5D in mode RC")
    assert "mid__P1_nSD" in text


def test_missing_klayout_pex(stand_in, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("KPEX_EXE", str(tmp_path / "nothing"))
    status, output = run(stand_in, capsys)
    assert status == 1 and output.err.startswith("error: stack: klayout-pex is missing: KPEX_EXE is")
    monkeypatch.delenv("KPEX_EXE")
    monkeypatch.setattr(pex, "ROOT", tmp_path)
    error = run(stand_in, capsys)[1].err
    assert ".venv-kpex/bin/kpex does not exist" in error and "make installs it in .venv-kpex" in error


@pytest.mark.parametrize("view", ["gds/stack.gds", "netlist/stack.spice"])
def test_missing_view(stand_in, capsys, view):
    (stand_in / "sg13g2" / view).unlink()
    status, output = run(stand_in, capsys)
    assert status == 1 and f"{view} does not exist" in output.err


def test_schematic_without_the_cell(stand_in, capsys):
    schematic = stand_in / "sg13g2" / "netlist" / "stack.spice"
    schematic.write_text(schematic.read_text().replace("stack", "other"))
    assert "the schematic has no subckt stack" in run(stand_in, capsys)[1].err


def test_crash_and_time_out(stand_in, capsys, monkeypatch):
    monkeypatch.setenv("FAKE_KPEX", "crash")
    assert "klayout-pex exited with status 3" in run(stand_in, capsys)[1].err
    monkeypatch.delenv("FAKE_KPEX")

    monkeypatch.setenv("FAKE_SECONDS", "1.5")
    monkeypatch.setattr(pex, "KPEX_SECONDS", 1)
    assert "ran out of its 1 s" in run(stand_in, capsys)[1].err
    assert not (stand_in / "sg13g2" / "pex" / "stack.spice").exists()
    monkeypatch.setattr(pex, "KPEX_SECONDS", 3)
    assert run(stand_in, capsys)[0] == 0


def test_missing_or_garbled_results(stand_in, capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("FAKE_LVSDB")
    assert "left 0 LVS databases" in run(stand_in, capsys)[1].err
    monkeypatch.setenv("FAKE_LVSDB", str(LVS_CASES / "stack_lvsdb.txt"))
    monkeypatch.delenv("FAKE_NETLIST")
    assert "wrote no netlist" in run(stand_in, capsys)[1].err

    cut = tmp_path / "cut.spice"
    cut.write_text(KPEX_NETLIST[:KPEX_NETLIST.index("Rext_2")])
    monkeypatch.setenv("FAKE_NETLIST", str(cut))
    assert "garbled netlist" in run(stand_in, capsys)[1].err
    assert not (stand_in / "sg13g2" / "pex" / "stack.spice").exists()

    monkeypatch.setenv("FAKE_NETLIST", str(CASES / "stack_kpex.spice"))
    lvsdb = (LVS_CASES / "stack_lvsdb.txt").read_text()
    cut.write_text(lvsdb[:len(lvsdb) // 2])
    monkeypatch.setenv("FAKE_LVSDB", str(cut))
    assert "cannot read the LVS database" in run(stand_in, capsys)[1].err


def test_lvs_mismatch_fails_although_klayout_pex_exits_0(stand_in, capsys, monkeypatch, tmp_path):
    assert run(stand_in, capsys)[0] == 0
    mismatch = tmp_path / "mismatch.lvsdb"
    mismatch.write_text((LVS_CASES / "stack_lvsdb.txt").read_text().replace("X(stack STACK 1", "X(stack STACK 0"))
    monkeypatch.setenv("FAKE_LVSDB", str(mismatch))
    status, output = run(stand_in, capsys)
    assert status == 1 and "klayout-pex's LVS: layout and schematic do not match" in output.err
    assert not (stand_in / "sg13g2" / "pex" / "stack.spice").exists()


# klayout-pex itself

# A missing klayout-pex fails here rather than skipping, because CI installs it.
def test_klayout_pex_on_the_stack(tmp_path, capsys, monkeypatch):
    pex.kpex_executable()
    for name in ("FAKE_KPEX", "FAKE_SECONDS", "FAKE_NETLIST", "FAKE_LVSDB"):
        monkeypatch.delenv(name, raising=False)
    build = tmp_path / "build"
    draw_stack(build / "sg13g2" / "gds" / "stack.gds")
    schematic = build / "sg13g2" / "netlist" / "stack.spice"
    schematic.parent.mkdir(parents=True)
    schematic.write_text((LVS_CASES / "stack.spice").read_text())

    status, output = run(build, capsys, "--mode", "rc")
    assert status == 0, output.err
    text = (build / "sg13g2" / "pex" / "stack.spice").read_text()
    assert ".subckt stack d g1 g2 vss" in text
    assert pre_layout_counts(text) == [1, 1]
    nodes = {node for words in cards_of(text) for node in words[1:3]}
    assert "mid" in nodes and any(re.fullmatch(r"mid__\w+", node) for node in nodes)
    assert "\\" not in text

    schematic.write_text(schematic.read_text().replace("Xm2 d g2 mid vss sg13_lv_nmos w=1", "Xm2 d g2 mid vss sg13_lv_nmos w=2"))
    status, output = run(build, capsys)
    assert status == 1 and "do not match" in output.err

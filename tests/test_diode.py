import klayout.db as kdb
import pytest

from demandbias.circuits.description import Block, DescriptionError, Diode
from demandbias.klayout_lvs import reader_card
from demandbias.layout.block import draw_block
from demandbias.layout.diode import draw_diode
from demandbias.layout.drawing import Drawing, LayoutError

# not square, so that one size drawn twice shows
SIZES = {"sky130": (1000, 1500), "sg13g2": (780, 1200)}
CHAIN = ("contact", "local", "local_via", "lower", "via", "upper")


@pytest.fixture(scope="module")
def clamps(kit, tmp_path_factory):
    """A clamp to either rail drawn as a block, written to GDS and read back."""
    width, length = SIZES[kit.name]
    diodes = [Diode("d_low", kit.part("clamp_low"), width, length, "vss", "gp"),
              Diode("d_high", kit.part("clamp_high"), width, length, "gp", "vdd")]
    block = Block("clamps", ("vdd", "vss", "gp"), "vdd", "vss", floorplan=("d_low", "d_high"), diodes=diodes)
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    _, rows, _ = draw_block(kit, layout, block.validate(kit))
    path = tmp_path_factory.mktemp(f"clamps_{kit.name}") / "clamps.gds"
    layout.write(str(path))
    read = kdb.Layout()
    read.read(str(path))
    return block, rows, read


def shapes(layout, kit, role):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer(role))))


def test_junction_area_and_perimeter_are_the_description(clamps, kit):
    block, rows, layout = clamps
    junctions = shapes(layout, kit, "diff") & shapes(layout, kit, "diode_marker")
    for row, diode in zip(rows, block.diodes):
        found = (junctions & kdb.Region(row.outline.box())).merged()
        assert found.count() == 1
        assert found.area() == diode.width * diode.length
        assert found.perimeter() == 2 * (diode.width + diode.length)


def test_well_and_tap_sit_on_their_nets(clamps, kit):
    block, rows, layout = clamps

    # connectivity from the diffusion up to the labelled routing metal
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {}
    for role in ("diff", "tap", *CHAIN):
        if kit.layer(role) not in layers:
            layers[kit.layer(role)] = l2n.make_layer(layout.layer(*kit.layer(role)), role)
            l2n.connect(layers[kit.layer(role)])
    chain = [layers[kit.layer(role)] for role in ("tap", *CHAIN)]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[kit.layer("diff")], layers[kit.layer("contact")])
    labels = l2n.make_text_layer(layout.layer(*kit.layer("upper_label")), "labels")
    l2n.connect(chain[-1], labels)
    l2n.extract_netlist()

    def net_at(role, x, y):
        return l2n.probe_net(layers[kit.layer(role)], kdb.DPoint(x * kit.dbu, y * kit.dbu)).name

    wells = shapes(layout, kit, "nwell")
    for row, diode in zip(rows, block.diodes):
        ring, junction = row.ring, row.diffusion
        in_well = kit.diodes[diode.role]["kind"] == "p_in_well"
        assert ring.net == (diode.cathode if in_well else diode.anode)
        assert net_at("tap", (ring.outer.x1 + ring.inner.x1) // 2, ring.outer.cy) == ring.net
        assert net_at("diff", junction.cx, junction.cy) == (diode.anode if in_well else diode.cathode)
        covered = wells & kdb.Region(ring.outer.box())
        assert covered.area() == (ring.outer.width * ring.outer.height if in_well else 0)


@pytest.mark.parametrize("width, message", [
    (None, "its width is None"),
    ("1u", "its width is '1u'"),
    (0, "a width of 0 nm is under"),
    (1002, "off the 5 nm grid"),
])
def test_a_garbled_or_missing_size_is_refused(kit, width, message):
    diode = Diode("d_bad", kit.part("clamp_high"), width, 1000, "gp", "vdd")
    with pytest.raises(LayoutError, match=f"diode d_bad: .*{message}"):
        draw_diode(Drawing(kit, kdb.Layout(), "bad"), diode, "vss", 0, 0)


def test_a_description_without_a_size_is_refused(kit):
    diode = Diode("d_bad", kit.part("clamp_high"), 1000, None, "gp", "vdd")
    block = Block("bad", ("gp", "vdd"), "vdd", "vss", floorplan=("d_bad",), diodes=[diode])
    with pytest.raises(DescriptionError, match="diode d_bad has width 1000 and length None"):
        block.validate(kit)


def test_the_kit_lvs_reader_gets_a_diode_card():
    assert reader_card("Xd_low vss gp dantenna w=0.78 l=0.78", set()) == "Dd_low vss gp dantenna w=0.78u l=0.78u"

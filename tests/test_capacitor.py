import klayout.db as kdb
import pytest

from demandbias import netlist
from demandbias.circuits.description import Block, Capacitor
from demandbias.layout.block import draw_block
from demandbias.layout.capacitor import draw_capacitor, ladder
from demandbias.layout.drawing import Drawing, LayoutError


def sizes(kit):
    role = kit.part("capacitor")
    return [Capacitor("c_big", role, 6000, 5000, 3, "ref", "vss"), Capacitor("c_small", role, 2000, 2000, 1, "x", "vss")]


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    """Two arrays drawn as a block, written to GDS and read back, with the nets that their metal makes."""
    block = Block("captest", ("ref", "x", "vss"), "vdd", "vss", capacitors=sizes(kit), floorplan=("c_big", "c_small"))
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    _, rows, _ = draw_block(kit, layout, block.validate(kit))
    path = tmp_path_factory.mktemp(f"capacitor_{kit.name}") / "captest.gds"
    layout.write(str(path))

    # Connectivity of the ladder. Cuts on a MIM are kept apart from the cover's own vias, because SKY130 draws both
    # on via3.
    read = kdb.Layout()
    read.read(str(path))
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(read, read.top_cell(), []))
    layers = {}
    for role in {*(metal for metal, _ in ladder(kit)), *(via for _, via in ladder(kit) if via), "mim", "mim_via"}:
        layers[role] = extractor.make_layer(read.layer(*kit.layer(role)), role)
    on_mim = layers["mim_via"] & layers["mim"]
    extractor.register(on_mim, "on_mim")
    layers["cover_via"] = layers["cover_via"] - layers["mim"]
    extractor.register(layers["cover_via"], "off_mim")
    steps = ladder(kit)
    for (below, _), (above, via) in zip(steps, steps[1:]):
        extractor.connect(layers[via])
        extractor.connect(layers[below], layers[via])
        extractor.connect(layers[via], layers[above])
    for role in (*(metal for metal, _ in steps), "mim"):
        extractor.connect(layers[role])
    extractor.connect(layers["cover"], on_mim)
    extractor.connect(on_mim, layers["mim"])
    extractor.extract_netlist()
    return block, {row.name: row for row in rows}, read, extractor, layers


def test_units_and_capacitance_follow_the_description(built, kit):
    block, rows, read, _, layers = built
    spec = kit.capacitors[kit.part("capacitor")]
    mim = kdb.Region(read.top_cell().begin_shapes_rec(read.layer(*kit.layer("mim"))))
    for capacitor in block.capacitors:
        units = [polygon for polygon in mim.each() if polygon.bbox().inside(rows[capacitor.name].outline.box())]
        cards = netlist.capacitor_cards(kit, capacitor)
        assert len(units) == len(cards) == capacitor.units
        perimeter = spec["perimeter_ff_um"] * 2 * (capacitor.width + capacitor.length) / 1000
        model = spec["density_ff_um2"] * capacitor.width * capacitor.length / 1e6 + perimeter
        for unit in units:
            assert unit.is_box()
            drawn = spec["density_ff_um2"] * unit.area() * kit.dbu ** 2
            assert abs(model - drawn) <= perimeter + 1e-9


def test_both_plates_reach_their_pins(built):
    block, rows, _, extractor, layers = built
    for capacitor in block.capacitors:
        row = rows[capacitor.name]
        units = kdb.Region([unit.box() for unit in row.units])
        pins = {pin.net: extractor.probe_net(layers["lower"], kdb.Point(pin.pad.cx, pin.pad.cy)) for pin in row.pins}
        assert pins[capacitor.top] is not None and pins[capacitor.bottom] is not None
        assert pins[capacitor.top].cluster_id != pins[capacitor.bottom].cluster_id
        top = extractor.shapes_of_net(pins[capacitor.top], layers["mim"], True)
        bottom = extractor.shapes_of_net(pins[capacitor.bottom], layers["plate"], True)
        assert (units - top).is_empty()
        assert (units - bottom).is_empty()


@pytest.mark.parametrize("change, message", [
    ({"width": None}, "unit side None is no whole number"),
    ({"length": 1002}, "unit side 1002 is no whole number"),
    ({"width": 500}, "under the MIM width rule"),
    ({"units": 0}, "0 units; an array needs at least one"),
])
def test_garbled_or_missing_size_is_refused(kit, change, message):
    capacitor = sizes(kit)[0]
    for key, value in change.items():
        setattr(capacitor, key, value)
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    with pytest.raises(LayoutError, match=f"c_big: .*{message}"):
        draw_capacitor(Drawing(kit, layout, "garbled"), capacitor, "vss", 0, 0)

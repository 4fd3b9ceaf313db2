import klayout.db as kdb
import pytest

from demandbias.circuits import bias
from demandbias.kits import KITS, load
from demandbias.layout.block import draw_block


@pytest.fixture(scope="session")
def sky130():
    return load("sky130")


@pytest.fixture(scope="session")
def sg13g2():
    return load("sg13g2")


@pytest.fixture(scope="session", params=KITS)
def kit(request):
    return load(request.param)


@pytest.fixture(scope="session")
def bias_built(kit, tmp_path_factory):
    """The bias block drawn once on each kit, written to GDS and read back, with its netlist."""
    block = bias.describe(kit)
    layout = kdb.Layout()
    layout.dbu = kit.dbu
    drawing, rows, channels = draw_block(kit, layout, block)
    path = tmp_path_factory.mktemp(f"bias_{kit.name}") / "sice_bias.gds"
    layout.write(str(path))
    return block, rows, path

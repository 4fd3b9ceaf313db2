import klayout.db as kdb
import pytest

from demandbias.circuits import bias
from demandbias.kits import load
from demandbias.layout.block import draw_block


@pytest.fixture(scope="session")
def sky130():
    return load("sky130")


@pytest.fixture(scope="session")
def bias_built(sky130, tmp_path_factory):
    """The bias block drawn once, written to GDS and read back, with its netlist."""
    block = bias.describe(sky130)
    layout = kdb.Layout()
    layout.dbu = sky130.dbu
    drawing, rows, channels = draw_block(sky130, layout, block)
    path = tmp_path_factory.mktemp("bias") / "sice_bias.gds"
    layout.write(str(path))
    return block, rows, path

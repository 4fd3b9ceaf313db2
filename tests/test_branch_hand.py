import re
import subprocess
import sys
from pathlib import Path

import pytest

from demandbias.bench import branches, ngspice

ROOT = Path(__file__).resolve().parents[1]
SEED = 3

# the bias bench's sources, written out again so the plain listing does not lean on the bench deck
SOURCES = """Xdut vdd 0 vdd ibias_osc ibias_pg ibias_rcd_tail ibias_rcd_load vdd_core sice_bias
Vvdd vdd 0 1.8
Vcore vdd vdd_core 0
Vosc ibias_osc 0 0.5
Vpgen ibias_pg 0 0.5
Vtail ibias_rcd_tail 0 0.8
Vload ibias_rcd_load 0 0.9
"""

# nominal shares of each branch, in units of the reference unit, and the core's unit count
RATIOS = {"vosc": 2, "vpgen": 2, "vtail": 20, "vload": 20}
CORE_UNITS = 4


@pytest.fixture(scope="module")
def extracted():
    """The layout's extracted netlist of sice_bias, as the sign-off extraction writes it from the current build."""
    subprocess.run(["make", "sky130", f"PYTHON={sys.executable}"], cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["signoff", "extract", "signoff/sice_tile_sky130.toml", "sice_bias"], cwd=ROOT,
                          capture_output=True, text=True)
    path = ROOT / "build/extracted/sice_bias.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path.read_text()


def header(kit):
    return f"{ngspice.models(kit, 'tt_mm')}.option seed={SEED}\n.temp 27\n.param vdd=1.8\n"


def listing_currents(text):
    """Source currents from ngspice's plain operating-point listing (name#branch  value)."""
    found = {}
    for name, value in re.findall(r"^\s*(v\w+)#branch\s+([-+0-9.eE]+)\s*$", text, re.M):
        found[name.lower()] = float(value)
    return found


def by_hand(currents, ratios=RATIOS, sign=1):
    unit = currents["vcore"] / CORE_UNITS
    errors = {name: sign * 100 * (currents[name] / (ratio * unit) - 1) for name, ratio in ratios.items()}
    worst = max(errors, key=lambda name: abs(errors[name]))
    return errors[worst]


def test_branch_error_agrees_with_a_plain_listing(sky130, extracted, tmp_path):
    bench = (ROOT / "benches/bias.sp").read_text()
    body = bench[bench.index(".control"):]
    deck = f"* bias bench, seed {SEED}\n{header(sky130)}{extracted}{SOURCES}{body}"
    figure = float(dict(line.split(" = ") for line in branches.report(ngspice.run(deck, tmp_path / "bench")).splitlines())["branch_error_pct"])

    plain = f"* plain operating point, seed {SEED}\n{header(sky130)}{extracted}{SOURCES}.op\n.end\n"
    currents = listing_currents(ngspice.run(plain, tmp_path / "listing"))
    assert set(RATIOS) | {"vcore"} <= set(currents)
    hand = by_hand(currents)

    assert abs(hand) > 0.3, "this seed's worst branch is too close to zero to show a swapped sign"
    assert figure == pytest.approx(hand, abs=0.1)
    assert abs(figure - by_hand(currents, sign=-1)) > 0.1
    doubled = {name: 2 * ratio for name, ratio in RATIOS.items()}
    assert abs(figure - by_hand(currents, doubled)) > 0.1


def test_listing_reader_takes_only_branch_lines():
    text = "\tvcore#branch                     1.0e-07\n\tvosc#branch  5.0e-08\nv(vdd) = 1.8\n"
    assert listing_currents(text) == {"vcore": 1e-7, "vosc": 5e-8}

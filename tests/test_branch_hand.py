import re
import subprocess
import sys
from pathlib import Path

import pytest

from demandbias.bench import branches, ngspice

ROOT = Path(__file__).resolve().parents[1]
SEED = 3

# the bias bench's sources at tt, written out again so the plain listing does not lean on the bench deck
SOURCES = """Xdut vdd 0 vdd ibias_osc ibias_pg ibias_rcd_tail ibias_rcd_load vdd_core sice_bias
Vvdd vdd 0 {vdd}
Vcore vdd vdd_core 0
Vosc ibias_osc 0 {osc}
Vpgen ibias_pg 0 {pgen}
Vtail ibias_rcd_tail 0 {tail}
Vload ibias_rcd_load 0 {load}
.nodeset v(xdut.pg)={pg} v(xdut.nb)={nb}
"""
TT = {"sky130": dict(vdd=1.8, osc=0.5, pgen=0.5, tail=0.8, load=0.9, pg=0.8, nb=0.45),
      "sg13g2": dict(vdd=1.2, osc=0.3, pgen=0.3, tail=0.5, load=0.6, pg=0.9, nb=0.18)}

# nominal shares of each branch, in units of the reference unit, and the core's unit count
RATIOS = {"vosc": 2, "vpgen": 2, "vtail": 20, "vload": 20}
CORE_UNITS = 4


def extracted_sky130():
    """sice_bias as the sign-off extraction writes it from the current build."""
    subprocess.run(["make", "sky130", f"PYTHON={sys.executable}"], cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["signoff", "extract", "signoff/sice_tile_sky130.toml", "sice_bias"], cwd=ROOT,
                          capture_output=True, text=True)
    path = ROOT / "build/extracted/sice_bias.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path.read_text()


def extracted_sg13g2():
    """sice_bias as klayout-pex writes it for the sign-off from the current build."""
    subprocess.run(["make", "sg13g2", f"PYTHON={sys.executable}"], cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "demandbias.pex", "--kit", "sg13g2", "sice_bias"], cwd=ROOT,
                          capture_output=True, text=True)
    path = ROOT / "build/sg13g2/pex/sice_bias.spice"
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path.read_text()


@pytest.fixture(scope="module")
def extracted(kit):
    return {"sky130": extracted_sky130, "sg13g2": extracted_sg13g2}[kit.name]()


def header(kit):
    return f"{ngspice.models(kit, 'tt_mm')}.option seed={SEED}\n.temp 27\n.param vdd={TT[kit.name]['vdd']}\n"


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


def test_branch_error_agrees_with_a_plain_listing(kit, extracted, tmp_path):
    bench = (ROOT / "benches/bias.sp").read_text()
    body = bench[bench.index(".control"):]
    sources = SOURCES.format(**TT[kit.name])
    deck = f"* bias bench, seed {SEED}\n{header(kit)}{extracted}{sources}{body}"
    printed = ngspice.run(deck, tmp_path / "bench", kit=kit)
    figure = float(dict(line.split(" = ") for line in branches.report(printed).splitlines())["branch_error_pct"])

    plain = f"* plain operating point, seed {SEED}\n{header(kit)}{extracted}{sources}.op\n.end\n"
    currents = listing_currents(ngspice.run(plain, tmp_path / "listing", kit=kit))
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

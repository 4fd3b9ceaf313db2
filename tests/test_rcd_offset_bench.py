import re
import subprocess
import sys
from pathlib import Path

import pytest

from demandbias.bench import ngspice

ROOT = Path(__file__).resolve().parents[1]
SEED = 7
SWEEP = "dc vln -0.018 0.006 0.00025"
SENSED = "Vln vln 0 0\n"
REMEDY = "unset ngbehavior\nsource benches/settings.sp\nsetcirc 2\n"
INNER, INNER_FLAT = "v(xdut.xcomp.deg)", "v(xdut.xcomp_deg)"
GMIN = re.compile(r"^Note: Starting dynamic gmin stepping", re.M)


def extracted_cells(kit):
    """sice_bias and sice_rcd as the sign-off simulates them: Magic's extraction on SKY130, klayout-pex on SG13G2."""
    subprocess.run(["make", kit.name, f"PYTHON={sys.executable}"], cwd=ROOT, check=True, capture_output=True)
    cells = ("sice_bias", "sice_rcd")
    if kit.name == "sky130":
        command = ["signoff", "extract", "signoff/sice_tile_sky130.toml", *cells]
        folder = ROOT / "build/extracted"
    else:
        command = [sys.executable, "-m", "demandbias.pex", "--kit", "sg13g2", *cells]
        folder = ROOT / "build/sg13g2/pex"
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    paths = [folder / f"{cell}.spice" for cell in cells]
    assert done.returncode == 0 and all(path.is_file() for path in paths), done.stdout + done.stderr
    return ROOT / "build" / kit.name, "".join(path.read_text() for path in paths)


@pytest.fixture(scope="module")
def netlists(kit):
    return extracted_cells(kit)


def bench(kit, netlists, control=None, sweep=None, remedy=True, measure=True):
    """benches/rcd_offset.sp on the extracted cells at tt with mismatch, its control block or sweep replaced if given;
    without measure the control block ends at the sweep."""
    folder, cells = netlists
    text = (ROOT / "benches" / "rcd_offset.sp").read_text()

    # signoff maps a hierarchical probe onto the flat name of the extraction; this test reads the netlists itself
    assert INNER in text, "the bench's nodeset on deg changed; this test must follow it"
    text = text.replace(INNER, INNER_FLAT)
    head, _, tail = text.partition(".control\n")
    body, _, end = tail.partition(".endc\n")
    assert REMEDY in body, "the bench's ngbehavior remedy changed; this test must follow it"
    if not remedy:
        body = body.replace(REMEDY, "")
    if sweep:
        assert SWEEP in body, "the bench's sweep changed; this test must follow it"
        body = body.replace(SWEEP, sweep)
    if not measure:
        body = body[:body.index("\ndc vln") + 1] + (sweep or SWEEP) + "\n"
    if control:
        assert SENSED in head, "the bench's sensed source changed; this test must follow it"
        head = head.replace(SENSED, "Vln vln 0 pwl(0 -0.012 10u -0.012 250u 0.012)\n")
        body = control
    supplies = kit.supplies
    return (f"* rcd_offset bench check\n{ngspice.models(kit, 'tt_mm')}.option seed={SEED}\n.temp 27\n"
            f".param vdd={supplies['vdd']} vddh={supplies['vddh']}\n.include {folder / 'bench_params.spice'}\n"
            f"{cells}{head.split(chr(10), 1)[1]}.control\n{body}.endc\n{end}")


def test_trip_point_agrees_with_a_slow_ramp(kit, netlists, tmp_path):
    swept = ngspice.values(ngspice.run(bench(kit, netlists), tmp_path / "dc", kit=kit), ["offset_mv"])["offset_mv"]

    # 0.1 mV/us through the same deck, slow enough that the lag moves the level by about half a millivolt
    control = "tran 100n 250u\nmeas tran crossing when v(rcd_out)=v(half) fall=1 from=10u\n" \
              "meas tran found find v(vln) at=crossing\nlet level_mv = 1e3 * found\necho \"level_mv = $&level_mv\"\n"
    ramp = ngspice.run(bench(kit, netlists, control=control), tmp_path / "ramp", timeout=900, kit=kit)
    level = ngspice.values(ramp, ["level_mv"])["level_mv"]

    assert -12 < swept < 0, "the designed trip point sits a few millivolts below ground"
    assert level == pytest.approx(swept, abs=0.8)
    assert abs(level + swept) > 2 and abs(level - 2 * swept) > 1.5


def test_sweep_continues_without_gmin_stepping(kit, netlists, tmp_path):
    text = ngspice.run(bench(kit, netlists), tmp_path / "dc", kit=kit)
    assert len(GMIN.findall(text)) <= 5


def test_sky130_sweep_without_the_remedy_starts_cold(sky130, tmp_path):
    # ngspice's hsa behaviour, which signoff's start-up file sets, solves each sweep point afresh; if a later ngspice
    # stops doing so, the remedy and the test above lose their reason
    deck = bench(sky130, extracted_cells(sky130), sweep="dc vln -0.006 -0.004 0.00025", remedy=False, measure=False)
    text = ngspice.run(deck, tmp_path / "dc", kit=sky130)
    assert len(GMIN.findall(text)) >= 8


def test_a_sweep_that_misses_the_trip_point_fails(kit, netlists, tmp_path):
    deck = bench(kit, netlists, sweep="dc vln 0.002 0.006 0.00025")
    with pytest.raises(ngspice.SpiceError):
        ngspice.values(ngspice.run(deck, tmp_path / "dc", kit=kit), ["offset_mv"])

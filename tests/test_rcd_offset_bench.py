import subprocess
import sys
from pathlib import Path

import pytest

from demandbias.bench import ngspice

ROOT = Path(__file__).resolve().parents[1]
SEED = 7


@pytest.fixture(scope="module")
def netlists(kit):
    subprocess.run(["make", kit.name, f"PYTHON={sys.executable}"], cwd=ROOT, check=True, capture_output=True)
    folder = ROOT / "build" / kit.name
    return folder, "".join((folder / "netlist" / f"{cell}.spice").read_text() for cell in ("sice_bias", "sice_rcd"))


def bench(kit, netlists, control=None, sweep=None):
    """benches/rcd_offset.sp on the schematics at tt with mismatch, its control block or sweep replaced if given."""
    folder, cells = netlists
    text = (ROOT / "benches" / "rcd_offset.sp").read_text()
    head, _, tail = text.partition(".control\n")
    body, _, end = tail.partition(".endc\n")
    if sweep:
        assert "dc vln -0.018 0.006 0.00025" in body, "the bench's sweep changed; this test must follow it"
        body = body.replace("dc vln -0.018 0.006 0.00025", sweep)
    if control:
        assert "Vln vln 0 0\n" in head, "the bench's sensed source changed; this test must follow it"
        head = head.replace("Vln vln 0 0\n", "Vln vln 0 pwl(0 -0.012 10u -0.012 250u 0.012)\n")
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
    ramp = ngspice.run(bench(kit, netlists, control=control), tmp_path / "ramp", timeout=600, kit=kit)
    level = ngspice.values(ramp, ["level_mv"])["level_mv"]

    assert -12 < swept < 0, "the designed trip point sits a few millivolts below ground"
    assert level == pytest.approx(swept, abs=0.8)
    assert abs(level + swept) > 2 and abs(level - 2 * swept) > 1.5


def test_a_sweep_that_misses_the_trip_point_fails(kit, netlists, tmp_path):
    deck = bench(kit, netlists, sweep="dc vln 0.002 0.006 0.00025")
    with pytest.raises(ngspice.SpiceError):
        ngspice.values(ngspice.run(deck, tmp_path / "dc", kit=kit), ["offset_mv"])

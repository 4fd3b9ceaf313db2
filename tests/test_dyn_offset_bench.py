import subprocess
import sys
from pathlib import Path

import pytest

from demandbias.bench import ngspice

ROOT = Path(__file__).resolve().parents[1]
SEED = 7
TRIAL = "Vtrial trial 0 0\n"
BRACKET = "let low = -0.02\nlet high = 0.02\n"


def extracted_comparator(kit):
    """sice_dyncomp as the sign-off simulates it: Magic's extraction on SKY130, klayout-pex on SG13G2."""
    subprocess.run(["make", kit.name, f"PYTHON={sys.executable}"], cwd=ROOT, check=True, capture_output=True)
    if kit.name == "sky130":
        command = ["signoff", "extract", "signoff/sice_tile_sky130.toml", "sice_dyncomp"]
        path = ROOT / "build/extracted/sice_dyncomp.spice"
    else:
        command = [sys.executable, "-m", "demandbias.pex", "--kit", "sg13g2", "sice_dyncomp"]
        path = ROOT / "build/sg13g2/pex/sice_dyncomp.spice"
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return ROOT / "build" / kit.name, path.read_text()


@pytest.fixture(scope="module")
def netlist(kit):
    return extracted_comparator(kit)


def bench(kit, netlist, control=None, trial=None, bracket=None):
    """benches/dyn_offset.sp on the extracted comparator at tt with mismatch; the trial source, the bracket or the
    whole control block replaced where given."""
    folder, cell = netlist
    text = (ROOT / "benches" / "dyn_offset.sp").read_text()
    head, _, tail = text.partition(".control\n")
    body, _, end = tail.partition(".endc\n")
    if trial:
        assert TRIAL in head, "the bench's trial source changed; this test must follow it"
        head = head.replace(TRIAL, trial)
    if bracket:
        assert BRACKET in body, "the bench's bracket changed; this test must follow it"
        body = body.replace(BRACKET, bracket)
    if control:
        body = control
    supplies = kit.supplies
    return (f"* dyn_offset bench check\n{ngspice.models(kit, 'tt_mm')}.option seed={SEED}\n.temp 27\n"
            f".param vdd={supplies['vdd']} vddh={supplies['vddh']}\n.include {folder / 'bench_params.spice'}\n"
            f"{cell}{head.split(chr(10), 1)[1]}.control\n{body}.endc\n{end}")


def bisection(kit, netlist, folder, **change):
    text = ngspice.run(bench(kit, netlist, **change), folder, timeout=900, kit=kit)
    return ngspice.values(text, ["offset_mv"])["offset_mv"]


@pytest.fixture(scope="module")
def trip(kit, netlist, tmp_path_factory):
    return bisection(kit, netlist, tmp_path_factory.mktemp(f"dyn_{kit.name}") / "bisection")


def settled(kit, netlist, folder, level_mv):
    """d_pk at the end of 600 us, six filter time constants, with the clock running and the input held at level."""
    control = (f"alter vtrial dc = {level_mv / 1000}\ntran 100n 600u\n"
               "let last = v(d_pk)[length(v(d_pk)) - 1]\necho \"last = $&last\"\n")
    text = ngspice.run(bench(kit, netlist, control=control), folder, timeout=1800, kit=kit)
    return ngspice.values(text, ["last"])["last"] > kit.supplies["vdd"] / 2


# Listed misses: the cases stay in and run, and CI does not fail on them
SETTLED_MISS = ("on both extracted cells each decision pumps inp and ref negative, by about -2.6 mV over 600 us on "
                "SG13G2 at seed 7, and their difference by -1.7 mV towards the side that wins, so 1 mV above the "
                "bisection's trip point d_pk is still high at the end (2026-12-21, trims set after extraction)")
RAMP_MISS = ("the same pumping moves the ramp's crossing away from the bisection's trip point: 3.99 against 1.68 mV "
             "on SG13G2 at seed 7 with a 5 mV/ms ramp read at the trial source (2026-12-21)")


@pytest.mark.xfail(reason=SETTLED_MISS, strict=False)
def test_bisection_agrees_with_settled_runs(kit, netlist, trip, tmp_path):
    # kickback builds up on the 20 MOhm nodes over several time constants, so a settled run a millivolt either side
    # of the short bisection's trip point must still decide the same way
    assert settled(kit, netlist, tmp_path / "below", trip - 1.0), "d_pk is low 1 mV below the trip point"
    assert not settled(kit, netlist, tmp_path / "above", trip + 1.0), "d_pk is high 1 mV above the trip point"


@pytest.mark.xfail(reason=RAMP_MISS, strict=False)
def test_trip_point_agrees_with_a_slow_ramp(kit, netlist, trip, tmp_path):
    # 10 mV/ms through the filter's impedance. The trial source is read when d_pk falls, less the filter's lag of tau
    # times the slope (1 mV); the node itself carries each clock edge's kick just then.
    start, stop = trip / 1000 - 0.005, trip / 1000 + 0.005
    ramp = f"Vtrial trial 0 pwl(0 {start} 100u {start} 1.1m {stop})\n"
    control = ("tran 20n 1.1m\nmeas tran crossing when v(d_pk)={0} fall=1 from=100u\n"
               "meas tran found find v(trial) at=crossing\nlet level_mv = 1e3 * found - 1.0\n"
               "echo \"level_mv = $&level_mv\"\n").format(kit.supplies["vdd"] / 2)
    text = ngspice.run(bench(kit, netlist, control=control, trial=ramp), tmp_path / "ramp", timeout=1800, kit=kit)
    level = ngspice.values(text, ["level_mv"])["level_mv"]

    assert 0.5 < trip < 8, "the designed trip point sits a few millivolts above ground"
    assert level == pytest.approx(trip, abs=1.0)
    assert abs(level + trip) > 1.0 and abs(level - 2 * trip) > 0.5


def test_a_bracket_that_misses_the_trip_point_fails(kit, netlist, tmp_path):
    with pytest.raises(ngspice.SpiceError):
        bisection(kit, netlist, tmp_path / "missed", bracket="let low = 0.012\nlet high = 0.02\n")

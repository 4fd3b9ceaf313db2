"""benches/restart.sp on a stand-in tile whose outputs come back at set times after each interruption.

The stand-in's outputs are current sources into the bench's own load resistors: i_on until the supply falls, nothing
while it is off and until the set delay after it leaves 0 V again, and i_on from then on. Each interruption (1, 2, 5
and 200 us at 0 V) has its own delay for each output. An optional glitch lifts an
output above half its current for 2 us soon after the return, before it comes back for good. Its sense node rests at
0 V.
"""

import pytest

from demandbias.bench import ngspice
from demandbias.bench.ngspice import SpiceError
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WINDOW_US = 1300

STAND_IN = """.subckt standin_bias vss
Rsense sense vss 1k
.ends standin_bias
.subckt sice_tile vdd vss en_rcd ibias_osc ibias_pg vlp vln sel_rcd rcd_out
Xbias vss standin_bias
Bosc vss ibias_osc I = {i_on} * ((time < 300u) + (time > 301u + t_off + (t_off < 1.5u ? d_osc_1 : t_off < 3u ? d_osc_2 : t_off < 100u ? d_osc_5 : d_osc_200)) + glitch_osc * (time > 301u + t_off + 10u) * (time < 301u + t_off + 12u))
Bpg vss ibias_pg I = {i_on} * ((time < 300u) + (time > 301u + t_off + (t_off < 1.5u ? d_pg_1 : t_off < 3u ? d_pg_2 : t_off < 100u ? d_pg_5 : d_pg_200)))
.ends sice_tile
"""


OFFS = (1, 2, 5, 200)


def delays(value):
    """One delay in us for every interruption, from a number or from a mapping of some interruptions to theirs."""
    if isinstance(value, dict):
        return {off: value.get(off, 100) for off in OFFS}
    return {off: value for off in OFFS}


def restart(tmp_path, i_on=50e-9, osc=100, pg=100, glitch=0):
    """The bench's printed figures; osc and pg give each output's delay in us after each interruption."""
    text = (ROOT / "benches" / "restart.sp").read_text()
    osc, pg = delays(osc), delays(pg)
    params = (f".param vdd=1.8 r_osc_load=1e7 r_pgen_load=1e7 i_on={i_on} glitch_osc={glitch}\n"
              + "".join(f".param d_osc_{off}={osc[off]}u d_pg_{off}={pg[off]}u\n" for off in OFFS))
    deck = "* restart bench check\n" + params + STAND_IN + text.split("\n", 1)[1]
    names = ["restart_us"] + [f"restart_{off}_{out}_us" for off in OFFS for out in ("ibias_osc", "ibias_pg")]
    return ngspice.values(ngspice.run(deck, tmp_path), names)


def test_figure_is_the_time_from_the_supply_leaving_0_v(tmp_path):
    found = restart(tmp_path, osc=40, pg=40)
    assert found["restart_us"] == pytest.approx(40, abs=1)
    for off in OFFS:
        assert found[f"restart_{off}_ibias_osc_us"] == pytest.approx(40, abs=1)


@pytest.mark.parametrize("osc, pg", [(100, 300), (300, 100)])
def test_later_output_sets_the_figure(tmp_path, osc, pg):
    assert restart(tmp_path, osc=osc, pg=pg)["restart_us"] == pytest.approx(300, abs=1)


@pytest.mark.parametrize("late", [{5: 50, 200: 400}, {5: 400, 200: 50}, {1: 400, 2: 50}, {1: 50, 2: 400}])
def test_later_interruption_sets_the_figure(tmp_path, late):
    found = restart(tmp_path, osc=late, pg=late)
    assert found["restart_us"] == pytest.approx(400, abs=1)
    for off, delay in late.items():
        assert found[f"restart_{off}_ibias_osc_us"] == pytest.approx(delay, abs=1)


def test_glitch_before_the_restart_does_not_count(tmp_path):
    found = restart(tmp_path, osc=200, glitch=1)
    assert found["restart_5_ibias_osc_us"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("off", OFFS)
def test_no_restart_prints_the_window_past_the_bound(tmp_path, off):
    found = restart(tmp_path, pg={off: 2000})
    assert found["restart_us"] == pytest.approx(WINDOW_US, abs=1)
    assert found["restart_us"] > 1000
    assert found[f"restart_{off}_ibias_pg_us"] == pytest.approx(WINDOW_US, abs=1)


def test_restart_just_inside_the_window_is_measured(tmp_path):
    assert restart(tmp_path, osc=1001)["restart_us"] == pytest.approx(1001, abs=1)


@pytest.mark.parametrize("i_on, started", [(9.9e-9, False), (10.1e-9, True)])
def test_reference_that_had_not_started_fails(tmp_path, i_on, started):
    # the bench refuses an output below 0.1 V, 10 nA on 10 MOhm, before the supply falls
    if started:
        restart(tmp_path, i_on=i_on)
    else:
        with pytest.raises(SpiceError):
            restart(tmp_path, i_on=i_on)


def test_missing_tile_fails(tmp_path):
    text = (ROOT / "benches" / "restart.sp").read_text()
    with pytest.raises(SpiceError):
        ngspice.run("* no tile\n.param vdd=1.8 r_osc_load=1e7 r_pgen_load=1e7\n" + text.split("\n", 1)[1], tmp_path)

import math

import pytest

from demandbias.budget import BudgetError, Harvest, Trip, leftover_ma, main, read_trips, sense_range

# vmax 4.5 V and V_OUT 1.5 V: 0.6 mA end bound, 0.682 mA/us, 0.955 mA of reverse current for 1%
HARVEST = Harvest(v_out=1.5, vmax=4.5)
EARLY = Trip("sky130", "ff_cold", -3.0, 4.5, 0.5)
LATE = Trip("sky130", "ss_hot", -3.5, 3.5, 0.6)


def test_harvest_bounds_by_hand():
    assert HARVEST.end_ma == pytest.approx(0.6)
    assert HARVEST.slope_ma_per_us == pytest.approx(1.5 / 2.2)
    assert HARVEST.reverse_ma == pytest.approx(1.5 / 2.2 * 1.4)


def test_leftover_by_hand():
    early, late = leftover_ma(EARLY, 20.0, HARVEST)
    taken = 1.5 / 2.2 * 0.6
    assert early == pytest.approx(7.5 / 20)
    assert late == pytest.approx(-1.5 / 20 - taken)
    assert early > late


def test_least_sense_resistance_just_past_the_end_bound():
    least, greatest, least_at, _ = sense_range([EARLY], HARVEST)
    assert least_at == "ff_cold" and math.isinf(greatest)
    assert leftover_ma(EARLY, least * 1.001, HARVEST)[0] < HARVEST.end_ma
    assert leftover_ma(EARLY, least * 0.999, HARVEST)[0] > HARVEST.end_ma


def test_greatest_sense_resistance_just_past_the_reverse_bound():
    # a lag longer than the whole lateness budget, so only an early enough trip keeps the reverse current down
    slow = Trip("sg13g2", "ss_hot", -6.0, 1.0, 1.6)
    least, greatest, _, greatest_at = sense_range([slow], HARVEST)
    assert greatest_at == "ss_hot" and least < greatest
    assert -leftover_ma(slow, greatest * 0.999, HARVEST)[1] < HARVEST.reverse_ma
    assert -leftover_ma(slow, greatest * 1.001, HARVEST)[1] > HARVEST.reverse_ma


@pytest.mark.parametrize("order", [(EARLY, LATE), (LATE, EARLY)])
def test_worst_corner_in_both_orders(order):
    least, _, least_at, _ = sense_range(list(order), HARVEST)
    assert least_at == "ff_cold"
    assert least == pytest.approx(7.5 / 0.6)


SLOW_A = Trip("sg13g2", "ss_hot", -6.0, 1.0, 1.6)
SLOW_B = Trip("sg13g2", "tt", -4.0, 1.0, 1.6)


@pytest.mark.parametrize("order", [(SLOW_A, SLOW_B), (SLOW_B, SLOW_A)])
def test_greatest_resistance_corner_in_both_orders(order):
    _, greatest, _, greatest_at = sense_range(list(order), HARVEST)
    taken = 1.5 / 2.2 * 1.7
    assert greatest_at == "tt"
    assert greatest == pytest.approx(3.0 / (taken - HARVEST.reverse_ma))


def test_positive_latest_trip_bounds_from_below():
    late_above = Trip("sky130", "tt", 2.0, 3.0, 0.0)
    least, _, _, _ = sense_range([late_above], HARVEST)
    assert least == pytest.approx(5.0 / (HARVEST.reverse_ma - HARVEST.slope_ma_per_us * 0.1))


def test_crossing_bounds_fail():
    with pytest.raises(BudgetError, match="cross"):
        sense_range([Trip("sg13g2", "a", -20.0, 1.0, 1.6), Trip("sg13g2", "b", -0.5, 0.4, 1.6)], HARVEST)


def test_unreachable_bound_fails():
    with pytest.raises(BudgetError, match="no R_sense"):
        sense_range([Trip("sg13g2", "ss_hot", 1.0, 1.0, 1.6)], HARVEST)


def test_no_trips_and_bad_resistance_fail():
    with pytest.raises(BudgetError):
        sense_range([], HARVEST)
    with pytest.raises(BudgetError):
        leftover_ma(EARLY, 0.0, HARVEST)


def write(tmp_path, text):
    path = tmp_path / "trips.csv"
    path.write_text(text)
    return path


def test_reads_its_kit_only(tmp_path):
    path = write(tmp_path, "# kit corner mean 3sigma lag\nkit,corner,mean_mv,three_sigma_mv,lag_us\n"
                           "sky130,tt,-3.1,3.9,0.55\nsg13g2,tt,-2.0,4.0,0.4\n")
    assert read_trips(path, "sky130") == [Trip("sky130", "tt", -3.1, 3.9, 0.55)]


@pytest.mark.parametrize("text", [
    "kit,corner,mean_mv,lag_us\nsky130,tt,-3.1,0.55\n",
    "kit,corner,mean_mv,three_sigma_mv,lag_us\nsky130,tt,-3.1,,0.55\n",
    "kit,corner,mean_mv,three_sigma_mv,lag_us\nsky130,tt,-3.1,four,0.55\n",
    "kit,corner,mean_mv,three_sigma_mv,lag_us\nsky130,tt,-3.1,-3.9,0.55\n",
    "kit,corner,mean_mv,three_sigma_mv,lag_us\nsky130,tt,nan,3.9,0.55\n",
    "kit,corner,mean_mv,three_sigma_mv,lag_us\nsky130,tt,-3.1,3.9\n",
    "kit,corner,mean_mv,three_sigma_mv,lag_us\nnokit,tt,-3.1,3.9,0.55\n",
    "",
])
def test_missing_or_garbled_table_fails(tmp_path, text):
    with pytest.raises(BudgetError):
        read_trips(write(tmp_path, text), "sky130")


def test_command_fails_on_a_missing_table(tmp_path, capsys):
    assert main([str(tmp_path / "absent.csv"), "--kit", "sky130", "--v-out", "1.5", "--vmax", "4.5"]) != 0


def test_command_prints_the_range(tmp_path, capsys):
    path = write(tmp_path, "kit,corner,mean_mv,three_sigma_mv,lag_us\nsky130,ff_cold,-3.0,4.5,0.5\n")
    assert main([str(path), "--kit", "sky130", "--v-out", "1.5", "--vmax", "4.5", "--r-sense", "20"]) == 0
    out = capsys.readouterr().out
    assert "R_sense at least" in out and "ff_cold" in out and "earliest" in out

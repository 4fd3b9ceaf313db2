"""Trip-point budget of the reverse-current detector: the current left in L_S at the earliest and latest trip, and
the range of R_sense that keeps both inside their bounds.

The sensed low-side drain sits at -I R_sense while forward current flows, and the current falls at V_OUT / L_S. A
trip point V (negative is below ground) leaves I = -V / R_sense of forward current when the comparator decides. At
the latest trip the ramp lag, logic and driver delay take slope * delay off it before the bridge opens, and a
negative leftover is reverse current. The earliest trip gets no such credit, so its bound holds for any lag.
"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass

FIELDS = ("kit", "corner", "mean_mv", "three_sigma_mv", "lag_us")


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Trip:
    kit: str
    corner: str
    mean_mv: float
    three_sigma_mv: float
    lag_us: float

    @property
    def earliest_mv(self):
        return self.mean_mv - self.three_sigma_mv

    @property
    def latest_mv(self):
        return self.mean_mv + self.three_sigma_mv


@dataclass(frozen=True)
class Harvest:
    """The power stage's side of the budget, in V, mH, pF, ns and us."""

    v_out: float
    vmax: float
    l_s_mh: float = 2.2
    c_node_pf: float = 10.0
    dead_ns: float = 50.0
    logic_us: float = 0.1
    length_us: float = 14.0
    reverse_share: float = 0.01

    @property
    def slope_ma_per_us(self):
        return self.v_out / self.l_s_mh

    @property
    def end_ma(self):
        """Largest leftover current at the end of a harvest: the node may climb only to vmax in the dead time."""
        return (self.vmax - self.v_out) * self.c_node_pf / self.dead_ns

    @property
    def reverse_ma(self):
        """Reverse current that gives the allowed share of reverse charge, which grows as lateness squared."""
        return self.slope_ma_per_us * self.length_us * math.sqrt(self.reverse_share)


def leftover_ma(trip, r_sense, harvest):
    """Forward current left in L_S when the bridge opens, at the earliest and at the latest trip."""
    if r_sense <= 0:
        raise BudgetError(f"R_sense must be positive, not {r_sense}")
    taken = harvest.slope_ma_per_us * (trip.lag_us + harvest.logic_us)
    return -trip.earliest_mv / r_sense, -trip.latest_mv / r_sense - taken


def _bound(a, b):
    """Solve a * g <= b for g = 1 / R_sense > 0; returns (least R, greatest R), None where unbounded."""
    if a > 0:
        if b <= 0:
            return None
        return a / b, None
    if a < 0:
        return (None, None) if b >= 0 else (None, a / b)
    return (None, None) if b >= 0 else None


def sense_range(trips, harvest):
    """The R_sense range that meets both bounds at every given corner, with the corners that set each end."""
    if not trips:
        raise BudgetError("no trip points given")
    least, greatest, least_at, greatest_at = 0.0, math.inf, None, None
    for trip in trips:
        taken = harvest.slope_ma_per_us * (trip.lag_us + harvest.logic_us)

        # earliest trip: forward current left at most end_ma; latest: reverse current at most reverse_ma
        for a, b in ((-trip.earliest_mv, harvest.end_ma), (trip.latest_mv, harvest.reverse_ma - taken)):
            found = _bound(a, b)
            if found is None:
                raise BudgetError(f"no R_sense meets the budget at {trip.kit} {trip.corner}")
            low, high = found
            if low is not None and low > least:
                least, least_at = low, trip.corner
            if high is not None and high < greatest:
                greatest, greatest_at = high, trip.corner
    if least > greatest:
        raise BudgetError(f"the bounds cross: at least {least:.1f} Ohm ({least_at}) but at most {greatest:.1f} Ohm "
                          f"({greatest_at})")
    return least, greatest, least_at, greatest_at


def read_trips(path, kit):
    """Rows of kit from a CSV with the columns of FIELDS; a missing column, cell or number is an error."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        missing = [field for field in FIELDS if field not in (reader.fieldnames or ())]
        if missing:
            raise BudgetError(f"{path}: missing column {', '.join(missing)}")
        trips = []
        for number, row in enumerate(reader, start=2):
            if row["kit"] != kit:
                continue
            try:
                values = [float(row[field]) for field in FIELDS[2:]]
            except (TypeError, ValueError):
                raise BudgetError(f"{path}: row {number} has a missing or unreadable number") from None
            if not all(math.isfinite(value) for value in values) or values[1] < 0 or values[2] < 0:
                raise BudgetError(f"{path}: row {number} has a negative spread or lag, or a value that is not finite")
            trips.append(Trip(kit, row["corner"], *values))
    if not trips:
        raise BudgetError(f"{path}: no rows for {kit}")
    return trips


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m demandbias.budget")
    parser.add_argument("table")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--v-out", type=float, required=True)
    parser.add_argument("--vmax", type=float, required=True)
    parser.add_argument("--r-sense", type=float, action="append", default=[])
    args = parser.parse_args(argv)
    harvest = Harvest(args.v_out, args.vmax)
    try:
        trips = read_trips(args.table, args.kit)
        print(f"slope {harvest.slope_ma_per_us:.3f} mA/us, end bound {harvest.end_ma:.3f} mA, "
              f"reverse bound {harvest.reverse_ma:.3f} mA")
        for r_sense in args.r_sense:
            for trip in trips:
                early, late = leftover_ma(trip, r_sense, harvest)
                print(f"{trip.kit} {trip.corner} R_sense {r_sense:g} Ohm: earliest {early:+.3f} mA, "
                      f"latest {late:+.3f} mA")
        least, greatest, least_at, greatest_at = sense_range(trips, harvest)
    except (BudgetError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    upper = "no upper bound" if math.isinf(greatest) else f"at most {greatest:.1f} Ohm ({greatest_at})"
    print(f"{args.kit}: R_sense at least {least:.1f} Ohm ({least_at}), {upper}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Branch errors of the bias distribution, read from a bias bench log.

Each branch's error is its current over its nominal share of the reference, less one, in percent. The reference
unit is the core's current over its unit count. The figure is the signed error of the branch farthest from zero.
"""

import os
import re
import sys
from pathlib import Path

from ..circuits import bias

LINE = re.compile(r"^\s*(\w+)_na\s*=\s*(\S+)\s*$")


class BenchError(ValueError):
    pass


def read_currents(text):
    """Branch and core currents in nA from the bench's printed lines; each must appear exactly once."""
    wanted = ["core", *bias.BRANCHES]
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in wanted:
            continue
        if match[1] in found:
            raise BenchError(f"{match[1]}_na is printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]}_na is not a number: {match[2]!r}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"the log has no {', '.join(name + '_na' for name in missing)}")
    return found


def errors(currents, ratios, core_units):
    unit = currents["core"] / core_units
    low, high = bias.UNIT_RANGE_NA
    if not low <= unit <= high:
        raise BenchError(f"the reference unit carries {unit:.4g} nA, outside {low} to {high} nA, "
                         "so the operating point is not the reference's")
    return {name: 100.0 * (currents[name] / (ratio * unit) - 1.0) for name, ratio in ratios.items()}


def worst(branch_errors):
    """The branch whose error lies farthest from zero, and that error with its sign."""
    if not branch_errors:
        raise BenchError("no branch to judge")
    name = max(branch_errors, key=lambda branch: abs(branch_errors[branch]))
    return name, branch_errors[name]


def report(text):
    ratios = {name: spec["ratio"] for name, spec in bias.BRANCHES.items()}
    branch_errors = errors(read_currents(text), ratios, 2 * bias.CORE_UNITS)
    name, value = worst(branch_errors)
    lines = [f"error_{branch}_pct = {error:.4f}" for branch, error in branch_errors.items()]
    lines.append(f"worst_branch = {list(bias.BRANCHES).index(name) + 1}")
    lines.append(f"branch_error_pct = {value:.4f}")
    return "\n".join(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder, "run.log")
    try:
        print(report(log.read_text()))
    except (OSError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

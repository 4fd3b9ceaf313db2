"""Total wiring capacitance of the SG13G2 cells, klayout-pex's beside Magic's."""

import argparse
import re
import sys
from pathlib import Path

from .klayout_lvs import LvsError, cards, each_cell, subckts

KIT = "sg13g2"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)

# Ground nets of both netlists: the cells' ground, ngspice's and Magic's substrate
GROUNDS = {"vss", "0", "untied_substrate"}

# Title lines of the two netlists
KPEX_TITLE = "klayout-pex"
MAGIC_TITLE = "extracted by Magic"


class CapError(Exception):
    pass


def farads(text):
    match = VALUE.fullmatch(text)
    if match is None:
        raise CapError(f"{text!r} is no capacitance")
    scale = SCALES[match[2].lower()] if match[2] else 1
    return float(match[1]) * scale


def title(path):
    path = Path(path)
    if not path.is_file():
        raise CapError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    return lines[0] if lines else ""


def capacitors(path, cell):
    """Nodes and value in F of every C card in the cell's subckt, which must be the only one in the netlist."""
    path = Path(path)
    if not path.is_file():
        raise CapError(f"{path} does not exist")
    try:
        circuits = subckts(cards(path.read_text(errors="replace")))
    except LvsError as error:
        raise CapError(f"{path}: {error}") from None
    by_name = {name.lower(): circuit for name, circuit in circuits.items()}
    if cell.lower() not in by_name:
        raise CapError(f"{path} has no subckt {cell}")

    # A second subckt could be instantiated, and its capacitors would go uncounted
    if len(circuits) > 1:
        raise CapError(f"{path} holds subckts {', '.join(circuits)} where one flat {cell} was expected")

    found = []
    for card in by_name[cell.lower()].cards:
        words = card.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise CapError(f"{path}: garbled card: {card}")
        try:
            found.append((words[1], words[2], farads(words[3])))
        except CapError:
            raise CapError(f"{path}: garbled card: {card}") from None
    if not found:
        raise CapError(f"{path} holds no capacitor")
    return found


def floating_nets(path, cell):
    """Nets of Magic's netlist that no device reaches: Magic ties each to ground through its own Rfloat card."""
    circuit = {name.lower(): circuit for name, circuit in subckts(cards(Path(path).read_text(errors="replace"))).items()}[cell.lower()]
    reached, floating = set(), set()
    for card in circuit.cards:
        words = card.split()
        if words[0][0] in "Cc":
            continue
        if words[0].lower().startswith("rfloat"):
            floating.add(words[1].lower())
        elif not words[0].lower().startswith("rsubstrate"):
            reached.update(word.lower() for word in words[1:] if "=" not in word)
    return floating - reached - GROUNDS


def adjusted(found, floating, grounds):
    """Magic's total without its floating nodes and with each coupling between two signal nets halved, since Magic
    releases before 8.3.679 count each sidewall twice."""
    value = 0.0
    for first, second, farad in found:
        nets = {first.lower(), second.lower()}
        if nets & floating:
            continue
        value += farad if nets & grounds else farad / 2
    return value


def total(found):
    return sum(value for _, _, value in found)


def net_total(found, net):
    """Every capacitance that touches the net, to ground and to other nets alike."""
    touching = [value for first, second, value in found if net.lower() in (first.lower(), second.lower())]
    if not touching:
        raise CapError(f"no capacitor touches net {net}")
    return sum(touching)


def compare(cell, build, magic):
    kpex_netlist = Path(build, KIT, "pex", f"{cell}.spice")
    magic_netlist = Path(magic, f"{cell}.spice")

    # signoff extract writes the project's own netlist when the configuration names one under extracted
    for path, mark in ((kpex_netlist, KPEX_TITLE), (magic_netlist, MAGIC_TITLE)):
        line = title(path)
        if mark not in line:
            raise CapError(f"{path} opens with {line!r}, not with a title that says {mark!r}")

    kpex_total = total(capacitors(kpex_netlist, cell)) * 1e15
    found = capacitors(magic_netlist, cell)
    magic_total = total(found) * 1e15
    floating = floating_nets(magic_netlist, cell)
    bare = adjusted(found, floating, GROUNDS) * 1e15
    line = f"klayout-pex {kpex_total:.1f} fF, Magic {magic_total:.1f} fF, ratio {kpex_total / magic_total:.2f}"
    if not bare:
        return line + "; Magic holds nothing outside its floating nodes"
    return (line + f"; Magic without {len(floating)} floating nodes and with coupling halved {bare:.1f} fF, "
            f"ratio {kpex_total / bare:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m demandbias.captotal",
                                     description="Print the total capacitance of klayout-pex's netlist of each cell "
                                                 "beside that of Magic's.")
    parser.add_argument("--kit", required=True, help=f"only {KIT}")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--magic", required=True, metavar="DIR",
                        help="folder with Magic's CELL.spice, as signoff extract --to writes it from a configuration "
                             "without extracted")
    parser.add_argument("--build", default="build", help="the build folder (default: build)")
    args = parser.parse_args(argv)
    if args.kit != KIT:
        print(f"error: unknown kit '{args.kit}'; klayout-pex runs on {KIT} only", file=sys.stderr)
        return 2
    return each_cell(args.cells, lambda cell: compare(cell, args.build, args.magic), CapError)


if __name__ == "__main__":
    sys.exit(main())

"""The kit's own KLayout LVS deck on the SG13G2 cells."""

import argparse
import gzip
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

DECK = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
LVS_SECONDS = 1800

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rsil", "rppd", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)
DIODE_MODELS = ("dantenna", "dpantenna")
LENGTHS = ("w", "l", "ps", "pd")
AREAS = ("as", "ad")

PASSED = "Congratulations! Netlists match."
FAILED = "Netlists don't match"


class LvsError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    cards: list = field(default_factory=list)


# SPICE reading

def cards(text):
    """Logical lines of a SPICE deck, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s*=\s*", "=", raw.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LvsError("the netlist opens with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(lines):
    circuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise LvsError("a .subckt card has no name")
            if current is not None:
                raise LvsError(f"subckt {words[1]} opens inside subckt {current.name}")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word])
            circuits[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise LvsError("an .ends card closes no subckt")
            current = None
        elif current is not None:
            current.cards.append(line)
    if current is not None:
        raise LvsError(f"subckt {current.name} has no .ends")
    return circuits


def instance(words):
    """Nodes, model and parameters of an X card."""
    first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first_parameter < 3:
        raise LvsError(f"{words[0]} has no nodes or no model")
    return words[1:first_parameter - 1], words[first_parameter - 1], words[first_parameter:]


# Schematic in the form of the kit's reader

def scaled(parameter):
    # Plain sizes are taken in um, as the project's netlists write them; the reader would take them in m
    key, value = parameter.split("=", 1)
    plain = re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)", value)
    if plain and key.lower() in LENGTHS:
        return f"{key}={value}u"
    if plain and key.lower() in AREAS:
        return f"{key}={value}p"
    return parameter


def reader_card(card, subcircuits, drop_shorted=False):
    words = card.split()
    if words[0][0] not in "Xx":
        return card
    nodes, model, parameters = instance(words)
    if model.lower() in subcircuits:
        return card
    if drop_shorted and model.lower() in MOS_MODELS and len({node.lower() for node in nodes}) == 1:
        return None

    kind = model.lower()
    if kind in MOS_MODELS:
        letter, count = "M", 4
    elif kind in RESISTOR_MODELS:
        letter, count = "R", 3
    elif kind in CAPACITOR_MODELS:
        letter, count = "C", 2
    elif kind in DIODE_MODELS:
        # the kit's reader takes a diode's area and perimeter from its w and l
        letter, count = "D", 2
    else:
        raise LvsError(f"{words[0]}: no subckt and no kit device named {model}")
    if len(nodes) != count:
        raise LvsError(f"{words[0]}: {model} takes {count} nodes, not {len(nodes)}")
    return " ".join([letter + words[0][1:], *nodes, model, *(scaled(parameter) for parameter in parameters)])


def reader_schematic(text, cell, title, drop_shorted=False):
    """The schematic with its kit devices as M, R, C and D cards, which are all that the kit's LVS reader takes.

    The kit's deck extracts no transistor whose every terminal sits on one net, such as a dummy finger tied to its
    rail, so drop_shorted leaves those out of the copy, as netgen leaves out shorted dummies. A dummy with an inner
    node between stacked gates stays.
    """
    circuits = subckts(cards(text))
    if cell not in circuits:
        raise LvsError(f"the schematic has no subckt {cell}")
    names = {name.lower() for name in circuits}
    lines = [f"* {title}"]
    for circuit in circuits.values():
        lines.append(f".subckt {circuit.name} {' '.join(circuit.ports)}")
        converted = (reader_card(card, names, drop_shorted) for card in circuit.cards)
        lines += [card for card in converted if card is not None]
        lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


# LVS database

def error_entries(path):
    """Messages of the comparer's errors, which KLayout's API does not list for a circuit pair."""
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt", errors="replace") as stream:
        text = stream.read()
    return re.findall(r"\bM\(E B\('((?:[^'\\]|\\.)*)'\)", text)


def check_match(path, cell):
    """Reads an LVS database and returns it with the cell's circuit pair, or raises unless every circuit matches."""
    path = Path(path)
    if not path.is_file():
        raise LvsError(f"no LVS database at {path}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise LvsError(f"cannot read the LVS database {path}: {error}") from None
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not pairs:
        raise LvsError(f"the LVS database {path} holds no comparison")

    problems = []
    top = None
    for pair in pairs:
        layout, schematic = pair.first(), pair.second()
        if layout is None or schematic is None:
            only = (layout or schematic).name
            problems.append(f"circuit {only} is only in the {'layout' if layout else 'schematic'}")
            continue
        if layout.name == cell:
            top = pair
        if pair.status() != kdb.NetlistCrossReference.Match:
            problems.append(f"circuit {layout.name}: {pair.status()}")

        # Nets of a symmetric group that no label tells apart are paired by choice and come with a warning
        for kind, pairs in (("net", xref.each_net_pair(pair)), ("device", xref.each_device_pair(pair))):
            for item in pairs:
                first, second = item.first(), item.second()
                if first is None or second is None:
                    side = "layout" if first else "schematic"
                    problems.append(f"{kind} {(first or second).expanded_name()} of {layout.name} is only in the {side}")
                elif item.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                    shown = first if kind == "net" else second
                    problems.append(f"{kind} {shown.expanded_name()} of {layout.name}: {item.status()}")
                elif kind == "net" and not first.expanded_name().startswith("$") and first.name.lower() != second.name.lower():
                    problems.append(f"label {first.name} of {layout.name} sits on schematic net {second.name}")

    if top is None:
        problems.append(f"no layout circuit {cell} was compared")
    else:
        for pin in xref.each_pin_pair(top):
            first, second = pin.first(), pin.second()
            if first is None or second is None:
                side = "layout" if first else "schematic"
                problems.append(f"port {(first or second).expanded_name()} is only in the {side}")
            elif first.expanded_name().lower() != second.expanded_name().lower():
                problems.append(f"port {first.expanded_name()} of the layout stands for {second.expanded_name()}")
    problems += error_entries(path)

    if problems:
        shown = "; ".join(problems[:8]) + (f"; and {len(problems) - 8} more" if len(problems) > 8 else "")
        raise LvsError(f"layout and schematic do not match ({path}): {shown}")
    return lvs, top


# Tool runs

def run_logged(command, log, seconds, cwd):
    """Runs a tool with its output in log. Returns its exit status, or None when it ran out of time."""
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                                       cwd=cwd, start_new_session=True)
        except OSError as error:
            raise LvsError(f"cannot start {command[0]}: {error}") from None
        try:
            return process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            # The tools start KLayout in turn, so the whole session goes.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def fresh_folder(path):
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def deck_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LvsError("PDK_ROOT is not set")
    path = Path(root, DECK)
    if not path.is_file():
        raise LvsError(f"the kit's LVS deck is not at {path}")
    return path


def deck_python():
    configured = os.environ.get("PYTHON_EXE")
    if not configured:
        raise LvsError("PYTHON_EXE, the Python with the klayout module that runs the kit's deck, is not set")
    if not os.access(configured, os.X_OK):
        raise LvsError(f"PYTHON_EXE is {configured}, which is no executable")
    return configured


def run(cell, build="build"):
    folder = Path(build, "sg13g2")
    layout = folder / "gds" / f"{cell}.gds"
    schematic = folder / "netlist" / f"{cell}.spice"
    command = [deck_python(), str(deck_path())]
    for path in (layout, schematic):
        if not path.is_file():
            raise LvsError(f"{path} does not exist")

    # Inputs
    out = folder / "klayout_lvs"
    run_folder = fresh_folder(out / cell)
    converted = out / f"{cell}.spice"
    title = f"{cell} for the kit's KLayout LVS deck, from {schematic}"
    converted.write_text(reader_schematic(schematic.read_text(), cell, title, drop_shorted=True))

    # Deck
    command += [f"--layout={layout.resolve()}", f"--netlist={converted.resolve()}", f"--run_dir={run_folder.resolve()}",
                f"--topcell={cell}", "--run_mode=deep"]
    console = run_folder / "console.log"
    status = run_logged(command, console, LVS_SECONDS, run_folder)
    if status is None:
        raise LvsError(f"the kit's LVS deck ran out of its {LVS_SECONDS} s; see {console}")
    if status != 0:
        raise LvsError(f"the kit's LVS deck exited with status {status}; see {console}")

    # Verdict
    # The deck exits 0 on a mismatch too, so its log and report decide.
    log = run_folder / f"{cell}.log"
    if not log.is_file():
        raise LvsError(f"the kit's LVS deck wrote no log {log}")
    check_match(run_folder / f"{cell}.lvsdb", cell)
    text = log.read_text(errors="replace")
    if FAILED in text or PASSED not in text:
        raise LvsError(f"the kit's LVS deck reports no match in {log}")
    return run_folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m demandbias.klayout_lvs",
                                     description="Run the kit's KLayout LVS deck on built SG13G2 cells.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--build", default="build", help="the build folder (default: build)")
    args = parser.parse_args(argv)
    return each_cell(args.cells, lambda cell: f"layout matches schematic ({run(cell, args.build)})", LvsError)


def each_cell(cells, action, failure):
    """Runs action on every cell, printing its result or its error; the status is 1 if any cell failed."""
    failed = 0
    for cell in cells:
        try:
            result = action(cell)
        except failure as error:
            print(f"error: {cell}: {error}", file=sys.stderr)
            failed += 1
        else:
            print(f"{cell}: {result}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

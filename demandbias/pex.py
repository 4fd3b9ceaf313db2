"""Parasitic extraction of the SG13G2 cells with klayout-pex's 2.5D engine."""

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

from .klayout_lvs import (LvsError, cards, check_match, each_cell, fresh_folder, instance, reader_schematic, run_logged,
                          subckts)

KIT = "sg13g2"
PDK = "ihp-sg13g2"
KPEX_SECONDS = 1800
MODES = {"c": "CC", "rc": "RC"}
ROOT = Path(__file__).resolve().parents[1]

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[a-zA-Z]*")


class PexError(Exception):
    pass


def kpex_executable():
    configured = os.environ.get("KPEX_EXE")
    path = Path(configured) if configured else ROOT / ".venv-kpex" / "bin" / "kpex"
    if not path.is_file() or not os.access(path, os.X_OK):
        where = f"KPEX_EXE is {configured}" if configured else f"KPEX_EXE is not set and {path} does not exist"
        raise PexError(f"klayout-pex is missing: {where} (make installs it in .venv-kpex)")
    return path


# Layout

def flat_layout(source, cell, target):
    # klayout-pex 0.6 hangs the wiring of a subcell's inner nets on dangling nodes of the top cell, so it gets the
    # cell flat. Labels of subcells go first: only the cell's own labels name its nets, as in the hierarchy.
    layout = kdb.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise PexError(f"cannot read {source}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"{source} has no cell {cell}")
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(kdb.Shapes.STexts)
    top.flatten(True)
    options = kdb.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(target), options)
    return target


# Net names

def spellings(circuits, cell):
    """Schematic nets as KLayout's reader names them (A.MID for net mid of instance Xa), with the names that
    the extracted netlist gives them (Xa_mid), spelled as in the schematic."""
    names = {}
    by_name = {name.lower(): circuit for name, circuit in circuits.items()}

    def visit(circuit, keys, spelled):
        nets = list(circuit.ports)
        children = []
        for card in circuit.cards:
            words = card.split()
            if words[0][0] in "Xx":
                nodes, model, _ = instance(words)
                nets += nodes
                if model.lower() in by_name:
                    children.append((words[0], by_name[model.lower()]))
            elif words[0][0] in "MmRrCcDdQq":
                nets += [token for token in words[1:] if "=" not in token][:-1]
        for net in nets:
            names.setdefault(".".join([*keys, net.upper()]), "_".join([*spelled, net]))
        for name, child in children:
            visit(child, [*keys, name[1:].upper()], [*spelled, name])

    visit(circuits[cell], [], [])
    return names


def clean(name):
    text = re.sub(r"\W+", "_", name).strip("_")
    if not text:
        raise PexError(f"the node {name!r} has no usable name")
    return text


def plain(name):
    """A node name that SPICE reads as written, for nets that the comparison left unnamed."""
    text = clean(name)
    return text if text[0].isalpha() else f"n_{text}"


def net_names(xref, pair, spelled):
    """Layout nets, as klayout-pex names them, with their names in the schematic."""
    names = {}
    for net in xref.each_net_pair(pair):
        if net.first() is None or net.second() is None:
            continue
        reference = net.second().expanded_name()
        names[net.first().expanded_name()] = spelled.get(reference.upper(), plain(reference.lower()))
    return names


def node_name(node, names):
    # An RC net's pieces follow its name ($3.$0.Metal1, d.P0.nSD)
    if node in names:
        return names[node]
    for index in range(len(node) - 1, 0, -1):
        if node[index] == "." and node[:index] in names:
            return f"{names[node[:index]]}__{clean(node[index + 1:])}"
    base, dot, piece = node.partition(".")
    return f"{plain(base)}__{clean(piece)}" if dot else plain(base)


# Netlist

def renamed_card(words, rename):
    letter = words[0][0].upper()
    if letter == "X":
        nodes, model, parameters = instance(words)
        if MOS.fullmatch(model):
            # The kit's MOS models add their own overlap allowance unless told that the wiring is extracted
            parameters = [parameter for parameter in parameters if parameter.split("=")[0].lower() != "pre_layout"]
            parameters.append("pre_layout=0")
        return [words[0], *(rename(node) for node in nodes), model, *parameters]
    if letter in "CR":
        if len(words) != 4 or not NUMBER.fullmatch(words[3]):
            raise PexError(f"garbled card: {' '.join(words)}")
        return [words[0], rename(words[1]), rename(words[2]), words[3]]
    raise PexError(f"unexpected card: {' '.join(words)}")


def rewrite(text, cell, names, ports, title):
    """klayout-pex's netlist with the schematic's net names and port order and pre_layout=0 on every MOS."""
    try:
        circuits = subckts(cards(text))
    except LvsError as error:
        raise PexError(f"garbled netlist: {error}") from None
    if cell not in circuits:
        raise PexError(f"the netlist has no subckt {cell}")
    if len(circuits) > 1:
        raise PexError(f"the netlist holds subckts {', '.join(circuits)} where one flat {cell} was expected")
    circuit = circuits[cell]
    if not circuit.cards:
        raise PexError(f"subckt {cell} in the netlist is empty")

    origins = {}

    # klayout-pex escapes a leading $ (\$3), which SPICE would keep as part of the name
    def rename(node):
        node = re.sub(r"\\(.)", r"\1", node)
        name = node_name(node, names)
        if origins.setdefault(name.lower(), node) != node:
            raise PexError(f"nodes {origins[name.lower()]} and {node} would both be named {name}")
        return name

    # Ports
    # KLayout gives a pin only to a net that reaches a device, so a cell of bare wiring needs a schematic without
    # ports to pass LVS. Its netlist keeps klayout-pex's ports, which name the wiring and the substrate (sub!).
    extracted = [rename(port) for port in circuit.ports]
    if not ports:
        ports = extracted
    elif sorted(port.lower() for port in extracted) != sorted(port.lower() for port in ports):
        raise PexError(f"the extracted ports {' '.join(extracted)} differ from the schematic's {' '.join(ports)}")

    lines = [f"* {title}", "* Written by python -m demandbias.pex; do not edit."]
    lines += [line for line in text.splitlines() if line.startswith("***")]
    lines += ["", f".subckt {cell} {' '.join(ports)}"]
    try:
        lines += [" ".join(renamed_card(card.split(), rename)) for card in circuit.cards]
    except LvsError as error:
        raise PexError(f"garbled netlist: {error}") from None
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


# Extraction

def extract(cell, build="build", mode="c"):
    folder = Path(build, KIT)
    layout = folder / "gds" / f"{cell}.gds"
    schematic = folder / "netlist" / f"{cell}.spice"
    out = folder / "pex"
    netlist = out / f"{cell}.spice"
    kpex = kpex_executable()
    for path in (layout, schematic):
        if not path.is_file():
            raise PexError(f"{path} does not exist")

    # Inputs
    # A failed run must not leave the netlist of an earlier one behind.
    netlist.unlink(missing_ok=True)
    work = fresh_folder(out / cell)
    text = schematic.read_text()
    try:
        circuits = subckts(cards(text))
        converted = reader_schematic(text, cell, f"{cell} for klayout-pex's LVS, from {schematic}")
    except LvsError as error:
        raise PexError(f"{schematic}: {error}") from None
    reader_copy = out / f"{cell}.lvs.spice"
    reader_copy.write_text(converted)
    flat = flat_layout(layout, cell, work / f"{cell}.gds")

    # klayout-pex
    # MIM capacitors stay devices of the kit's model, which carries their corners and mismatch. By default
    # klayout-pex replaces them by the capacitance of their plates, and the netlist then no longer matches the
    # schematic.
    kpex_netlist = work / f"{cell}.kpex.spice"
    command = [str(kpex), "extract", "--pdk", PDK, "--2.5D", "--mode", MODES[mode], "--gds", str(flat.resolve()),
               "--schematic", str(reader_copy.resolve()), "--cell", cell, "--out-dir", str(work.resolve()),
               "--out-netlist", str(kpex_netlist.resolve()), "--cache-lvs", "false", "--blackbox", "true"]
    console = work / "console.log"
    try:
        status = run_logged(command, console, KPEX_SECONDS, work)
    except LvsError as error:
        raise PexError(str(error)) from None
    if status is None:
        raise PexError(f"klayout-pex ran out of its {KPEX_SECONDS} s; see {console}")
    if status != 0:
        raise PexError(f"klayout-pex exited with status {status}; see {console}")

    # Its own LVS
    # klayout-pex exits 0 whatever its LVS found, so its LVS database decides.
    reports = sorted(work.glob(f"**/{cell}.lvsdb*"))
    if len(reports) != 1:
        raise PexError(f"klayout-pex left {len(reports)} LVS databases for {cell} in {work}, not one")
    try:
        lvs, pair = check_match(reports[0], cell)
    except LvsError as error:
        raise PexError(f"klayout-pex's LVS: {error}") from None

    # Netlist
    if not kpex_netlist.is_file():
        raise PexError(f"klayout-pex wrote no netlist {kpex_netlist}")
    names = net_names(lvs.xref(), pair, spellings(circuits, cell))
    title = f"{cell} on {KIT}, klayout-pex 2.5D in mode {MODES[mode]}"
    netlist.write_text(rewrite(kpex_netlist.read_text(errors="replace"), cell, names, circuits[cell].ports, title))
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m demandbias.pex",
                                     description="Extract built SG13G2 cells with klayout-pex's 2.5D engine.")
    parser.add_argument("--kit", required=True, help=f"only {KIT}")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--mode", choices=tuple(MODES), default="c",
                        help="wiring capacitance only, or with resistance (default: c)")
    parser.add_argument("--build", default="build", help="the build folder (default: build)")
    args = parser.parse_args(argv)
    if args.kit != KIT:
        print(f"error: unknown kit '{args.kit}'; klayout-pex runs on {KIT} only", file=sys.stderr)
        return 2
    return each_cell(args.cells, lambda cell: f"wrote {extract(cell, args.build, args.mode)}", PexError)


if __name__ == "__main__":
    sys.exit(main())

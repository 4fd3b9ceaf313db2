import re
import subprocess
import sys
from pathlib import Path

import pytest

from demandbias.bench import ngspice

ROOT = Path(__file__).resolve().parents[1]

# The first whole clock period after the first decision, as benches/dyn_charge.sp sums three of them
START, STOP = 14.5e-6, 27e-6


@pytest.fixture(scope="module")
def comparator(kit):
    subprocess.run(["make", kit.name, f"PYTHON={sys.executable}"], cwd=ROOT, check=True, capture_output=True)
    folder = ROOT / "build" / kit.name
    return folder, (folder / "netlist" / "sice_dyncomp.spice").read_text()


def inner_nets(netlist):
    """Every net of the comparator's own cards, less the rails, the ports and the resistor strings' inner nodes."""
    body = netlist.split(".subckt sice_dyncomp", 1)[1].split(".ends", 1)[0]
    nets = set()
    for line in body.splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0][0] in "XD":
            nets.update(words[1:-1])
    # the gates and the replica move only by kickback, which gives back in reset the charge that it takes
    outside = {"vdd", "vss", "inp", "clk", "d_pk", "gp", "gn", "ref"}
    return sorted(net for net in nets - outside if not re.fullmatch(r"r_\w+_\d+", net))


def deck(kit, comparator, title, body):
    folder, netlist = comparator
    supplies = kit.supplies
    return (f"* {title}\n{ngspice.models(kit)}.temp 27\n.param vdd={supplies['vdd']} vddh={supplies['vddh']}\n"
            f".include {folder / 'bench_params.spice'}\n{netlist}{body}.end\n")


def bench_body(kit):
    """benches/dyn_charge.sp without its title line and its end, as the charge figure's own deck."""
    text = (ROOT / "benches" / "dyn_charge.sp").read_text()
    return text.split("\n", 1)[1].rsplit(".end", 1)[0]


def test_charge_per_decision_follows_switched_capacitance(kit, comparator, tmp_path):
    nets = inner_nets(comparator[1])
    body = bench_body(kit)
    assert "meas tran supply integ i(vvdd) from=14.5u to=52u" in body, "the charge bench changed; this test must follow it"
    text = ngspice.run(deck(kit, comparator, "charge per decision", body), tmp_path / "bench", kit=kit)
    charge = ngspice.values(text, ["charge_fc"])["charge_fc"] * 1e-15

    # each inner net's swing over one period of the same run
    swings = "".join(f"meas tran top_{net} max v(xdut.{net}) from={START} to={STOP}\n"
                     f"meas tran bottom_{net} min v(xdut.{net}) from={START} to={STOP}\n"
                     f"let swing_{net} = top_{net} - bottom_{net}\necho \"swing_{net} = $&swing_{net}\"\n" for net in nets)
    control = body.split(".control\n", 1)[1].split(".endc", 1)[0]
    text = ngspice.run(deck(kit, comparator, "swings", body.replace(control, control + swings)), tmp_path / "swing", kit=kit)
    found = ngspice.values(text, [f"swing_{net}" for net in nets])

    # the capacitance of each net that swings, from the imaginary part of its admittance at 1 MHz with the comparator
    # in reset, so that a driven net's conductance drops out
    moving = [net for net in nets if found[f"swing_{net}"] > 0.1]
    probes = "".join(f"Iprobe_{net} 0 xdut.{net} dc 0 ac 0\n" for net in moving)
    measures = "".join(f"alter iprobe_{net} acmag = 1\nac lin 1 1meg 1meg\n"
                       f"let cap_{net} = imag(1 / v(xdut.{net})) / (2 * pi * 1e6)\necho \"cap_{net} = $&cap_{net}\"\n"
                       f"alter iprobe_{net} acmag = 0\n" for net in moving)
    head = body.split(".control\n", 1)[0].replace("pulse(0 {vdd} 2u", "pulse(0 {vdd} 200u")
    text = ngspice.run(deck(kit, comparator, "node capacitance", head + probes + ".control\n" + measures + ".endc\n"),
                       tmp_path / "ac", kit=kit)
    caps = ngspice.values(text, [f"cap_{net}" for net in moving])

    # every moving net is charged from vdd once a period over its swing
    hand = sum(caps[f"cap_{net}"] * found[f"swing_{net}"] for net in moving)
    print(f"charge per decision {charge * 1e15:.1f} fC, switched capacitance times swing {hand * 1e15:.1f} fC")
    assert len(moving) >= 6, moving
    table = {net: (round(caps[f"cap_{net}"] * 1e15, 1), round(found[f"swing_{net}"], 3)) for net in moving}
    assert 0.5 < charge / hand < 2, (charge, hand, table)

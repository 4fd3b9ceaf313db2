import math

import pytest
from scipy import constants

from demandbias import netlist
from demandbias.bench import ngspice
from demandbias.circuits import bias


def hand_reference(block, kit, temperature=27.0):
    """Branch current of the weak-inversion beta multiplier: I R = Ut ln K.

    The ratioed device's body sits at ground, so its source rise counts in full against the ratio K and the slope
    factor drops out. R is the resistor string at the kit's nominal sheet resistance.
    """
    thermal = constants.k * (temperature + constants.zero_Celsius) / constants.e
    ratio = block.device("mn_ratio").fingers / block.device("mn_ref").fingers
    ratio *= block.device("mp_core_a").fingers / block.device("mp_core_b").fingers
    string = block.resistors[0]
    ohms = string.segments * kit.resistors[string.role]["sheet_ohm"] * string.length / string.width
    return thermal * math.log(ratio) / ohms


def simulated_reference(block, kit, folder):
    vdd = kit.supplies["vdd"]
    loads = "".join(f"V{name} {spec['port']} 0 {{{bias.BENCH[kit.name]['loads'][name]}}}\n"
                    for name, spec in bias.BRANCHES.items())
    deck = (f"* reference current of sice_bias at tt\n{ngspice.models(kit)}.temp 27\n{netlist.subckt(block, kit)}"
            f"Xdut vdd 0 0 {' '.join(spec['port'] for spec in bias.BRANCHES.values())} core sice_bias\n"
            f".param vdd={vdd}\nVvdd vdd 0 {{vdd}}\nVcore vdd core 0\n{loads}"
            ".control\nop\nlet core = i(vcore)\necho \"core_current = $&core\"\n.endc\n.end\n")
    core = ngspice.values(ngspice.run(deck, folder, kit=kit), ["core_current"])["core_current"]
    return core / 2


def test_reference_current_matches_its_equation(kit, tmp_path):
    block = bias.describe(kit)
    hand = hand_reference(block, kit)
    simulated = simulated_reference(block, kit, tmp_path)
    assert 20e-9 < hand < 80e-9
    assert 0.75 < simulated / hand < 1.33, (simulated, hand)


def test_hand_reference_moves_with_the_ratio_and_resistor(kit):
    block = bias.describe(kit)
    base = hand_reference(block, kit)
    block.resistors[0].segments *= 2
    assert hand_reference(block, kit) == pytest.approx(base / 2)
    block.device("mn_ratio").fingers *= 8
    assert hand_reference(block, kit) == pytest.approx(base, rel=1e-9)


def test_run_fails_without_a_value(tmp_path):
    deck = "* no value\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SpiceError, match="no value for core_current"):
        ngspice.values(ngspice.run(deck, tmp_path), ["core_current"])


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="ngspice failed"):
        ngspice.run("* broken\nX1 a b nosuchsubckt\n.control\nop\n.endc\n.end\n", tmp_path)


def test_values_refuse_a_value_printed_twice():
    with pytest.raises(ngspice.SpiceError, match="printed twice"):
        ngspice.values("a = 1\na = 2\n", ["a"])

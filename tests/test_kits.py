import json
import os
import re
from pathlib import Path

import pytest

from demandbias.__main__ import main
from demandbias.kits import KITS, KitError, load

SG13G2_TECH = "ihp-sg13g2/libs.tech/klayout/tech"
AREA_RULES = {"sky130": ("li.6", "m1.6", "m2.6"), "sg13g2": ("M1.d", "M2.d", "M3.d")}


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the folder that holds the kits"
    path = Path(root, relative)
    assert path.is_file(), f"{relative} is missing under PDK_ROOT"
    return path


def test_unknown_kit_names_the_kits():
    with pytest.raises(KitError, match="unknown kit 'nokit'; the kits are sky130, sg13g2"):
        load("nokit")


def test_build_command_refuses_unknown_kit(capsys, tmp_path):
    assert main(["build", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "the kits are sky130, sg13g2" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("name", KITS)
def test_unknown_rule_layer_and_role(name):
    kit = load(name)
    with pytest.raises(KitError, match="no rule for 'poly.wobble'"):
        kit.rule("poly.wobble")
    with pytest.raises(KitError, match="no layer role 'wobble'"):
        kit.layer("wobble")
    with pytest.raises(KitError, match="no device role 'nfet_99'"):
        kit.device("nfet_99")
    with pytest.raises(KitError, match="no part 'wobble'"):
        kit.part("wobble")


def test_a_role_mapped_to_a_missing_rule_fails():
    kit = load("sg13g2")
    kit.rule_roles["contact.size"] = "Cnt.zz"
    with pytest.raises(KitError, match="maps 'contact.size' to rule 'Cnt.zz'"):
        kit.rule("contact.size")


@pytest.mark.parametrize("name", KITS)
def test_every_role_reaches_a_rule_layer_or_device(name):
    kit = load(name)
    for role in kit.rule_roles:
        assert kit.rule(role) >= 0
    for role, layer in kit.layer_roles.items():
        assert layer is None or kit.layer(role) in kit.layers.values()
    for part in kit.parts.values():
        assert part in kit.devices or part in kit.resistors


@pytest.mark.parametrize("name", KITS)
def test_rule_values_sit_on_the_grid(name):
    kit = load(name)
    for rule, value in kit.rules.items():
        if rule not in AREA_RULES[name]:
            assert value % kit.grid == 0, rule


def test_sg13g2_layers_are_those_of_the_kit_layer_map():
    text = kit_file(f"{SG13G2_TECH}/sg13g2.lyp").read_text()
    pairs = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)@?\d*</source>", text))
    kit = load("sg13g2")
    for name, (layer, datatype) in kit.layers.items():
        assert pairs.get(name) == f"{layer}/{datatype}", name


def deck_value(rule, deck, maximal):
    """A rule's value in um from the kit's DRC deck: its rule table, where Metal2 to Metal5 and Via2 to Via4 share
    the entries Mn and Vn, or else the text of the full rule set."""
    key = re.sub(r"^M[2-5]\.", "Mn.", re.sub(r"^V[2-4]\.", "Vn.", rule)).replace(".", "_")
    if key in deck:
        return deck[key]
    found = re.search(rf'output\("{re.escape(rule)}", "[^"]*= *([0-9.]+)"\)', maximal)
    assert found, f"the kit's DRC deck has no value for {rule}"
    return float(found[1])


def test_sg13g2_rules_are_those_of_the_kit_rule_deck():
    deck = json.loads(kit_file(f"{SG13G2_TECH}/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    maximal = kit_file(f"{SG13G2_TECH}/drc/rule_decks/sg13g2_maximal.drc").read_text()
    kit = load("sg13g2")
    for rule, value in kit.rules.items():
        scale = 1e6 if rule in AREA_RULES["sg13g2"] else 1e3
        assert value == round(deck_value(rule, deck, maximal) * scale), rule


def test_deck_value_reads_both_forms_and_refuses_an_unknown_rule():
    deck = {"Mn_b": 0.21, "Cnt_a": 0.16}
    maximal = 'end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")'
    assert deck_value("M3.b", deck, maximal) == 0.21
    assert deck_value("Cnt.a", deck, maximal) == 0.16
    assert deck_value("M2.c1", deck, maximal) == 0.05
    with pytest.raises(AssertionError, match="no value for Cnt.zz"):
        deck_value("Cnt.zz", deck, maximal)

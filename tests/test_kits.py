import json
import os
import re
from pathlib import Path

import pytest

from demandbias.__main__ import main
from demandbias.kits import KITS, KitError, load

SG13G2_TECH = "ihp-sg13g2/libs.tech/klayout/tech"
SKY130_TECH = "sky130A/libs.tech"
AREA_RULES = {"sky130": ("li.6", "m1.6", "m2.6", "m3.6", "m4.4a"),
              "sg13g2": ("M1.d", "M2.d", "M3.d", "M4.d", "M5.d", "MIM.g", "Act.d")}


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
        assert any(part in known for known in (kit.devices, kit.resistors, kit.capacitors, kit.diodes))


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
    the entries Mn and Vn and the MIM rules are spelled Mim, or else the text of the full rule set."""
    key = re.sub(r"^M[2-5]\.", "Mn.", re.sub(r"^V[2-4]\.", "Vn.", rule)).replace(".", "_")
    key = re.sub(r"^MIM_", "Mim_", key)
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
    deck = {"Mn_b": 0.21, "Cnt_a": 0.16, "Mim_c": 0.6}
    maximal = 'end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")'
    assert deck_value("M3.b", deck, maximal) == 0.21
    assert deck_value("Cnt.a", deck, maximal) == 0.16
    assert deck_value("MIM.c", deck, maximal) == 0.6
    assert deck_value("M2.c1", deck, maximal) == 0.05
    with pytest.raises(AssertionError, match="no value for Cnt.zz"):
        deck_value("Cnt.zz", deck, maximal)


def test_sky130_layers_are_in_the_kit_layer_map():
    text = kit_file(f"{SKY130_TECH}/klayout/tech/sky130A.lyp").read_text()
    names = dict((pair, name) for name, pair in re.findall(r"<name>(\S+) - (\d+/\d+)</name>", text))
    kit = load("sky130")
    for name, (layer, datatype) in kit.layers.items():
        assert f"{layer}/{datatype}" in names, name
    layer, datatype = kit.layer("thick_oxide")
    assert names[f"{layer}/{datatype}"] == "hvi.drawing"


def magic_drc(tech):
    """Each rule of Magic's DRC section as (the rules that its message cites, value in nm)."""
    section = re.search(r"^drc\n(.*?)^end$", tech, re.S | re.M)
    assert section, "Magic's tech file has no DRC section"
    found = []
    for statement in re.sub(r"\\\n", " ", section[1]).splitlines():
        cited = re.search(r'"[^"]*\(([^()]+)\)"\s*$', statement)
        values = [word for word in statement.split('"')[0].split()[1:] if word.isdigit()]
        if cited and values:
            found.append((cited[1], int(values[0])))
    return found


MAGIC_SECTIONS = {"hvdifftap.": "diff/tap.", "hvpoly.": "poly.", "hvnwell.": "nwell."}


def magic_name(rule):
    """Magic cites the periphery rules' HV sections by the names of the LV rules that they extend."""
    for section, name in MAGIC_SECTIONS.items():
        if rule.startswith(section):
            return name + rule.removeprefix(section)
    return rule


def sky130_deck_values(rule, rules, klayout, magic):
    """A SKY130 rule's values in nm from the KLayout deck, or else from Magic's DRC rules. A rule that Magic checks
    only in a sum with other rules of ours is read from that sum."""
    found = re.findall(rf'output\("{re.escape(rule)}(?:_[ab])?", "[^"]*: *([0-9.]+) *um(²?)"\)', klayout)
    if found:
        return {round(float(value) * (1e6 if area else 1000)) for value, area in found}
    own = magic_name(rule)
    alone = {value for cited, value in magic if cited == own}
    if alone:
        return alone
    ours = {magic_name(name): name for name in rules}
    sums = set()
    for cited, value in magic:
        terms = cited.split(" + ")
        if own in terms and all(term in ours for term in terms):
            sums.add(value - sum(rules[ours[term]] for term in terms if term != own))
    assert sums, f"neither SKY130 rule deck has a value for {rule}"
    return sums


def test_sky130_thick_oxide_rules_are_those_of_the_kit_rule_decks():
    klayout = kit_file(f"{SKY130_TECH}/klayout/drc/sky130A_mr.drc").read_text()
    magic = magic_drc(kit_file(f"{SKY130_TECH}/magic/sky130A.tech").read_text())
    kit = load("sky130")
    checked = [rule for rule in kit.rules if rule.startswith("hv")]
    assert checked
    for rule in checked:
        assert sky130_deck_values(rule, kit.rules, klayout, magic) == {kit.rules[rule]}, rule


def test_sky130_capacitor_rules_are_those_of_the_kit_rule_decks():
    klayout = kit_file(f"{SKY130_TECH}/klayout/drc/sky130A_mr.drc").read_text()
    magic = magic_drc(kit_file(f"{SKY130_TECH}/magic/sky130A.tech").read_text())
    kit = load("sky130")

    # Magic states capm.8 only less via2.4, a rule that we do not hold
    checked = [rule for rule in kit.rules if rule.split(".")[0] in ("capm", "via2", "m3", "via3", "m4")]
    checked.remove("capm.8")
    for rule in checked:
        assert sky130_deck_values(rule, kit.rules, klayout, magic) == {kit.rules[rule]}, rule


def test_sky130_deck_values_read_every_form_and_refuse_an_unknown_rule():
    klayout = 'hvi.width(0.6).output("hvi.1", "hvi.1 : min. hvi width : 0.6um")'
    tech = ("drc\n width *mvndiff,mvnfet 290 \\\n\t\"MV Diffusion width < %d (diff/tap.14)\"\n"
            " spacing alldifflv alldiffmv 360 touching_illegal \"LV to MV < %d (diff/tap.23 + diff/tap.22)\"\n"
            " edge4way mvndiff mvnfet 500 mvnfet 0 0 \"MV NMOS minimum length < %d (poly.13)\"\nend\n")
    magic = magic_drc(tech)
    rules = {"hvi.1": 600, "hvdifftap.14": 290, "hvdifftap.22": 180, "hvdifftap.23": 180, "hvpoly.13": 500}
    assert sky130_deck_values("hvi.1", rules, klayout, magic) == {600}
    assert sky130_deck_values("hvdifftap.14", rules, klayout, magic) == {290}
    assert sky130_deck_values("hvdifftap.22", rules, klayout, magic) == {180}
    assert sky130_deck_values("hvpoly.13", rules, klayout, magic) == {500}
    with pytest.raises(AssertionError, match="has a value for hvdifftap.99"):
        sky130_deck_values("hvdifftap.99", rules, klayout, magic)


@pytest.mark.parametrize("name", KITS)
def test_thick_oxide_parts_reach_the_kit_thick_oxide_devices(name):
    kit = load(name)
    assert kit.has_layer("thick_oxide")
    for part in ("power_n", "power_p"):
        assert kit.device(kit.part(part))["thick_oxide"]
    for part in ("control_n", "control_p"):
        assert not kit.device(kit.part(part))["thick_oxide"]


def test_sky130_thick_oxide_gates_keep_the_hv_gate_length():
    kit = load("sky130")
    for part in ("power_n", "power_p"):
        assert kit.device(kit.part(part))["min_l"] >= kit.rules["hvpoly.13"]

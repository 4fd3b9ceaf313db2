import pytest

from demandbias.__main__ import main
from demandbias.kits import KitError, load


def test_unknown_kit_names_the_kits():
    with pytest.raises(KitError, match="unknown kit 'nokit'; the kits are sky130"):
        load("nokit")


def test_build_command_refuses_unknown_kit(capsys, tmp_path):
    assert main(["build", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "the kits are sky130" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unknown_rule_and_role(sky130):
    with pytest.raises(KitError, match="no rule 'poly.99'"):
        sky130.rule("poly.99")
    with pytest.raises(KitError, match="no device role 'nfet_99'.*nfet_01v8, pfet_01v8"):
        sky130.device("nfet_99")


def test_rule_values_sit_on_the_grid(sky130):
    areas = ("li.6", "m1.6", "m2.6")
    for name, value in sky130.rules.items():
        if name not in areas:
            assert value % sky130.grid == 0, name

import pytest

from demandbias.bench import branches

LOG = """
core_na = 100.0
osc_na = 50.0
pgen_na = 50.0
tail_na = 500.0
load_na = 500.0
"""


def log(**currents):
    values = {"core": 100.0, "osc": 50.0, "pgen": 50.0, "tail": 500.0, "load": 500.0, **currents}
    return "\n".join(f"{name}_na = {value}" for name, value in values.items())


def figure(text):
    lines = dict(line.split(" = ") for line in branches.report(text).splitlines())
    return float(lines["branch_error_pct"]), lines


def test_nominal_currents_give_zero_error():
    value, lines = figure(LOG)
    assert value == 0.0
    assert float(lines["error_tail_pct"]) == 0.0


def test_a_branch_just_past_six_percent():
    value, lines = figure(log(osc=50.0 * 1.0601))
    assert value == pytest.approx(6.01, abs=1e-3)
    assert lines["worst_branch"] == "1"


def test_worst_keeps_its_sign_in_either_order():
    assert branches.worst({"a": -3.0, "b": 2.5}) == ("a", -3.0)
    assert branches.worst({"b": 2.5, "a": -3.0}) == ("a", -3.0)
    assert branches.worst({"a": 3.0, "b": -2.5}) == ("a", 3.0)
    assert branches.worst({"b": -2.5, "a": 3.0}) == ("a", 3.0)


def test_low_reference_reads_as_high_branches():
    value, _ = figure(log(core=50.0))
    assert value == pytest.approx(100.0)


def test_unit_current_at_both_ends_of_its_range():
    assert figure(log(core=20.0, osc=10.0, pgen=10.0, tail=100.0, load=100.0))[0] == pytest.approx(0.0)
    assert figure(log(core=400.0, osc=200.0, pgen=200.0, tail=2000.0, load=2000.0))[0] == pytest.approx(0.0)


def test_doubled_branch_reads_as_plus_one_hundred():
    value, lines = figure(log(pgen=100.0))
    assert value == pytest.approx(100.0)
    assert lines["worst_branch"] == "2"


@pytest.mark.parametrize("text, message", [
    (LOG.replace("tail_na = 500.0", ""), "no tail_na"),
    (LOG.replace("500.0", "abc", 1), "not a number"),
    (LOG + "osc_na = 51\n", "printed twice"),
    (log(core=0.0), "not the reference's"),
    (log(core=19.9), "outside 5 to 100"),
    (log(core=400.1), "outside 5 to 100"),
    ("", "no core_na"),
])
def test_missing_or_garbled_log_fails(text, message):
    with pytest.raises(branches.BenchError, match=message):
        branches.report(text)


def test_main_fails_without_its_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert branches.main() == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert branches.main() == 1
    (tmp_path / "run.log").write_text(LOG)
    assert branches.main() == 0

import pytest

from benches import dac_weights
from model.table import MeasureError
from tests.test_weights import NOMINAL, VDD, measure, write_run


def test_short_group_and_wide_half_known_answer(tmp_path):
    # a 16 group one unit short and a 64 group 0.3 unit wide; the half unit is 0.55
    weights = NOMINAL | {"db4": 15, "db6": 64.3, "halfb": 0.55}
    measured, _ = measure(write_run(tmp_path / "dac_weights.txt", weights=weights))
    found = dac_weights.errors(measured)
    assert found[16] == pytest.approx(-1.0, abs=1e-3)
    assert found[64] == pytest.approx(0.3, abs=1e-3)
    assert found[0.5] == pytest.approx(0.05, abs=1e-3)
    assert found[8] == pytest.approx(0.0, abs=1e-3)
    assert dac_weights.worst(found) == pytest.approx(-1.0, abs=1e-3)


def test_worst_in_both_orders():
    assert dac_weights.worst({64: 0.1, 16: -0.3}) == -0.3
    assert dac_weights.worst({64: -0.3, 16: 0.1}) == -0.3
    assert dac_weights.worst({0.5: 0.2, 1: -0.05}) == 0.2
    assert dac_weights.worst({1: -0.05, 0.5: 0.2}) == 0.2


def test_errors_are_measured_minus_nominal():
    assert dac_weights.errors({64: 63.5, 0.5: 0.6}) == pytest.approx({64: -0.5, 0.5: 0.1})


def test_main_prints_each_judged_figure_once(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "dac_weights.txt", weights=NOMINAL | {"db4": 15})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    dac_weights.main()
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    judged = {name: float(value) for name, value in printed if name in ("max_error_counts", "group64_error_counts")}
    assert len([name for name, _ in printed if name in judged]) == 2
    assert judged["max_error_counts"] == pytest.approx(1.0, abs=1e-3)
    assert judged["group64_error_counts"] == pytest.approx(0.0, abs=1e-3)


def test_ratio_of_a_perfect_dac_on_light_cells_is_zero(tmp_path):
    # every dac unit 2 % over the cells' unit: the weights read 2 % high, the ratio stays exact
    weights = {name: nominal * 1.02 for name, nominal in NOMINAL.items()}
    measured, _ = measure(write_run(tmp_path / "dac_weights.txt", weights=weights))
    found = dac_weights.ratio_errors(measured)
    assert max(abs(error) for error in found.values()) == pytest.approx(0.0, abs=1e-3)


def test_ratio_known_answer():
    # a 64 group 0.2 unit heavy moves the mean unit to 127.2 / 127 and leaves 64.2 / (127.2 / 127) - 64
    measured = {nominal: float(nominal) for nominal in NOMINAL.values()} | {64: 64.2}
    found = dac_weights.ratio_errors(measured)
    mean = 127.2 / 127
    assert found[64] == pytest.approx(64.2 / mean - 64, abs=1e-9)
    assert found[64] == pytest.approx(0.0990, abs=1e-4)
    assert found[32] == pytest.approx(32 / mean - 32, abs=1e-9)
    assert found[0.5] == pytest.approx(0.5 / mean - 0.5, abs=1e-9)


def test_ratio_sign_follows_the_group():
    light = dac_weights.ratio_errors({nominal: float(nominal) for nominal in NOMINAL.values()} | {16: 15.0})
    heavy = dac_weights.ratio_errors({nominal: float(nominal) for nominal in NOMINAL.values()} | {16: 17.0})
    assert light[16] < -0.8 and heavy[16] > 0.8
    assert dac_weights.worst(light) == light[16]


def test_ratio_without_the_half_unit_fails():
    with pytest.raises(MeasureError, match="half unit"):
        dac_weights.ratio_errors({64: 64.0, 32: 32.0})


def test_main_ratio_prints_the_judged_figure_once(tmp_path, monkeypatch, capsys):
    # the 64 group a unit light against cells 1 % light: the ratio sees only the group
    weights = {name: nominal * 0.99 for name, nominal in NOMINAL.items()} | {"db6": 63 * 0.99}
    write_run(tmp_path / "dac_weights.txt", weights=weights)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    dac_weights.main(["ratio"])
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    judged = [float(value) for name, value in printed if name == "max_error_counts"]
    assert len(judged) == 1
    assert judged[0] == pytest.approx(64 - 63 / (126 / 127), abs=2e-3)


def test_main_unknown_argument_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "dac_weights.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="unknown"):
        dac_weights.main(["ratios"])

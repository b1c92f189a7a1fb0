import pytest

import benchwaves
from begam import steps

TRUE = {"retention": 0.97, "gain": 0.45, "drift": 1e-3}


def bench(tmp_path, name, **changes):
    figures = {**TRUE, **changes}
    writer = benchwaves.int1_bench if name == "int1" else benchwaves.int2_bench
    values = writer(tmp_path / f"{name}_step.txt", figures["retention"], figures["gain"], figures["drift"])
    return values, steps.bench_figures(name, tmp_path)


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_known_hold(tmp_path, name):
    values, figures = bench(tmp_path, name)
    retention, gain, drift = benchwaves.expected_hold(values, 5, steps.STEP_INPUT_FS[name])
    assert figures["retention"] == pytest.approx(retention, abs=2e-4)
    assert figures["gain"] == pytest.approx(gain, abs=2e-4)
    assert figures["drift_fs"] == pytest.approx(drift, abs=1e-5)
    assert figures["retention"] == pytest.approx(TRUE["retention"], abs=1e-3)
    assert figures["gain"] == pytest.approx(TRUE["gain"], abs=2e-3)


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_retention_is_not_the_gain_ratio(tmp_path, name):
    # a lossless integrator with a low gain, and a lossy one with the full gain
    _, lossless = bench(tmp_path, name, retention=1.0, gain=0.4, drift=0.0)
    assert lossless["retention"] == pytest.approx(1.0, abs=1e-4)
    assert lossless["gain"] == pytest.approx(0.4, abs=1e-4)
    _, lossy = bench(tmp_path, name, retention=0.9, gain=0.5, drift=0.0)
    assert lossy["retention"] == pytest.approx(0.9, abs=1e-4)
    assert lossy["gain"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_drift_sign(tmp_path, drift):
    _, figures = bench(tmp_path, "int1", drift=drift)
    assert figures["drift_fs"] == pytest.approx(drift, rel=0.1)


def test_int1_step_starts_at_dd_rising(tmp_path):
    _, figures = bench(tmp_path, "int1")
    # exponential from the DD edge: error exp(-170 ns / 20 ns) of the step
    assert figures["settling_error_pct"] == pytest.approx(100 * 2.03e-4, rel=0.05)
    assert figures["gain_sign"] == 1


def test_small_hold_state_fails():
    finals = [0, 0, 0, 0, -0.01, 0.01, 0.0097, 0.0094]
    with pytest.raises(steps.NoHoldState):
        steps.hold_figures(finals, 5, 1.5)


def test_hold_without_a_clock_after_fails():
    with pytest.raises(ValueError):
        steps.hold_figures([0, 0, 0, 0, -0.4, 0.25], 5, 1.5)


def test_missing_bench_file_fails(tmp_path):
    with pytest.raises(OSError):
        steps.bench_figures("int1", tmp_path)


@pytest.mark.parametrize("name", ["int1", "int2"])
def test_dead_integrator_prints_its_step_but_no_retention(tmp_path, name, capsys):
    # a step of 0.0015 FS: the hold is unreadable, and the step rows must still fail
    _, figures = bench(tmp_path, name, gain=0.001, drift=0.0)
    assert "retention" not in figures and "gain" not in figures
    assert figures["overshoot_pct"] >= 100
    assert "too small" in capsys.readouterr().err

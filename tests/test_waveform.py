import numpy as np
import pytest

from begam import steps
from begam.waveform import crossing, read_wrdata, step_figures


def write_wrdata(path, time, *vectors):
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            handle.write(" ".join(f"{instant:.12e} {vector[index]:.12e}" for vector in vectors) + "\n")


def test_read_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "w.txt", time, time * 2, time * 3)
    read_time, vectors = read_wrdata(tmp_path / "w.txt", ["a", "b"])
    assert np.allclose(read_time, time)
    assert np.allclose(vectors["b"], time * 3)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_truncated_row_fails(tmp_path):
    (tmp_path / "w.txt").write_text("0 1 0 2\n1e-9 1\n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "w.txt", ["a", "b"])


def test_read_wrdata_garbled_value_fails(tmp_path):
    (tmp_path / "w.txt").write_text("0 1\n1e-9 nan\n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "w.txt", ["a"])
    (tmp_path / "w.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "w.txt", ["a"])


def test_crossing_edges():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * np.pi * 2 * time)
    assert crossing(time, signal, 0.0, 0.1, rising=False) == pytest.approx(0.25, abs=1e-3)
    assert crossing(time, signal, 0.0, 0.1, rising=True) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(ValueError):
        crossing(time, signal, 2.0, 0.0)


def second_order(time, zeta, omega, size):
    root = np.sqrt(1 - zeta**2)
    phase = np.arccos(zeta)
    return size * (1 - np.exp(-zeta * omega * time) * np.sin(omega * root * time + phase) / root)


@pytest.mark.parametrize("size", [0.4, -0.4])
def test_known_overshoot_and_settling(size):
    time = np.linspace(0, 2e-6, 20001)
    zeta, omega = 0.5, 2 * np.pi * 10e6
    signal = 0.6 + second_order(time, zeta, omega, size)
    figures = step_figures(time, signal, 0.0, 170e-9, 2e-6, min_step=0.05)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    assert figures["overshoot_pct"] == pytest.approx(expected, rel=0.01)
    envelope = 100 * np.exp(-zeta * omega * 170e-9) / np.sqrt(1 - zeta**2)
    assert 0 < figures["settling_error_pct"] <= envelope


def test_exponential_settling_error():
    tau = 30e-9
    time = np.linspace(0, 2e-6, 20001)
    signal = 1 - np.exp(-time / tau)
    figures = step_figures(time, signal, 0.0, 170e-9, 2e-6, min_step=0.05)
    assert figures["settling_error_pct"] == pytest.approx(100 * np.exp(-170 / 30), rel=0.01)
    assert figures["overshoot_pct"] == 0


def test_flat_response_fails():
    time = np.linspace(0, 2e-6, 2001)
    figures = step_figures(time, np.full(time.size, 0.6), 0.0, 170e-9, 2e-6, min_step=0.05)
    assert figures["settling_error_pct"] >= 100
    assert figures["overshoot_pct"] >= 100


def int2_like(cm_overshoot, differential_sign=1.0):
    """Eight clocks of 1 us p1 with a step in clock 5 and a common-mode step in clock 7."""
    vdd, period, p1_length = 1.2, 1.2e-6, 1.0e-6
    time = np.arange(0, 8 * period, 1e-9)
    phase = np.where(((time % period) > 1e-9) & ((time % period) < p1_length), vdd, 0.0)
    clock = np.floor(time / period).astype(int)
    since = time % period
    tau = 20e-9
    levels = {4: -0.15, 5: 0.15, 6: 0.15, 7: 0.15}
    differential = np.zeros(time.size)
    common = np.full(time.size, 0.6)
    for k in range(8):
        here = clock == k
        level = differential_sign * levels.get(k, 0.0)
        differential[here] = level * (1 - np.exp(-since[here] / tau))
    # a common-mode step of 10 mV with the given overshoot, as a damped response
    zeta = -np.log(cm_overshoot) / np.sqrt(np.pi**2 + np.log(cm_overshoot) ** 2) if cm_overshoot > 0 else 1.0
    here = clock == 7
    if cm_overshoot > 0:
        common[here] += second_order(since[here], zeta, 2 * np.pi * 20e6, 0.01)
    else:
        common[here] += 0.01 * (1 - np.exp(-since[here] / tau))
    # the same kick in every clock, which the difference must cancel
    common += 0.02 * np.exp(-since / 5e-9)
    return time, {"vdd": np.full(time.size, vdd), "p1": phase,
                  "outp": common + differential / 2, "outn": common - differential / 2}


def test_integrator_figures_known_cm_overshoot():
    time, vectors = int2_like(0.2)
    figures = steps.figures(time, vectors, "p1", step_clock=5)
    assert figures["cm_overshoot_pct"] == pytest.approx(20, rel=0.03)
    assert figures["cm_step_mv"] == pytest.approx(10, rel=0.01)
    assert figures["gain_sign"] == 1
    assert figures["step_fs"] == pytest.approx(0.3 / 1.2, rel=0.01)
    assert figures["overshoot_pct"] == 0


def test_integrator_figures_sign_and_plain_cm():
    time, vectors = int2_like(0.0, differential_sign=-1.0)
    figures = steps.figures(time, vectors, "p1", step_clock=5)
    assert figures["gain_sign"] == -1
    assert figures["cm_overshoot_pct"] < 0.01


def test_integrator_without_cm_step_fails():
    time, vectors = int2_like(0.0)
    vectors["outp"] = vectors["outp"].copy()
    vectors["outn"] = vectors["outn"].copy()
    late = time > 7 * 1.2e-6
    vectors["outp"][late] -= 0.01
    vectors["outn"][late] -= 0.01
    assert steps.figures(time, vectors, "p1", step_clock=5)["cm_overshoot_pct"] >= 100


def test_integrator_that_does_not_move_fails():
    time, vectors = int2_like(0.2)
    common = (vectors["outp"] + vectors["outn"]) / 2
    figures = steps.figures(time, {**vectors, "outp": common, "outn": common}, "p1", step_clock=5)
    assert figures["settling_error_pct"] >= 100
    assert figures["overshoot_pct"] >= 100


def test_missing_phase_fails():
    time, vectors = int2_like(0.2)
    with pytest.raises(ValueError):
        steps.figures(time, {**vectors, "p1": np.zeros(time.size)}, "p1", step_clock=5)

import numpy as np
import pytest

from begam import startup

PERIOD = startup.PERIOD


def run(rate1, rate2, clocks=48, ramp=1e-6, start1=0.5, start2=-0.4):
    time = np.arange(0, ramp + clocks * PERIOD, 0.5e-9)
    vdd = np.clip(time / ramp, 0, 1) * 1.2
    since = time % PERIOD
    p1 = np.where((since > 1e-9) & (since < 170e-9), 1.2, 0.0)
    p2 = np.where((since > 174e-9) & (since < 387e-9), 1.2, 0.0)
    clock = np.maximum(0, np.floor((time - ramp) / PERIOD))
    first = 0.6 + start1 * rate1 ** clock
    second = 0.6 + start2 * rate2 ** clock
    return time, {"vdd": vdd, "p1": p1, "p2": p2,
                  "x1p": first + 0.1, "x1n": first - 0.1, "x2p": second + 0.05, "x2n": second - 0.05}


def expected(start, rate):
    return np.ceil(np.log(startup.BAND / abs(start)) / np.log(rate))


def test_known_decay():
    time, vectors = run(0.7, 0.5)
    figures = startup.figures(time, vectors)
    assert figures["int1_clocks"] == pytest.approx(expected(0.5, 0.7), abs=1.01)
    assert figures["clocks"] == pytest.approx(expected(0.5, 0.7), abs=1.01)
    assert figures["int1_cm_settled_v"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("rates", [(0.85, 0.5), (0.5, 0.85)])
def test_slower_integrator_sets_the_figure(rates):
    time, vectors = run(*rates)
    figures = startup.figures(time, vectors)
    slow_start = 0.5 if rates[0] > rates[1] else -0.4
    assert figures["clocks"] == pytest.approx(expected(slow_start, max(rates)), abs=1.01)
    assert figures["clocks"] == np.ceil(max(figures["int1_clocks"], figures["int2_clocks"]))


def test_no_settling_fails():
    time, vectors = run(0.7, 0.5)
    drift = 0.005 * np.maximum(0, time - 1e-6) / PERIOD
    vectors["x2p"] = vectors["x2p"] + drift
    vectors["x2n"] = vectors["x2n"] + drift
    with pytest.raises(ValueError):
        startup.figures(time, vectors)


def test_too_short_a_run_fails():
    time, vectors = run(0.7, 0.5, clocks=4)
    with pytest.raises(ValueError):
        startup.figures(time, vectors)


def test_dead_supply_fails():
    time, vectors = run(0.7, 0.5)
    vectors["vdd"] = np.zeros(time.size)
    with pytest.raises(ValueError):
        startup.figures(time, vectors)

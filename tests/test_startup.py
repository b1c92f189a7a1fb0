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


# common modes that are valid in one phase only, as in the modulator
RAMP = 1e-6
SUPPLY_UP = 0.99 * RAMP
TRIP_LEVEL = 0.52
INT1_READ = 385e-9
INT2_READ = 168e-9


def flipping_run(int1, int2, clocks=40):
    """int1 valid in p2 and int2 in p1, both at the trip level in the other phase and the gaps."""
    time = np.arange(0, RAMP + clocks * PERIOD, 0.5e-9)
    vdd = np.clip(time / RAMP, 0, 1) * 1.2
    since = (time - SUPPLY_UP) % PERIOD
    in_p1 = (since > 1e-9) & (since < 170e-9)
    in_p2 = (since > 174e-9) & (since < 387e-9)
    clock = np.maximum(0, np.floor((time - SUPPLY_UP) / PERIOD))
    first = np.where(in_p2, 0.6 + int1[0] * int1[1] ** clock, TRIP_LEVEL)
    second = np.where(in_p1, 0.6 + int2[0] * int2[1] ** clock, TRIP_LEVEL)
    return time, {"vdd": vdd, "p1": np.where(in_p1, 1.2, 0.0), "p2": np.where(in_p2, 1.2, 0.0),
                  "x1p": first + 0.1, "x1n": first - 0.1, "x2p": second + 0.05, "x2n": second - 0.05}


# first clocks within 50 mV: 4 for FAST and 6 for SLOW
FAST = (0.3, 0.6)
SLOW = (-0.25, 0.75)


@pytest.mark.parametrize("int1, int2, int1_clocks, int2_clocks", [
    (FAST, SLOW, 4 + INT1_READ / PERIOD, 6 + INT2_READ / PERIOD),
    (SLOW, FAST, 6 + INT1_READ / PERIOD, 4 + INT2_READ / PERIOD),
], ids=["int2_slower", "int1_slower"])
def test_common_mode_read_at_the_end_of_its_valid_phase(int1, int2, int1_clocks, int2_clocks):
    time, vectors = flipping_run(int1, int2)
    figures = startup.figures(time, vectors)
    assert figures["int1_clocks"] == pytest.approx(int1_clocks, abs=0.005)
    assert figures["int2_clocks"] == pytest.approx(int2_clocks, abs=0.005)
    assert figures["int1_cm_settled_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["int2_cm_settled_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["clocks"] == 7.0


def test_trip_level_is_outside_the_band():
    assert abs(TRIP_LEVEL - 0.6) > 1.5 * startup.BAND

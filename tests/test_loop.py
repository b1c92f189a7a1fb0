import numpy as np
import pytest

from begam import loop


def test_poles_at_origin():
    assert loop.ntf_coefficients() == (0.0, 0.0)


def test_poles_move_when_a_coefficient_halves():
    d1, d2 = loop.ntf_coefficients(f1=1.0)
    assert d1 == pytest.approx(-0.5)
    assert d2 == pytest.approx(0.5)


@pytest.mark.parametrize("level", [-0.5, 0.0, 0.5])
def test_mean_follows_dc_input(level):
    codes, states = loop.run(np.full(1024, level))
    assert abs(codes[64:].mean() - level) < 0.01


def test_sign_of_offset():
    codes_up, _ = loop.run(np.full(2048, 0.02))
    codes_down, _ = loop.run(np.full(2048, -0.02))
    assert codes_up.mean() > 0.01
    assert codes_down.mean() < -0.01


def test_x1_stays_within_b():
    codes, states = loop.run(0.5 * np.sin(2 * np.pi * np.arange(4096) * 17 / 4096))
    assert np.max(np.abs(states[:, 0])) <= loop.B + 1e-9


def test_quantizer_thresholds():
    assert loop.quantize(0.17) == 1
    assert loop.quantize(0.16) == 0
    assert loop.quantize(-0.17) == -1


@pytest.mark.parametrize("bad", [[], [np.nan, 0.0], [[0.1, 0.2]]])
def test_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        loop.run(bad)

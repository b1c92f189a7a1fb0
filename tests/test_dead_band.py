import os

import pytest

from begam import model, model_sndr, params


def stepped(positive, negative):
    return lambda level: (1.0 / 4096 if level >= positive else 0.0) if level > 0 else \
        (-1.0 / 4096 if -level >= negative else 0.0)


@pytest.mark.parametrize("positive, negative", [(3e-4, 1e-3), (1e-3, 3e-4)])
def test_known_dead_band(positive, negative):
    band = model_sndr.dead_band(stepped(positive, negative))
    step = 10 ** (1 / 8)
    assert positive <= band["positive"] < positive * step
    assert negative <= band["negative"] < negative * step


def test_noise_that_leaves_zero_early_sets_the_band():
    # a mean that leaves zero at 2e-5 and comes back is still out of the band there
    band = model_sndr.dead_band(lambda level: 0.001 if abs(level - 2.37e-5) < 1e-6 or abs(level) > 5e-3 else 0.0)
    assert band["positive"] == pytest.approx(1e-5 * 10 ** (3 / 8))


def test_a_loop_that_never_leaves_zero_fails():
    with pytest.raises(model.ModelError):
        model_sndr.dead_band(lambda level: 0.0)


def test_one_dead_side_fails():
    with pytest.raises(model.ModelError):
        model_sndr.dead_band(lambda level: 0.01 if level > 0 else 0.0)


def leaky_image(folder, leak1, leak2):
    path = os.path.join(folder, f"leak_{leak1}_{leak2}.svh")
    values = {"B": 0.5, "A2": 0.5, "LEAK1": leak1, "LEAK2": leak2, "GAIN_U": 1 / 3, "GAIN_X1": 2 / 3,
              "GAIN_X2": 4 / 3, "STROBE": 0.0, "ADDER_OFF": 0.0, "INT1_OFF": 0.0,
              "TH_HIGH": 1 / 6, "TH_LOW": -1 / 6, "NOISE_RMS": 0.0, "X1_LIMIT": 1e9, "X2_LIMIT": 1e9}
    params.write_parameters(path, values, {}, {"SIGNOFF_CORNER": "test", "SIGNOFF_VDD": "1.14",
                                               "SIGNOFF_TEMP": "0"})
    return model.build(path, os.path.join(folder, f"leak_{leak1}_{leak2}"))


@pytest.mark.parametrize("leak1, leak2", [(0.96, 0.98), (0.98, 0.96)])
def test_leaky_loop_dead_band_known_answer(tmp_path, leak1, leak2):
    # with no noise the loop settles where y = u (g0 + g1 b / (1 - l1) + g2 a2 b / ((1 - l1)(1 - l2)))
    # and stays at zero code until y reaches the 1/6 threshold
    settled = 1 / 3 + (2 / 3) * 0.5 / (1 - leak1) + (4 / 3) * 0.25 / ((1 - leak1) * (1 - leak2))
    edge = (1 / 6) / settled
    image = leaky_image(str(tmp_path), leak1, leak2)
    band = model_sndr.dead_band(model_sndr.model_mean(image, str(tmp_path)))
    for side in ("positive", "negative"):
        assert edge <= band[side] < edge * 10 ** (1 / 8) * 1.001


def test_leaky_model_follows_its_equations(tmp_path):
    # x1 = l1 x1 + b (u - v) and x2 = l2 x2 + a2 x1, checked clock by clock from a given start
    image = leaky_image(str(tmp_path), 0.96, 0.98)
    level = 0.3
    codes, table = model.run(image, str(tmp_path), "equations", level=level, clocks=64, warmup=0,
                             noise=False, start=(0.1, 0.05), states=True)
    x1, x2 = table[:, 0], table[:, 1]
    assert set(codes) >= {0, 1}
    for n in range(1, len(codes)):
        assert x2[n] == pytest.approx(0.98 * x2[n - 1] + 0.5 * x1[n - 1], abs=5e-6)
        assert x1[n] == pytest.approx(0.96 * x1[n - 1] + 0.5 * (level - codes[n]), abs=5e-6)

import os

import numpy as np
import pytest

from begam import budget, model, params

CASES = os.path.join(os.path.dirname(__file__), "cases")
NETLIST = os.path.join(CASES, "int1_int2_caps.spice")


def test_capacitor_ratios_from_the_netlist():
    assert params.capacitor_ratio(NETLIST, "begam_int1", "Xcsp", "Xcip") == pytest.approx(0.5)
    assert params.capacitor_ratio(NETLIST, "begam_int2", "Xcsp", "Xcip") == pytest.approx(0.5)


def test_device_parameters_follow_the_model_name():
    lines = params.subckt_lines(NETLIST, "begam_int1")
    assert params.device_parameters(lines, "Xinvpn", "sg13_lv_nmos") == "w=1.4u l=1u ng=1"


@pytest.mark.parametrize("call", [
    lambda: params.subckt_lines(NETLIST, "begam_int3"),
    lambda: params.device_parameters(params.subckt_lines(NETLIST, "begam_int2"), "Xinvpn", "sg13_lv_nmos"),
    lambda: params.device_parameters(params.subckt_lines(NETLIST, "begam_int1"), "Xcsp", "sg13_lv_nmos"),
])
def test_missing_devices_fail(call):
    with pytest.raises(params.RunError):
        call()


def test_printed_takes_the_last_value():
    assert params.printed("gain_u = 0.25\nother = 3\ngain_u = 0.3\n", "gain_u") == 0.3


@pytest.mark.parametrize("text", ["", "gain_u =\n", "gain_u = nan\n", "gain_u = x\n", "gain_x = 1\n"])
def test_printed_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises((params.RunError, ValueError)):
        params.printed(text, "gain_u")


def test_dynamic_range_known_answer():
    levels = [-60, -40, -20, -6, -3, 0]
    # slope one at small levels, 0 dB at -70 dBFS, peak at -3 dBFS
    figures = [10, 30, 50, 62, 65, 40]
    assert model.dynamic_range(levels, figures) == pytest.approx(67.0)
    # the peak is found wherever it lies in the list
    assert model.dynamic_range(levels[::-1], figures[::-1]) == pytest.approx(67.0)
    shifted = [10, 30, 50, 66, 65, 40]
    assert model.dynamic_range(levels, shifted) == pytest.approx(64.0)


def test_dynamic_range_needs_small_levels():
    with pytest.raises(model.ModelError):
        model.dynamic_range([-20, -6, 0], [50, 60, 40])


@pytest.fixture(scope="module")
def ideal_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    return model.build(None, str(folder)), str(folder)


def test_ideal_model_follows_the_iterated_loop(ideal_image):
    # the budget's quantization line against the ideal model: within 0.5 dB
    image, folder = ideal_image
    phases = budget.phase_list(4)
    loop_db = budget.snr_db(budget.loop_noise(phases=phases))
    model_db = budget.snr_db(budget.model_noise(image, folder, phases=phases))
    assert abs(loop_db - model_db) < 0.5


def test_model_mean_follows_a_dc_input(ideal_image):
    image, folder = ideal_image
    for level in (-0.5, 0.25):
        codes, _ = model.run(image, folder, "dc", level=level, clocks=2048, noise=False)
        assert codes.mean() == pytest.approx(level, abs=0.005)


def test_model_starts_from_given_states(ideal_image):
    image, folder = ideal_image
    first, _ = model.run(image, folder, "start_a", clocks=64, warmup=0, noise=False, start=(0.3, 0.0))
    second, _ = model.run(image, folder, "start_b", clocks=64, warmup=0, noise=False, start=(-0.3, 0.0))
    assert first[0] != second[0]


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.build(str(tmp_path / "none.svh"), str(tmp_path))


def offset_variant(folder, offset_fs):
    path = os.path.join(folder, f"offset_{offset_fs:.5f}.svh")
    values = {"B": 0.5, "A2": 0.5, "LEAK1": 1.0, "LEAK2": 1.0, "GAIN_U": 1 / 3, "GAIN_X1": 2 / 3,
              "GAIN_X2": 4 / 3, "STROBE": 0.0, "ADDER_OFF": 0.0, "INT1_OFF": offset_fs,
              "TH_HIGH": 1 / 6, "TH_LOW": -1 / 6, "NOISE_RMS": 0.0,
              "X1_LIMIT": 1e9, "X2_LIMIT": 1e9}
    params.write_parameters(path, values, {}, {"SIGNOFF_CORNER": "test", "SIGNOFF_VDD": "1.14",
                                               "SIGNOFF_TEMP": "0"})
    return model.build(path, os.path.join(folder, f"offset_{offset_fs:.5f}"))


def test_two_millivolts_of_offset_hold_the_idle_row_from_any_start(tmp_path):
    # 256-clock means at zero input from many start states, offset up to 2 mV at 1.14 V
    rng = np.random.default_rng(7)
    for millivolts in (0.0, 1.0, 2.0):
        image = offset_variant(str(tmp_path), millivolts * 1e-3 / 1.14)
        worst = 0.0
        for index in range(24):
            start = (rng.uniform(-0.5, 0.5), rng.uniform(-0.25, 0.25))
            codes, _ = model.run(image, str(tmp_path), f"idle_{index}", clocks=256, warmup=0,
                                 noise=False, start=start)
            worst = max(worst, abs(codes.mean()))
        assert worst < 0.01, f"{millivolts} mV: worst idle mean {worst}"


def inverter(vin, centre=0.6, span=0.4, width=0.01, vdd=1.2):
    return centre - span * np.tanh((vin - 0.55) / width)


def test_output_limit_known_answer():
    vin = np.linspace(0.4, 0.7, 6001)
    # the gain halves where tanh reaches 1/sqrt(2), 0.2828 V either side of the trip point
    limit = params.output_limit(vin, inverter(vin), vcm=0.6, vdd=1.2)
    assert limit == pytest.approx(2 * 0.4 / np.sqrt(2) / 1.2, rel=1e-3)


@pytest.mark.parametrize("centre", [0.55, 0.65])
def test_output_limit_takes_the_nearer_side(centre):
    vin = np.linspace(0.4, 0.7, 6001)
    limit = params.output_limit(vin, inverter(vin, centre=centre), vcm=0.6, vdd=1.2)
    assert limit == pytest.approx(2 * (0.4 / np.sqrt(2) - 0.05) / 1.2, rel=3e-3)


def test_output_limit_fails_without_gain():
    vin = np.linspace(0.4, 0.7, 601)
    with pytest.raises(params.RunError):
        params.output_limit(vin, np.full(vin.size, 0.6), vcm=0.6, vdd=1.2)
    with pytest.raises(params.RunError):
        params.output_limit(vin, inverter(vin, width=1.0), vcm=0.6, vdd=1.2)

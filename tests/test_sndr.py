import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from begam import loop, sndr

FS = 2.56e6
N = 2**16
BAND = 20000.0
BIN_HZ = FS / N         # 39.0625 Hz
TONE = 64 * BIN_HZ      # 2500 Hz
BAND_BIN = 512


def tone(amplitude, k, n=N, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def write_lines(path, lines, ending="\n"):
    path.write_text("".join(line + ending for line in lines))
    return path


# spectrum scaling

@pytest.mark.parametrize("amplitude", [1.0, 0.5, 0.01])
def test_sine_power_sums_to_half_amplitude_squared(amplitude):
    power = sndr.spectrum(tone(amplitude, 64))
    assert np.sum(power[63:66]) == pytest.approx(amplitude**2 / 2, rel=1e-9)
    assert np.sum(power) - np.sum(power[63:66]) < 1e-20


def test_white_noise_power_sums_to_variance():
    rng = np.random.default_rng(11)
    power = sndr.spectrum(rng.normal(0.0, 0.1, 2**20))
    assert np.sum(power) == pytest.approx(0.01, rel=0.01)


# two coherent tones, a known error

@pytest.mark.parametrize("second_bin", [4, 40, 61, 67, 200, BAND_BIN - 1])
@pytest.mark.parametrize("first, second", [(0.5, 0.005), (0.5, 0.05), (0.02, 0.6), (0.7, 0.35)])
def test_second_tone_sets_sndr(first, second, second_bin):
    codes = tone(first, 64) + tone(second, second_bin, phase=1.1)
    result = sndr.measure(codes, FS, TONE, BAND)
    assert result.sndr_db == pytest.approx(20 * np.log10(first / second), abs=0.1)
    assert result.amplitude == pytest.approx(first, rel=0.005)
    assert result.signal_power == pytest.approx(first**2 / 2, rel=0.01)
    assert result.noise_power == pytest.approx(second**2 / 2, rel=0.01)


def test_tone_above_band_is_not_counted():
    codes = tone(0.5, 64) + tone(0.05, 300) + tone(0.5, BAND_BIN + 3)
    assert sndr.sndr_db(codes, FS, TONE, BAND) == pytest.approx(20.0, abs=0.1)


def test_dc_is_not_counted():
    codes = 0.3 + tone(0.5, 64) + tone(0.05, 300)
    assert sndr.sndr_db(codes, FS, TONE, BAND) == pytest.approx(20.0, abs=0.1)


# white noise of known variance

@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("sigma", [0.01, 0.001])
def test_white_noise_sets_sndr(seed, sigma):
    n = 2**20
    rng = np.random.default_rng(seed)
    codes = tone(0.5, 1024, n=n) + rng.normal(0.0, sigma, n)
    expected = 10 * np.log10((0.5**2 / 2) / (sigma**2 * 2 * BAND / FS))
    result = sndr.measure(codes, FS, TONE, BAND)
    assert result.tone_bin == 1024
    assert result.sndr_db == pytest.approx(expected, abs=0.3)


# amplitude

def test_half_amplitude_reads_six_db_lower():
    noise = np.random.default_rng(5).normal(0.0, 1e-3, N)
    full = sndr.measure(tone(0.5, 64) + noise, FS, TONE, BAND)
    half = sndr.measure(tone(0.25, 64) + noise, FS, TONE, BAND)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.02)
    assert full.amplitude / half.amplitude == pytest.approx(2.0, rel=0.005)


# wrong bin

@pytest.fixture
def two_tones():
    return tone(0.5, 64) + tone(0.0005, 300)


@pytest.mark.parametrize("offset", [-1, 1])
def test_one_bin_off_reads_low(two_tones, offset):
    # the stated bin and one neighbour hold 5/6 of the tone, the far neighbour 1/6
    result = sndr.measure(two_tones, FS, TONE + offset * BIN_HZ, BAND)
    assert result.sndr_db == pytest.approx(10 * np.log10(5), abs=0.1)
    assert result.amplitude < 0.47


@pytest.mark.parametrize("offset", [-2, 2])
def test_two_bins_off_reads_negative(two_tones, offset):
    assert sndr.sndr_db(two_tones, FS, TONE + offset * BIN_HZ, BAND) == pytest.approx(-10 * np.log10(5), abs=0.1)


def test_tone_placed_far_from_stated_bin_reads_very_low(two_tones):
    codes = tone(0.5, 70) + np.random.default_rng(7).normal(0.0, 1e-3, N)
    assert sndr.sndr_db(codes, FS, TONE, BAND) < -40
    assert sndr.sndr_db(two_tones, FS, TONE, BAND) == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("tone_hz", [2500.5, TONE + BIN_HZ / 2, TONE * (1 + 1e-9)])
def test_non_coherent_tone_fails(two_tones, tone_hz):
    with pytest.raises(ValueError):
        sndr.measure(two_tones, FS, tone_hz, BAND)


def test_coherent_bin():
    assert sndr.coherent_bin(2500.0, FS, N) == 64
    assert sndr.coherent_bin(2500.0, FS, 2**20) == 1024
    for tone_hz in [0.0, -2500.0, FS / 2, FS, 2500.5]:
        with pytest.raises(ValueError):
            sndr.coherent_bin(tone_hz, FS, N)


# bad arguments

@pytest.mark.parametrize("tone_hz, band_hz", [
    (30000.0, BAND),            # tone above the band
    (BAND, BAND),               # lobe crosses the band edge
    (2 * BIN_HZ, BAND),         # lobe inside the DC bins
    (TONE, FS / 2 + BIN_HZ),    # band edge beyond fs/2
    (TONE, 0.0),
    (TONE, float("nan")),
])
def test_bad_tone_or_band_fails(two_tones, tone_hz, band_hz):
    with pytest.raises(ValueError):
        sndr.measure(two_tones, FS, tone_hz, band_hz)


@pytest.mark.parametrize("bad", [np.zeros(N), np.full(N, np.nan), np.zeros((2, N // 2)), np.zeros(N - 1)])
def test_bad_record_fails(bad):
    with pytest.raises(ValueError):
        sndr.measure(bad, FS, TONE, BAND)


@pytest.mark.parametrize("bad", [np.zeros(N - 1), np.zeros(1), np.zeros((2, 4)), [0.0, np.inf]])
def test_bad_spectrum_input_fails(bad):
    with pytest.raises(ValueError):
        sndr.spectrum(bad)


# reading and checking codes

def test_read_codes_round_trip(tmp_path):
    codes = np.array([1, 0, -1, -1, 0, 1])
    path = write_lines(tmp_path / "codes.txt", [str(code) for code in codes])
    assert np.array_equal(sndr.read_codes(path, 6), codes)
    path.write_text("1\n0\n-1\n-1\n0\n1")
    assert np.array_equal(sndr.read_codes(path, 6), codes)


@pytest.mark.parametrize("length", [5, 7, 12])
def test_read_codes_wrong_length_fails(tmp_path, length):
    path = write_lines(tmp_path / "codes.txt", ["1", "0", "-1", "-1", "0", "1"])
    with pytest.raises(ValueError):
        sndr.read_codes(path, length)


@pytest.mark.parametrize("text", [
    "1\n2\n0\n",
    "1\nx\n0\n",
    "1\n\n0\n",
    "1\n0.5\n0\n",
    "1\n1.0\n0\n",
    "1\n+1\n0\n",
    "1\n 0\n0\n",
    "1\n0 1\n0\n",
    "1\n0\n0\n\n",
    "1\r\n0\r\n0\r\n",
    "",
    "\n",
])
def test_read_codes_garbled_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        sndr.read_codes(path, 3)


def test_read_codes_binary_fails(tmp_path):
    path = tmp_path / "codes.bin"
    path.write_bytes(b"1\n\xff\n0\n")
    with pytest.raises(ValueError):
        sndr.read_codes(path, 3)


def test_read_codes_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        sndr.read_codes(tmp_path / "none.txt", 3)


def test_check_codes():
    assert np.array_equal(sndr.check_codes([1.0, 0.0, -1.0], 3), [1, 0, -1])
    for codes, length in [
        ([1, 0], 3),
        ([1, 0, -1, 0], 3),
        ([1, 2, 0], 3),
        ([1, 0.5, 0], 3),
        ([1, np.nan, 0], 3),
        (["1", "0", "-1"], 3),
        ([[1, 0, -1]], 3),
        ([1, 0, -1], 0),
        ([1, 0, -1], 3.0),
    ]:
        with pytest.raises(ValueError):
            sndr.check_codes(codes, length)


# command line

def run_main(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "begam.sndr", *map(str, arguments)],
        capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1],
    )


def test_main_prints_sndr(tmp_path):
    codes, _ = loop.run(tone(0.5, 64, phase=0.0))
    path = write_lines(tmp_path / "codes.txt", [str(code) for code in codes])
    result = run_main(path, "--length", N, "--fs", FS, "--tone", 2500, "--band", BAND)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = sndr.measure(codes, FS, 2500.0, BAND)
    assert float(lines["sndr_db"]) == pytest.approx(expected.sndr_db, abs=0.01)
    assert float(lines["amplitude_fs"]) == pytest.approx(0.5, rel=0.005)


@pytest.mark.parametrize("text, length", [("1\n0\n-1\n", 4), ("1\n2\n-1\n", 3), (None, 3)])
def test_main_fails_on_bad_file(tmp_path, text, length):
    path = tmp_path / "codes.txt"
    if text is not None:
        path.write_text(text)
    result = run_main(path, "--length", length, "--fs", FS, "--tone", 2500, "--band", BAND)
    assert result.returncode != 0
    assert "begam.sndr" in result.stderr
    assert "sndr_db" not in result.stdout


# the ideal loop

def test_ideal_loop_at_minus_six_dbfs():
    assert 2500 * N / FS == 64
    codes, _ = loop.run(tone(0.5, 64, phase=0.0))
    codes = sndr.check_codes(codes, N)
    result = sndr.measure(codes, FS, 2500.0, BAND)
    assert 70 < result.sndr_db < 85
    assert result.amplitude == pytest.approx(0.5, rel=0.005)

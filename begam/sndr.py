"""SNDR of a coherent-tone record, from a Hann-windowed FFT."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

# DC and its window leakage
DC_BINS = 3

# A coherent tone under the periodic Hann window lands in exactly k-1, k and k+1, and
# k+-2 are the window's nulls. We take those three bins as signal, not the customary
# k-2..k+2, so that a tone one bin away from the stated frequency reads about 7 dB
# instead of passing as correct.
SIGNAL_HALF_WIDTH = 1

CODE_TOKENS = {"-1": -1, "0": 0, "1": 1}


@dataclass(frozen=True)
class Measurement:
    sndr_db: float
    amplitude: float        # FS, peak
    signal_power: float     # FS^2
    noise_power: float      # FS^2, in band, harmonics included
    tone_bin: int
    band_bin: int


def check_codes(codes, length):
    """Return the codes as an int array, or raise unless they are exactly length values of -1, 0 or 1."""
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length <= 0:
        raise ValueError(f"length must be a positive integer, got {length!r}")
    codes = np.asarray(codes)
    if codes.dtype.kind not in "iuf":
        raise ValueError(f"codes must be numbers, got dtype {codes.dtype}")
    if codes.ndim != 1:
        raise ValueError(f"codes must be one-dimensional, got shape {codes.shape}")
    if codes.size != length:
        raise ValueError(f"{codes.size} codes, expected {length}")
    bad = ~np.isin(codes, (-1, 0, 1))
    if np.any(bad):
        index = int(np.argmax(bad))
        raise ValueError(f"code {codes[index]!r} at index {index} is not -1, 0 or 1")
    return codes.astype(int)


def read_codes(path, length):
    """Read a bitstream file of one code a line and check it as check_codes does."""
    # newline="" keeps a stray carriage return in the line, so a CRLF file is refused
    with open(path, newline="", encoding="ascii", errors="strict") as handle:
        try:
            text = handle.read()
        except UnicodeDecodeError as error:
            raise ValueError(f"{path}: not an ASCII text file ({error})") from None

    if text.endswith("\n"):
        text = text[:-1]
    codes = []
    for number, line in enumerate(text.split("\n"), 1):
        if line not in CODE_TOKENS:
            raise ValueError(f"{path}:{number}: {line!r} is not a code (-1, 0 or 1)")
        codes.append(CODE_TOKENS[line])

    if len(codes) != length:
        raise ValueError(f"{path}: {len(codes)} codes, expected {length}")
    return check_codes(np.array(codes), length)


def coherent_bin(tone_hz, fs, n):
    """FFT bin of a tone that completes a whole number of cycles in n samples."""
    if not (np.isfinite(tone_hz) and np.isfinite(fs) and fs > 0 and n > 0):
        raise ValueError(f"bad tone {tone_hz!r}, fs {fs!r} or length {n!r}")
    exact = tone_hz * n / fs
    k = int(round(exact))
    if abs(exact - k) > 1e-9:
        raise ValueError(f"tone {tone_hz:g} Hz is not coherent: {exact:.6f} cycles in {n} samples")
    if not 0 < k < n / 2:
        raise ValueError(f"tone {tone_hz:g} Hz lies at bin {k}, outside (0, {n / 2:g})")
    return k


def spectrum(codes):
    """One-sided power spectrum, in FS^2 a bin, of the Hann-windowed record.

    Scaled by the window's power gain, so a coherent sine of amplitude A sums to A^2/2
    over its lobe and white noise of variance s^2 sums to s^2 over 0..fs/2.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes.size % 2:
        raise ValueError(f"need an even number of samples in one dimension, got shape {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("samples must be finite")

    n = codes.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    power = np.abs(np.fft.rfft(codes * window)) ** 2 / (n * np.sum(window**2))

    # every bin but DC and Nyquist stands for its negative twin as well
    power[1:-1] *= 2
    return power


def measure(codes, fs, tone_hz, band_hz):
    """SNDR, amplitude and powers of a coherent tone within 0..band_hz."""
    codes = np.asarray(codes)
    n = codes.size
    k = coherent_bin(tone_hz, fs, n)
    if not 0 < band_hz <= fs / 2:
        raise ValueError(f"band edge {band_hz:g} Hz must lie in (0, fs/2 = {fs / 2:g}]")
    band_bin = int(np.floor(band_hz * n / fs + 1e-9))

    low, high = k - SIGNAL_HALF_WIDTH, k + SIGNAL_HALF_WIDTH
    if low < DC_BINS or high > band_bin:
        raise ValueError(
            f"tone bin {k} (lobe {low}..{high}) must lie inside bins {DC_BINS}..{band_bin} "
            f"(tone {tone_hz:g} Hz, band {band_hz:g} Hz)"
        )

    power = spectrum(codes)
    signal_power = float(np.sum(power[low:high + 1]))
    noise_power = float(np.sum(power[DC_BINS:low]) + np.sum(power[high + 1:band_bin + 1]))
    if signal_power <= 0 or noise_power <= 0:
        raise ValueError(f"signal power {signal_power:g} or noise power {noise_power:g} is not positive")

    return Measurement(
        sndr_db=float(10 * np.log10(signal_power / noise_power)),
        amplitude=float(np.sqrt(2 * signal_power)),
        signal_power=signal_power,
        noise_power=noise_power,
        tone_bin=k,
        band_bin=band_bin,
    )


def sndr_db(codes, fs, tone_hz, band_hz):
    return measure(codes, fs, tone_hz, band_hz).sndr_db


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m begam.sndr", description="SNDR of a bitstream file")
    parser.add_argument("file", help="one code (-1, 0 or 1) a line")
    parser.add_argument("--length", type=int, required=True, help="expected number of codes")
    parser.add_argument("--fs", type=float, required=True, help="sample rate, Hz")
    parser.add_argument("--tone", type=float, required=True, help="coherent tone frequency, Hz")
    parser.add_argument("--band", type=float, required=True, help="band edge, Hz")
    args = parser.parse_args(argv)

    try:
        codes = read_codes(args.file, args.length)
        result = measure(codes, args.fs, args.tone, args.band)
    except (OSError, ValueError) as error:
        parser.exit(1, f"begam.sndr: {error}\n")

    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"amplitude_fs = {result.amplitude:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

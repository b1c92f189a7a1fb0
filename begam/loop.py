"""Ideal discrete-time loop of begam, in units of FS."""

import numpy as np

# coefficients from unit-capacitor ratios
B = 8 / 16          # CS1/CI1
A2 = 2 / 4          # CS2/CI2
G = 1 / 3           # adder Ci = 3 Ca
F0, F1, F2 = 1.0, 2.0, 4.0


def quantize(y, threshold=G / 2):
    """Three-level quantizer with thresholds at +-g/2."""
    if y > threshold:
        return 1
    if y < -threshold:
        return -1
    return 0


def run(u, x1=0.0, x2=0.0, offset=0.0):
    """Iterate the loop equations on the input sequence u (FS).

    Returns the output codes and the integrator states after each clock.
    offset is an input-referred offset of int1, in FS.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ValueError("input must be a non-empty finite sequence")
    codes = np.zeros(u.size, dtype=int)
    states = np.zeros((u.size, 2))
    u_half = u[0]
    for n, un in enumerate(u):
        # the adder sums u[n-1/2], x1[n-1] and the fresh x2[n]
        x2 = x2 + A2 * x1
        y = G * (F0 * u_half + F1 * x1 + F2 * x2)
        v = quantize(y)
        x1 = x1 + B * (un + offset - v)
        u_half = un
        codes[n] = v
        states[n] = (x1, x2)
    return codes, states


def ntf_coefficients(b=B, a2=A2, f1=F1, f2=F2):
    """Denominator of NTF(z) = (1 - z^-1)^2 / (1 + d1 z^-1 + d2 z^-2)."""
    return (b * f1 + b * a2 * f2 - 2.0, 1.0 - b * f1)

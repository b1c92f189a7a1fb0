"""Synthetic waveforms of the int1_step and int2_step benches, with known hold figures."""

import numpy as np

VDD = 1.2
TAU = 20e-9
STEP = 0.5e-9


def write_wrdata(path, time, *vectors):
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            handle.write(" ".join(f"{instant:.12e} {vector[index]:.12e}" for vector in vectors) + "\n")


def finals(retention, gain, drift, inputs):
    """x[k] = retention x[k - 1] + gain u[k] + drift, from zero, in FS."""
    values, state = [], 0.0
    for value in inputs:
        state = retention * state + gain * value + drift
        values.append(state)
    return values


def integrator(period, phase_start, phase_end, values, step_starts, cm_clock, cm_step=0.02):
    """Time, phase and both outputs: each clock's value is reached exponentially from its start."""
    clocks = len(values)
    time = np.arange(0, clocks * period, STEP)
    since = time % period
    clock = np.minimum((time // period).astype(int), clocks - 1)
    phase = np.where((since > phase_start) & (since < phase_end), VDD, 0.0)

    differential = np.zeros(time.size)
    for k in range(clocks):
        inside = clock == k
        before = values[k - 1] if k else 0.0
        start = step_starts[k]
        elapsed = np.clip(since[inside] - start, 0, None)
        differential[inside] = VDD * (values[k] + (before - values[k]) * np.exp(-elapsed / TAU))

    common = np.full(time.size, VDD / 2)
    hit = clock == cm_clock
    common[hit] += cm_step * (1 - np.exp(-np.clip(since[hit] - phase_start, 0, None) / TAU))
    common[clock > cm_clock] += cm_step
    return time, phase, common + differential / 2, common - differential / 2


INT1_PERIOD = 1176e-9
INT1_DD_RISE = 214e-9
INT1_DD_FALL = 1175e-9
# DN in clocks 0 to 3, DU in clock 4, then DD with u = +0.5 in clock 5 and two holds
INT1_INPUTS = [0, 0, 0, 0, -1.0, 1.5, 0, 0]


def int1_bench(path, retention, gain, drift, inputs=INT1_INPUTS):
    values = finals(retention, gain, drift, inputs)
    starts = [173e-9] * len(values)
    starts[5] = INT1_DD_RISE
    time, p2, outp, outn = integrator(INT1_PERIOD, 173e-9, 1172e-9, values, starts, cm_clock=7)
    since = time % INT1_PERIOD
    dd = np.where((time // INT1_PERIOD == 5) & (since > INT1_DD_RISE) & (since < INT1_DD_FALL), VDD, 0.0)
    write_wrdata(path, time, np.full(time.size, VDD), p2, dd, outp, outn)
    return values


INT2_PERIOD = 1220.625e-9
# x1 = 0 until clock 3, -0.25 FS integrated in clock 4, +0.5 FS in clock 5, then two holds
INT2_INPUTS = [0, 0, 0, 0, -0.25, 0.5, 0, 0]


def int2_bench(path, retention, gain, drift, inputs=INT2_INPUTS):
    values = finals(retention, gain, drift, inputs)
    time, p1, outp, outn = integrator(INT2_PERIOD, 1e-9, 1000e-9, values, [1e-9] * len(values), cm_clock=7)
    write_wrdata(path, time, np.full(time.size, VDD), p1, outp, outn)
    return values


def expected_hold(values, step_clock, input_fs):
    """What the hold formulas give on these values, for tolerances near the true ones."""
    drift = values[step_clock - 2] - values[step_clock - 3]
    retention = (values[step_clock + 1] - drift) / values[step_clock]
    gain = (values[step_clock] - retention * values[step_clock - 1] - drift) / input_fs
    return retention, gain, drift

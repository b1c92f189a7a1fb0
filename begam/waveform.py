"""Waveforms written by ngspice's wrdata, and the step figures taken from them."""

import numpy as np


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors on one time scale.

    wrdata writes a time column before each vector, so a row holds 2 * len(names)
    numbers. Returns the time and a dict of the vectors.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: time not monotonic or a value not finite")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:g} s lies outside the waveform")
    return float(np.interp(instant, time, signal))


def crossing(time, signal, level, after, rising=True):
    """First time after 'after' at which the signal crosses the level."""
    above = signal > level
    edges = np.nonzero((above[1:] != above[:-1]) & (time[:-1] >= after))[0]
    for index in edges:
        if above[index + 1] == rising:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = signal[index], signal[index + 1]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


NO_RESPONSE_PCT = 100.0


def step_figures(time, signal, start, check, end, min_step):
    """Settling error at 'check' and overshoot, in % of the step.

    The step runs from the value at 'start' to the final value, taken at 'end'.
    A step smaller than min_step means the block did not respond, and both figures
    read 100 %, so a flat response fails every limit.
    """
    if not start < check < end:
        raise ValueError("expected start < check < end")
    initial = value_at(time, signal, start)
    final = value_at(time, signal, end)
    step = final - initial
    if abs(step) < min_step:
        return {"settling_error_pct": NO_RESPONSE_PCT, "overshoot_pct": NO_RESPONSE_PCT, "step": step}
    window = (time >= start) & (time <= end)
    beyond = (signal[window] - final) * np.sign(step)
    overshoot = max(0.0, float(beyond.max())) / abs(step) * 100
    error = abs(value_at(time, signal, check) - final) / abs(step) * 100
    return {"settling_error_pct": error, "overshoot_pct": overshoot, "step": step}

"""Start-up figure: clocks from the end of the supply ramp until both integrators'
output common modes stay within 50 mV of their settled values.

int1's outputs are valid at the end of p2 and int2's at the end of p1, so each
common mode is read there, once a clock; the settled value is the last reading.
"""

import os
import sys

import numpy as np

from begam.steps import edges
from begam.waveform import read_wrdata

NAMES = ["vdd", "p1", "p2", "x1p", "x1n", "x2p", "x2n"]
PERIOD = 390.625e-9
BAND = 0.05
READ_BEFORE_END = 2e-9
MIN_READINGS = 8


def ramp_end(time, vdd, share=0.99):
    final = vdd[-1]
    reached = np.nonzero(vdd >= share * final)[0]
    if final <= 0 or reached.size == 0:
        raise ValueError("the supply never comes up")
    return float(time[reached[0]])


def settle_clocks(instants, values, start, band=BAND):
    """Clocks from 'start' to the first reading after which all stay within band of the last."""
    if len(values) < MIN_READINGS:
        raise ValueError(f"{len(values)} readings, at least {MIN_READINGS} needed")
    settled = values[-1]
    if np.ptp(values[-4:]) > band / 10:
        raise ValueError("the common mode still moves at the end of the run")
    outside = np.nonzero(np.abs(np.asarray(values) - settled) > band)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= len(values) - 1:
        raise ValueError("the common mode does not settle within the run")
    return max(0.0, (instants[first] - start) / PERIOD)


def readings(time, phase, plus, minus, after):
    half = float(np.max(phase)) / 2
    instants = [end - READ_BEFORE_END for end in edges(time, phase, half, False) if end - READ_BEFORE_END > after]
    common = (plus + minus) / 2
    return instants, [float(np.interp(instant, time, common)) for instant in instants]


def figures(time, vectors):
    start = ramp_end(time, vectors["vdd"])
    first_instants, first = readings(time, vectors["p2"], vectors["x1p"], vectors["x1n"], start)
    second_instants, second = readings(time, vectors["p1"], vectors["x2p"], vectors["x2n"], start)
    int1 = settle_clocks(first_instants, first, start)
    int2 = settle_clocks(second_instants, second, start)
    return {
        "clocks": float(np.ceil(max(int1, int2))),
        "int1_clocks": int1,
        "int2_clocks": int2,
        "int1_cm_settled_v": first[-1],
        "int2_cm_settled_v": second[-1],
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    time, vectors = read_wrdata(os.path.join(folder, "startup.txt"), NAMES)
    for name, value in figures(time, vectors).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

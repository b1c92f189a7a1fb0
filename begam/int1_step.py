"""Figures of the int1_step bench, from the waveform that the deck writes.

The deck runs int1 with a stretched p2 (1 us). One clock takes the wrong extreme
DAC level for 40 ns and then the opposite one (the switch is dd rising). Two
clocks later a 50 mV common-mode step lands on both bottom plates; its response
is the common mode of that clock less the one of the quiet clock before it, so
the kicks that every clock has cancel.
"""

import os
import sys

import numpy as np

from begam.waveform import crossing, read_wrdata, step_figures, value_at

NAMES = ["vdd", "p2", "dd", "outp", "outn"]
SETTLE_NS = 170.0
FINAL_GUARD_NS = 2.0


def edges(time, phase, level, rising):
    found, after = [], time[0]
    while True:
        try:
            instant = crossing(time, phase, level, after, rising)
        except ValueError:
            return found
        found.append(instant)
        after = instant + 1e-15


def figures(time, vectors):
    vdd = float(np.median(vectors["vdd"]))
    half = vdd / 2
    starts = edges(time, vectors["p2"], half, True)
    ends = edges(time, vectors["p2"], half, False)
    switch = crossing(time, vectors["dd"], half, time[0], True)

    # the p2 of the switch, the one before it and the two after it
    index = max(i for i, start in enumerate(starts) if start < switch)
    if index < 1 or index + 2 >= len(starts):
        raise ValueError("the switch needs one p2 before it and two after it")
    end_of = [min(e for e in ends if e > start) for start in starts]

    differential = vectors["outp"] - vectors["outn"]
    common = (vectors["outp"] + vectors["outn"]) / 2
    guard = FINAL_GUARD_NS * 1e-9

    step = step_figures(time, differential, switch, switch + SETTLE_NS * 1e-9,
                        end_of[index] - guard, min_step=0.05 * vdd)
    before = value_at(time, differential, end_of[index - 1] - guard)
    after = value_at(time, differential, end_of[index] - guard)

    # common-mode step against the quiet clock
    quiet, stepped = starts[index + 1], starts[index + 2]
    length = end_of[index + 2] - stepped - guard
    offsets = time[(time >= stepped) & (time <= stepped + length)] - stepped
    response = np.interp(stepped + offsets, time, common) - np.interp(quiet + offsets, time, common)
    cm_step = response[-1]
    if abs(cm_step) < 0.002:
        raise ValueError(f"common-mode step of {cm_step:g} V: nothing to judge")
    beyond = (response - cm_step) * np.sign(cm_step)
    cm_overshoot = max(0.0, float(beyond.max())) / abs(cm_step) * 100

    return {
        "settling_error_pct": step["settling_error_pct"],
        "overshoot_pct": step["overshoot_pct"],
        "cm_overshoot_pct": cm_overshoot,
        "gain_sign": float(np.sign(after - before)),
        "x1_step_fs": (after - before) / vdd,
        "cm_step_mv": cm_step * 1e3,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    time, vectors = read_wrdata(os.path.join(folder, "int1_step.txt"), NAMES)
    for name, value in figures(time, vectors).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

"""Figures of the int1_step and int2_step benches, from the waveform each deck writes.

Both decks stretch the integrating phase to 1 us, so its end gives the final value.
int1: one clock takes the wrong extreme DAC level for 40 ns and then the opposite
one, and the step starts at that switch (dd rising). int2: the step is a full-scale
x1 sample, and starts with its integrating phase. In both, two clocks after the
step a 50 mV common-mode step lands on both bottom plates. Its response is the
common mode of that clock less the one of the quiet clock before it, so the kicks
that every clock has cancel. A response under 5 % of VDD (or 2 mV of common mode)
reads as 100 %, so an integrator that does not move fails its rows.

The clock after the step has no input, so it gives the share of the state that the
integrator keeps over one period. The drift over two quiet clocks at zero state before
the step is its offset, and the step's gain is corrected for both:
    retention = (x[step + 1] - drift) / x[step]
    gain = (x[step] - retention x[step - 1] - drift) / input
Where the step leaves a state too small to read a share from, the step and common-mode
figures are still printed and the hold figures are not, so the retention rows have no
value and fail, while the step rows judge the step.
"""

import os
import sys

import numpy as np

from begam.waveform import NO_RESPONSE_PCT, crossing, read_wrdata, step_figures, value_at

SETTLE_NS = 170.0
MIN_CM_STEP = 0.002
FINAL_GUARD_NS = 2.0
INT2_STEP_CLOCK = 5
# u - v of each bench's step clock, in FS: int1 u = +0.5 with DD, int2 x1 = +0.5
STEP_INPUT_FS = {"int1": 1.5, "int2": 0.5}
# a hold read from a state under this share of VDD says nothing
MIN_HOLD_STATE = 0.05
BENCHES = {
    "int1": ["vdd", "p2", "dd", "outp", "outn"],
    "int2": ["vdd", "p1", "outp", "outn"],
}


def edges(time, phase, level, rising):
    found, after = [], time[0]
    while True:
        try:
            instant = crossing(time, phase, level, after, rising)
        except ValueError:
            return found
        found.append(instant)
        after = instant + 1e-15


class NoHoldState(ValueError):
    """The step left too small a state to read a retention from."""


def hold_figures(finals, index, input_fs):
    """Retention, drift and corrected gain from the final values (FS) of each clock."""
    if index < 3 or index + 1 >= len(finals):
        raise ValueError("the hold needs two quiet clocks and one before the step, and one after it")
    drift = finals[index - 2] - finals[index - 3]
    state = finals[index]
    if abs(state) < MIN_HOLD_STATE:
        raise NoHoldState(f"the state before the hold, {state:.3g} FS, is too small to read a retention from")
    retention = (finals[index + 1] - drift) / state
    gain = (state - retention * finals[index - 1] - drift) / input_fs
    return {"retention": retention, "gain": gain, "drift_fs": drift}


def figures(time, vectors, phase, switch=None, step_clock=None, input_fs=None):
    """Step and common-mode figures of an integrator whose integrating phase is 'phase'.

    The step starts at 'switch' if given, else at the start of clock 'step_clock'.
    With input_fs, the step's input, the hold figures are added.
    """
    vdd = float(np.median(vectors["vdd"]))
    half = vdd / 2
    starts = edges(time, vectors[phase], half, True)
    ends = edges(time, vectors[phase], half, False)
    if vectors[phase][0] > half:
        starts.insert(0, float(time[0]))
    if switch is None:
        if step_clock is None or step_clock >= len(starts):
            raise ValueError("no step clock")
        index, switch = step_clock, starts[step_clock]
    else:
        index = max(i for i, start in enumerate(starts) if start <= switch)
    if index < 1 or index + 2 >= len(starts):
        raise ValueError("the step needs one clock before it and two after it")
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
    if abs(cm_step) < MIN_CM_STEP:
        cm_overshoot = NO_RESPONSE_PCT
    else:
        beyond = (response - cm_step) * np.sign(cm_step)
        cm_overshoot = max(0.0, float(beyond.max())) / abs(cm_step) * 100

    result = {
        "settling_error_pct": step["settling_error_pct"],
        "overshoot_pct": step["overshoot_pct"],
        "cm_overshoot_pct": cm_overshoot,
        "gain_sign": float(np.sign(after - before)),
        "step_fs": (after - before) / vdd,
        "cm_step_mv": cm_step * 1e3,
    }
    if input_fs is not None:
        finals = [value_at(time, differential, end - guard) / vdd for end in end_of]
        try:
            result.update(hold_figures(finals, index, input_fs))
        except NoHoldState as error:
            print(f"no retention, gain or drift: {error}", file=sys.stderr)
    return result


def bench_figures(bench, folder):
    time, vectors = read_wrdata(os.path.join(folder, f"{bench}_step.txt"), BENCHES[bench])
    if bench == "int1":
        half = float(np.median(vectors["vdd"])) / 2
        return figures(time, vectors, "p2", switch=crossing(time, vectors["dd"], half, time[0]),
                       input_fs=STEP_INPUT_FS[bench])
    return figures(time, vectors, "p1", step_clock=INT2_STEP_CLOCK, input_fs=STEP_INPUT_FS[bench])


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m begam.steps {'|'.join(BENCHES)} [folder]")
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    for name, value in bench_figures(argv[1], folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)

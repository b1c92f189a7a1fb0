"""Figures of the decision bench from the timed clocks in decision.txt.

A select counts as on 0.3 V past its off rail on either gate. The code of a clock is
read from a and b just before its p2 ends.
"""

import os
import sys

import numpy as np

from begam.waveform import crossing, read_wrdata, value_at

NAMES = ["vddd", "p2dt", "du", "dn", "dd", "dub", "dnb", "ddb", "a", "b", "yps", "yns"]
SELECTS = {"DU": ("du", "dub"), "DN": ("dn", "dnb"), "DD": ("dd", "ddb")}
ON_MARGIN = 0.3
TIMED_CLOCKS = 6
# the code is read this long before p2dt falls
CODE_GUARD = 1e-9


def phase_windows(time, phase, level):
    """(start, end) of every complete high interval of the phase."""
    windows, after = [], float(time[0])
    while True:
        try:
            start = crossing(time, phase, level, after, rising=True)
            end = crossing(time, phase, level, start, rising=False)
        except ValueError:
            return windows
        windows.append((start, end))
        after = end


def passing(time, signal, level, start, rising):
    """First instant at or after start at which the signal passes the level, or None.

    An edge whose samples straddle start counts if its interpolated instant lies after
    start, so a select that turns on within one time step of p2 is still seen.
    """
    above = signal > level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if above[index + 1] != rising or time[index + 1] < start:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        instant = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        if instant >= start:
            return instant
    return None


def turn_on(time, vectors, name, vddd, start, end):
    """First instant in [start, end] at which the select is on, or None."""
    true, complement = SELECTS[name]
    if value_at(time, vectors[true], start) > ON_MARGIN or value_at(time, vectors[complement], start) < vddd - ON_MARGIN:
        return start
    found = [
        passing(time, vectors[true], ON_MARGIN, start, rising=True),
        passing(time, vectors[complement], vddd - ON_MARGIN, start, rising=False),
    ]
    found = [instant for instant in found if instant is not None and instant <= end]
    return min(found) if found else None


def code_at(time, vectors, instant, half):
    a = value_at(time, vectors["a"], instant) > half
    b = value_at(time, vectors["b"], instant) > half
    return {(True, False): "DU", (False, False): "DN", (False, True): "DD"}.get((a, b), "none")


def clock_result(time, vectors, window, vddd):
    start, end = window
    half = vddd / 2
    code = code_at(time, vectors, end - CODE_GUARD, half)
    onsets = {}
    for name in SELECTS:
        instant = turn_on(time, vectors, name, vddd, start, end)
        if instant is not None:
            onsets[name] = instant
    first = min(onsets, key=onsets.get) if onsets else None
    return {
        "input_mv": 1e3 * (value_at(time, vectors["yps"], start) - value_at(time, vectors["yns"], start)),
        "first": first,
        "delay": onsets[first] - start if first else None,
        "code": code,
        "wrong": sorted(name for name in onsets if name != code),
    }


def figures(time, vectors, timed=TIMED_CLOCKS):
    """Per-clock results of the odd p2 windows and the three figures."""
    vddd = float(np.median(vectors["vddd"]))
    windows = phase_windows(time, vectors["p2dt"], vddd / 2)
    if len(windows) != 2 * timed:
        raise ValueError(f"{len(windows)} complete p2 phases, expected {2 * timed}")
    results = [clock_result(time, vectors, windows[index], vddd) for index in range(1, 2 * timed, 2)]
    delays = [result["delay"] for result in results if result["delay"] is not None]
    summary = {
        "wrong_selects": sum(1 for result in results if result["wrong"]),
        "undecided": sum(1 for result in results if result["first"] is None),
    }
    if delays:
        summary["p2_to_select_ns"] = 1e9 * max(delays)
    return results, summary


def describe(index, result):
    if result["first"] is None:
        turned = "undecided"
    else:
        turned = f"{result['first']} after {1e9 * result['delay']:.3f} ns"
    line = f"clock {index}, input {result['input_mv']:.2f} mV: {turned}, code {result['code']}"
    if result["wrong"]:
        line += ", wrong select " + " ".join(result["wrong"])
    return line


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    time, vectors = read_wrdata(os.path.join(folder, "decision.txt"), NAMES)
    results, summary = figures(time, vectors)
    for number, result in enumerate(results):
        print(describe(2 * number + 1, result))
    for name in ("p2_to_select_ns", "wrong_selects", "undecided"):
        if name in summary:
            print(f"{name} = {summary[name]:.6g}")
    if "p2_to_select_ns" not in summary:
        print("no timed clock turned a select on", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

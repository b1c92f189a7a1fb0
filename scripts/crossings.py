#!/usr/bin/env python3
"""Run every block bench once at each crossing of the specified ranges and write doc/crossings.md."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/begam_crossings.toml"
LIMIT_FILES = ["signoff/begam.limits.toml", "signoff/begam.toml"]
OUT = "build/crossings"
DOC = "doc/crossings.md"
WORKERS = 2
MINUTES = 45

CROSSINGS = ["ss_cold", "ff_hot_low", "tt_wcs", "tt_bcs", "ss_bcs"]

# Figures shown per bench, judged ones first
BENCHES = {
    "int1_step": ["settling_error_pct", "overshoot_pct", "cm_overshoot_pct", "step_fs", "cm_step_mv"],
    "int2_step": ["overshoot_pct", "cm_overshoot_pct", "settling_error_pct", "step_fs", "cm_step_mv"],
    "adder_step": ["overshoot_pct", "strobe_error_pct", "step_fs", "offset_mv", "adder_power_uw"],
    "comparator": ["threshold_error_mv", "decision_time_ns", "energy_fj", "ladder_ua"],
    "startup": ["clocks", "int1_clocks", "int2_clocks", "int1_cm_settled_v", "int2_cm_settled_v"],
    "clocks": ["worst_edge_ns", "worst_skew_ns"],
    "dac": ["settling_error_botp_pct", "settling_error_botn_pct", "dead_time_min_ns",
            "illegal_select_max_v", "idd_ua"],
    "modulator": ["mean_error_fs", "analog_power_uw", "adder_cm_error_mv", "mean_fs"],
}
EXTRA_ARGS = {"modulator": ["--at", "level=0.5"]}

# Long runs start first, so the two workers finish together
RUN_ORDER = ["modulator", "startup", "comparator", "int1_step", "int2_step", "adder_step", "clocks", "dac"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


def command(bench, crossing):
    return ["signoff", "sim", CONFIG, bench, "--corner", crossing,
            "--out", f"{OUT}/{bench}-{crossing}", *EXTRA_ARGS.get(bench, [])]


def shown(bench, crossing):
    return " ".join(command(bench, crossing))


def limits():
    """{(bench, figure): row} for every [[spec]] row with a bound, from the limits and the project configuration."""
    rows = {}
    for name in LIMIT_FILES:
        table = tomllib.loads((ROOT / name).read_text())
        for row in table.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if "min" in row or "max" in row:
                rows[(bench, figure)] = dict(row, source=name)
    return rows


def every_value(text):
    """{name: [values]} of the lines 'name = number', in the way signoff reads them; nan for a failed measure."""
    found = {}
    for line in text.split("\n"):
        failed = FAILED_MEASURE.match(line)
        if failed:
            found.setdefault((failed[1] or failed[2]).lower(), []).append(math.nan)
            continue
        match = VALUE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        if real or match[2].lower() == "failed":
            found.setdefault(match[1].lower(), []).append(float(real[1]) if real else math.nan)
    return found


def worst(values, row):
    """The value a row judges: the greatest under a max, the least under a min, else the last one printed."""
    if any(math.isnan(value) for value in values):
        return math.nan
    if row and "max" in row:
        return max(values)
    if row and "min" in row:
        return min(values)
    return values[-1]


def misses(value, row):
    return ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])


def run(bench, crossing):
    """Run one bench at one crossing. Returns (figures, reason of failure or None)."""
    folder = ROOT / OUT / f"{bench}-{crossing}"
    log = ROOT / OUT / f"{bench}-{crossing}.log"
    try:
        done = subprocess.run(command(bench, crossing), cwd=ROOT, capture_output=True, text=True,
                              timeout=MINUTES * 60)
        output = done.stdout + done.stderr
        code = done.returncode
    except subprocess.TimeoutExpired:
        output, code = f"timed out after {MINUTES} minutes", None
    log.write_text(f"exit {code}\n{output}")
    print(f"{bench} {crossing}: exit {code}", flush=True)
    return read(bench, crossing, folder, output, code)


def read(bench, crossing, folder, output, code):
    figures = {}
    for name in ["run.log", "post.log"]:
        for path in sorted(folder.glob(f"spec/{bench}/*/{name}")):
            for key, values in every_value(path.read_text(errors="replace")).items():
                figures.setdefault(key, []).extend(values)
    if code != 0:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        trouble = [line for line in lines if re.search(r"error|fail|cannot|timed out|too small|abort", line, re.I)]
        return {}, (trouble or lines or [f"exit code {code}"])[0][:300]
    missing = [name for name in BENCHES[bench] if name not in figures]
    if missing:
        return figures, "no figure " + ", ".join(missing)
    unmeasured = [name for name in BENCHES[bench] if any(math.isnan(value) for value in figures[name])]
    if unmeasured:
        return figures, "measure failed: " + ", ".join(unmeasured)
    return figures, None


def form(value):
    if math.isnan(value):
        return "failed"
    return f"{value:.4g}"


def heading(bench, figure, rows):
    row = rows.get((bench, figure))
    if not row:
        return figure
    bound = f"max {row['max']}" if "max" in row else f"min {row['min']}"
    return f"{figure} ({bound}{' ' + row['unit'] if 'unit' in row else ''}{', stretch' if row.get('stretch') else ''})"


def table(bench, results, rows):
    names = BENCHES[bench]
    lines = [f"### {bench}", "",
             "| Crossing | " + " | ".join(heading(bench, name, rows) for name in names) + " | Misses |",
             "|---" * (len(names) + 2) + "|"]
    for crossing in CROSSINGS:
        figures, reason = results[(bench, crossing)]
        cells, missed = [], []
        for name in names:
            row = rows.get((bench, name))
            if reason and not figures:
                cells.append("failed")
                continue
            if name not in figures:
                cells.append("missing")
                continue
            value = worst(figures[name], row)
            cells.append(form(value))
            if row and not math.isnan(value) and misses(value, row):
                notes = ["stretch"] * bool(row.get("stretch")) + [f"row set at {', '.join(row['corners'])}"] * ("corners" in row)
                missed.append(row["name"] + (f" ({', '.join(notes)})" if notes else ""))
        status = f"run failed: {reason}".replace("|", "/") if reason else (", ".join(missed) or "none")
        lines.append(f"| {crossing} | " + " | ".join(cells) + f" | {status} |")
    lines += ["", f"Each row was made by `{shown(bench, 'CROSSING')}`, with CROSSING the row's name.", ""]
    return lines


def document(results, rows):
    lines = [
        "Generated by scripts/crossings.py from the runs under build/crossings/. Rerun it rather than editing this file.",
        "",
        "# Crossing runs",
        "",
        "CI checks the blocks at three corners (tt, slow and fast), each of which moves process, supply, "
        "temperature and passives together. The crossings below take them apart within the specification's "
        "ranges, so that a block which only works because two worst cases cancel shows up here. Every block bench "
        "runs once at each crossing from crossings/begam_crossings.toml, outside CI. The figures are the nominal "
        "sample without mismatch, and each limit is that of the matching row in signoff/begam.limits.toml "
        "(adder_cm_error_mv from signoff/begam.toml), applied at every crossing even where the row names fewer corners.",
        "",
        "| Crossing | Process | VDD and VDDD (V) | Temperature (C) | Resistors, capacitors, HBT |",
        "|---|---|---|---|---|",
    ]
    config = tomllib.loads((ROOT / CONFIG).read_text())
    for corner in config["corner"]:
        passives = ", ".join(corner.get(key, "typ") for key in ["res", "cap", "hbt"])
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    lines += [
        "",
        "Where a bench prints a figure more than once, the table holds its worst value against the limit. "
        "The modulator runs at level=0.5 only. A run that did not give every figure of its table is marked as "
        "failed, with the reason.",
        "",
    ]
    for bench in BENCHES:
        lines += table(bench, results, rows)
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reread", action="store_true", help="read the existing run folders, run nothing")
    parser.add_argument("--bench", action="append", help="this bench only (repeatable); the document is not written")
    parser.add_argument("--crossing", action="append", help="this crossing only (repeatable); the document is not written")
    options = parser.parse_args()

    rows = limits()
    jobs = [(bench, crossing) for bench in RUN_ORDER for crossing in CROSSINGS
            if bench in (options.bench or [bench]) and crossing in (options.crossing or [crossing])]
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    if options.reread:
        results = {}
        for bench, crossing in jobs:
            log = ROOT / OUT / f"{bench}-{crossing}.log"
            if not log.exists():
                results[(bench, crossing)] = {}, "not run"
                continue
            first, _, output = log.read_text().partition("\n")
            code = int(first.split()[1]) if first.split()[1:] and first.split()[1].isdigit() else None
            results[(bench, crossing)] = read(bench, crossing, ROOT / OUT / f"{bench}-{crossing}", output, code)
    else:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    if not (options.bench or options.crossing):
        (ROOT / DOC).write_text(document(results, rows))
    failed = [f"{bench} at {crossing}: {reason}" for (bench, crossing), (_, reason) in results.items() if reason]
    for line in failed:
        print(f"failed: {line}", file=sys.stderr)
    print(f"{len(jobs) - len(failed)} runs gave their figures, {len(failed)} failed; see {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

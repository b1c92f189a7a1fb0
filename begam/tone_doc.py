"""doc/tone.md from the run folders of make tone.

    python3 -m begam.tone_doc TONE_DIR OUT

TONE_DIR holds one folder a run, named CORNER_LEVELdBFS as make tone names them, or
CORNER_LEVELdBFS_NAME for a further run of the same tone (another deck setting, copied in from
its own checkout). A run with a report (tone.json, written by begam.tone_report) gives its
figures beside the model's; a run without one gives where it stopped: the tone command's failure
line and the last time point that ngspice reached. Each run names its commit and the solver lines
of the deck that ran (its .option and option lines).
"""

import glob
import json
import math
import os
import re
import sys

from begam import tone, tone_report

FIGURE_NAMES = {
    "sndr_db": "SNDR (dB)",
    "snr_db": "SNR (dB)",
    "share_du_pct": "DU share (%)",
    "share_dn_pct": "DN share (%)",
    "share_dd_pct": "DD share (%)",
}


class DocError(RuntimeError):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        return None


def folder_setting(name):
    """Corner, level and run name from a make tone folder name: 'slow_-20dBFS' or 'fast_-3dBFS_b'."""
    match = re.fullmatch(r"(\w+?)_(-?\d+(?:\.\d+)?)dBFS(?:_([\w.-]+))?", name)
    if not match:
        return None
    return match.group(1), match.group(2), match.group(3) or ""


def solver_lines(deck):
    """The .option and option lines of the deck that ran, comments left out."""
    found = []
    for line in (deck or "").splitlines():
        text = line.strip()
        if re.match(r"\.?options?\b", text, re.I):
            found.append(text)
    return found


def last_time(run_log):
    """The last time point that the transient printed ('Reference value : t'), or None."""
    found = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", run_log or "")
    return float(found[-1]) if found else None


def stop_line(command_log, run_log):
    """Why a run has no codes: the solver's own line, else the tone command's failure line."""
    match = re.search(r"(doAnalyses:.*timestep too small.*)$", run_log or "", re.M | re.I)
    if match:
        return "ngspice: " + match.group(1).strip()
    for line in (command_log or "").splitlines():
        if line.startswith("tone failed:"):
            # the run folder's absolute path says nothing in a document
            return re.sub(r" in /\S+:", ":", line[len("tone failed:"):].strip())
    return None


def run_entry(folder):
    name = os.path.basename(folder.rstrip("/"))
    setting = folder_setting(name)
    if setting is None:
        return None
    corner, level, trial = setting
    entry = {"name": name, "corner": corner, "level": level, "trial": trial,
             "command": f"make tone CORNER={corner} LEVEL={level}"}
    found = sorted(glob.glob(os.path.join(folder, "spec", "tone", "*", "tone.commit")))
    if len(found) != 1:
        entry["status"] = "missing"
        entry["why"] = f"{len(found)} tone run folders under {name}/spec/tone, not one"
        return entry
    run = os.path.dirname(found[0])
    entry["commit"] = (read_text(found[0]) or "").strip() or "unknown"
    transistors = os.path.join(run, "transistors")
    parts = sorted(glob.glob(os.path.join(transistors, "segment_*")))
    # a run in segments keeps each segment's deck and log in its own folder
    last = parts[-1] if parts else transistors
    entry["solver"] = solver_lines(read_text(os.path.join(last, "tone.sp")))
    # the run folder's absolute path says nothing in a document
    entry["segments"] = [re.sub(r" in /\S+:", ":", line)
                         for line in (read_text(os.path.join(transistors, "segments.log")) or "").splitlines()
                         if line.strip()]
    report = read_text(os.path.join(run, "tone.json"))
    if report is not None:
        try:
            entry["result"] = json.loads(report)
        except ValueError as error:
            raise DocError(f"{run}/tone.json is not JSON: {error}") from None
        entry["status"] = "done"
        return entry
    run_log = read_text(os.path.join(last, "run.log"))
    reached = last_time(run_log)
    if reached is not None and parts:
        # a segment's time counts from its own start, the tshift of its deck
        shift = re.search(r"tshift=(\S+)", read_text(os.path.join(last, "tone.sp")) or "")
        reached = reached + float(shift.group(1)) if shift else None
    entry["reached_s"] = reached
    if os.path.isfile(os.path.join(run, "tone.codes")):
        entry["status"] = "unreported"
        entry["why"] = "the transistor run ended; the report (begam.tone_report) has not been run"
        return entry
    why = stop_line(read_text(os.path.join(run, "command.log")), run_log)
    signal = re.search(r"ngspice exit -(\d+)", why or "")
    if signal:
        why += (f" (ngspice was ended by signal {signal.group(1)}, from outside the run: the solver did not "
                "stop it)")
    entry["status"] = "stopped" if why else "unfinished"
    entry["why"] = why or "no codes and no failure line: the run was still going or was cut off"
    return entry


def runs(tone_dir):
    if not os.path.isdir(tone_dir):
        raise DocError(f"no tone folder {tone_dir}")
    entries = [run_entry(path) for path in sorted(glob.glob(os.path.join(tone_dir, "*")))
               if os.path.isdir(path)]
    entries = [entry for entry in entries if entry is not None]
    if not entries:
        raise DocError(f"{tone_dir} holds no CORNER_LEVELdBFS run folders")
    order = {"slow": 0, "tt": 1, "fast": 2}
    entries.sort(key=lambda e: (order.get(e["corner"], 9), e["corner"], -float(e["level"]), e["trial"]))
    return entries


def number(value, digits):
    if value is None or (isinstance(value, float) and math.isinf(value)):
        return "-"
    return f"{value:.{digits}f}"


def done_lines(entry):
    result = entry["result"]
    s = result["setting"]
    t, m, band = result["transistors"], result["model_aligned"], result["model_spread"]
    out = [f"{s['tone_hz']:g} Hz at {s['dbfs']:g} dBFS, {s['clocks']} clocks after {s['warmup']} of "
           f"warm-up, on the extracted core. The model runs the same tone on the same run's parameters "
           f"(begam_params.svh of this corner) with its noise off, at {tone_report.PHASES} tone phases; "
           "'model' is the phase aligned with the transistor tone, 'spread' the range over all phases.",
           "",
           "| figure | transistors | model | model spread | within |",
           "|---|---|---|---|---|"]
    for name in tone_report.FIGURES:
        low, high = band[name]
        inside = result["transistors_within"][name]
        out.append(f"| {FIGURE_NAMES[name]} | {t[name]:.2f} | {m[name]:.2f} | {low:.2f} .. {high:.2f} | "
                   f"{'yes' if inside else 'NO (miss)'} |")
    out.append(f"| amplitude (FS) | {t['amplitude_fs']:.4f} | {m['amplitude_fs']:.4f} | | |")
    for h in sorted(t["harmonics_dbc"], key=int):
        out.append(f"| HD{h} (dBc) | {number(t['harmonics_dbc'][h], 1)} | "
                   f"{number(m['harmonics_dbc'].get(h), 1)} | | |")
    out.append("")
    for name, wrong in result["wrong_models"].items():
        landed = ", ".join(FIGURE_NAMES[f] for f in wrong["outside"])
        if landed:
            out.append(f"- Wrong model {name}: every phase lands outside the model's spread in {landed}.")
        else:
            out.append(f"- Wrong model {name}: inside the model's spread in every figure at some phase; "
                       "this record cannot tell it from the model (a miss of the comparison).")
    return out


def stopped_lines(entry):
    out = [f"No figures ({entry['status']}): {entry['why']}."]
    reached = entry.get("reached_s")
    if reached is not None:
        out.append(f"The transient last reached {reached * 1e6:.1f} us, clock {int(reached / tone.PERIOD)}.")
    return out


def label(entry):
    text = f"{entry['corner']}, {entry['level']} dBFS"
    return f"{text}, run {entry['trial']}" if entry.get("trial") else text


def document(entries, tone_dir):
    out = [f"<!-- Generated by begam/tone_doc.py (make tone-doc) from the run folders in {tone_dir}; "
           "do not edit by hand. -->",
           "",
           "# The modulator on a tone, beside the model",
           "",
           "Each run is the coherent tone (bin 4 of the record) through the whole modulator on "
           "transistors, with the extracted adder and comparator, by `make tone` (signoff sim of the "
           "tone bench, one core, then begam.tone_report). Figures are from begam.sndr over 0..20 kHz. "
           "The transistors are silent in a transient run, so they are held to the noise-off model, "
           "and to its spread over tone phases rather than to one phase. Runs that stopped are listed "
           "with where they stopped.",
           ""]
    for entry in entries:
        out.append(f"## {label(entry)}")
        out.append("")
        out.append(f"Command: `{entry['command']}`; commit {entry.get('commit', 'unknown')}.")
        if entry.get("solver"):
            out.append("Solver: " + "; ".join(f"`{line}`" for line in entry["solver"]) + ".")
        if entry.get("segments"):
            out.append("Segments (begam.tone): " + "; ".join(entry["segments"]) + ".")
        out.append("")
        out.extend(done_lines(entry) if entry["status"] == "done" else stopped_lines(entry))
        out.append("")
    misses = [(e, FIGURE_NAMES[n]) for e in entries if e["status"] == "done"
              for n in tone_report.FIGURES if not e["result"]["transistors_within"][n]]
    out.append("## Misses")
    out.append("")
    if not misses and all(e["status"] == "done" for e in entries):
        out.append("Every transistor figure lies within the model's spread.")
    for entry, figure in misses:
        out.append(f"- {label(entry)}: {figure} outside the model's spread.")
    for entry in entries:
        if entry["status"] != "done":
            out.append(f"- {label(entry)}: no figures ({entry['status']}).")
    out.append("")
    out.append("Causes of the misses are kept in the design failures note, section "
               "'The tone beside the model'.")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m begam.tone_doc TONE_DIR OUT", file=sys.stderr)
        return 2
    try:
        text = document(runs(argv[1]), argv[1])
    except (DocError, KeyError, ValueError) as error:
        print(f"begam.tone_doc: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

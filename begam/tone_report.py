"""The transistor tone of make tone beside the model on the same corner's parameters.

    python3 -m begam.tone_report FOLDER

FOLDER is the --out folder of make tone, or the tone command's run folder in it (tone.codes,
tone.setting, begam_params.svh).
The model runs the same tone with its noise off, since the transistors are silent in a
transient run. One noise-off run says little: its SNDR moves with the tone's phase against
the clock. So the model runs at PHASES tone phases, and its spread over them, of SNDR and
of the shares of the three codes, is the band that the transistor figures are held to.
Two wrong models run at the same phases, a halved upper threshold and a doubled int2 leak;
each should land outside that band in some figure, or the band could not tell them apart.

Writes tone.json in FOLDER and prints the figures side by side.
"""

import glob
import json
import math
import os
import re
import sys

import numpy as np

from begam import model, sndr, tone

BAND_HZ = 20000.0
PHASES = 16
MODEL_WARMUP = 256
FIGURES = ("sndr_db", "snr_db", "share_du_pct", "share_dn_pct", "share_dd_pct")


class ReportError(RuntimeError):
    pass


def harmonic_bins(tone_bin, band_bin):
    """Harmonics 2, 3, ... whose three-bin lobe lies wholly in the band."""
    return [h for h in range(2, band_bin) if h * tone_bin + sndr.SIGNAL_HALF_WIDTH <= band_bin]


def figures(codes, tone_hz):
    """SNDR, SNR, amplitude, in-band harmonics (dBc) and code shares (%) of one record."""
    codes = np.asarray(codes)
    result = sndr.measure(codes, tone.FS, tone_hz, BAND_HZ)
    power = sndr.spectrum(codes)
    k, band = result.tone_bin, result.band_bin
    width = sndr.SIGNAL_HALF_WIDTH
    harmonics = {}
    harmonic_power = 0.0
    for h in harmonic_bins(k, band):
        lobe = float(np.sum(power[h * k - width:h * k + width + 1]))
        harmonic_power += lobe
        harmonics[h] = 10 * math.log10(lobe / result.signal_power) if lobe > 0 else -math.inf
    noise = result.noise_power - harmonic_power
    if noise <= 0:
        raise ReportError("no in-band power is left beside the tone's harmonics")
    return {
        "sndr_db": result.sndr_db,
        "snr_db": 10 * math.log10(result.signal_power / noise),
        "amplitude_fs": result.amplitude,
        "harmonics_dbc": harmonics,
        "share_du_pct": 100 * float(np.mean(codes == 1)),
        "share_dn_pct": 100 * float(np.mean(codes == 0)),
        "share_dd_pct": 100 * float(np.mean(codes == -1)),
    }


def read_setting(folder):
    path = os.path.join(folder, "tone.setting")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"no tone setting: {error}") from None
    setting = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise ReportError(f"{path}: unparsed line {line!r}")
        setting[match.group(1)] = match.group(2)
    for name in ("corner", "dbfs", "clocks", "warmup", "tone_hz"):
        if name not in setting:
            raise ReportError(f"{path} has no {name}")
    return {"corner": setting["corner"], "dbfs": float(setting["dbfs"]), "clocks": int(setting["clocks"]),
            "warmup": int(setting["warmup"]), "tone_hz": float(setting["tone_hz"])}


def aligned_phase(setting):
    """The transistor tone's phase at the first clock of the record, where p1 samples it."""
    sampled = setting["warmup"] * tone.PERIOD + tone.SAMPLE_AT
    return (2 * math.pi * setting["tone_hz"] * sampled) % (2 * math.pi)


def phases(setting, count=PHASES):
    start = aligned_phase(setting)
    return [(start + 2 * math.pi * i / count) % (2 * math.pi) for i in range(count)]


def variant(path, out, name, change):
    """A copy of the parameter file with one parameter changed."""
    with open(path) as handle:
        text = handle.read()
    pattern = rf"^(localparam real {name} = )(\S+);$"
    match = re.search(pattern, text, re.M)
    if not match:
        raise ReportError(f"{path} has no {name}")
    value = change(float(match.group(2)))
    text = re.sub(pattern, lambda m: f"{m.group(1)}{value:.9g};", text, count=1, flags=re.M)
    with open(out, "w") as handle:
        handle.write(text)
    return value


def model_runs(params_path, folder, setting, name):
    """Figures of the noise-off model at each tone phase."""
    image = model.build(params_path, os.path.join(folder, name))
    amplitude = 10 ** (setting["dbfs"] / 20)
    runs = []
    for i, phase in enumerate(phases(setting)):
        codes, _ = model.run(image, os.path.join(folder, name), f"phase_{i}", amplitude=amplitude,
                             clocks=setting["clocks"], warmup=MODEL_WARMUP, noise=False,
                             phase=phase, tone_hz=setting["tone_hz"])
        runs.append(figures(codes, setting["tone_hz"]))
    return runs


def spread(runs):
    return {name: (min(run[name] for run in runs), max(run[name] for run in runs)) for name in FIGURES}


def within(value, band):
    return band[0] <= value <= band[1]


def outside(runs, band):
    """The figures in which every run lies outside the band."""
    return [name for name in FIGURES if all(not within(run[name], band[name]) for run in runs)]


def run_folder(folder):
    """The tone command's own folder: FOLDER itself, or the one run under FOLDER/spec/tone/."""
    if os.path.isfile(os.path.join(folder, "tone.commit")):
        return folder
    found = sorted(glob.glob(os.path.join(folder, "spec", "tone", "*", "tone.commit")))
    if len(found) != 1:
        raise ReportError(f"{folder} holds {len(found)} tone runs, not one")
    return os.path.dirname(found[0])


def report(folder):
    setting = read_setting(folder)
    codes = sndr.read_codes(os.path.join(folder, "tone.codes"), setting["clocks"])
    params_path = os.path.join(folder, "begam_params.svh")
    if not os.path.isfile(params_path):
        raise ReportError(f"no parameter file {params_path}")
    work = os.path.join(folder, "report")
    os.makedirs(work, exist_ok=True)

    transistors = figures(codes, setting["tone_hz"])
    nominal = model_runs(params_path, work, setting, "model")
    band = spread(nominal)
    wrong = {}
    halved = os.path.join(work, "th_high_halved.svh")
    variant(params_path, halved, "TH_HIGH", lambda value: value / 2)
    doubled = os.path.join(work, "leak2_doubled.svh")
    variant(params_path, doubled, "LEAK2", lambda value: 1 - 2 * (1 - value))
    for name, path in (("th_high_halved", halved), ("leak2_doubled", doubled)):
        runs = model_runs(path, work, setting, name)
        wrong[name] = {"spread": spread(runs), "outside": outside(runs, band)}
    return {
        "setting": setting,
        "transistors": transistors,
        "model_aligned": nominal[0],
        "model_spread": band,
        "transistors_within": {name: within(transistors[name], band[name]) for name in FIGURES},
        "wrong_models": wrong,
    }


def lines(result):
    s = result["setting"]
    out = [f"tone at {s['corner']}, {s['dbfs']:g} dBFS, {s['tone_hz']:g} Hz, {s['clocks']} clocks after "
           f"{s['warmup']} of warm-up; model noise off, {PHASES} tone phases",
           f"{'figure':16} {'transistors':>12} {'model':>10} {'model spread':>20}  within"]
    t, m, band = result["transistors"], result["model_aligned"], result["model_spread"]
    for name in FIGURES:
        low, high = band[name]
        out.append(f"{name:16} {t[name]:12.2f} {m[name]:10.2f} {low:9.2f} .. {high:8.2f}  "
                   f"{'yes' if result['transistors_within'][name] else 'NO'}")
    out.append(f"{'amplitude_fs':16} {t['amplitude_fs']:12.4f} {m['amplitude_fs']:10.4f}")
    for h in t["harmonics_dbc"]:
        out.append(f"{'hd' + str(h) + '_dbc':16} {t['harmonics_dbc'][h]:12.1f} {m['harmonics_dbc'][h]:10.1f}")
    for name, wrong in result["wrong_models"].items():
        landed = ", ".join(wrong["outside"]) or "none"
        out.append(f"{name}: outside the model's spread in {landed}")
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m begam.tone_report FOLDER", file=sys.stderr)
        return 2
    try:
        folder = run_folder(argv[1])
        result = report(folder)
    except (ReportError, model.ModelError, ValueError, OSError) as error:
        print(f"begam.tone_report: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "tone.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    print("\n".join(lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

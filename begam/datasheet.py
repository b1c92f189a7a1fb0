"""Write doc/datasheet.md and its plots from the last sign-off run, the power run and the model.

python3 -m begam.datasheet --spec build/signoff/begam --power build/power/spec/power/tt/run.log
    --params build/model/slow/begam_params.svh
"""

import argparse
import csv
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

from begam import model, sndr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# where each bench's figures come from
SOURCES = {
    "modulator": "transistors: extracted adder and comparators, other blocks schematic",
    "idle": "transistors: extracted adder and comparators, other blocks schematic",
    "startup": "transistors: extracted adder and comparators, other blocks schematic",
    "comparator": "extracted comparators, schematic ladder",
    "comparator_adder": "extracted adder and comparators, schematic int2 and ladder",
    "int1_step": "schematic int1, extracted adder as its load",
    "int2_step": "schematic int2, extracted adder as its load",
    "adder_step": "extracted adder and comparators, schematic int2",
    "model_sndr": "model, parameters from block runs on the extracted core at slow",
    "model_agreement": "model against a transistor run of the extracted core",
    "decim_bench": "RTL in Icarus",
    "decim_flow": "routed netlist, stock OpenROAD flow, the kit's slow and fast Liberty",
}

PORTS = [
    ("inp, inn", "in", "vdd", "differential input; FS is VDD peak differential"),
    ("vcm", "in", "vdd", "common mode, VDD/2, decoupled inside the IP"),
    ("p1, p1d, p2, p2d, p2r", "in", "vddd", "clock phases at 2.56 MHz, timed as in Clock phases below"),
    ("code_du, code_dd", "out", "vddd", "three-level code: +1 (du), 0 (neither), -1 (dd)"),
    ("clk", "in", "vddd", "decimator clock, the p1 phase"),
    ("rst_n", "in", "vddd", "decimator reset, synchronous, active low"),
    ("dout[19:0], valid", "out", "vddd", "decimated word (gain 2^18) and its strobe, every 64 clocks"),
    ("vdd, vddd, vss", "supply", "", "analog and reference supply, logic supply, ground"),
]

# the five phases within one 390.625 ns period, as benches/phases.spice makes them at its defaults
PHASES = [
    ("p1", "0", "170", "rises 1.5 ns after p2d falls"),
    ("p1d", "0", "171.5", "rises with p1, falls 1.5 ns after it; the comparators strobe on its falling edge"),
    ("p2", "173", "387.625", "rises 1.5 ns after p1d falls"),
    ("p2d", "173", "389.125", "rises with p2, falls 1.5 ns after it"),
    ("p2r", "213", "387.625", "rises 40 ns after p2, falls with it"),
]

PHASES_TEXT = ("Times are within one 390.625 ns period (2.56 MHz), each at the start of a 1 ns edge at the "
               "source. Every bench that clocks the integrators makes the phases so (benches/phases.spice), each "
               "from 50 Ohm through a kit sg13g2_buf_2. p1d and p2d must not rise after p1 and p2, because each "
               "integrating capacitor stays on its output until its delayed phase rises while the auto-zero "
               "switch closes on the undelayed one, so a late rising edge loses the integrators' state.")


def phases_section():
    out = ["## Clock phases\n"]
    out.append("| Phase | Rises at (ns) | Falls at (ns) | Timing |\n|---|---|---|---|")
    for phase in PHASES:
        out.append("| " + " | ".join(phase) + " |")
    out.append("\n" + PHASES_TEXT + "\n")
    return out


def read_limits():
    rows = {}
    for path in ["signoff/begam.limits.toml", "signoff/begam.toml"]:
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    with open(os.path.join(ROOT, "signoff/begam.limits.toml"), "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return rows, corners


def read_table(spec_folder):
    path = os.path.join(spec_folder, "spec", "table.md")
    table = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{path} is not a sign-off table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: a row has {len(cells)} columns")
        table[cells[0]] = dict(zip(["about", "limit", "worst", "unit", "where", "least", "greatest", "status"], cells))
    return table


def run_counts(spec_folder):
    """How many runs (corners, levels and samples) gave each row a figure."""
    counts = {}
    with open(os.path.join(spec_folder, "spec", "values.csv"), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise ValueError("values.csv has no row and value columns")
        for record in reader:
            if record["value"].strip():
                counts[record["row"]] = counts.get(record["row"], 0) + 1
    return counts


def run_label(spec_folder):
    """Verdict of the run and whether its inputs match the files of this tree."""
    with open(os.path.join(spec_folder, "report.json")) as handle:
        report = json.load(handle)
    changed = []
    for path, digest in report.get("inputs", {}).items():
        full = os.path.join(ROOT, path)
        if not os.path.isfile(full):
            changed.append(path)
            continue
        with open(full, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                changed.append(path)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    return report.get("verdict", "unknown"), commit, changed


def power_figures(log):
    names = ["int1_uw", "int2_uw", "adder_uw", "ladder_uw", "comparators_uw", "dac_uw", "vcm_uw",
             "clocks_uw", "decoder_uw"]
    with open(log) as handle:
        text = handle.read()
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise ValueError(f"{log}: no {name}")
        figures[name] = float(found[-1])
    return figures


def dead_band(spec_folder):
    """The model's dead band at slow, as model_sndr printed it in the sign-off run."""
    log = os.path.join(spec_folder, "spec", "model_sndr", "slow", "command.log")
    with open(log) as handle:
        text = handle.read()
    band = {}
    for side in ("positive", "negative"):
        found = re.findall(rf"^dead_band_{side}_fs\s*=\s*(\S+)", text, re.M)
        if not found:
            raise ValueError(f"{log}: no dead_band_{side}_fs")
        band[side] = float(found[-1])
    return band


def pending_rows():
    rows = []
    with open(os.path.join(ROOT, "signoff/pending")) as handle:
        for line in handle:
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                rows.append((key, reason.strip()))
    return rows


def plot_spectrum(params, folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    image = model.build(params, folder)
    codes, _ = model.run(image, folder, "spectrum", amplitude=10 ** (-6 / 20))
    power = sndr.spectrum(codes)
    result = sndr.measure(codes, model.FS, model.TONE_HZ, model.BAND_HZ)
    frequency = np.arange(power.size) * model.FS / codes.size
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), linewidth=0.6)
    axes.axvline(model.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(100, model.FS / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS, Hann)")
    axes.set_title(f"model at slow, 1.14 V, 0 C: 2.5 kHz at -6 dBFS, SNDR {result.sndr_db:.1f} dB", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return result.sndr_db


def plot_sweep(params, folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from begam.model_sndr import LEVELS_DBFS, sweep
    image = model.build(params, folder)
    figures = sweep(image, folder)
    ideal = sweep(model.build(None, os.path.join(folder, "ideal")), os.path.join(folder, "ideal"))
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(LEVELS_DBFS, figures, "o-", markersize=3, label="model, slow, 1.14 V, 0 C")
    axes.plot(LEVELS_DBFS, ideal, "s--", markersize=3, linewidth=0.8, label="ideal loop")
    axes.axhline(70, color="red", linewidth=0.8, label="peak SNDR limit, 70 dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return dict(zip(LEVELS_DBFS, figures))


def check_inputs(arguments):
    """Every input of the datasheet that no step of make datasheet makes, with the command that does.

    Runs nothing, so a missing input stops make datasheet before its power and model runs.
    """
    whole = "run 'signoff run signoff/begam.toml' whole, without --only (it writes build/signoff/begam)"
    missing = []
    try:
        table = read_table(arguments.spec)
        limits, _ = read_limits()
        absent = [name for name, spec in limits.items() if spec.get("about", "") not in table]
        if absent:
            missing.append(f"the sign-off table has no {', '.join(absent)}: {whole}")
        run_counts(arguments.spec)
        run_label(arguments.spec)
        dead_band(arguments.spec)
    except (OSError, ValueError, KeyError) as error:
        missing.append(f"{error}: {whole}")
    for gds in ("build/layout/begam_adder.gds", "build/layout/begam_comparator.gds"):
        if not os.path.isfile(os.path.join(ROOT, gds)):
            missing.append(f"no {gds}: run 'make layout'")
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        missing.append(f"{sys.executable} has no matplotlib: run '{sys.executable} -m pip install matplotlib'")
    return missing


def write(arguments):
    limits, corners = read_limits()
    table = read_table(arguments.spec)
    counts = run_counts(arguments.spec)
    verdict, commit, changed = run_label(arguments.spec)
    power = power_figures(arguments.power)
    band = dead_band(arguments.spec)
    os.makedirs(arguments.work, exist_ok=True)
    spectrum_sndr = plot_spectrum(arguments.params, os.path.join(arguments.work, "spectrum"),
                                  os.path.join(ROOT, "doc/begam_spectrum.png"))
    sweep = plot_sweep(arguments.params, os.path.join(arguments.work, "sweep"), os.path.join(ROOT, "doc/begam_sndr.png"))

    run = f"`signoff run signoff/begam.toml` (verdict {verdict})"
    if changed:
        match = f"Its inputs differ from commit {commit} in: {', '.join(sorted(changed))}."
    else:
        match = f"Its inputs match commit {commit}."
    out = []
    out.append(f"<!-- generated by begam/datasheet.py (make datasheet) from {arguments.spec}/spec/table.md; do not edit -->")
    out.append("# begam datasheet\n")
    out.append("begam is a second-order, feedforward, 1.5-bit switched-capacitor delta-sigma modulator on IHP SG13G2 "
               "with a sinc3 decimate-by-64 filter. It samples at 2.56 MHz with OSR 64, so its band is 20 kHz, and runs "
               "from one 1.14 to 1.32 V supply at 0 to 85 C. Both integrators and the feedforward adder are "
               "auto-zeroed CMOS inverters, and the quantizer is two StrongARM comparators against a resistor ladder, "
               "so full scale, thresholds and feedback levels all follow the supply.\n")
    out.append("## Ports\n")
    out.append("| Port | Direction | Domain | Function |\n|---|---|---|---|")
    for port in PORTS:
        out.append("| " + " | ".join(port) + " |")
    out.append("\nThe analog ports belong to begam_modulator (netlist/begam_modulator.spice) and the logic ports to "
               "begam_sinc3 (rtl/begam_sinc3.sv). FS is the peak differential feedback level, VDD - GND.\n")
    out.extend(phases_section())
    out.append("## Operating conditions\n")
    out.append("| Corner | Process | VDD = VDDD (V) | Temperature (C) | Resistors and capacitors |\n|---|---|---|---|---|")
    for corner in corners:
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
                   f"{corner.get('res', 'typ')} |")
    out.append("\nThe comparator's mismatch rows also run at 85 C at the slow corner.\n")
    out.append("## Performance\n")
    out.append(f"Every figure below comes from {run}, spec/table.md. {match} The worst figure over the row's "
               "corners is given, with the run where it was found, and Runs counts the corners, levels and samples "
               "that gave the row a figure (spec/values.csv). The status is signoff's own, which says "
               "'on the schematic' for any run in which some block is not drawn. The source column names the "
               "blocks that were simulated from their extraction.\n")
    out.append("| Row | Limit | Figure | Where | Runs | Source | Status |\n|---|---|---|---|---|---|---|")
    for name, spec in limits.items():
        entry = table.get(spec.get("about", ""))
        if entry is None:
            out.append(f"| {name} | | | | | | not in the run's table |")
            continue
        bench = spec["figure"].split(".")[0]
        unit = f" {entry['unit']}" if entry["unit"] else ""
        figure = f"{entry['worst']}{unit}" if entry["worst"] else "none"
        stretch = " (stretch)" if spec.get("stretch") else ""
        out.append(f"| {name}{stretch} | {entry['limit']}{unit} | {figure} | {entry['where']} | "
                   f"{counts.get(name, 0)} | {SOURCES.get(bench, bench)} | {entry['status']} |")
    out.append(f"\nIn the same run's model at slow, DC inputs smaller than {band['positive']:.2g} FS (positive) and "
               f"{band['negative']:.2g} FS (negative) give an all-zero output: these are the smallest inputs whose "
               "4096-clock mean leaves zero, with the model's noise on. The dead band comes from the integrators' "
               "leak, which holds a small input's sum under the quantizer's threshold.\n")
    out.append(f"\nThe model's SNDR against level at slow is in the plot below; its spectrum at -6 dBFS reads "
               f"{spectrum_sndr:.1f} dB (`make datasheet`, model parameters from `make model` at slow).\n")
    out.append("## Power by block\n")
    total_vdd = sum(power[name] for name in ["int1_uw", "int2_uw", "adder_uw", "ladder_uw", "comparators_uw",
                                             "dac_uw", "vcm_uw"])
    out.append("From `signoff sim signoff/begam.toml power --corner tt` (1.2 V, 27 C, +0.5 FS input, 32 clocks after "
               "16 of warm-up, extracted adder and comparators).\n")
    out.append("| Block | Supply | Power (uW) |\n|---|---|---|")
    labels = [("int1", "int1_uw", "vdd"), ("int2", "int2_uw", "vdd"), ("adder", "adder_uw", "vdd"),
              ("ladder", "ladder_uw", "vdd"), ("two comparators", "comparators_uw", "vdd"),
              ("DAC references", "dac_uw", "vdd"), ("VCM source", "vcm_uw", "vcm"),
              ("clock buffers", "clocks_uw", "vddd"), ("decoder and DAC drivers", "decoder_uw", "vddd")]
    for label, key, supply in labels:
        out.append(f"| {label} | {supply} | {power[key]:.2f} |")
    out.append(f"| analog total (vdd and vcm) | | {total_vdd:.2f} |")
    out.append("\n## Pending\n")
    rows = pending_rows()
    if rows:
        out.append("These rows stand in signoff/pending, which CI prints.\n")
        out.append("| Key | Reason |\n|---|---|")
        for key, reason in rows:
            out.append(f"| {key} | {reason} |")
    else:
        out.append("Nothing is pending.")
    out.append("\n## Plots\n")
    out.append("![Output spectrum of the model at slow, -6 dBFS](begam_spectrum.png)\n")
    out.append("![SNDR against input level, model at slow](begam_sndr.png)\n")
    out.append("![The drawn core: adder and both comparators](begam_core.png)\n")
    with open(os.path.join(ROOT, "doc/datasheet.md"), "w") as handle:
        handle.write("\n".join(out) + "\n")
    return sweep


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m begam.datasheet")
    parser.add_argument("--spec", default="build/signoff/begam", help="folder of the last signoff run")
    parser.add_argument("--power", default="build/power/spec/power/tt/run.log")
    parser.add_argument("--params", default="build/model/slow/begam_params.svh")
    parser.add_argument("--work", default="build/datasheet")
    parser.add_argument("--check", action="store_true", help="check the inputs that no step makes, and stop")
    arguments = parser.parse_args(argv[1:])
    if arguments.check:
        missing = check_inputs(arguments)
        for line in missing:
            print(f"begam.datasheet: {line}", file=sys.stderr)
        return 1 if missing else 0
    try:
        write(arguments)
    except (OSError, ValueError, KeyError, model.ModelError) as error:
        print(f"begam.datasheet: {error}", file=sys.stderr)
        return 1
    print("wrote doc/datasheet.md, doc/begam_spectrum.png and doc/begam_sndr.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

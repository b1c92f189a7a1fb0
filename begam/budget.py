"""Error budget at one corner: in-band noise and error at -6 dBFS, line by line.

Run as a command bench (python3 -m begam.budget); writes $SIGNOFF_DIR/budget.md.
Quantization comes from the iterated ideal loop, kT/C from CS1 in the netlist, the
inverter noise is an estimate from .noise, and the gain, leak and threshold lines
are the model run with one measured parameter set at a time, its noise off.
"""

import math
import os
import sys

import numpy as np

from begam import loop, model, model_sndr, params, sndr

LEVEL_DBFS = -6.0
PHASES = 8
OSR = 64
# the threshold_error row's limit, taken as the offset before any trim
COMPARATOR_OFFSET_MV = 60.0


def phase_list(count=PHASES):
    return [2 * math.pi * k / count for k in range(count)]


def tone(clocks, level_dbfs, phase, warmup=model.WARMUP):
    n = np.arange(-warmup, clocks)
    return 10 ** (level_dbfs / 20) * np.sin(2 * math.pi * model.TONE_HZ * n / model.FS + phase)


def loop_noise(level_dbfs=LEVEL_DBFS, phases=None, clocks=model.CLOCKS):
    """In-band noise power (FS^2) of the ideal loop iterated in Python, mean over phases."""
    powers = []
    for phase in phases if phases is not None else phase_list():
        codes, _ = loop.run(tone(clocks, level_dbfs, phase))
        powers.append(sndr.measure(codes[model.WARMUP:], model.FS, model.TONE_HZ, model.BAND_HZ).noise_power)
    return float(np.mean(powers))


def model_noise(image, folder, level_dbfs=LEVEL_DBFS, phases=None, noise=False):
    """In-band noise power (FS^2) of a model build, mean over phases."""
    powers = [model.tone_sndr(image, folder, level_dbfs, phase=phase, noise=noise).noise_power
              for phase in (phases if phases is not None else phase_list())]
    return float(np.mean(powers))


def snr_db(noise_power, level_dbfs=LEVEL_DBFS):
    return 10 * math.log10((10 ** (level_dbfs / 20)) ** 2 / 2 / noise_power)


def variant(values, folder, name, env, **changes):
    changed = dict(values)
    changed.update(changes)
    path = os.path.join(folder, f"{name}.svh")
    params.write_parameters(path, changed, {}, env)
    return model.build(path, os.path.join(folder, name))


def ladder_figures(folder, env):
    deck = params.write_deck(folder, "ladder_noise", params.deck_body("benches/ladder_noise.sp"), env)
    text = params.run_ngspice(folder, deck)
    return {name: params.printed(text, name) for name in ["ladder_density_nv", "ladder_noise_uv"]}


def budget(env):
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    values, notes = params.parameters(env)
    params.write_parameters(os.path.join(folder, "begam_params.svh"), values, notes, env)
    ladder = ladder_figures(os.path.join(folder, "ladder_noise"), env)
    if not ladder["ladder_noise_uv"] > 0:
        raise params.RunError("the ladder's poly resistors show no noise in .noise")

    ideal = {"B": values["B"], "A2": values["A2"], "LEAK1": 1.0, "LEAK2": 1.0,
             "GAIN_U": 1 / 3, "GAIN_X1": 2 / 3, "GAIN_X2": 4 / 3, "STROBE": 0.0,
             "ADDER_OFF": 0.0, "INT1_OFF": 0.0, "TH_HIGH": 1 / 6, "TH_LOW": -1 / 6, "NOISE_RMS": 0.0,
             "X1_LIMIT": 1e9, "X2_LIMIT": 1e9}
    work = os.path.join(folder, "budget")
    quantization = loop_noise()
    leak = model_noise(variant(ideal, work, "leak", env, LEAK1=values["LEAK1"], LEAK2=values["LEAK2"]), work)
    adder = model_noise(variant(ideal, work, "adder", env, **{k: values[k] for k in
                        ["GAIN_U", "GAIN_X1", "GAIN_X2", "STROBE", "ADDER_OFF", "TH_HIGH", "TH_LOW"]}), work)
    limits = model_noise(variant(ideal, work, "limits", env, X1_LIMIT=values["X1_LIMIT"],
                                 X2_LIMIT=values["X2_LIMIT"]), work)
    offset = COMPARATOR_OFFSET_MV * 1e-3 / vdd
    comparator = model_noise(variant(ideal, work, "offset", env, TH_HIGH=1 / 6 + offset,
                                     TH_LOW=-1 / 6 + offset), work)
    whole_image = model.build(os.path.join(folder, "begam_params.svh"), os.path.join(work, "whole"))
    whole = model_noise(whole_image, work, noise=True)
    band = model_sndr.dead_band(model_sndr.model_mean(whole_image, work))
    ktc = notes["KTC_RMS"] ** 2 / OSR
    inverter = notes["INVERTER_RMS"] ** 2 / OSR
    return {
        "values": values, "notes": notes, "ladder": ladder, "vdd": vdd,
        "quantization": quantization, "ktc": ktc, "inverter": inverter,
        "leak": leak - quantization, "adder": adder - quantization,
        "comparator": comparator - quantization, "whole": whole,
        "limits": limits - quantization, "dead_band": band,
    }


def write(path, result, env):
    v2 = result["vdd"] ** 2
    signal = (10 ** (LEVEL_DBFS / 20)) ** 2 / 2
    rows = [
        ("Quantization, ideal loop iterated with the tone", result["quantization"], "begam/loop.py, mean of 8 tone phases"),
        ("kT/C of CS1, both sides and phases", result["ktc"], f"8 kT / (CS1 OSR), CS1 = {result['notes']['CS1_FF']:.0f} fF from the netlist"),
        ("Inverter noise of int1 (estimate)", result["inverter"], ".noise of int1's inverter in its integrating phase, doubled for auto-zero"),
        ("Finite gain: int1 and int2 leak", result["leak"], "model with the measured leaks, less quantization"),
        ("Adder gains, strobe error and measured thresholds", result["adder"], "model with the adder_step and comparator figures, less quantization"),
        ("Integrator output limits", result["limits"], "model with x1 and x2 limited where the inverters' gain halves, less quantization"),
        (f"Comparator offset of {COMPARATOR_OFFSET_MV:.0f} mV, before any trim", result["comparator"], "model with both thresholds moved, less quantization"),
    ]
    # a line that lowers the noise (a negative difference) adds nothing to the sum
    total = sum(max(row[1], 0.0) for row in rows)
    with open(path, "w") as handle:
        handle.write(f"<!-- generated by begam/budget.py (make budget) at {env['SIGNOFF_CORNER']}, "
                     f"{env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C; do not edit -->\n")
        handle.write("# Error budget\n\n")
        handle.write(f"In-band noise and error of begam at {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V and "
                     f"{env['SIGNOFF_TEMP']} C, for a 2.5 kHz tone at {LEVEL_DBFS:g} dBFS "
                     f"({signal * v2:.3f} V^2 of signal) in the 20 kHz band. "
                     "Each model line is the mean of eight tone phases, because one record moves by up to 3 dB with the phase. "
                     "The noise lines are estimates: ngspice has no periodic noise analysis, so the inverter's sampled noise "
                     "comes from .noise of its integrating phase.\n\n")
        handle.write("| Source | In-band power (V^2) | SNR alone (dB) | From |\n|---|---|---|---|\n")
        for name, power, source in rows:
            snr = f"{snr_db(power):.1f}" if power > 0 else "no increase"
            handle.write(f"| {name} | {power * v2:.2e} | {snr} | {source} |\n")
        handle.write(f"| Sum of the lines | {total * v2:.2e} | {snr_db(total):.1f} | |\n")
        handle.write(f"| Whole model, every parameter and its noise | {result['whole'] * v2:.2e} | "
                     f"{snr_db(result['whole']):.1f} | model_sndr's model at this corner |\n\n")
        values, ladder = result["values"], result["ladder"]
        band = result["dead_band"]
        handle.write(f"The leaks are measured on each integrator's own bench, from a period held with no input: "
                     f"{100 * (1 - values['LEAK1']):.2f} % (int1) and "
                     f"{100 * (1 - values['LEAK2']):.2f} % (int2) a period. The whole model leaves zero output for DC "
                     f"inputs up to a dead band of {band['positive']:.2g} FS (positive) and {band['negative']:.2g} FS "
                     f"(negative), the smallest inputs whose 4096-clock mean is not zero, noise on. The outputs are limited at "
                     f"{values['X1_LIMIT']:.2f} FS (x1) and {values['X2_LIMIT']:.2f} FS (x2). The ladder's rhigh resistors do make noise in "
                     f".noise: {ladder['ladder_density_nv']:.1f} nV/rtHz at 1 kHz between the taps, "
                     f"{ladder['ladder_noise_uv']:.2f} uV rms in the band, which the loop shapes with the quantization noise.\n")
    return total


def main(argv):
    try:
        env = params.environment()
        result = budget(env)
        path = os.path.join(env["SIGNOFF_DIR"], "budget.md")
        total = write(path, result, env)
    except (params.RunError, model.ModelError, ValueError, OSError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    print(f"quantization_snr_db = {snr_db(result['quantization']):.2f}")
    print(f"budget_snr_db = {snr_db(total):.2f}")
    print(f"model_snr_db = {snr_db(result['whole']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

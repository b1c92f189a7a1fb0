"""The real-number model in Icarus: build it on a parameter file, run tones and DC levels."""

import os
import sys
import subprocess

import numpy as np

from begam import sndr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/begam_modulator.sv", "model/begam_model_tb.sv"]
FS = 2.56e6
TONE_HZ = 2500.0
BAND_HZ = 20000.0
CLOCKS = 65536
WARMUP = 256
SEED = 1


class ModelError(RuntimeError):
    pass


def build(params, folder):
    """Compile the model with a parameter file (None for the ideal loop)."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-o", image]
    if params is not None:
        if not os.path.isfile(params):
            raise ModelError(f"no parameter file {params}")
        command.append(f'-DBEGAM_PARAMS="{os.path.abspath(params)}"')
    command += [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("model compilation failed: " + result.stderr.strip())
    return image


def run(image, folder, name, amplitude=0.0, level=0.0, clocks=CLOCKS, warmup=WARMUP,
        noise=True, seed=SEED, start=None, states=False, phase=0.0, tone_hz=TONE_HZ):
    """One model run. Returns the codes and, if asked, the x1, x2 and y of each clock."""
    codes_path = os.path.join(folder, f"{name}.codes")
    arguments = ["vvp", "-n", image, f"+amplitude={amplitude:.12g}", f"+level={level:.12g}", f"+phase={phase:.12g}",
                 f"+tone={tone_hz:.12g}",
                 f"+clocks={clocks}", f"+warmup={warmup}", f"+seed={seed}",
                 f"+noise={1 if noise else 0}", f"+codes={codes_path}"]
    if start is not None:
        arguments += [f"+x1={start[0]:.12g}", f"+x2={start[1]:.12g}"]
    states_path = os.path.join(folder, f"{name}.states")
    if states:
        arguments.append(f"+states={states_path}")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "model done" not in result.stdout:
        raise ModelError(f"model run {name} failed: {result.stdout[-500:]} {result.stderr[-500:]}")
    codes = sndr.read_codes(codes_path, clocks)
    if not states:
        return codes, None
    table = np.loadtxt(states_path)
    if table.shape != (clocks, 3):
        raise ModelError(f"model run {name}: states table is {table.shape}")
    return codes, table


def tone_sndr(image, folder, level_dbfs, seed=SEED, phase=0.0, noise=True):
    amplitude = 10 ** (level_dbfs / 20)
    codes, _ = run(image, folder, f"tone_{level_dbfs:+.1f}", amplitude=amplitude, seed=seed,
                   phase=phase, noise=noise)
    return sndr.measure(codes, FS, TONE_HZ, BAND_HZ)


def dynamic_range(levels, figures, fit_below=-40.0):
    """Level of the peak less the level where SNDR would reach 0 dB.

    The 0 dB level comes from the small-signal points (at or below fit_below dBFS),
    where SNDR follows the input with a slope of one.
    """
    levels = np.asarray(levels, dtype=float)
    figures = np.asarray(figures, dtype=float)
    small = levels <= fit_below
    if small.sum() < 2:
        raise ModelError("dynamic range needs two levels at or below %g dBFS" % fit_below)
    zero_level = float(np.mean(levels[small] - figures[small]))
    return float(levels[np.argmax(figures)]) - zero_level


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m begam.model",
                                     description="a 2.5 kHz tone through the model, SNDR at each level")
    parser.add_argument("params", help="parameter file from make model")
    parser.add_argument("--levels", default="-6", help="comma-separated levels in dBFS")
    parser.add_argument("--folder", default="build/model/sndr")
    arguments = parser.parse_args(argv[1:])
    try:
        image = build(arguments.params, arguments.folder)
        for level in (float(text) for text in arguments.levels.split(",")):
            result = tone_sndr(image, arguments.folder, level)
            print(f"level {level:g} dBFS: sndr_db = {result.sndr_db:.2f}, amplitude_fs = {result.amplitude:.4f}")
    except (ModelError, ValueError, OSError) as error:
        print(f"begam.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

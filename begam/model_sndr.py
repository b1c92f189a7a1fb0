"""model_sndr: block runs at the corner, then the model's SNDR over input level.

Prints the parameters, SNDR at each level, peak_sndr_db, dynamic_range_db, the dead
band and the histograms of x1, x2 and y at 0.7 FS. The sweep goes to
$SIGNOFF_DIR/sndr_sweep.csv.
"""

import os
import sys

import numpy as np

from begam import model, params

LEVELS_DBFS = [-60, -50, -40, -30, -20, -12, -10, -8, -6, -5, -4, -3, -2, -1, 0]
HISTOGRAM_AMPLITUDE = 0.7
HISTOGRAM_BINS = 12
# dead band: DC inputs from 1e-5 to 1e-2 FS, eight a decade, each side
DEAD_BAND_LEVELS = [1e-5 * 10 ** (step / 8) for step in range(25)]
DEAD_BAND_CLOCKS = 4096


def sweep(image, folder, levels=LEVELS_DBFS):
    results = [model.tone_sndr(image, folder, level) for level in levels]
    return [result.sndr_db for result in results]


def dead_band(mean_at, levels=DEAD_BAND_LEVELS):
    """The smallest DC input of each sign whose mean output leaves zero, in FS."""
    sides = {}
    for sign, name in ((1, "positive"), (-1, "negative")):
        for level in sorted(levels):
            if mean_at(sign * level) != 0:
                sides[name] = level
                break
        else:
            raise model.ModelError(f"no {name} input up to {max(levels):g} FS left the dead band")
    return sides


def model_mean(image, folder):
    def mean_at(level):
        codes, _ = model.run(image, folder, "dead_band", level=level, clocks=DEAD_BAND_CLOCKS)
        return float(codes.mean())
    return mean_at


def histograms(image, folder):
    _, table = model.run(image, folder, "histogram", amplitude=HISTOGRAM_AMPLITUDE, states=True)
    lines, peaks = [], {}
    for column, name in enumerate(["x1", "x2", "y"]):
        values = table[:, column]
        peaks[name] = float(np.max(np.abs(values)))
        counts, edges = np.histogram(values, bins=HISTOGRAM_BINS)
        lines.append(f"histogram of {name} at {HISTOGRAM_AMPLITUDE} FS, {len(values)} clocks:")
        for count, low, high in zip(counts, edges[:-1], edges[1:]):
            share = 100 * count / len(values)
            lines.append(f"  {low:+.3f} to {high:+.3f} FS  {share:6.2f} %  " + "#" * int(round(share / 2)))
    return lines, peaks


def main(argv):
    try:
        env = params.environment()
        folder = env["SIGNOFF_DIR"]
        values, notes = params.parameters(env)
        path = os.path.join(folder, "begam_params.svh")
        params.write_parameters(path, values, notes, env)
        image = model.build(path, os.path.join(folder, "model"))
        figures = sweep(image, os.path.join(folder, "model"))
        lines, peaks = histograms(image, os.path.join(folder, "model"))
        dynamic = model.dynamic_range(LEVELS_DBFS, figures)
        band = dead_band(model_mean(image, os.path.join(folder, "model")))
    except (params.RunError, model.ModelError, ValueError, OSError) as error:
        print(f"model_sndr failed: {error}", file=sys.stderr)
        return 1

    for name, value in {**values, **notes}.items():
        print(f"param_{name.lower()} = {value:.6g}")
    with open(os.path.join(folder, "sndr_sweep.csv"), "w") as handle:
        handle.write("level_dbfs,sndr_db\n")
        for level, figure in zip(LEVELS_DBFS, figures):
            handle.write(f"{level},{figure:.3f}\n")
            print(f"sndr at {level} dBFS: {figure:.2f} dB")
    for line in lines:
        print(line)
    print(f"peak_level_dbfs = {LEVELS_DBFS[int(np.argmax(figures))]}")
    print(f"x1_peak_fs = {peaks['x1']:.4f}")
    print(f"x2_peak_fs = {peaks['x2']:.4f}")
    print(f"y_peak_fs = {peaks['y']:.4f}")
    print(f"peak_sndr_db = {max(figures):.2f}")
    print(f"dynamic_range_db = {dynamic:.2f}")
    print(f"dead_band_positive_fs = {band['positive']:.3g}")
    print(f"dead_band_negative_fs = {band['negative']:.3g}")
    print(f"dead_band_fs = {max(band.values()):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""model_agreement: a 256-clock transistor run at one DC level, then the model from its states.

The model takes its parameters from block runs at the same corner, made once for all three
levels (params.shared_parameters); it starts from the transistor run's x1 and x2 at the start
of the window, sees the same input and runs with its noise off, so the two means differ only by the model's own error.
"""

import os
import re
import sys

import numpy as np

from begam import model, params

WARMUP = 16
WINDOW = 256


def parse_transistor_log(text):
    """Codes of clocks 16 to 271, the input and the start states that the agreement deck echoed."""
    clocks = []
    for line in re.findall(r"^clock\b.*$", text, re.M):
        match = re.fullmatch(r"clock (\d+) code (-?\d+)\s*", line)
        if not match:
            raise params.RunError(f"unparsed clock line in the transistor run: {line!r}")
        clocks.append((int(match.group(1)), int(match.group(2))))
    if [k for k, _ in clocks] != list(range(WARMUP, WARMUP + WINDOW)):
        raise params.RunError(f"the transistor run gave {len(clocks)} codes, not clocks {WARMUP} to {WARMUP + WINDOW - 1}")
    codes = np.array([code for _, code in clocks])
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise params.RunError("a transistor code is not -1, 0 or 1")
    return {
        "codes": codes,
        "input_fs": params.printed(text, "input_fs"),
        "x1": params.printed(text, "x1_start_fs"),
        "x2": params.printed(text, "x2_start_fs"),
    }


def transistor_run(folder, env, level):
    body = params.deck_body("benches/model_agreement.sp")
    body, count = re.subn(r"^\.param level=\S+$", f".param level={level:.9g}", body, flags=re.M)
    if count != 1:
        raise params.RunError("the agreement deck has no '.param level' line")
    deck = params.write_deck(folder, "model_agreement", body, env)
    return parse_transistor_log(params.run_ngspice(folder, deck))


def figures(transistor_codes, model_codes):
    transistor_codes = np.asarray(transistor_codes)
    model_codes = np.asarray(model_codes)
    for name, codes in (("transistor", transistor_codes), ("model", model_codes)):
        if codes.shape != (WINDOW,):
            raise params.RunError(f"{codes.size} {name} codes, not {WINDOW}")
        if not np.all(np.isin(codes, (-1, 0, 1))):
            raise params.RunError(f"a {name} code is not -1, 0 or 1")

    transistor_mean = float(transistor_codes.mean())
    model_mean = float(model_codes.mean())
    return {
        "transistor_mean_fs": transistor_mean,
        "model_mean_fs": model_mean,
        "same_codes": int(np.sum(model_codes == transistor_codes)),
        "mean_difference_fs": abs(model_mean - transistor_mean),
    }


def main(argv):
    try:
        env = params.environment()
        if "SIGNOFF_LEVEL" not in os.environ:
            raise params.RunError("SIGNOFF_LEVEL is unset")
        level = float(os.environ["SIGNOFF_LEVEL"])
        folder = env["SIGNOFF_DIR"]
        # one run at a time: signoff gives a command bench one core, as it gives each deck
        run = transistor_run(os.path.join(folder, "transistors"), env, level)
        # the block runs once for the three levels of a corner, not at each level
        values, notes, shared = params.shared_parameters(env)
        print(f"block runs: {os.path.basename(shared)}", file=sys.stderr)
        path = os.path.join(folder, "begam_params.svh")
        params.write_parameters(path, values, notes, env)
        image = model.build(path, os.path.join(folder, "model"))
        codes, _ = model.run(image, os.path.join(folder, "model"), "agreement", level=run["input_fs"],
                             clocks=WINDOW, warmup=0, noise=False, start=(run["x1"], run["x2"]))
        row = figures(run["codes"], codes)
    except (params.RunError, model.ModelError, ValueError, OSError) as error:
        print(f"model_agreement failed: {error}", file=sys.stderr)
        return 1

    print(f"x1_start_fs = {run['x1']:.5f}")
    print(f"x2_start_fs = {run['x2']:.5f}")
    print(f"transistor_mean_fs = {row['transistor_mean_fs']:.5f}")
    print(f"model_mean_fs = {row['model_mean_fs']:.5f}")
    print(f"same_codes = {row['same_codes']}")
    print(f"mean_difference_fs = {row['mean_difference_fs']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

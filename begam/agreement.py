"""model_agreement: a 256-clock transistor run at one DC level, then the model from its states.

The model takes its parameters from block runs at the same corner, starts from the
transistor run's x1 and x2 at the start of the window, sees the same input and runs
with its noise off, so the two means differ only by the model's own error.
"""

import os
import re
import sys

import numpy as np

from begam import model, params

WARMUP = 16
WINDOW = 256


def transistor_run(folder, env, level):
    body = params.deck_body("benches/model_agreement.sp")
    body, count = re.subn(r"^\.param level=\S+$", f".param level={level:.9g}", body, flags=re.M)
    if count != 1:
        raise params.RunError("the agreement deck has no '.param level' line")
    deck = params.write_deck(folder, "model_agreement", body, env)
    text = params.run_ngspice(folder, deck)
    clocks = [(int(k), int(code)) for k, code in re.findall(r"^clock (\d+) code (-?\d+)\s*$", text, re.M)]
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


def main(argv):
    try:
        env = params.environment()
        if "SIGNOFF_LEVEL" not in os.environ:
            raise params.RunError("SIGNOFF_LEVEL is unset")
        level = float(os.environ["SIGNOFF_LEVEL"])
        folder = env["SIGNOFF_DIR"]
        # one run at a time: signoff gives a command bench one core, as it gives each deck
        run = transistor_run(os.path.join(folder, "transistors"), env, level)
        values, notes = params.parameters(env)
        path = os.path.join(folder, "begam_params.svh")
        params.write_parameters(path, values, notes, env)
        image = model.build(path, os.path.join(folder, "model"))
        codes, _ = model.run(image, os.path.join(folder, "model"), "agreement", level=run["input_fs"],
                             clocks=WINDOW, warmup=0, noise=False, start=(run["x1"], run["x2"]))
    except (params.RunError, model.ModelError, ValueError, OSError) as error:
        print(f"model_agreement failed: {error}", file=sys.stderr)
        return 1

    transistor_mean = float(run["codes"].mean())
    model_mean = float(codes.mean())
    same = int(np.sum(codes == run["codes"]))
    print(f"x1_start_fs = {run['x1']:.5f}")
    print(f"x2_start_fs = {run['x2']:.5f}")
    print(f"transistor_mean_fs = {transistor_mean:.5f}")
    print(f"model_mean_fs = {model_mean:.5f}")
    print(f"same_codes = {same}")
    print(f"mean_difference_fs = {abs(model_mean - transistor_mean):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

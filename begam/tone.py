"""tone: a coherent tone through the whole modulator on transistors, beside the model.

Run by signoff (make tone), the command runs benches/tone.sp on the corner's netlist with the
extracted core, reads the code of each clock late in its p2, and writes them to tone.codes;
then it runs the block benches of make model and writes begam_params.svh of the same corner.
`python3 -m begam.tone report FOLDER` then compares those codes with the model on that
parameter file (begam.tone_report).

The record is CLOCKS codes after WARMUP clocks; the tone sits at bin TONE_BIN of the record,
2.5 kHz for 4096 clocks at 2.56 MHz.
"""

import os
import re
import subprocess
import sys

import numpy as np

from begam import params

PERIOD = 390.625e-9
FS = 1 / PERIOD
CLOCKS = 4096
WARMUP = 32
TONE_BIN = 4
# the code of clock k is read at k T + READ_AT, late in p2, as the modulator deck reads it
READ_AT = 300e-9
# the input is sampled at the end of p1, 170 ns into the clock (benches/phases.spice)
SAMPLE_AT = 170e-9
# one core for up to seven hours: the 4128-clock tone at tt took 176 min of one core (commit 4eb9444,
# with six to eleven runs on the 8-core machine), so the time-out leaves more than twice that
TIMEOUT_S = 7 * 3600


def tone_hz(clocks=CLOCKS):
    return TONE_BIN * FS / clocks


def setting(name, default, kind):
    """A parameter given by signoff sim --at NAME=..., else the default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        value = kind(float(text))
    except ValueError:
        raise params.RunError(f"SIGNOFF_{name.upper()} = {text!r} is not a number") from None
    if kind is int and value != float(text):
        raise params.RunError(f"SIGNOFF_{name.upper()} = {text!r} is not a whole number")
    return value


def deck(dbfs, clocks, warmup):
    body = params.deck_body("benches/tone.sp")
    line = (f".param amp={10 ** (dbfs / 20):.9g} ftone={tone_hz(clocks):.9g} "
            f"tstop={(warmup + clocks) * PERIOD:.9g}")
    body, count = re.subn(r"^\.param amp=\S+ ftone=\S+ tstop=\S+$", line, body, flags=re.M)
    if count != 1:
        raise params.RunError("the tone deck has no '.param amp= ftone= tstop=' line")
    return body


def sample_codes(table, vdd, clocks, warmup):
    """Codes of clocks warmup .. warmup+clocks-1 from the linearized wrdata table.

    The table holds time, code_du, time, code_dd on the deck's 1 ns grid; each clock's code is
    read at the grid point nearest k T + READ_AT.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise params.RunError(f"the code table has shape {table.shape}, not (N, 4)")
    time = table[:, 0]
    if not np.array_equal(time, table[:, 2]):
        raise params.RunError("the code table's two time columns differ")
    step = np.median(np.diff(time))
    targets = (warmup + np.arange(clocks)) * PERIOD + READ_AT
    index = np.searchsorted(time, targets)
    index = np.clip(index, 1, time.size - 1)
    index -= (targets - time[index - 1]) < (time[index] - targets)
    if np.any(np.abs(time[index] - targets) > step):
        raise params.RunError("the code table does not reach every clock of the record")
    du = table[index, 1]
    dd = table[index, 3]
    # a line between the rails is undecided; the latches' outputs are full swing by then
    for name, line in (("code_du", du), ("code_dd", dd)):
        middle = (line > 0.2 * vdd) & (line < 0.8 * vdd)
        if np.any(middle):
            k = int(np.argmax(middle)) + warmup
            raise params.RunError(f"{name} is between the rails at clock {k}")
    up = du > vdd / 2
    down = dd > vdd / 2
    if np.any(up & down):
        k = int(np.argmax(up & down)) + warmup
        raise params.RunError(f"code_du and code_dd both high at clock {k}")
    return up.astype(int) - down.astype(int)


def write_codes(path, codes):
    with open(path, "w") as handle:
        handle.write("".join(f"{int(code)}\n" for code in codes))


def transistor_run(folder, env, dbfs, clocks, warmup):
    path = params.write_deck(folder, "tone", deck(dbfs, clocks, warmup), env)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    stop = re.search(r"^.*(timestep too small|simulation\(s\) aborted).*$", text, re.M)
    if result.returncode != 0 or stop or re.search(r"^Error", text, re.M):
        where = stop.group(0).strip() if stop else f"ngspice exit {result.returncode}"
        raise params.RunError(f"the tone run stopped in {folder}: {where}")
    vdd = params.printed(text, "vdd_v")
    table_path = os.path.join(folder, "codes.txt")
    try:
        table = np.loadtxt(table_path)
    except (OSError, ValueError) as error:
        raise params.RunError(f"unreadable code table {table_path}: {error}") from None
    codes = sample_codes(table, vdd, clocks, warmup)
    # the 1 ns table is large and no longer needed once the codes are read
    os.remove(table_path)
    return codes


def commit():
    """The commit that the run is made from, with '+modified' if the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=params.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=params.ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return head + ("+modified" if status else "")


def main(argv):
    try:
        env = params.environment()
        dbfs = setting("dbfs", -3.0, float)
        clocks = setting("clocks", CLOCKS, int)
        warmup = setting("warmup", WARMUP, int)
        if clocks <= 0 or clocks % 2 or warmup < 0:
            raise params.RunError(f"clocks {clocks} must be even and positive, warmup {warmup} not negative")
        folder = env["SIGNOFF_DIR"]
        with open(os.path.join(folder, "tone.commit"), "w") as handle:
            handle.write(commit() + "\n")
        codes = transistor_run(os.path.join(folder, "transistors"), env, dbfs, clocks, warmup)
        write_codes(os.path.join(folder, "tone.codes"), codes)
        with open(os.path.join(folder, "tone.setting"), "w") as handle:
            handle.write(f"corner = {env['SIGNOFF_CORNER']}\ndbfs = {dbfs:g}\nclocks = {clocks}\n"
                         f"warmup = {warmup}\ntone_hz = {tone_hz(clocks):.9g}\n")
        values, notes = params.parameters(env)
        params.write_parameters(os.path.join(folder, "begam_params.svh"), values, notes, env)
    except (params.RunError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"tone failed: {error}", file=sys.stderr)
        return 1

    print(f"tone_clocks = {clocks}")
    for name, value in (("du", 1), ("dn", 0), ("dd", -1)):
        print(f"share_{name}_pct = {100 * np.mean(codes == value):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

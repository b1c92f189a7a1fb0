"""tone: a coherent tone through the whole modulator on transistors, beside the model.

Run by signoff (make tone), the command runs benches/tone.sp on the corner's netlist with the
extracted core, reads the code of each clock late in its p2, and writes them to tone.codes;
then it runs the block benches of make model and writes begam_params.svh of the same corner.
`python3 -m begam.tone report FOLDER` then compares those codes with the model on that
parameter file (begam.tone_report).

The record is CLOCKS codes after WARMUP clocks; the tone sits at bin TONE_BIN of the record,
2.5 kHz for 4096 clocks at 2.56 MHz.

The transient runs in segments of SEGMENT clocks. Each segment after the first starts from the
node voltages of the one before at a quiet point of a clock (CHECK_AT, late in p2, every phase
steady and both comparators decided), given as .ic lines, with the phases and the tone started
at the segment's own time. A segment that ngspice stops (its OSDI transistors keep a NaN iterate
through every step cut; doc/failures.md, Solver stops at a comparator's regeneration) runs
again from the state one, two or three clocks earlier, which takes another numerical path; each
such restart is written to segments.log and stays in the record.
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
# a segment's end and start: 380 ns into a clock, after the code is read (300 ns) and before p2
# falls (387.6 ns), so that every phase is steady there
CHECK_AT = 380e-9
# 64 clocks: a stopped segment costs at most that again, and a segment's start about 5 s
SEGMENT = 64
# restarts of a stopped segment from one, two, three clocks before its start
RETRIES = 3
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


def deck(dbfs, clocks, warmup, start=0.0, stop=None, state=None):
    """The tone deck for the stretch from start to stop (the whole record by default).

    The modulator core is written into the deck, its phase generator started at start; state
    gives the node voltages that the stretch starts from, as .ic lines after the core's own.
    A deck that ends before the record does saves every node and writes them to state.raw.
    """
    total = (warmup + clocks) * PERIOD
    stop = total if stop is None else stop
    body = params.deck_body("benches/tone.sp")
    line = (f".param amp={10 ** (dbfs / 20):.9g} ftone={tone_hz(clocks):.9g} "
            f"tstop={stop - start:.9g} tshift={start:.9g}")
    body, count = re.subn(r"^\.param amp=\S+ ftone=\S+ tstop=\S+ tshift=\S+$", line, body, flags=re.M)
    if count != 1:
        raise params.RunError("the tone deck has no '.param amp= ftone= tstop= tshift=' line")
    core = os.path.join(params.ROOT, "benches", "modulator_core.spice")
    include = f".include {core}"
    if body.count(include) != 1:
        raise params.RunError("the tone deck does not include benches/modulator_core.spice once")
    core_body = params.deck_body("benches/modulator_core.spice")
    core_body, count = re.subn(r"^(Xphases .* bench_phases)\s*$", r"\1 shift={tshift}", core_body, flags=re.M)
    if count != 1:
        raise params.RunError("the modulator core has no single 'Xphases ... bench_phases' line")
    with open(core) as handle:
        title = handle.readline().rstrip("\n")
    body = body.replace(include, f"{title}\n{core_body}")
    if state:
        ic = "\n".join(f".ic v({name})={value:.12g}" for name, value in sorted(state.items()))
        body, count = re.subn(r"^(\.tran .*)$", lambda m: f"* the segment's start\n{ic}\n{m.group(1)}", body, count=1,
                              flags=re.M)
        if count != 1:
            raise params.RunError("the tone deck has no .tran line")
    if stop < total:
        body, count = re.subn(r"^save .*$", "save all", body, count=1, flags=re.M)
        if count != 1:
            raise params.RunError("the tone deck has no save line")
        body, count = re.subn(r"^run$", "run\nset filetype=binary\nwrite state.raw all", body, count=1, flags=re.M)
        if count != 1:
            raise params.RunError("the tone deck has no run line")
    return body


def segments(total_clocks, segment):
    """(start, stop, first clock, last clock) of each segment, times in s from the record's start.

    A segment after the first starts CHECK_AT into the clock after the last one of the segment
    before; each reads the codes of the clocks whose read time falls inside it.
    """
    if segment <= 0:
        raise params.RunError(f"segment {segment} must be positive")
    out = []
    first = 0
    start = 0.0
    while first < total_clocks:
        last = min(first + segment, total_clocks) - 1
        stop = (last * PERIOD + CHECK_AT) if last < total_clocks - 1 else total_clocks * PERIOD
        out.append((start, stop, first, last))
        start = stop
        first = last + 1
    return out


def raw_rows(path, times):
    """Node voltages of an ngspice binary rawfile at the time points nearest each of times.

    Returns one dict of name -> value a time, for the variables of type voltage, and the time
    that each row holds.
    """
    with open(path, "rb") as handle:
        data = handle.read()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise params.RunError(f"{path} is not a binary rawfile")
    header = data[:mark].decode(errors="replace")
    try:
        nvars = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
        npoints = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
        listed = header.split("Variables:\n", 1)[1]
    except (AttributeError, IndexError):
        raise params.RunError(f"{path} has no variable count, point count or list") from None
    names = []
    for line in listed.splitlines()[:nvars]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            raise params.RunError(f"{path}: unparsed variable line {line!r}")
        names.append((fields[1], fields[2]))
    if len(names) != nvars or names[0][0] != "time":
        raise params.RunError(f"{path}: {len(names)} variables listed, not {nvars} with time first")
    if any(kind.startswith("dims") or kind == "notype" for _, kind in names):
        raise params.RunError(f"{path} holds a variable that is not a waveform")
    values = np.frombuffer(data, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if values.size != nvars * npoints:
        raise params.RunError(f"{path} holds {values.size} numbers, not {nvars} x {npoints}")
    table = values.reshape(npoints, nvars)
    rows = []
    for when in times:
        index = int(np.argmin(np.abs(table[:, 0] - when)))
        state = {}
        for column, (name, kind) in enumerate(names):
            # a device's internal node (name#node) does not exist when the deck is read, so an
            # .ic on it is ignored; the operating point of the next run solves it
            if kind != "voltage" or "#" in name:
                continue
            match = re.fullmatch(r"v\((.+)\)", name)
            state[match.group(1) if match else name] = float(table[index, column])
        rows.append((float(table[index, 0]), state))
    return rows


def sample_codes(table, vdd, clocks, warmup, start=0.0):
    """Codes of clocks warmup .. warmup+clocks-1 from the linearized wrdata table.

    The table holds time, code_du, time, code_dd on the deck's 1 ns grid, counted from start
    into the record; each clock's code is read at the grid point nearest k T + READ_AT.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise params.RunError(f"the code table has shape {table.shape}, not (N, 4)")
    time = table[:, 0]
    if not np.array_equal(time, table[:, 2]):
        raise params.RunError("the code table's two time columns differ")
    step = np.median(np.diff(time))
    targets = (warmup + np.arange(clocks)) * PERIOD + READ_AT - start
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


class Stopped(params.RunError):
    """ngspice stopped a run before its end."""


def run_deck(folder, env, body):
    """Run one tone deck in folder; its log text, or Stopped with ngspice's line."""
    path = params.write_deck(folder, "tone", body, env)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    stop = re.search(r"^.*(timestep too small|simulation\(s\) aborted).*$", text, re.M)
    if result.returncode != 0 or stop or re.search(r"^Error", text, re.M):
        where = stop.group(0).strip() if stop else f"ngspice exit {result.returncode}"
        raise Stopped(f"the tone run stopped in {folder}: {where}")
    return text


def segment_codes(folder, text, first, last, start):
    vdd = params.printed(text, "vdd_v")
    table_path = os.path.join(folder, "codes.txt")
    try:
        table = np.loadtxt(table_path)
    except (OSError, ValueError) as error:
        raise params.RunError(f"unreadable code table {table_path}: {error}") from None
    codes = sample_codes(table, vdd, last - first + 1, first, start)
    # the 1 ns table is large and no longer needed once the codes are read
    os.remove(table_path)
    return codes


def transistor_run(folder, env, dbfs, clocks, warmup, segment=SEGMENT):
    """Codes of the record's clocks, from segments that each start where the one before ended."""
    total = warmup + clocks
    parts = segments(total, segment)
    # states at the end of the segment before, and one to RETRIES clocks earlier
    starts = None
    codes = []
    log_lines = []
    for number, (start, stop, first, last) in enumerate(parts):
        sub = os.path.join(folder, f"segment_{number:03d}") if len(parts) > 1 else folder
        tries = [(0, start, None)] if starts is None else [(m, at, state) for m, (at, state) in enumerate(starts)]
        for attempt, (back, at, state) in enumerate(tries):
            body = deck(dbfs, clocks, warmup, start=at, stop=stop, state=state)
            try:
                text = run_deck(sub, env, body)
            except Stopped as error:
                log_lines.append(f"segment {number}: {error}")
                if attempt + 1 == len(tries):
                    raise
                continue
            if back:
                log_lines.append(f"segment {number}: ran from {back} clock(s) before its start, {at * 1e6:.4f} us")
            break
        # the clocks that this run reads: from the one after its own start
        begin = first if starts is None else int(round((at - CHECK_AT) / PERIOD)) + 1
        got = segment_codes(sub, text, begin, last, at)
        codes = codes[:begin] + list(got)
        if stop < total * PERIOD:
            raw = os.path.join(sub, "state.raw")
            wanted = [stop - m * PERIOD for m in range(RETRIES + 1)]
            rows = raw_rows(raw, [w - at for w in wanted])
            # the run's own time point nearest each wanted start; the next run starts at that very
            # time, which lies within half the 10 ns maximum step of it, still in the steady part
            starts = []
            for (held, state), w in zip(rows, wanted):
                if abs(held - (w - at)) > 5e-9:
                    raise params.RunError(f"{raw} has no time point within 5 ns of {(w - at) * 1e6:.6f} us")
                starts.append((at + held, state))
            # the rawfile of every node is large; the states are read out
            os.remove(raw)
    with open(os.path.join(folder, "segments.log"), "w") as handle:
        handle.write(f"{len(parts)} segments of up to {segment} clocks\n" + "".join(line + "\n" for line in log_lines))
    if len(codes) != total:
        raise params.RunError(f"the segments gave {len(codes)} codes, not {total}")
    return np.array(codes[warmup:], dtype=int)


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
        segment = setting("segment", SEGMENT, int)
        if clocks <= 0 or clocks % 2 or warmup < 0:
            raise params.RunError(f"clocks {clocks} must be even and positive, warmup {warmup} not negative")
        if segment <= RETRIES:
            raise params.RunError(f"segment {segment} must be longer than the {RETRIES} clocks of a restart")
        folder = env["SIGNOFF_DIR"]
        with open(os.path.join(folder, "tone.commit"), "w") as handle:
            handle.write(commit() + "\n")
        codes = transistor_run(os.path.join(folder, "transistors"), env, dbfs, clocks, warmup, segment)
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

"""Model parameters of one corner, from short block runs on the netlist under test.

Run as a command (python3 -m begam.params OUT_FILE) inside a signoff command bench:
it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs int1_step, int2_step, adder_step,
the comparator bench, the int1 noise deck and an inverter sweep in $SIGNOFF_DIR, and writes
the SystemVerilog parameter file that model/begam_modulator.sv includes. Each integrator's
leak is the share of its state lost over a hold period of its own bench, and its gain is
its step corrected for the share kept. The output limits come from a DC sweep of int1's
and int2's inverters.
"""

import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys

import numpy as np

from begam import steps

OSDI_MODELS = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23

# block runs with a deck of their own, in this order
DECKS = ["int1_step", "int2_step", "adder_step", "comparator"]
# offset storage samples the inverter's noise in p1 and again in p2
AUTOZERO_NOISE_FACTOR = 2.0
# an integrator output is taken as limited where its inverter's gain falls to half its peak
SWING_GAIN_SHARE = 0.5


class RunError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def subckt_lines(netlist, name):
    lines, inside = [], False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", name]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                return lines
            elif inside:
                lines.append(line.rstrip("\n"))
    raise RunError(f"{name} is not in {netlist}")


def device_parameters(lines, instance, model):
    """The parameters after the model name of one instance, such as 'w=1u l=1u ng=1'."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == instance.lower():
            if model not in words:
                raise RunError(f"{instance} is not a {model}")
            return " ".join(words[words.index(model) + 1:])
    raise RunError(f"no {instance} in the netlist")


def deck_body(path):
    """A bench deck without its title, with its includes made absolute."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()[1:]
    fixed = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        fixed.append(line)
    return "\n".join(fixed)


def write_deck(folder, name, body, env):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"* begam {name}, model parameters at {env['SIGNOFF_CORNER']}\n")
        handle.write(f".include {env['SIGNOFF_HEADER']}\n")
        handle.write(f".include {env['SIGNOFF_NETLIST']}\n")
        handle.write(body + "\n")
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for model in OSDI_MODELS:
            handle.write(f"osdi {os.path.join(osdi, model)}\n")
        handle.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return path


def template_deck(folder, name, fills, env):
    """A deck from benches/NAME.sp.in with its @KEY@ fields filled from the netlist under test."""
    with open(os.path.join(ROOT, f"benches/{name}.sp.in")) as handle:
        body = handle.read().split("\n", 1)[1]
    for key, value in fills.items():
        body = body.replace(f"@{key}@", value)
    if "@" in body:
        raise RunError(f"{name}: a field was left unfilled")
    return write_deck(folder, name, body, env)


def run_ngspice(folder, deck):
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^Error|timestep too small|simulation\(s\) aborted", text, re.M):
        raise RunError(f"ngspice failed in {folder}")
    return text


def printed(text, name):
    """The last 'name = number' that a run printed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise RunError(f"no '{name} = number' in the run")
    value = float(found[-1])
    if not math.isfinite(value):
        raise RunError(f"{name} is not finite")
    return value


def read_log(folder):
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            return handle.read()
    except OSError:
        raise RunError(f"no run.log in {folder}") from None


def adder_figures(folder):
    text = read_log(folder)
    names = ["gain_u", "gain_x1", "gain_x2", "offset_mv", "strobe_error_pct"]
    return {name: printed(text, name) for name in names}


def comparator_figures(folder):
    text = read_log(folder)
    return {name: printed(text, name) for name in ["threshold_high_mv", "threshold_low_mv"]}


def noise_fills(netlist):
    int1 = subckt_lines(netlist, "begam_int1")
    int2 = subckt_lines(netlist, "begam_int2")
    return {
        "NMOS": device_parameters(int1, "Xinvpn", "sg13_lv_nmos"),
        "PMOS": device_parameters(int1, "Xinvpp", "sg13_lv_pmos"),
        "CS": "cap_cmim " + device_parameters(int1, "Xcsp", "cap_cmim"),
        "CI": "cap_cmim " + device_parameters(int1, "Xcip", "cap_cmim"),
        "CC": "cap_cmim " + device_parameters(int1, "Xccp", "cap_cmim"),
        "CMO": "cap_cmim " + device_parameters(int1, "Xcmop", "cap_cmim"),
        "CMX": "cap_cmim " + device_parameters(int1, "Xcmxp", "cap_cmim"),
        "CLOAD": "cap_cmim " + device_parameters(int2, "Xcsp", "cap_cmim"),
    }


def noise_figures(folder):
    text = read_log(folder)
    return {"cs_ff": printed(text, "cs_ff"), "out_noise_v2": printed(text, "out_noise_v2")}


def output_limit(vin, vout, vcm, vdd, share=SWING_GAIN_SHARE):
    """Differential output limit (FS) where the inverter's gain falls to a share of its peak."""
    gain = -np.gradient(vout, vin)
    peak = int(np.argmax(gain))
    if gain[peak] <= 1 or peak in (0, len(gain) - 1):
        raise RunError("the inverter sweep has no gain peak inside its range")
    inside = gain >= share * gain[peak]
    lower, upper = peak, peak
    while lower > 0 and inside[lower - 1]:
        lower -= 1
    while upper < len(gain) - 1 and inside[upper + 1]:
        upper += 1
    if lower == 0 or upper == len(gain) - 1:
        raise RunError("the inverter's gain does not fall inside the sweep")
    swing = min(vcm - vout[upper], vout[lower] - vcm)
    if swing <= 0:
        raise RunError("VCM lies outside the inverter's linear range")
    return 2 * swing / vdd


def swing_fills(netlist):
    int1 = subckt_lines(netlist, "begam_int1")
    int2 = subckt_lines(netlist, "begam_int2")
    return {
        "NMOS1": device_parameters(int1, "Xinvpn", "sg13_lv_nmos"),
        "PMOS1": device_parameters(int1, "Xinvpp", "sg13_lv_pmos"),
        "NMOS2": device_parameters(int2, "Xinvpn", "sg13_lv_nmos"),
        "PMOS2": device_parameters(int2, "Xinvpp", "sg13_lv_pmos"),
    }


def swing_figures(folder):
    try:
        table = np.loadtxt(os.path.join(folder, "inverter_swing.txt"), ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"the inverter sweep: {error}") from None
    if table.ndim != 2 or table.shape[1] != 6 or table.shape[0] < 100:
        raise RunError("the inverter sweep wrote no table")
    vin, vdd = table[:, 0], float(np.median(table[:, 5]))
    return {"x1_limit": output_limit(vin, table[:, 1], vdd / 2, vdd),
            "x2_limit": output_limit(vin, table[:, 3], vdd / 2, vdd)}


def capacitor_ratio(netlist, cell, sampling, integrating):
    lines = subckt_lines(netlist, cell)
    areas = []
    for instance in (sampling, integrating):
        words = dict(re.findall(r"(\w+)=([\d.]+)u", device_parameters(lines, instance, "cap_cmim")))
        areas.append(float(words["w"]) * float(words["l"]))
    return areas[0] / areas[1]


def run_blocks(env):
    """The block runs, one at a time: signoff gives a command bench one core, as it gives each deck."""
    work, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_NETLIST"]
    for name in DECKS:
        folder = os.path.join(work, name)
        run_ngspice(folder, write_deck(folder, name, deck_body(f"benches/{name}.sp"), env))
    for name, fills in (("int1_noise", noise_fills(netlist)), ("inverter_swing", swing_fills(netlist))):
        folder = os.path.join(work, name)
        run_ngspice(folder, template_deck(folder, name, fills, env))


def read_blocks(work):
    def bench(name):
        try:
            figures = steps.bench_figures(name, os.path.join(work, f"{name}_step"))
        except (OSError, ValueError) as error:
            raise RunError(f"{name}_step: {error}") from None
        if "retention" not in figures:
            raise RunError(f"{name}_step: the step left too small a state to read a retention from")
        return figures

    return {
        "int1": bench("int1"),
        "int2": bench("int2"),
        "adder": adder_figures(os.path.join(work, "adder_step")),
        "comparator": comparator_figures(os.path.join(work, "comparator")),
        "noise": noise_figures(os.path.join(work, "int1_noise")),
        "swing": swing_figures(os.path.join(work, "inverter_swing")),
    }


def derive(runs, netlist, vdd, kelvin):
    """Model parameters (FS) from the block figures of one corner."""
    b = capacitor_ratio(netlist, "begam_int1", "Xcsp", "Xcip")
    int1, int2, adder, comparator, noise = (runs[name] for name in ("int1", "int2", "adder", "comparator", "noise"))
    strobe = adder["strobe_error_pct"] / 100

    # kT/C of both sides and both phases, and the inverter's sampled noise, input-referred
    ktc = 8 * BOLTZMANN * kelvin / (noise["cs_ff"] * 1e-15)
    inverter = 2 * AUTOZERO_NOISE_FACTOR * noise["out_noise_v2"] / b ** 2
    values = {
        "B": int1["gain"],
        "A2": int2["gain"],
        "LEAK1": int1["retention"],
        "LEAK2": int2["retention"],
        "GAIN_U": adder["gain_u"] / (1 - strobe),
        "GAIN_X1": adder["gain_x1"] / (1 - strobe),
        "GAIN_X2": adder["gain_x2"] / (1 - strobe),
        "STROBE": strobe,
        "ADDER_OFF": adder["offset_mv"] * 1e-3 / vdd,
        "INT1_OFF": int1["drift_fs"] / int1["gain"],
        "TH_HIGH": comparator["threshold_high_mv"] * 1e-3 / vdd,
        "TH_LOW": comparator["threshold_low_mv"] * 1e-3 / vdd,
        "NOISE_RMS": math.sqrt(ktc + inverter) / vdd,
        "X1_LIMIT": runs["swing"]["x1_limit"],
        "X2_LIMIT": runs["swing"]["x2_limit"],
    }
    notes = {
        "KTC_RMS": math.sqrt(ktc) / vdd,
        "INVERTER_RMS": math.sqrt(inverter) / vdd,
        "CS1_FF": noise["cs_ff"],
    }
    return values, notes


def parameters(env, run=True):
    """Run the blocks (unless run is False) and derive the parameters from what they wrote."""
    if run:
        run_blocks(env)
    runs = read_blocks(env["SIGNOFF_DIR"])
    return derive(runs, env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]) + 273.15)


def block_key(env):
    """A digest of all that the block runs read: the header without its title line and the
    bench's own level (no block deck reads the level), the netlist, every bench file, and
    the code that writes and reads the decks."""
    digest = hashlib.sha256()
    with open(env["SIGNOFF_HEADER"]) as handle:
        lines = handle.read().splitlines()[1:]
    lines = [line for line in lines if not re.fullmatch(r"\s*\.param\s+level\s*=\s*\S+\s*", line, re.I)]
    digest.update("\n".join(lines).encode())
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        digest.update(f"\n{name}={env[name]}".encode())
    files = [env["SIGNOFF_NETLIST"]]
    files += sorted(os.path.join(ROOT, "benches", name) for name in os.listdir(os.path.join(ROOT, "benches")))
    files += [os.path.join(ROOT, "begam", name) for name in ("params.py", "steps.py")]
    for path in files:
        digest.update(f"\n{os.path.basename(path)}\n".encode())
        with open(path, "rb") as handle:
            digest.update(handle.read())
    return digest.hexdigest()[:16]


def shared_parameters(env):
    """The parameters from block runs made once for all runs of a bench that share a corner.

    The runs of a bench at one corner (the agreement at three levels) need the same block
    runs. They go to a folder beside the runs' own, named by block_key, under a lock: the
    first run to get there makes them, the others wait and read them. A folder without its
    'done' mark (a failed or stopped attempt) is made again. Returns the values, the notes and
    the folder.
    """
    shared = os.path.join(os.path.dirname(os.path.abspath(env["SIGNOFF_DIR"])), f"blocks-{block_key(env)}")
    with open(shared + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = os.path.join(shared, "done")
        if not os.path.exists(done):
            os.makedirs(shared, exist_ok=True)
            run_blocks({**env, "SIGNOFF_DIR": shared})
            with open(done, "w") as handle:
                handle.write(f"block runs made by {env['SIGNOFF_DIR']}\n")
        runs = read_blocks(shared)
    values, notes = derive(runs, env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]) + 273.15)
    return values, notes, shared


def write_parameters(path, values, notes, env):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"// generated by begam/params.py from block runs at {env['SIGNOFF_CORNER']}, "
                     f"{env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C; do not edit\n")
        handle.write("// NOISE_RMS is an estimate: kT/C of CS1 and int1's inverter noise from .noise\n")
        for name, value in values.items():
            handle.write(f"localparam real {name} = {value:.9g};\n")
        for name, value in notes.items():
            handle.write(f"localparam real {name} = {value:.9g};\n")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m begam.params OUT_FILE")
    try:
        env = environment()
        values, notes = parameters(env)
    except (RunError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model parameters failed: {error}", file=sys.stderr)
        return 1
    write_parameters(argv[1], values, notes, env)
    for name, value in {**values, **notes}.items():
        print(f"param_{name.lower()} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

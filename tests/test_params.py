import math
import os
import re
import shutil

import numpy as np
import pytest

import benchwaves
from begam import params

CASES = os.path.join(os.path.dirname(__file__), "cases")
NETLIST = os.path.join(CASES, "int1_int2_caps.spice")
VDD = benchwaves.VDD
KELVIN = 273.15
SWING = 0.3
INT1 = {"retention": 0.96, "gain": 0.47, "drift": 5e-4}
INT2 = {"retention": 0.93, "gain": 0.44, "drift": 0.0}
ADDER = {"gain_u": 0.28, "gain_x1": 0.55, "gain_x2": 1.1, "offset_mv": 3.0, "strobe_error_pct": 2.0}
NOISE = {"cs_ff": 800.0, "out_noise_v2": 1e-9}


def write_log(folder, figures):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: synthetic\n")
        for name, value in figures.items():
            handle.write(f"{name} = {value}\n")


def inverter_table(path, int1_span, int2_span, gain=10.0):
    vin = np.arange(0.2, 0.9, 0.0005)
    outputs = [VDD / 2 - span * np.tanh(gain * (vin - VDD / 2) / span) for span in (int1_span, int2_span)]
    benchwaves.write_wrdata(path, vin, outputs[0], outputs[1], np.full(vin.size, VDD))


def run_folder(tmp_path, high_mv, low_mv):
    work = tmp_path / "run"
    for name, true, writer in (("int1", INT1, benchwaves.int1_bench), ("int2", INT2, benchwaves.int2_bench)):
        os.makedirs(work / f"{name}_step")
        writer(work / f"{name}_step" / f"{name}_step.txt", true["retention"], true["gain"], true["drift"])
    write_log(work / "adder_step", ADDER)
    write_log(work / "comparator", {"threshold_high_mv": high_mv, "threshold_low_mv": low_mv})
    write_log(work / "int1_noise", NOISE)
    os.makedirs(work / "inverter_swing")
    inverter_table(work / "inverter_swing" / "inverter_swing.txt", SWING, SWING / 2)
    return {"SIGNOFF_DIR": str(work), "SIGNOFF_NETLIST": NETLIST, "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "0"}


@pytest.mark.parametrize("high_mv, low_mv", [(210.0, -185.0), (185.0, -210.0)])
def test_known_parameters(tmp_path, high_mv, low_mv):
    values, notes = params.parameters(run_folder(tmp_path, high_mv, low_mv), run=False)

    assert values["LEAK1"] == pytest.approx(INT1["retention"], abs=1e-3)
    assert values["LEAK2"] == pytest.approx(INT2["retention"], abs=1e-3)
    assert values["B"] == pytest.approx(INT1["gain"], abs=2e-3)
    assert values["A2"] == pytest.approx(INT2["gain"], abs=2e-3)
    values1 = benchwaves.finals(INT1["retention"], INT1["gain"], INT1["drift"], benchwaves.INT1_INPUTS)
    _, gain, drift = benchwaves.expected_hold(values1, 5, 1.5)
    assert values["INT1_OFF"] == pytest.approx(drift / gain, rel=0.01)
    assert values["INT1_OFF"] == pytest.approx(INT1["drift"] / INT1["gain"], rel=0.2)

    assert values["TH_HIGH"] == pytest.approx(high_mv * 1e-3 / VDD, rel=1e-9)
    assert values["TH_LOW"] == pytest.approx(low_mv * 1e-3 / VDD, rel=1e-9)

    strobe = ADDER["strobe_error_pct"] / 100
    assert values["STROBE"] == pytest.approx(strobe)
    assert values["GAIN_U"] == pytest.approx(ADDER["gain_u"] / (1 - strobe))
    assert values["GAIN_X1"] == pytest.approx(ADDER["gain_x1"] / (1 - strobe))
    assert values["GAIN_X2"] == pytest.approx(ADDER["gain_x2"] / (1 - strobe))
    assert values["ADDER_OFF"] == pytest.approx(ADDER["offset_mv"] * 1e-3 / VDD)

    # kT/C of both sides and both phases: 8 kT / CS1
    ktc = 8 * 1.380649e-23 * KELVIN / (NOISE["cs_ff"] * 1e-15)
    assert notes["KTC_RMS"] == pytest.approx(math.sqrt(ktc) / VDD, rel=1e-6)
    # two samples of the inverter's noise a period on each side, referred through CS1/CI1 = 0.5
    inverter = 4 * NOISE["out_noise_v2"] / 0.5 ** 2
    assert notes["INVERTER_RMS"] == pytest.approx(math.sqrt(inverter) / VDD, rel=1e-6)
    assert values["NOISE_RMS"] == pytest.approx(math.sqrt(ktc + inverter) / VDD, rel=1e-6)

    # tanh outputs: the gain halves where the output is 0.7071 of its span from VCM
    assert values["X1_LIMIT"] == pytest.approx(2 * 0.7071 * SWING / VDD, rel=0.02)
    assert values["X2_LIMIT"] == pytest.approx(2 * 0.7071 * SWING / 2 / VDD, rel=0.02)


@pytest.mark.parametrize("missing", ["int1_step/int1_step.txt", "int2_step/int2_step.txt", "adder_step/run.log",
                                     "comparator/run.log", "int1_noise/run.log", "inverter_swing/inverter_swing.txt"])
def test_a_missing_block_run_fails(tmp_path, missing):
    env = run_folder(tmp_path, 200.0, -200.0)
    os.remove(os.path.join(env["SIGNOFF_DIR"], missing))
    with pytest.raises(params.RunError):
        params.parameters(env, run=False)


def test_a_garbled_threshold_fails(tmp_path):
    env = run_folder(tmp_path, 200.0, -200.0)
    write_log(os.path.join(env["SIGNOFF_DIR"], "comparator"), {"threshold_high_mv": "nan", "threshold_low_mv": -200.0})
    with pytest.raises(params.RunError):
        params.parameters(env, run=False)


def test_a_truncated_bench_waveform_fails(tmp_path):
    env = run_folder(tmp_path, 200.0, -200.0)
    path = os.path.join(env["SIGNOFF_DIR"], "int2_step", "int2_step.txt")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[: len(lines) // 2])
    with pytest.raises(params.RunError):
        params.parameters(env, run=False)


@pytest.mark.parametrize("name, writer", [("int1", benchwaves.int1_bench), ("int2", benchwaves.int2_bench)])
def test_an_integrator_with_no_hold_state_fails(tmp_path, name, writer):
    env = run_folder(tmp_path, 200.0, -200.0)
    writer(os.path.join(env["SIGNOFF_DIR"], f"{name}_step", f"{name}_step.txt"), 0.97, 0.001, 0.0)
    with pytest.raises(params.RunError, match="too small"):
        params.parameters(env, run=False)


def test_the_noise_deck_takes_every_cap_on_the_summing_node(tmp_path):
    root = os.path.dirname(CASES)
    netlist = tmp_path / "cells.spice"
    with open(netlist, "w") as out:
        for cell in ("begam_int1", "begam_int2"):
            with open(os.path.join(root, "..", "cells", f"{cell}.spice")) as handle:
                out.write(handle.read())
    fills = params.noise_fills(str(netlist))
    assert {"CS", "CI", "CC", "CMO", "CMX"} <= set(fills)
    assert all(fill.startswith("cap_cmim w=") for name, fill in fills.items() if name not in ("NMOS", "PMOS", "CLOAD"))


def shared_env(tmp_path, level, title=None, corner_line=".lib models mos_tt"):
    """Two runs of a bench at one corner: a header each, the level's own line in it."""
    folder = tmp_path / "spec" / f"tt_level_{level}"
    os.makedirs(folder, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {title or f'tt level={level}'}\n{corner_line}\n.param vdd=1.2\n.param level={level}\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": NETLIST,
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "27"}


def test_the_block_key_leaves_out_only_the_title_and_the_level(tmp_path):
    key = params.block_key(shared_env(tmp_path / "a", "0.0"))
    assert params.block_key(shared_env(tmp_path / "b", "0.5")) == key
    assert params.block_key(shared_env(tmp_path / "c", "0.0", corner_line=".lib models mos_ss")) != key
    env = shared_env(tmp_path / "d", "0.0")
    assert params.block_key({**env, "SIGNOFF_TEMP": "85"}) != key
    other = tmp_path / "other.spice"
    other.write_text(open(NETLIST).read() + "* one more line\n")
    assert params.block_key({**env, "SIGNOFF_NETLIST": str(other)}) != key


def test_no_block_deck_reads_the_level():
    # block_key drops the header's level line, which holds only while no block deck reads it
    for name in params.DECKS:
        text = open(os.path.join(params.ROOT, "benches", f"{name}.sp")).read()
        assert not re.search(r"\{[^}]*\blevel\b", text), name
    for name in ("int1_noise", "inverter_swing"):
        text = open(os.path.join(params.ROOT, "benches", f"{name}.sp.in")).read()
        assert not re.search(r"\{[^}]*\blevel\b", text), name


def test_the_block_runs_are_made_once_for_the_levels_of_a_corner(tmp_path, monkeypatch):
    made = []

    def fake_blocks(env):
        made.append(env["SIGNOFF_DIR"])
        source = run_folder(tmp_path / "source", 210.0, -185.0)["SIGNOFF_DIR"]
        shutil.copytree(source, env["SIGNOFF_DIR"], dirs_exist_ok=True)

    monkeypatch.setattr(params, "run_blocks", fake_blocks)
    first = params.shared_parameters(shared_env(tmp_path, "0.0"))
    second = params.shared_parameters(shared_env(tmp_path, "0.5"))
    assert len(made) == 1
    assert first[2] == second[2] == made[0]
    assert os.path.dirname(made[0]) == str(tmp_path / "spec")
    assert first[0] == second[0]
    assert first[0]["TH_HIGH"] == pytest.approx(0.210 / VDD)


def test_block_runs_without_their_done_mark_are_made_again(tmp_path, monkeypatch):
    calls = []

    def failing_blocks(env):
        calls.append(env["SIGNOFF_DIR"])
        raise params.RunError("ngspice failed")

    monkeypatch.setattr(params, "run_blocks", failing_blocks)
    for level in ("0.0", "0.5"):
        with pytest.raises(params.RunError):
            params.shared_parameters(shared_env(tmp_path, level))
    assert len(calls) == 2

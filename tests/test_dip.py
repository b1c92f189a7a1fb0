import numpy as np
import pytest

from begam import dip

VDD = 1.2
SLOT = 400e-9
RISE = 100e-9
FALL = 300e-9
STEP = 0.5e-9

COLUMNS = ["time", "v(vdd)", "v(vddd)", "v(clk)"] + [
    f"v(xcmp{comparator}.{node})" for comparator in "ab" for node in ("op", "on", "opb", "onb")
]


def pwl(time, points):
    instants, levels = zip(*points)
    return np.interp(time, instants, levels)


def decision_waves(time, start, loser, dip_level, stage_peak, winner_return=2e-9):
    """The two outputs and stage outputs of one comparator over one clock high interval.

    Both outputs fall from VDD after the clock rises. The loser dips to dip_level and
    returns, the winner goes on to 0 and is precharged after the clock falls.
    """
    rise, fall = start + RISE, start + FALL
    losing = [(rise, VDD), (rise + 20e-9, dip_level), (rise + 40e-9, VDD)]
    winning = [(rise, VDD), (rise + 20e-9, dip_level), (rise + 40e-9, 0.0), (fall, 0.0), (fall + winner_return, VDD)]
    stage_losing = [(rise, 0.0), (rise + 20e-9, stage_peak), (rise + 40e-9, 0.0)]
    stage_winning = [(rise, 0.0), (rise + 40e-9, VDD), (fall, VDD), (fall + winner_return, 0.0)]
    return {
        "loser": pwl(time, [(0, VDD)] + losing + [(1, VDD)]),
        "winner": pwl(time, [(0, VDD)] + winning + [(1, VDD)]),
        "stage_loser": pwl(time, [(0, 0.0)] + stage_losing + [(1, 0.0)]),
        "stage_winner": pwl(time, [(0, 0.0)] + stage_winning + [(1, 0.0)]),
    }


def clock(time, slots, end_high=False):
    points = [(0, 0.0)]
    for slot in range(slots):
        start = slot * SLOT
        points += [(start + RISE, 0.0), (start + RISE + 1e-9, VDD), (start + FALL, VDD), (start + FALL + 1e-9, 0.0)]
    if end_high:
        start = slots * SLOT
        points += [(start + RISE, 0.0), (start + RISE + 1e-9, VDD)]
    return pwl(time, points + [(1, points[-1][1])])


def block(plan, end_high=False, tail=None):
    """Columns of one transient. plan holds one {comparator: (loser, dip, stage peak)} per clock.

    With end_high the block stops inside one more clock high interval, in which tail
    (the same kind of entry) is drawn.
    """
    slots = len(plan)
    stop = slots * SLOT + (RISE + 50e-9 if end_high else 0)
    time = np.arange(0, stop + STEP / 2, STEP)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vddd)": np.full_like(time, VDD)}
    columns["v(clk)"] = clock(time, slots, end_high)
    for comparator in "ab":
        op = np.full_like(time, VDD)
        on = np.full_like(time, VDD)
        opb = np.zeros_like(time)
        onb = np.zeros_like(time)
        entries = [entry.get(comparator) for entry in plan] + ([tail.get(comparator)] if end_high and tail else [])
        for slot, entry in enumerate(entries):
            if entry is None:
                continue
            loser, dip_level, stage_peak = entry
            inside = (time >= slot * SLOT) & (time < (slot + 1) * SLOT)
            waves = decision_waves(time, slot * SLOT, loser, dip_level, stage_peak)
            if loser == "op":
                op[inside], on[inside] = waves["loser"][inside], waves["winner"][inside]
                opb[inside], onb[inside] = waves["stage_loser"][inside], waves["stage_winner"][inside]
            else:
                on[inside], op[inside] = waves["loser"][inside], waves["winner"][inside]
                onb[inside], opb[inside] = waves["stage_loser"][inside], waves["stage_winner"][inside]
        columns[f"v(xcmp{comparator}.op)"] = op
        columns[f"v(xcmp{comparator}.on)"] = on
        columns[f"v(xcmp{comparator}.opb)"] = opb
        columns[f"v(xcmp{comparator}.onb)"] = onb
    return columns


def wrdata_text(columns):
    """The text ngspice writes for one wrdata call with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" " + "".join(f"{value: .10e}  " for value in row))
    return "\n".join(lines) + "\n"


def stage_text(threshold_low=0.3, threshold_high=0.45):
    """An inverter that falls linearly from VDD to 0 between the two inputs."""
    sweep = np.arange(0, VDD + 1e-9, 0.01)
    out = pwl(sweep, [(0, VDD), (threshold_low, VDD), (threshold_high, 0.0), (VDD, 0.0)])
    return wrdata_text({"v-sweep": sweep, "v(stagein)": sweep, "v(vstage)": np.full_like(sweep, VDD), "v(stageout)": out})


def write(folder, blocks, stage=None):
    (folder / "comparator_stage.txt").write_text(stage if stage is not None else stage_text())
    (folder / "comparator_dip.txt").write_text("".join(wrdata_text(columns) for columns in blocks))


def run(folder, capsys, bench="comparator"):
    code = dip.main(["dip", bench, str(folder)])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values, err


# both outputs of both comparators lose once
PLAN = [
    {"a": ("op", 0.5, 0.05), "b": ("on", 0.55, 0.05)},
    {"a": ("on", 0.6, 0.05), "b": ("op", 0.7, 0.05)},
]


def test_dips_and_threshold(tmp_path, capsys):
    write(tmp_path, [block(PLAN)])
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["stage_threshold_v"] == pytest.approx(0.375, abs=1e-6)
    assert values["dip_a_op_v"] == pytest.approx(0.5, abs=1e-6)
    assert values["dip_a_on_v"] == pytest.approx(0.6, abs=1e-6)
    assert values["dip_b_op_v"] == pytest.approx(0.7, abs=1e-6)
    assert values["dip_b_on_v"] == pytest.approx(0.55, abs=1e-6)
    assert values["dip_min_v"] == pytest.approx(0.5, abs=1e-6)
    assert values["dip_margin_mv"] == pytest.approx(125, abs=1e-3)
    assert values["dip_crossings"] == 0
    assert values["undecided_clocks"] == 0
    assert values["decisions"] == 4


def test_lowest_dip_over_decisions(tmp_path, capsys):
    plan = PLAN + [{"a": ("op", 0.45, 0.05), "b": ("on", 0.65, 0.05)}]
    write(tmp_path, [block(plan)])
    _, values, _ = run(tmp_path, capsys)
    assert values["dip_a_op_v"] == pytest.approx(0.45, abs=1e-6)
    assert values["dip_b_on_v"] == pytest.approx(0.55, abs=1e-6)
    assert values["decisions"] == 6


def test_crossing_read_on_stage_output(tmp_path, capsys):
    # A's op stays above the threshold but its stage output crosses, B's on dips below the
    # threshold while its stage output stays low: only the first counts
    plan = [
        {"a": ("op", 0.5, 0.7), "b": ("on", 0.3, 0.55)},
        {"a": ("on", 0.6, 0.05), "b": ("op", 0.7, 0.05)},
    ]
    write(tmp_path, [block(plan)])
    code, values, err = run(tmp_path, capsys)
    assert code == 0
    assert values["dip_crossings"] == 1
    assert values["dip_min_v"] == pytest.approx(0.3, abs=1e-6)
    assert values["dip_margin_mv"] == pytest.approx(-75, abs=1e-3)
    assert "comparator a" in err


def test_winner_stage_output_is_not_a_crossing(tmp_path, capsys):
    write(tmp_path, [block(PLAN)])
    _, values, _ = run(tmp_path, capsys)
    assert values["dip_crossings"] == 0


def test_loser_read_before_precharge(tmp_path, capsys):
    # The winner is back above VDD/2 by the time the clock crosses VDD/2 on its way down.
    columns = block(PLAN)
    time = columns["time"]
    for slot, entry in enumerate(PLAN):
        fall = slot * SLOT + FALL
        for comparator, (loser, _, _) in entry.items():
            winner = "on" if loser == "op" else "op"
            signal = columns[f"v(xcmp{comparator}.{winner})"]
            late = (time >= fall) & (time < slot * SLOT + SLOT)
            signal[late] = pwl(time[late], [(fall, 0.0), (fall + 0.6e-9, VDD), (1, VDD)])
    write(tmp_path, [columns])
    code, values, err = run(tmp_path, capsys)
    assert code == 0
    assert values["undecided_clocks"] == 0
    assert values["dip_a_op_v"] == pytest.approx(0.5, abs=1e-6)
    assert "outputs high" not in err


def test_appended_blocks(tmp_path, capsys):
    # The first block ends inside a clock high interval, in which A's op dips to 0.2 V:
    # that interval is cut off and must not count.
    first = block([PLAN[0]], end_high=True, tail={"a": ("op", 0.2, 0.9), "b": ("on", 0.2, 0.9)})
    second = block([PLAN[1]])
    write(tmp_path, [first, second])
    code, values, err = run(tmp_path, capsys)
    assert code == 0
    assert values["dip_a_op_v"] == pytest.approx(0.5, abs=1e-6)
    assert values["dip_b_op_v"] == pytest.approx(0.7, abs=1e-6)
    assert values["dip_crossings"] == 0
    assert values["decisions"] == 4
    assert "1 clock high intervals cut off" in err


def test_block_starting_high_is_skipped(tmp_path, capsys):
    columns = block(PLAN)
    keep = columns["time"] >= 150e-9
    columns = {name: values[keep] for name, values in columns.items()}
    columns["time"] = columns["time"] - columns["time"][0]
    write(tmp_path, [columns, block(PLAN)])
    code, values, err = run(tmp_path, capsys)
    assert code == 0
    assert values["decisions"] == 6
    assert "1 clock high intervals cut off" in err


def test_no_loser_is_undecided(tmp_path, capsys):
    columns = block(PLAN + [{"a": ("op", 0.5, 0.05), "b": ("on", 0.55, 0.05)}])
    time = columns["time"]
    inside = time >= 2 * SLOT
    columns["v(xcmpa.op)"][inside] = pwl(time[inside], [(2 * SLOT + RISE, VDD), (2 * SLOT + RISE + 40e-9, 0.0), (2 * SLOT + FALL, 0.0), (2 * SLOT + FALL + 2e-9, VDD), (1, VDD)])
    write(tmp_path, [columns])
    code, values, err = run(tmp_path, capsys)
    assert code == 0
    assert values["undecided_clocks"] == 1
    assert values["dip_crossings"] == 0
    assert values["dip_a_op_v"] == pytest.approx(0.5, abs=1e-6)
    assert "0 outputs high" in err


def test_both_high_counts_a_crossing_of_either(tmp_path, capsys):
    columns = block(PLAN + [{"a": ("op", 0.5, 0.05), "b": ("on", 0.55, 0.05)}])
    time = columns["time"]
    inside = time >= 2 * SLOT
    rise = 2 * SLOT + RISE
    columns["v(xcmpa.on)"][inside] = pwl(time[inside], [(rise, VDD), (rise + 20e-9, 0.4), (rise + 60e-9, VDD), (1, VDD)])
    columns["v(xcmpa.onb)"][inside] = pwl(time[inside], [(rise, 0.0), (rise + 20e-9, 0.8), (rise + 60e-9, 0.0), (1, 0.0)])
    write(tmp_path, [columns])
    code, values, err = run(tmp_path, capsys)
    assert code == 0
    assert values["undecided_clocks"] == 0
    assert values["dip_crossings"] == 1
    assert values["dip_a_on_v"] == pytest.approx(0.4, abs=1e-6)
    assert "2 outputs high" in err


def test_adder_bench_names(tmp_path, capsys):
    columns = block(PLAN)
    renamed = {}
    for name, values in columns.items():
        name = name.replace("v(clk)", "v(clkc)").replace("v(xcmp", "v(xq.xcmp")
        renamed[name] = values
    write(tmp_path, [renamed])
    code, values, _ = run(tmp_path, capsys, "comparator_adder")
    assert code == 0
    assert values["dip_min_v"] == pytest.approx(0.5, abs=1e-6)
    code, _, err = run(tmp_path, capsys, "comparator")
    assert code != 0
    assert "no column clk" in err


def test_missing_files_fail(tmp_path, capsys):
    code, values, _ = run(tmp_path, capsys)
    assert code != 0
    assert values == {}
    (tmp_path / "comparator_stage.txt").write_text(stage_text())
    code, _, _ = run(tmp_path, capsys)
    assert code != 0


def test_missing_column_fails(tmp_path, capsys):
    columns = block(PLAN)
    del columns["v(xcmpb.onb)"]
    write(tmp_path, [columns])
    code, values, err = run(tmp_path, capsys)
    assert code != 0
    assert values == {}
    assert "xcmpb.onb" in err


def test_no_decision_fails(tmp_path, capsys):
    columns = block(PLAN)
    columns["v(clk)"] = np.zeros_like(columns["time"])
    write(tmp_path, [columns])
    code, values, err = run(tmp_path, capsys)
    assert code != 0
    assert values == {}


def test_output_that_never_lost_fails(tmp_path, capsys):
    write(tmp_path, [block([PLAN[0], PLAN[0]])])
    code, values, err = run(tmp_path, capsys)
    assert code != 0
    assert "never lost" in err


def test_unparsed_line_fails(tmp_path, capsys):
    write(tmp_path, [block(PLAN)])
    path = tmp_path / "comparator_dip.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " x"
    path.write_text("\n".join(lines) + "\n")
    code, _, _ = run(tmp_path, capsys)
    assert code != 0
    lines[40] = " ".join(lines[41].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert "columns" in err


def test_stage_without_crossing_fails(tmp_path, capsys):
    sweep = np.arange(0, VDD + 1e-9, 0.1)
    flat = wrdata_text({"v-sweep": sweep, "v(stagein)": sweep, "v(vstage)": np.full_like(sweep, VDD), "v(stageout)": np.full_like(sweep, VDD)})
    write(tmp_path, [block(PLAN)], stage=flat)
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert "never falls" in err


def test_stage_threshold_from_sweep():
    sweep = np.array([0.0, 0.3, 0.4, 1.2])
    stage = {"scale": sweep, "stagein": sweep, "vstage": np.full(4, 1.2), "stageout": np.array([1.2, 1.0, 0.2, 0.0])}
    # 0.6 V lies half way from 1.0 V to 0.2 V
    assert dip.stage_threshold(stage, "stage") == pytest.approx(0.35)


def test_stage_threshold_from_ramp(tmp_path, capsys):
    # a transient: the output starts at 0, comes up to the supply, and falls as the input
    # ramps through 0.375 V
    time = np.arange(0, 10e-6 + 1e-12, 10e-9)
    ramp = VDD * time / 10e-6
    out = pwl(ramp, [(0, VDD), (0.3, VDD), (0.45, 0.0), (VDD, 0.0)])
    out[:3] = [0.0, 0.4, 0.9]
    ramp_text = wrdata_text({"time": time, "v(stagein)": ramp, "v(vstage)": np.full_like(time, VDD), "v(stageout)": out})
    write(tmp_path, [block(PLAN)], stage=ramp_text)
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["stage_threshold_v"] == pytest.approx(0.375, abs=1e-6)


def test_two_stage_blocks_fail(tmp_path, capsys):
    write(tmp_path, [block(PLAN)], stage=stage_text() + stage_text())
    code, _, err = run(tmp_path, capsys)
    assert code != 0
    assert "blocks" in err

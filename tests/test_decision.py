import numpy as np
import pytest

import benchwaves
from begam import decision

VDDD = 1.2
PERIOD = 400e-9
STEP = 0.05e-9
P2_RISE = 174.1e-9
P2_FALL = 390.1e-9
CODES = {"DU": (1, 0), "DN": (0, 0), "DD": (0, 1)}


def ramp(time, start, width):
    return np.clip((time - start) / width, 0.0, 1.0)


def waveforms(clocks):
    """Twelve clocks, each given as (code, [(select, on, off), ...]) with times from its p2 start.

    A select's true gate passes 0.3 V exactly at 'on' and starts to fall at 'off', and its
    complement mirrors it. off = None keeps the select on into the next clock, and on = None
    turns off one left on. a and b take the clock's code 2 ns into p2.
    """
    time = np.round(np.arange(0, 12 * PERIOD + 5e-9, STEP) / STEP) * STEP
    vectors = {name: np.zeros(time.size) for name in decision.NAMES}
    vectors["vddd"][:] = VDDD
    vectors["yps"][:] = VDDD / 2
    vectors["yns"][:] = VDDD / 2
    code_before = "DN"
    for clock, (code, events) in enumerate(clocks):
        start = clock * PERIOD + P2_RISE
        vectors["p2dt"] += VDDD * (ramp(time, start - 0.1e-9, 0.2e-9) - ramp(time, clock * PERIOD + P2_FALL - 0.1e-9, 0.2e-9))
        for name, (before, after) in zip("ab", zip(CODES[code_before], CODES[code])):
            vectors[name] += VDDD * (after - before) * ramp(time, start + 2e-9, 0.2e-9)
        code_before = code
        for select, on, off in events:
            true = SELECT_TRUE[select]
            if on is not None:
                vectors[true] += VDDD * ramp(time, start + on - 0.1e-9, 0.4e-9)
            if off is not None:
                vectors[true] -= VDDD * ramp(time, start + off, 0.4e-9)
    for true, complement in decision.SELECTS.values():
        vectors[complement] = VDDD - vectors[true]
    return time, vectors


SELECT_TRUE = {name: pair[0] for name, pair in decision.SELECTS.items()}
WHOLE_P2 = P2_FALL - P2_RISE + 0.5e-9


def normal(code, delay=3e-9):
    return (code, [(code, delay, WHOLE_P2)])


def bench(**tested):
    """Extremes on even clocks (DD before the A tests, DU before the B tests), tests on odd ones."""
    clocks = []
    for clock in range(12):
        if clock % 2 == 0:
            clocks.append(normal("DD" if clock < 6 else "DU"))
        else:
            clocks.append(tested.get(f"clock{clock}", normal("DU" if clock < 6 else "DD")))
    return clocks


def results_of(clocks):
    time, vectors = waveforms(clocks)
    return decision.figures(time, vectors)


def test_right_select_after_three_ns():
    results, summary = results_of(bench())
    for result in results:
        assert result["delay"] == pytest.approx(3e-9, abs=1e-12)
        assert result["wrong"] == []
    assert [result["first"] for result in results] == ["DU"] * 3 + ["DD"] * 3
    assert [result["code"] for result in results] == ["DU"] * 3 + ["DD"] * 3
    assert summary == {"wrong_selects": 0, "undecided": 0, "p2_to_select_ns": pytest.approx(3.0, abs=1e-3)}


def test_wrong_select_first_then_right():
    clocks = bench(clock3=("DN", [("DD", 1e-9, 2e-9), ("DN", 5e-9, WHOLE_P2)]))
    results, summary = results_of(clocks)
    assert results[1]["first"] == "DD"
    assert results[1]["delay"] == pytest.approx(1e-9, abs=1e-12)
    assert results[1]["code"] == "DN"
    assert results[1]["wrong"] == ["DD"]
    assert summary["wrong_selects"] == 1
    assert summary["undecided"] == 0
    assert summary["p2_to_select_ns"] == pytest.approx(3.0, abs=1e-3)


def test_undecided_clock():
    results, summary = results_of(bench(clock9=("DN", [])))
    assert results[4]["first"] is None
    assert results[4]["delay"] is None
    assert results[4]["wrong"] == []
    assert summary["undecided"] == 1
    assert summary["wrong_selects"] == 0


def test_select_on_at_p2_start():
    # the DU select of extreme clock 6 never turns off, and clock 7 decides DN
    clocks = bench(clock7=("DN", [("DN", 4e-9, WHOLE_P2)]))
    clocks[6] = ("DU", [("DU", 3e-9, None)])
    clocks[7][1].insert(0, ("DU", None, 2e-9))
    results, summary = results_of(clocks)
    assert results[3]["first"] == "DU"
    assert results[3]["delay"] == 0
    assert results[3]["code"] == "DN"
    assert results[3]["wrong"] == ["DU"]
    assert summary["wrong_selects"] == 1


def test_previous_code_selected_with_p2():
    # The decoder selects from the stale latch state (DD of clock 0) one gate after p2dt,
    # until comparator A decides DU.
    clocks = bench(clock1=("DU", [("DD", 0.2e-9, 6e-9), ("DU", 7e-9, WHOLE_P2)]))
    results, summary = results_of(clocks)
    assert results[0]["first"] == "DD"
    assert results[0]["delay"] == pytest.approx(0.2e-9, abs=1e-12)
    assert results[0]["code"] == "DU"
    assert results[0]["wrong"] == ["DD"]
    assert summary["wrong_selects"] == 1
    assert summary["p2_to_select_ns"] == pytest.approx(3.0, abs=1e-3)


def test_previous_code_within_the_step_across_p2_start():
    # The stale select passes 0.3 V between the two samples that straddle p2 start.
    time = np.array([0.0, 9e-9, 10.4e-9, 20e-9, 30e-9])
    true = np.array([0.0, 0.0, 0.35, 1.2, 0.0])
    vectors = {"du": true, "dub": VDDD - true}
    assert decision.turn_on(time, vectors, "DU", VDDD, 10e-9, 25e-9) == pytest.approx(10.2e-9, abs=1e-15)
    assert decision.turn_on(time, vectors, "DU", VDDD, 9.2e-9, 9.25e-9) is None


def test_complement_alone_turns_a_select_on():
    time = np.array([0.0, 10e-9, 11e-9, 30e-9])
    vectors = {"dd": np.zeros(4), "ddb": np.array([VDDD, VDDD, 0.0, 0.0])}
    assert decision.turn_on(time, vectors, "DD", VDDD, 5e-9, 30e-9) == pytest.approx(10.25e-9, abs=1e-15)


def test_missing_p2_fails():
    time, vectors = waveforms(bench())
    cut = time < 11 * PERIOD
    with pytest.raises(ValueError):
        decision.figures(time[cut], {name: vector[cut] for name, vector in vectors.items()})


def test_main_reads_decision_txt(tmp_path, capsys):
    time, vectors = waveforms(bench(clock5=("DN", [("DD", 0.2e-9, 6e-9), ("DN", 7.5e-9, WHOLE_P2)])))
    benchwaves.write_wrdata(tmp_path / "decision.txt", time, *(vectors[name] for name in decision.NAMES))
    assert decision.main(["decision", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "clock 5, input 0.00 mV: DD after 0.200 ns, code DN, wrong select DD" in printed
    assert "p2_to_select_ns = 3\n" in printed
    assert "wrong_selects = 1\n" in printed
    assert "undecided = 0\n" in printed


def test_main_fails_when_no_clock_decides(tmp_path):
    clocks = bench(**{f"clock{clock}": ("DN", []) for clock in range(1, 12, 2)})
    time, vectors = waveforms(clocks)
    benchwaves.write_wrdata(tmp_path / "decision.txt", time, *(vectors[name] for name in decision.NAMES))
    assert decision.main(["decision", str(tmp_path)]) == 1

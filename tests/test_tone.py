import json
import re
import math
import os

import numpy as np
import pytest

from begam import model, params, tone, tone_doc, tone_report

VDD = 1.14


def code_table(codes, warmup, step=1e-9):
    """A wrdata table on a 1 ns grid whose code lines hold each clock's code through the clock."""
    time = np.arange(0, (warmup + len(codes) + 1) * tone.PERIOD, step)
    clock = np.minimum((time // tone.PERIOD).astype(int) - warmup, len(codes) - 1)
    padded = np.where(clock >= 0, np.asarray(codes)[np.clip(clock, 0, None)], 0)
    du = np.where(padded == 1, VDD, 0.0)
    dd = np.where(padded == -1, VDD, 0.0)
    return np.column_stack([time, du, time, dd])


def test_sample_codes_reads_each_clock():
    codes = [1, 0, -1, -1, 0, 1, 1, 0]
    table = code_table(codes, warmup=3)
    assert list(tone.sample_codes(table, VDD, len(codes), 3)) == codes


def test_sample_codes_refuses_a_line_between_the_rails():
    table = code_table([1, 0, -1, 0], warmup=0)
    table[:, 1] = np.where(table[:, 0] > 2.5 * tone.PERIOD, VDD / 2, table[:, 1])
    with pytest.raises(params.RunError, match="between the rails at clock 2"):
        tone.sample_codes(table, VDD, 4, 0)


def test_sample_codes_refuses_both_lines_high():
    table = code_table([1, 0, -1, 0], warmup=0)
    table[:, 3] = VDD
    with pytest.raises(params.RunError, match="both high"):
        tone.sample_codes(table, VDD, 4, 0)


def test_sample_codes_refuses_a_short_table():
    table = code_table([1, 0, -1, 0], warmup=0)
    with pytest.raises(params.RunError, match="does not reach"):
        tone.sample_codes(table, VDD, 8, 0)


def test_figures_known_answer():
    # a 0.5 FS tone at bin 4, its third harmonic 40 dB down and one in-band tone 60 dB down at
    # bin 31, whose lobe touches no harmonic's: SNDR 39.96 dB, SNR 60 dB, HD3 -40 dBc
    n = 4096
    k = np.arange(n)
    record = (0.5 * np.cos(2 * np.pi * 4 * k / n) + 0.005 * np.cos(2 * np.pi * 12 * k / n)
              + 0.0005 * np.cos(2 * np.pi * 31 * k / n))
    result = tone_report.figures(record, tone.tone_hz(n))
    assert result["sndr_db"] == pytest.approx(10 * math.log10(0.125 / (1.25e-5 + 1.25e-7)), abs=1e-6)
    assert result["snr_db"] == pytest.approx(60.0, abs=1e-6)
    assert result["harmonics_dbc"][3] == pytest.approx(-40.0, abs=1e-6)
    assert sorted(result["harmonics_dbc"]) == [2, 3, 4, 5, 6, 7]


def test_figures_code_shares():
    codes = np.array([1] * 1024 + [0] * 2048 + [-1] * 1024)
    codes[::7] = 0
    result = tone_report.figures(np.roll(codes, 3), tone.tone_hz(4096))
    assert result["share_du_pct"] + result["share_dn_pct"] + result["share_dd_pct"] == pytest.approx(100)
    assert result["share_du_pct"] == pytest.approx(100 * np.mean(codes == 1))


def write_setting(folder, text):
    with open(os.path.join(folder, "tone.setting"), "w") as handle:
        handle.write(text)


def test_read_setting_known_answer(tmp_path):
    write_setting(tmp_path, "corner = slow\ndbfs = -20\nclocks = 4096\nwarmup = 32\ntone_hz = 2500\n")
    setting = tone_report.read_setting(str(tmp_path))
    assert setting == {"corner": "slow", "dbfs": -20.0, "clocks": 4096, "warmup": 32, "tone_hz": 2500.0}


@pytest.mark.parametrize("text", ["corner = slow\ndbfs = -3\nclocks = 4096\nwarmup = 32\n",
                                  "corner = slow\ndbfs -3\nclocks = 4096\nwarmup = 32\ntone_hz = 2500\n"])
def test_read_setting_refuses_a_missing_or_garbled_line(tmp_path, text):
    write_setting(tmp_path, text)
    with pytest.raises(tone_report.ReportError):
        tone_report.read_setting(str(tmp_path))


def test_aligned_phase_is_the_phase_at_the_first_sample():
    setting = {"warmup": 32, "tone_hz": 2500.0}
    t = 32 * tone.PERIOD + tone.SAMPLE_AT
    assert tone_report.aligned_phase(setting) == pytest.approx(2 * math.pi * 2500.0 * t)
    assert tone_report.phases(setting, 4)[1] == pytest.approx(tone_report.aligned_phase(setting) + math.pi / 2)


def test_variant_changes_one_parameter(tmp_path):
    source = tmp_path / "p.svh"
    source.write_text("localparam real LEAK1 = 0.999;\nlocalparam real LEAK2 = 0.998;\n")
    value = tone_report.variant(str(source), str(tmp_path / "v.svh"), "LEAK2", lambda v: 1 - 2 * (1 - v))
    assert value == pytest.approx(0.996)
    assert (tmp_path / "v.svh").read_text() == "localparam real LEAK1 = 0.999;\nlocalparam real LEAK2 = 0.996;\n"
    with pytest.raises(tone_report.ReportError):
        tone_report.variant(str(source), str(tmp_path / "w.svh"), "TH_HIGH", lambda v: v / 2)


def test_outside_needs_every_run_outside():
    band = {name: (0.0, 1.0) for name in tone_report.FIGURES}
    runs = [{name: 0.5 for name in tone_report.FIGURES}, {name: 0.5 for name in tone_report.FIGURES}]
    runs[0]["sndr_db"] = runs[1]["sndr_db"] = 2.0
    runs[0]["snr_db"] = 2.0
    runs[0]["share_dn_pct"] = -1.0
    runs[1]["share_dn_pct"] = 3.0
    assert tone_report.outside(runs, band) == ["sndr_db", "share_dn_pct"]


def make_run(root, name, run_name, files):
    run = os.path.join(root, name, "spec", "tone", run_name)
    os.makedirs(os.path.join(run, "transistors"))
    for path, text in files.items():
        with open(os.path.join(run, path), "w") as handle:
            handle.write(text)
    return run


def test_tone_doc_gives_where_a_run_stopped(tmp_path):
    make_run(str(tmp_path), "slow_-20dBFS", "slow_dbfs_-20.0", {
        "tone.commit": "abc1234\n",
        "command.log": "tone failed: the tone run stopped in x: doAnalyses: TRAN:  Timestep too small\n",
        "transistors/run.log": " Reference value :  1.0e-07 Reference value :  1.46e-04"
                               "doAnalyses: TRAN:  Timestep too small; time = 0.000146, timestep = 1.25e-20: trouble with node \"vcm\"\n"})
    entries = tone_doc.runs(str(tmp_path))
    assert entries[0]["status"] == "stopped"
    text = tone_doc.document(entries, "build/tone")
    assert text.startswith("<!-- Generated by begam/tone_doc.py")
    assert "make tone CORNER=slow LEVEL=-20" in text and "abc1234" in text
    assert "146.0 us, clock 373" in text
    assert 'ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000146' in text


def test_tone_doc_gives_the_figures_of_a_finished_run(tmp_path):
    figures = {"sndr_db": 70.0, "snr_db": 72.0, "amplitude_fs": 0.7, "harmonics_dbc": {"2": -80.0, "3": -70.0},
               "share_du_pct": 26.0, "share_dn_pct": 48.0, "share_dd_pct": 26.0}
    band = {name: [60.0, 80.0] for name in ("sndr_db", "snr_db")}
    band.update({name: [20.0, 30.0] for name in ("share_du_pct", "share_dd_pct")})
    band["share_dn_pct"] = [49.0, 50.0]
    result = {"setting": {"corner": "tt", "dbfs": -3.0, "clocks": 4096, "warmup": 32, "tone_hz": 2500.0},
              "transistors": figures, "model_aligned": figures, "model_spread": band,
              "transistors_within": {"sndr_db": True, "snr_db": True, "share_du_pct": True,
                                     "share_dn_pct": False, "share_dd_pct": True},
              "wrong_models": {"th_high_halved": {"spread": band, "outside": ["share_dn_pct"]},
                               "leak2_doubled": {"spread": band, "outside": []}}}
    make_run(str(tmp_path), "tt_-3dBFS", "tt_dbfs_-3.0", {"tone.commit": "abc1234\n",
                                                         "tone.json": json.dumps(result)})
    text = tone_doc.document(tone_doc.runs(str(tmp_path)), "build/tone")
    assert "| DN share (%) | 48.00 | 48.00 | 49.00 .. 50.00 | NO (miss) |" in text
    assert "- tt, -3 dBFS: DN share (%) outside the model's spread." in text
    assert "Wrong model th_high_halved: every phase lands outside the model's spread in DN share (%)" in text
    assert "Wrong model leak2_doubled: inside" in text


def test_tone_doc_keeps_two_runs_of_one_tone_apart_with_their_solver_lines(tmp_path):
    stopped = "tone failed: the tone run stopped in x: doAnalyses: TRAN:  Timestep too small\n"
    for name, option in (("fast_-3dBFS", "option reltol=3e-3 method=gear"),
                         ("fast_-3dBFS_b", "option reltol=5e-3 method=gear")):
        run = make_run(str(tmp_path), name, "fast_dbfs_-3.0", {
            "tone.commit": "abc1234\n", "command.log": stopped,
            "transistors/run.log": " Reference value :  1.0e-07\n"})
        with open(os.path.join(run, "transistors", "tone.sp"), "w") as handle:
            handle.write(f"* a comment on option lines\n.options klu\n.option cshunt=1e-17\n.control\n{option}\n.endc\n")
    entries = tone_doc.runs(str(tmp_path))
    assert [e["trial"] for e in entries] == ["", "b"]
    text = tone_doc.document(entries, "build/tone")
    assert "## fast, -3 dBFS\n" in text and "## fast, -3 dBFS, run b\n" in text
    assert "Solver: `.options klu`; `.option cshunt=1e-17`; `option reltol=5e-3 method=gear`." in text
    assert "- fast, -3 dBFS, run b: no figures (stopped)." in text
    assert tone_doc.folder_setting("fast_-3dBFS_b") == ("fast", "-3", "b")
    assert tone_doc.folder_setting("fast-3dBFS") is None


def test_tone_doc_fails_without_runs(tmp_path):
    with pytest.raises(tone_doc.DocError):
        tone_doc.runs(str(tmp_path))


def test_report_holds_the_model_own_codes_within_its_spread(tmp_path):
    # the aligned model run fed back as the transistor record: equal to the aligned model, inside
    # the spread in every figure, and the halved threshold lands outside it
    values = {"B": 0.5, "A2": 0.5, "LEAK1": 0.999, "LEAK2": 0.999, "GAIN_U": 1 / 3, "GAIN_X1": 2 / 3,
              "GAIN_X2": 4 / 3, "STROBE": 0.0, "ADDER_OFF": 0.0, "INT1_OFF": 0.0,
              "TH_HIGH": 1 / 6, "TH_LOW": -1 / 6, "NOISE_RMS": 0.0, "X1_LIMIT": 1e9, "X2_LIMIT": 1e9}
    folder = str(tmp_path)
    params.write_parameters(os.path.join(folder, "begam_params.svh"), values, {},
                            {"SIGNOFF_CORNER": "test", "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "0"})
    write_setting(folder, "corner = test\ndbfs = -3\nclocks = 4096\nwarmup = 32\ntone_hz = 2500\n")
    setting = tone_report.read_setting(folder)
    image = model.build(os.path.join(folder, "begam_params.svh"), os.path.join(folder, "own"))
    codes, _ = model.run(image, os.path.join(folder, "own"), "own", amplitude=10 ** (-3 / 20), clocks=4096,
                         warmup=tone_report.MODEL_WARMUP, noise=False,
                         phase=tone_report.aligned_phase(setting), tone_hz=2500.0)
    tone.write_codes(os.path.join(folder, "tone.codes"), codes)
    result = tone_report.report(folder)
    assert result["transistors"] == result["model_aligned"]
    assert all(result["transistors_within"].values())
    assert result["wrong_models"]["th_high_halved"]["outside"]


def test_segments_end_late_in_p2_and_cover_every_clock():
    period, check = tone.PERIOD, tone.CHECK_AT
    parts = tone.segments(40, 10)
    assert [(first, last) for _, _, first, last in parts] == [(0, 9), (10, 19), (20, 29), (30, 39)]
    assert parts[0][0] == 0.0 and parts[-1][1] == pytest.approx(40 * period)
    assert parts[1][0] == pytest.approx(9 * period + check)
    for (_, stop, _, _), (start, _, _, _) in zip(parts, parts[1:]):
        assert start == stop
    assert [(f, l) for _, _, f, l in tone.segments(7, 10)] == [(0, 6)]
    with pytest.raises(params.RunError):
        tone.segments(7, 0)


def write_raw(path, names, table):
    header = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n"
              + "".join(f"\t{i}\t{name}\t{kind}\n" for i, (name, kind) in enumerate(names)) + "Binary:\n")
    with open(path, "wb") as handle:
        handle.write(header.encode())
        handle.write(np.asarray(table, dtype="<f8").tobytes())


def test_raw_rows_reads_node_voltages_at_the_nearest_points(tmp_path):
    names = [("time", "time"), ("v(a)", "voltage"), ("b", "voltage"), ("n.x1.m1#gp", "voltage"),
             ("i(v1)", "current")]
    table = [[0.0, 1.0, 2.0, 3.0, 4.0], [1e-9, 1.5, 2.5, 3.5, 4.5], [3e-9, 1.75, 2.75, 3.75, 4.75]]
    path = str(tmp_path / "s.raw")
    write_raw(path, names, table)
    rows = tone.raw_rows(path, [3e-9, 1.2e-9])
    assert rows[0] == (3e-9, {"a": 1.75, "b": 2.75})
    assert rows[1] == (1e-9, {"a": 1.5, "b": 2.5})
    write_raw(path, names + [("afall", "notype")], [row + [0.0] for row in table])
    with pytest.raises(params.RunError, match="not a waveform"):
        tone.raw_rows(path, [0.0])
    with open(path, "rb") as handle:
        short = handle.read()[:-8]
    with open(path, "wb") as handle:
        handle.write(short)
    with pytest.raises(params.RunError):
        tone.raw_rows(path, [0.0])


def test_deck_of_a_later_segment_starts_from_its_state():
    whole = tone.deck(-3.0, 32, 8)
    assert "\nsave all" not in whole and "state.raw" not in whole and "* the segment's start" not in whole
    assert "bench_phases shift={tshift}" in whole and "tshift=0 " not in whole
    assert re.search(r"tstop=1\.5625e-05 tshift=0$", whole, re.M)
    part = tone.deck(-3.0, 32, 8, start=4e-6, stop=8e-6, state={"xdut.x1p": 0.61, "ips": 0.6})
    assert re.search(r"tstop=4e-06 tshift=4e-06$", part, re.M)
    ic = part.index(".ic v(ips)=0.6\n.ic v(xdut.x1p)=0.61\n")
    assert ic < part.index("\n.tran ") and ic > part.index("bench_phases shift={tshift}")
    assert "\nsave all\n" in part and "\nrun\nset filetype=binary\nwrite state.raw all\n" in part


def test_a_stopped_segment_runs_again_from_a_clock_before(tmp_path, monkeypatch):
    calls = []

    def run_deck(sub, env, body):
        at = float(re.search(r"tshift=(\S+)$", body, re.M).group(1))
        calls.append((os.path.basename(sub), at))
        os.makedirs(sub, exist_ok=True)
        open(os.path.join(sub, "state.raw"), "w").close()
        if os.path.basename(sub) == "segment_001" and len([c for c in calls if c[0] == "segment_001"]) == 1:
            raise tone.Stopped("the tone run stopped: timestep too small")
        return "vdd_v = 1.14\n"

    def segment_codes(sub, text, first, last, start):
        return [k % 3 - 1 for k in range(first, last + 1)]

    def raw_rows(path, times):
        return [(t, {"n": 0.5}) for t in times]

    monkeypatch.setattr(tone, "run_deck", run_deck)
    monkeypatch.setattr(tone, "segment_codes", segment_codes)
    monkeypatch.setattr(tone, "raw_rows", raw_rows)
    codes = tone.transistor_run(str(tmp_path), {}, -3.0, 24, 6, segment=10)
    assert list(codes) == [k % 3 - 1 for k in range(6, 30)]
    restarts = [at for name, at in calls if name == "segment_001"]
    assert restarts == [pytest.approx(9 * tone.PERIOD + tone.CHECK_AT),
                        pytest.approx(8 * tone.PERIOD + tone.CHECK_AT)]
    text = (tmp_path / "segments.log").read_text()
    assert text.startswith("3 segments of up to 10 clocks\n")
    assert "segment 1: the tone run stopped" in text and "segment 1: ran from 1 clock(s) before its start" in text


def test_tone_doc_reads_a_run_in_segments(tmp_path):
    run = make_run(str(tmp_path), "fast_-3dBFS", "fast_dbfs_-3.0", {
        "tone.commit": "abc1234\n",
        "command.log": "tone failed: the tone run stopped in x: timestep too small\n",
        "transistors/segments.log": "3 segments of up to 64 clocks\nsegment 1: the tone run stopped in /x/segment_001: timestep too small\n"})
    for number, (shift, reached) in enumerate(((0, "2.0e-05"), (2.5e-05, "1.0e-06"))):
        part = os.path.join(run, "transistors", f"segment_{number:03d}")
        os.makedirs(part)
        with open(os.path.join(part, "tone.sp"), "w") as handle:
            handle.write(f".param amp=0.7 ftone=2500 tstop=1e-05 tshift={shift}\n.control\noption reltol=3e-3 method=trap\n")
        with open(os.path.join(part, "run.log"), "w") as handle:
            handle.write(f" Reference value :  {reached}\n")
    entry = tone_doc.runs(str(tmp_path))[0]
    assert entry["reached_s"] == pytest.approx(2.6e-05)
    text = tone_doc.document([entry], "build/tone")
    assert "Solver: `option reltol=3e-3 method=trap`." in text
    assert "Segments (begam.tone): 3 segments of up to 64 clocks; segment 1: the tone run stopped: timestep too small." in text
    assert "26.0 us, clock 66" in text

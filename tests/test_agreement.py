import numpy as np
import pytest

from begam import agreement, model, params

WINDOW = agreement.WINDOW
FIRST_CLOCK = agreement.WARMUP

# patterns of eight codes and their means
PLUS_QUARTER = [1, 1, 1, 0, -1, 0, 0, 0]
PLUS_EIGHTH = [0, 1, 0, 0, 0, 0, 0, 0]
MINUS_EIGHTH = [-1, 0, 0, 0, 0, 0, 0, 0]
MEANS = {"plus_quarter": 0.25, "plus_eighth": 0.125, "minus_eighth": -0.125}
PATTERNS = {"plus_quarter": PLUS_QUARTER, "plus_eighth": PLUS_EIGHTH, "minus_eighth": MINUS_EIGHTH}


def codes(pattern):
    return np.array(pattern * (WINDOW // len(pattern)))


def log_lines(transistor_codes, input_fs="0.0625", x1="0.21", x2="-0.13"):
    lines = ["Circuit: * begam model_agreement, model parameters at tt", "",
             "vdd_v               =  1.200000e+00", "level_v             =  7.500000e-02",
             f"input_fs = {input_fs}",
             "x1_start            =  2.100000e-01", "x2_start            =  -1.300000e-01",
             f"x1_start_fs = {x1}", f"x2_start_fs = {x2}"]
    for k, code in enumerate(transistor_codes, FIRST_CLOCK):
        lines += ["du_k                =  1.200000e+00", "dd_k                =  0.000000e+00",
                  f"clock {k} code {code}"]
    return lines


def log(transistor_codes, **values):
    return "\n".join(log_lines(transistor_codes, **values)) + "\n"


# known answers

def test_log_gives_codes_input_and_states():
    run = agreement.parse_transistor_log(log(codes(PLUS_QUARTER)))
    assert run["codes"].tolist() == codes(PLUS_QUARTER).tolist()
    assert run["input_fs"] == 0.0625
    assert run["x1"] == 0.21
    assert run["x2"] == -0.13


@pytest.mark.parametrize("transistor, model_pattern, difference, same", [
    ("plus_quarter", "minus_eighth", 0.375, 128),
    ("minus_eighth", "plus_quarter", 0.375, 128),
    ("plus_quarter", "plus_eighth", 0.125, 160),
    ("plus_eighth", "plus_quarter", 0.125, 160),
])
def test_known_figures(transistor, model_pattern, difference, same):
    row = agreement.figures(codes(PATTERNS[transistor]), codes(PATTERNS[model_pattern]))
    assert row["transistor_mean_fs"] == MEANS[transistor]
    assert row["model_mean_fs"] == MEANS[model_pattern]
    assert row["mean_difference_fs"] == pytest.approx(difference, abs=1e-12)
    assert row["same_codes"] == same


def test_equal_means_of_different_sequences():
    row = agreement.figures(codes([1, 1, -1, -1]), codes([1, -1, 1, -1]))
    assert row["transistor_mean_fs"] == 0.0
    assert row["model_mean_fs"] == 0.0
    assert row["mean_difference_fs"] == 0.0
    assert row["same_codes"] == 128


def test_log_to_figures():
    run = agreement.parse_transistor_log(log(codes(MINUS_EIGHTH)))
    row = agreement.figures(run["codes"], codes(PLUS_EIGHTH))
    assert row["transistor_mean_fs"] == -0.125
    assert row["model_mean_fs"] == 0.125
    assert row["mean_difference_fs"] == pytest.approx(0.25, abs=1e-12)
    assert row["same_codes"] == 192


# the command with ngspice, the parameters and the model stood in for

@pytest.fixture
def command(monkeypatch, tmp_path):
    calls = {}

    def run_model(image, folder, name, **options):
        calls["model"] = options
        return calls["model_codes"], None

    monkeypatch.setenv("SIGNOFF_LEVEL", "0.0625")
    monkeypatch.setattr(params, "environment", lambda: {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "core.spice")})
    monkeypatch.setattr(params, "run_ngspice", lambda folder, deck: calls["log"])
    monkeypatch.setattr(params, "shared_parameters", lambda env: ({}, {}, str(tmp_path / "blocks-key")))
    monkeypatch.setattr(params, "write_parameters", lambda path, values, notes, env: None)
    monkeypatch.setattr(model, "build", lambda path, folder: "image")
    monkeypatch.setattr(model, "run", run_model)
    calls["deck"] = tmp_path / "transistors" / "model_agreement.sp"
    return calls


def test_command_prints_the_row(command, capsys):
    command["log"] = log(codes(PLUS_QUARTER))
    command["model_codes"] = codes(MINUS_EIGHTH)
    assert agreement.main(["agreement"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "x1_start_fs = 0.21000",
        "x2_start_fs = -0.13000",
        "transistor_mean_fs = 0.25000",
        "model_mean_fs = -0.12500",
        "same_codes = 128",
        "mean_difference_fs = 0.37500",
    ]
    assert ".param level=0.0625" in command["deck"].read_text().splitlines()
    assert command["model"] == {"level": 0.0625, "clocks": WINDOW, "warmup": 0, "noise": False,
                                "start": (0.21, -0.13)}


def test_command_fails_on_a_broken_log(command, capsys):
    command["log"] = log(codes(PLUS_QUARTER)[:-1])
    command["model_codes"] = codes(MINUS_EIGHTH)
    assert agreement.main(["agreement"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("model_agreement failed:")


def test_command_fails_on_short_model_codes(command, capsys):
    command["log"] = log(codes(PLUS_QUARTER))
    command["model_codes"] = codes(MINUS_EIGHTH)[:-1]
    assert agreement.main(["agreement"]) == 1
    assert capsys.readouterr().out == ""


# broken logs

def without(lines, text):
    assert text in lines
    return [line for line in lines if line != text]


def replaced(lines, old, new):
    assert old in lines
    return [new if line == old else line for line in lines]


def repeated(lines, text):
    assert text in lines
    index = lines.index(text)
    return lines[:index + 1] + [text] + lines[index + 1:]


def swapped(lines, first, second):
    lines = replaced(lines, first, "swap")
    lines = replaced(lines, second, first)
    return replaced(lines, "swap", second)


BASE = log_lines(codes(PLUS_QUARTER))
BROKEN = {
    "missing_clock": without(BASE, "clock 97 code 1"),
    "missing_first_clock": without(BASE, "clock 16 code 1"),
    "missing_last_clock": without(BASE, "clock 271 code 0"),
    "repeated_clock": repeated(BASE, "clock 97 code 1"),
    "clocks_out_of_order": swapped(BASE, "clock 97 code 1", "clock 98 code 1"),
    "warm_up_clock": ["clock 15 code 0"] + BASE,
    "clock_past_the_window": BASE + ["clock 272 code 0"],
    "code_of_2": replaced(BASE, "clock 97 code 1", "clock 97 code 2"),
    "code_of_minus_2": replaced(BASE, "clock 97 code 1", "clock 97 code -2"),
    "fractional_code": replaced(BASE, "clock 97 code 1", "clock 97 code 0.5"),
    "code_nan": replaced(BASE, "clock 97 code 1", "clock 97 code nan"),
    "code_missing": replaced(BASE, "clock 97 code 1", "clock 97 code"),
    "missing_x1_start": without(BASE, "x1_start_fs = 0.21"),
    "missing_x2_start": without(BASE, "x2_start_fs = -0.13"),
    "missing_input": without(BASE, "input_fs = 0.0625"),
    "x1_start_nan": replaced(BASE, "x1_start_fs = 0.21", "x1_start_fs = nan"),
    "x1_start_text": replaced(BASE, "x1_start_fs = 0.21", "x1_start_fs = volts"),
    "x2_start_infinite": replaced(BASE, "x2_start_fs = -0.13", "x2_start_fs = -inf"),
    "input_text": replaced(BASE, "input_fs = 0.0625", "input_fs = level_fs"),
    "no_clocks": [line for line in BASE if not line.startswith("clock ")],
    "empty": [],
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_log_fails(name):
    with pytest.raises((params.RunError, ValueError)):
        agreement.parse_transistor_log("\n".join(BROKEN[name]) + "\n")


@pytest.mark.parametrize("transistor, model_codes", [
    (codes(PLUS_QUARTER), codes(MINUS_EIGHTH)[:-1]),
    (codes(PLUS_QUARTER)[:-1], codes(MINUS_EIGHTH)),
    (codes(PLUS_QUARTER), np.append(codes(MINUS_EIGHTH), 0)),
    (codes(PLUS_QUARTER), np.array([])),
    (codes(PLUS_QUARTER), np.where(codes(MINUS_EIGHTH) == -1, 2, 0)),
    (np.where(codes(PLUS_QUARTER) == -1, -2, 0), codes(MINUS_EIGHTH)),
], ids=["short_model", "short_transistor", "long_model", "no_model", "model_code_of_2", "transistor_code_of_minus_2"])
def test_broken_codes_fail(transistor, model_codes):
    with pytest.raises((params.RunError, ValueError)):
        agreement.figures(transistor, model_codes)

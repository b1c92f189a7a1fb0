import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("watch", os.path.join(ROOT, "scripts", "watch.py"))
watch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(watch)


def test_state_of_a_log():
    assert watch.state("x\nNote: Simulation executed from .control section\n") == "ended"
    assert watch.state("doAnalyses: TRAN:  Timestep too small; timestep too small\n") == "stopped"
    assert watch.state("Reference value :  1.0e-06\n") is None


def test_a_line_for_each_run_once(tmp_path, capsys):
    runs = tmp_path / "spec" / "modulator"
    for name in ("tt_level_0.0", "tt_level_0.5"):
        (runs / name).mkdir(parents=True)
    seen = watch.Watch(str(tmp_path))
    (runs / "tt_level_0.0" / "run.log").write_text("Note: Simulation executed from .control section\n")
    (runs / "tt_level_0.5" / "run.log").write_text("Reference value :  1.0e-06\n")
    seen.poll()
    seen.poll()
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and "modulator/tt_level_0.0 ended (1 runs ended)" in out[0]


def test_the_command_status_passes_through(tmp_path):
    assert watch.main(["watch.py", str(tmp_path), "--", "sh", "-c", "exit 3"]) == 3


def test_a_leftover_log_is_not_reported(tmp_path, capsys):
    runs = tmp_path / "spec" / "modulator" / "tt_level_0.0"
    runs.mkdir(parents=True)
    (runs / "run.log").write_text("Note: Simulation executed from .control section\n")
    seen = watch.Watch(str(tmp_path))
    seen.poll()
    assert capsys.readouterr().out == ""

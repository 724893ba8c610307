"""A run that stops on its step runs again with the next largest step."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from mazlib import bench  # noqa: E402


def runner(log, outcomes):
    """run(step) that writes log and fails or passes as outcomes says, step by step."""
    tried = []

    def run(step):
        tried.append(step)
        kind = outcomes[len(tried) - 1]
        if kind == "stop":
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.1e-09\n")
            raise bench.BenchError("ngspice failed on lane.sp: timestep too small")
        if kind == "other":
            log.write_text("Error: no such vector\n")
            raise bench.BenchError("ngspice failed on lane.sp: no such vector")
        log.write_text(f"ran at {step}\n")
        return f"ran at {step}"
    return run, tried


def test_a_stop_runs_again_with_the_next_step_and_keeps_its_log(tmp_path):
    log = tmp_path / "lane.log"
    run, tried = runner(log, ["stop", "ok"])
    step, text = bench.run_with_retries([5e-12, 4e-12, 2e-12], run, log, "lane")
    assert tried == [5e-12, 4e-12] and step == 4e-12 and text == "ran at 4e-12"
    assert "Timestep too small" in (tmp_path / "lane_step_5ps.log").read_text()
    assert log.read_text() == "ran at 4e-12\n"


def test_a_stop_seen_only_in_the_log_also_retries(tmp_path):
    log = tmp_path / "op.log"

    def run(step):
        if step == 5e-12:
            log.write_text("Timestep too small\n")
            raise bench.BenchError("ngspice exited 1 on op.sp")
        return "ok"
    assert bench.run_with_retries([5e-12, 2e-12], run, log, "converter_op") == (2e-12, "ok")
    assert (tmp_path / "op_step_5ps.log").is_file()


def test_a_stop_at_the_last_step_fails(tmp_path):
    log = tmp_path / "lane.log"
    run, tried = runner(log, ["stop", "stop"])
    with pytest.raises(bench.BenchError):
        bench.run_with_retries([5e-12, 2e-12], run, log, "lane")
    assert tried == [5e-12, 2e-12]


def test_another_failure_is_not_retried(tmp_path):
    log = tmp_path / "lane.log"
    run, tried = runner(log, ["other", "ok"])
    with pytest.raises(bench.BenchError):
        bench.run_with_retries([5e-12, 2e-12], run, log, "lane")
    assert tried == [5e-12]


@pytest.mark.parametrize("steps", [[], [5e-12, 0.0], [-2e-12]])
def test_missing_or_garbled_steps_fail(tmp_path, steps):
    with pytest.raises(ValueError):
        bench.run_with_retries(steps, lambda step: "ok", tmp_path / "lane.log", "lane")

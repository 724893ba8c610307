"""Sampler codes from the logic on the lane model."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

import find_codes as script
import logic

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
SCRIPT = ROOT / "benches" / "find_codes.py"


def ideal_code(path):
    # Return the code whose threshold lies nearest the chain offset
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            values[fields[0]] = float(fields[1])
    offset = values["offset_v"]
    return min(range(128), key=lambda code: abs(values[f"dac_threshold_v_{code}"] - offset))


def find_codes(params, rundir):
    result = subprocess.run([sys.executable, str(SCRIPT), str(params), "--rundir", str(rundir)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr[-3000:])
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", result.stdout, re.MULTILINE)}
    return result, figures


@pytest.fixture(scope="module")
def rundir(tmp_path_factory):
    return tmp_path_factory.mktemp("find_codes")


def test_codes_near_the_ideal_code(rundir):
    result, figures = find_codes(PARAMS, rundir / "run")
    assert result.returncode == 0, "find_codes did not build, run or reach cal_done"
    ideal = ideal_code(PARAMS)
    codes = [figures[f"code{s}"] for s in range(6)]
    print(f"find codes: {codes}, ideal {ideal}")
    assert figures["codes_found"] == 6
    assert all(abs(code - ideal) <= 2 for code in codes)


def test_garbled_parameter_file_fails(rundir):
    text = PARAMS.read_text().replace("pole_q ", "pole_q 0.45 ")
    garbled = rundir / "garbled.txt"
    garbled.write_text(text)
    result, figures = find_codes(garbled, rundir / "run")
    assert result.returncode != 0
    assert "codes_found" not in figures
    assert "model parameters" in result.stdout + result.stderr


def test_shortfall_names_the_count():
    assert script.shortfall(6, 6) is None
    assert script.shortfall(4, 3) is None
    message = script.shortfall(3, 6)
    print(f"find codes: {message}")
    assert message == "the logic found 3 of 6 codes, fewer than the 6 required"


@pytest.mark.parametrize("count", ["0", "7", "six"])
def test_require_outside_the_samplers_is_refused(tmp_path, count):
    rundir = tmp_path / "run"
    result = subprocess.run([sys.executable, str(SCRIPT), str(PARAMS), "--rundir", str(rundir), "--require", count],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert "--require" in result.stderr
    assert not rundir.exists()


def test_each_run_builds_the_logic_in_its_own_folder(tmp_path, monkeypatch):
    builds = []

    def fake_run(command, rundir, log_name):
        builds.append((command, rundir))
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(logic, "run", fake_run)
    folders = [tmp_path / "one", tmp_path / "two"]
    for folder in folders:
        assert logic.build_verilator(folder) == folder / "obj" / "logic_bench"
    assert [rundir for _, rundir in builds] == folders
    for (command, _), folder in zip(builds, folders):
        assert command[command.index("-Mdir") + 1] == folder / "obj"


def test_a_failed_logic_build_fails(tmp_path, monkeypatch):

    def failing_run(command, rundir, log_name):
        return subprocess.CompletedProcess(command, 1, "", "error")

    monkeypatch.setattr(logic, "run", failing_run)
    with pytest.raises(logic.BenchError):
        logic.build_verilator(tmp_path)

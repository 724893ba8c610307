"""Logic bench on a planted checker fault."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "checker_lock_stuck.patch"
FIGURES = ("failures", "cases", "timeout_flagged", "reset_unknown_outputs")


def figures(output):
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", output, re.MULTILINE))
    return {name: int(value) for name, value in found.items()}


def test_bench_catches_stuck_lock(tmp_path):
    # Copy what the bench builds and plant the fault
    copy = tmp_path / "copy"
    for folder in ("benches", "rtl", "tb", "model"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "model_params.txt", copy / "tests" / "cases")
    patch = shutil.which("patch")
    assert patch, "patch is not installed"
    patched = subprocess.run([patch, "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, f"the fault patch does not apply: {patched.stdout}{patched.stderr}"

    # Run the bench on the copy, which reports failing cases in its figures
    print("logic bench: running on a checker whose lock never drops", flush=True)
    result = subprocess.run([sys.executable, "benches/logic.py", "--rundir", str(tmp_path / "run")],
                            cwd=copy, capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0, "the bench did not build, run or print its figures"
    found = figures(result.stdout)
    assert all(name in found for name in FIGURES), f"figures missing from {found}"
    assert found["failures"] > 0
    assert "FAIL case 7: lock drops on an all-zero stream" in result.stdout

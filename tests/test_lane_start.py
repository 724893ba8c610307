"""The lane's start check, on a lane deck started cold."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
from mazlib import bench  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "lane_cold_start.patch"


def test_cold_lane_fails_its_start_check(tmp_path):
    # Copy the parts the lane bench reads and plant the cold start
    copy = tmp_path / "project"
    for folder in ("benches", "circuits", "channel"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)

    # Run a short lane, outside signoff
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    print("running the cold lane, about two CPU minutes", file=sys.stderr)
    result = subprocess.run(
        [sys.executable, "benches/lane.py", "--corner", "typical", "--rundir", str(tmp_path / "run"),
         "--bits", "64", "--code", "64"],
        cwd=copy, env=env, capture_output=True, text=True)
    assert result.returncode == 1, result.stderr[-2000:]
    assert "not settled before the first compared bit" in result.stderr, result.stderr[-2000:]

    # The offset loops' integrators are far from their solved level
    assert bench.parse_measure(result.stdout, "start_integrator_mv") > lane.INTEGRATOR_LIMIT * 1e3

"""Logic benches, lint and synthesis check."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULT = Path("tests/faults/select_reset_missing.patch")

# Each unit bench with the testbench files it needs beside rtl/
UNIT_BENCHES = {
    "prbs_checker_tb": ["tb/unit/prbs_checker_tb.sv"],
    "registers_tb": ["tb/unit/registers_tb.sv"],
    "sequencer_tb": ["tb/unit/sequencer_tb.sv"],
    "offset_cal_tb": ["tb/unit/lane_standin.sv", "tb/unit/offset_cal_tb.sv"],
    "margin_scan_tb": ["tb/unit/margin_scan_tb.sv"],
    "mazvote_logic_tb": ["tb/unit/lane_standin.sv", "tb/unit/mazvote_logic_tb.sv"],
}


def tool(name):
    # Fail, never skip, when a tool is missing
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def rtl_sources(root):
    sources = sorted(str(path.relative_to(root)) for path in (root / "rtl").glob("*.sv"))
    assert sources, f"no rtl/*.sv under {root}"
    return sources


def run(command, cwd):
    print("running", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr)
    return result


def simulate(top, bench_files, work, root=ROOT):
    # Compile with Icarus and run the bench
    image = work / f"{top}.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-o", str(image), "-s", top,
                    *rtl_sources(root), *bench_files], root)
    assert compiled.returncode == 0, f"{top} does not compile"
    return run([tool("vvp"), "-n", str(image)], root)


def unknown_outputs(output):
    found = re.search(r"^reset_unknown_outputs = (\d+)$", output, re.MULTILINE)
    assert found, "the reset test printed no count"
    return int(found.group(1))


@pytest.mark.parametrize("top", sorted(UNIT_BENCHES))
def test_unit_bench(top, tmp_path):
    result = simulate(top, UNIT_BENCHES[top], tmp_path)
    name = top.removesuffix("_tb")
    assert f"{name}_failures = 0" in result.stdout, f"{top} reported failures or did not finish"
    assert result.returncode == 0


def test_reset_outputs_known(tmp_path):
    result = simulate("reset_tb", ["tb/reset/reset_tb.sv"], tmp_path)
    assert unknown_outputs(result.stdout) == 0
    assert result.returncode == 0


def test_reset_test_catches_missing_reset(tmp_path):
    # Plant the fault in a copy and expect the reset test to fail on it
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tb", copy / "tb")
    patched = run([tool("patch"), "-p1", "-i", str(ROOT / FAULT)], copy)
    assert patched.returncode == 0, "the fault patch does not apply"
    result = simulate("reset_tb", ["tb/reset/reset_tb.sv"], tmp_path, root=copy)
    assert unknown_outputs(result.stdout) > 0
    assert result.returncode != 0


def test_lint():
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "mazvote_logic",
                  *rtl_sources(ROOT)], ROOT)
    assert result.returncode == 0
    assert "%Warning" not in result.stderr


def test_synthesis():
    # Synthesise the top, fail on any latch or error, and report the cells
    result = run([tool("yosys"), "-q", "-s", "tb/synth_check.ys"], ROOT)
    assert result.returncode == 0
    found = re.search(r"^\s*(\d+)\s+cells$|Number of cells:\s*(\d+)", result.stdout, re.MULTILINE)
    assert found, "yosys printed no cell count"
    cells = int(found.group(1) or found.group(2))
    print(f"synth_cells = {cells}")
    assert cells > 0

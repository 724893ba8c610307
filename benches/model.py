#!/usr/bin/env python3
"""Model bench: fit and budget at one corner"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mazlib import MeasurementError, bench  # noqa: E402

CELLS = ["input_pad", "tia", "postamp", "offset_loop", "sampler", "threshold_dac", "clock_buffer", "demux2"]

# Budget figures relayed as the model's own
BUDGET_FIGURES = ("noise_input_ua_rms", "eye_height_mv", "sub_error_rate_log10", "voted_error_rate_log10",
                  "sensitivity_uapp")
FIT_FIGURES = ("model_error_pct",)


def run_step(name, command, env):
    """Run one step of the bench and return its output; a failed step fails the bench."""
    print(f"model bench: {name}", file=sys.stderr, flush=True)
    result = subprocess.run(command, env=env, cwd=bench.ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        tail = result.stderr.strip().splitlines()[-1] if result.stderr.strip() else ""
        raise bench.BenchError(f"{name} failed: {tail}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    args = parser.parse_args()

    # Run folder and corner as the other command benches take them
    _, _, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
    fit_folder = folder / "model_fit"
    fit_folder.mkdir(parents=True, exist_ok=True)

    # Fit the sub-receiver at this corner
    env = dict(os.environ)
    command = [sys.executable, str(bench.ROOT / "benches" / "model_fit.py")]
    if env.get("SIGNOFF_DIR"):
        env["SIGNOFF_DIR"] = str(fit_folder)
    else:
        command += ["--corner", corner, "--rundir", str(fit_folder)]
    fit = run_step("fit", command, env)
    params = fit_folder / "model_params.txt"
    if not params.is_file():
        raise bench.BenchError(f"the fit wrote no {params}")

    # Budget from the fitted parameters
    budget = run_step("budget", [sys.executable, str(bench.ROOT / "budget" / "budget.py"), str(params)],
                      dict(os.environ))

    for name in FIT_FIGURES:
        print(f"{name} = {bench.parse_measure(fit, name):.3f}")
    for name in BUDGET_FIGURES:
        print(f"{name} = {bench.parse_measure(budget, name):.4g}")
    bench.report_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, MeasurementError, FileNotFoundError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

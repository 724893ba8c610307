#!/usr/bin/env python3
"""Logic bench on the lane model"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
BENCH_FIGURES = ("failures", "cases", "timeout_flagged")
RESET_FIGURE = "reset_unknown_outputs"
TOOLS = ("verilator", "make", "iverilog", "vvp")


class BenchError(RuntimeError):
    """A bench that cannot be built or run, or that printed no figure."""


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def sources():
    """Model sources with the package first, then the logic."""
    package = ROOT / "model" / "lane_model_pkg.sv"
    model = sorted(path for path in (ROOT / "model").glob("*.sv") if path != package)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not package.is_file() or not model or not rtl:
        raise BenchError(f"model or rtl sources missing under {ROOT}")
    return [package, *model], rtl


def run(command, rundir, log_name):
    """Run a command in the run folder, keep its output in a log and return it."""
    log(" ".join(str(part) for part in command))
    result = subprocess.run([str(part) for part in command], cwd=rundir, capture_output=True, text=True)
    (rundir / log_name).write_text(result.stdout + result.stderr)
    return result


def check_inputs(params, tools):
    """Resolve the parameter file and fail on it or on a missing tool."""
    params = Path(params).resolve()
    if not params.is_file():
        raise BenchError(f"no parameter file {params}")
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not installed")
    return params


# Build on two threads with the default target flags
VERILATOR_FLAGS = ("--binary", "--timing", "-j", "2", "--top-module", "logic_bench")
VERILATOR_TOP = ROOT / "tb" / "logic" / "logic_bench.sv"


def build_verilator(rundir):
    model, rtl = sources()
    result = run(["verilator", *VERILATOR_FLAGS, "-Mdir", rundir / "obj", "-o", "logic_bench", *model, *rtl,
                  VERILATOR_TOP], rundir, "build_verilator.log")
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise BenchError("the Verilator build failed, see build_verilator.log")
    return rundir / "obj" / "logic_bench"


def build_icarus(rundir):
    _, rtl = sources()
    image = rundir / "reset_tb.vvp"
    result = run(["iverilog", "-g2012", "-o", image, "-s", "reset_tb", *rtl, ROOT / "tb" / "reset" / "reset_tb.sv"],
                 rundir, "build_icarus.log")
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError("the Icarus build of the reset test failed, see build_icarus.log")
    return image


def run_bench(binary, params, rundir):
    """Run the bench, relay its case lines as they come and return its figures."""
    command = [binary, f"+model_params={params}"]
    log(" ".join(str(part) for part in command))
    figures = {}
    pattern = re.compile(r"^(\w+) = (-?\d+)$")
    with open(rundir / "logic_bench.log", "w") as saved:
        process = subprocess.Popen(command, cwd=rundir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            saved.write(line)
            found = pattern.match(line.strip())
            if found and found.group(1) in BENCH_FIGURES:
                figures[found.group(1)] = int(found.group(2))
            else:
                print(line, end="", flush=True)
        process.wait()
    if process.returncode != 0:
        log(f"the bench exited with code {process.returncode}")
    missing = [name for name in BENCH_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}, see logic_bench.log")
    return figures


def run_reset(image, rundir):
    # The reset test stops with $fatal when it counts unknown outputs. Its
    # count is the result, so its exit code and its FATAL line are only
    # reported here, and a missing count fails the bench
    result = run(["vvp", "-n", image], rundir, "reset_tb.log")
    for line in result.stdout.splitlines():
        if line.startswith("FATAL"):
            print("reset test: stopped on unknown outputs, see reset_tb.log", flush=True)
        elif not line.startswith(f"{RESET_FIGURE} =") and not line.strip().startswith("Time:"):
            print(line, flush=True)
    found = re.search(rf"^{RESET_FIGURE} = (\d+)$", result.stdout, re.MULTILINE)
    if not found:
        sys.stderr.write(result.stderr)
        raise BenchError(f"the reset test printed no {RESET_FIGURE}, see reset_tb.log")
    return int(found.group(1))


def main():
    parser = argparse.ArgumentParser(description="self-checking logic bench on the lane model, and the reset test")
    parser.add_argument("--rundir", help="run folder, for a run by hand (default $SIGNOFF_DIR)")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file")
    args = parser.parse_args()

    # Find the run folder and the tools
    folder = args.rundir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give --rundir or set SIGNOFF_DIR")
    rundir = Path(folder).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    params = check_inputs(args.params, TOOLS)

    # Build both benches
    log(f"building in {rundir}")
    binary = build_verilator(rundir)
    image = build_icarus(rundir)

    # Run the cases on the model, then the reset test
    log(f"running the cases on the model with {params}")
    figures = run_bench(binary, params, rundir)
    log("running the Icarus reset test")
    figures[RESET_FIGURE] = run_reset(image, rundir)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{used.ru_utime + used.ru_stime:.1f} CPU seconds in the builds and runs")
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)

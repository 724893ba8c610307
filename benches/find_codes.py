#!/usr/bin/env python3
"""Sampler codes from the logic on the lane model"""

import argparse
import re
import resource
import sys
from pathlib import Path

from logic import BenchError, build_verilator, check_inputs, log, run

TOOLS = ("verilator", "make")
SAMPLERS = 6
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)


def find_codes(binary, params, rundir):
    """Run the logic bench's start-up calibration and return its figures."""
    result = run([binary, f"+model_params={params}", "+find_codes"], rundir, "find_codes.log")
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError(f"the bench exited with code {result.returncode}, see find_codes.log")
    figures = {name: int(value) for name, value in FIGURE.findall(result.stdout)}
    names = [f"code{s}" for s in range(SAMPLERS)] + ["codes_found", "cal_done"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}, see find_codes.log")
    return figures, result.stdout


def shortfall(found, required):
    """Message for a calibration that found fewer codes than required, else None."""
    if found >= required:
        return None
    return f"the logic found {found} of {SAMPLERS} codes, fewer than the {required} required"


def sampler_count(text):
    count = int(text)
    if not 1 <= count <= SAMPLERS:
        raise argparse.ArgumentTypeError(f"must lie from 1 to {SAMPLERS}")
    return count


def main():
    parser = argparse.ArgumentParser(description="calibrate the six samplers on the lane model and print their codes")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--rundir", required=True, help="run folder for the build and the logs")
    parser.add_argument("--require", type=sampler_count, metavar="N",
                        help="exit with code 1 when the logic finds fewer than N codes")
    args = parser.parse_args()

    # Check the inputs and the tools
    params = check_inputs(args.params, TOOLS)
    rundir = Path(args.rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)

    # Build the logic bench and run its start-up calibration
    log(f"building in {rundir}")
    binary = build_verilator(rundir)
    log(f"calibrating on constant light with {params}")
    figures, output = find_codes(binary, params, rundir)
    for line in output.splitlines():
        if line.startswith("lane model:") or line.startswith("logic bench:"):
            log(line)

    # Print the codes, then fail a calibration that never ended
    found = re.search(r"^sampler_timeouts = (\d+)\nsampler_modulated = (\d+)$", output, re.MULTILINE)
    if found:
        log(f"sampler time-outs {found.group(1)}, input_modulated {found.group(2)} (sampler 5 first)")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for s in range(SAMPLERS):
        print(f"code{s} = {figures[f'code{s}']}")
    print(f"codes_found = {figures['codes_found']}")
    for name in ("ideal_code", "words_to_cal_done"):
        if name in figures:
            print(f"{name} = {figures[name]}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}", flush=True)
    if figures["cal_done"] != 1:
        raise BenchError("the sequence did not reach cal_done within its word limit")

    # Fail a run that found too few codes
    if args.require is not None:
        message = shortfall(figures["codes_found"], args.require)
        if message:
            raise BenchError(message)
        log(f"the logic found {figures['codes_found']} of {SAMPLERS} codes, {args.require} required")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)

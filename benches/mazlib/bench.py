"""Command-bench plumbing: corner header, cell netlist, run folder and ngspice."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("typical", "slow_hot", "slow_cold", "fast_hot", "fast_cold")

# Crossed corners, design runs only
CROSSED_CORNERS = ("fast_hot_low", "rc_slow_dev_fast", "rc_fast_dev_slow")


class BenchError(RuntimeError):
    """A bench that cannot run or cannot be read."""


def _require(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing file {path}")
    return path


def setup(cells, corner=None, rundir=None):
    """Return (header, netlist, rundir, corner) for a bench run.

    Under signoff the header, netlist and folder come from $SIGNOFF_HEADER,
    $SIGNOFF_NETLIST and $SIGNOFF_DIR. By hand they are made from
    benches/corner_header.sh and the cells' files in circuits/.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        header = _require(os.environ["SIGNOFF_HEADER"])
        netlist = _require(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        return header, netlist, folder, corner

    if corner not in CORNERS + CROSSED_CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    if rundir is None:
        raise BenchError("a run folder is needed outside signoff (--rundir)")
    folder = Path(rundir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    text = subprocess.run(
        [str(ROOT / "benches" / "corner_header.sh"), corner],
        check=True, capture_output=True, text=True,
    ).stdout
    header = folder / "header.spice"
    header.write_text(text)

    netlist = folder / "cells.spice"
    parts = [f"* cells: {' '.join(cells)}\n"]
    for cell in cells:
        parts.append(_require(ROOT / "circuits" / f"{cell}.sp").read_text())
    netlist.write_text("\n".join(parts))
    return header, netlist, folder, corner


def supply(name, default):
    """Corner supply voltage from the environment, else the given default."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    return float(value) if value else default


def run_ngspice(folder, deck_name, log_name=None, timeout_s=None, tolerate=()):
    """Run one ngspice deck in batch mode, one thread, in its folder.

    Returns the log text. Raises BenchError when ngspice fails or reports an
    error that voids the run. A caller that checks the result itself may
    name messages in tolerate (lower case) that it judges on its own.
    """
    folder = Path(folder)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init = (kit / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    env = dict(os.environ, PDK="ihp-sg13g2")
    log_name = log_name or Path(deck_name).stem + ".log"
    result = subprocess.run(
        ["ngspice", "-b", deck_name], cwd=folder, env=env,
        capture_output=True, text=True, timeout=timeout_s,
    )
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck_name}, see {folder / log_name}")
    for line in log.splitlines():
        low = line.lower()
        for message in ("simulation interrupted", "timestep too small", "singular matrix"):
            if message in low and message not in tolerate:
                raise BenchError(f"ngspice failed on {deck_name}: {line.strip()}")
    return log


def run_with_retries(steps, run, log_path, label):
    """Run with each largest step in turn until a run does not stop on its step.

    run(step) writes its deck, runs it with that largest step and returns
    its log. A run that stops with "timestep too small" keeps its log as
    NAME_step_Nps.log beside log_path and the next step is tried; any other
    failure, or a stop at the last step, is raised. Returns (step, log).
    """
    steps = list(steps)
    if not steps or not all(step > 0 for step in steps):
        raise ValueError(f"the largest steps must be positive, got {steps!r}")
    log_path = Path(log_path)
    for index, step in enumerate(steps):
        try:
            return step, run(step)
        except BenchError as error:
            text = log_path.read_text().lower() if log_path.is_file() else ""
            if "timestep too small" not in f"{error} {text}".lower() or index == len(steps) - 1:
                raise
            kept = log_path.with_name(f"{log_path.stem}_step_{step * 1e12:.0f}ps.log")
            log_path.replace(kept)
            print(f"{label}: a {step * 1e12:.0f} ps largest step was too long for this corner (see {kept.name}), "
                  f"running again with {steps[index + 1] * 1e12:.0f} ps", file=sys.stderr)
    raise AssertionError("unreachable")


def parse_measure(log, name):
    """Value of one .meas result in an ngspice log, which must have run."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(log)
    if not found:
        raise MeasurementError(f"measure {name} did not run")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasurementError(f"measure {name} gave {found[-1]!r}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"measure {name} is not finite")
    return value



def corner_temperature(header):
    """Corner temperature in degrees C from the environment under signoff, else from the header's .temp line."""
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        found = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
        if not found:
            raise BenchError(f"no temperature for this corner in {header} or the environment")
        value = found[-1]
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"unparsed corner temperature {value!r}") from None


def corner_supplies(header):
    """Corner vcc and vdd from the environment under signoff, else from the header's .param lines."""
    values = {}
    for match in re.finditer(r"^\s*\.param\s+(.*)$", Path(header).read_text(), re.IGNORECASE | re.MULTILINE):
        for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match.group(1)):
            values[key.lower()] = value
    try:
        vcc = supply("vcc", float(values["vcc"]) if "vcc" in values else None)
        vdd = supply("vdd", float(values["vdd"]) if "vdd" in values else None)
    except ValueError:
        raise BenchError(f"unparsed vcc or vdd in {header}") from None
    if vcc is None or vdd is None:
        raise BenchError(f"no vcc and vdd for this corner in {header} or the environment")
    return vcc, vdd


def cpu_seconds():
    """User plus system CPU seconds of this process and every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report_cpu():
    """Print the bench's own CPU time as a figure, so the sign-off log books it."""
    print(f"cpu_s = {cpu_seconds():.1f}")


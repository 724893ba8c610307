#!/usr/bin/env python3
"""Threshold DAC sweep"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from mazlib import operating

ROOT = Path(__file__).resolve().parent.parent
CODES = 128
COARSE_LIMIT = 0.16
COARSE_STEP = 0.004
LEVEL_STEP = 0.0025
LEVELS = 3
LEAD_TIME = 100e-9
SETTLE_TIME = 6e-9
LEVEL_TIME = 3e-9
CODE_TIME = SETTLE_TIME + LEVELS * LEVEL_TIME
EDGE_TIME = 2e-9
SAMPLE_BEFORE = 0.05e-9
MAX_NONLINEARITY = 0.02
MIN_THRESHOLD_SPAN = 0.05

BENCH = """\
* Threshold DAC sweep at {corner}
.include {header}
.include {netlist}

* Supplies and bias
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
ibias vcc ibias 50u
rbias vcc ibias 1meg
iref vcc iref 50u
rref vcc iref 1meg

* Input through the post-amplifier's output followers
vcmp cmp 0 {{vcc-0.15}}
vcmn cmn 0 {{vcc-0.15}}
{inputs}
rsp bp bp1 50
rsn bn bn1 50
xfp vcc bp1 inp 0 npn13G2 Nx=2 selft=0
xfn vcc bn1 inn 0 npn13G2 Nx=2 selft=0
rfp inp 0 1.5k
rfn inn 0 1.5k

* Static clock, low, so the master is transparent
vkp kp 0 {{vcc-0.3}}
vkn kn 0 {{vcc}}
rkp kp kp1 50
rkn kn kn1 50
xkp vcc kp1 clkp 0 npn13G2 Nx=2 selft=0
xkn vcc kn1 clkn 0 npn13G2 Nx=2 selft=0
rkp2 clkp 0 1.5k
rkn2 clkn 0 1.5k

* Sampler and DAC
xs inp inn clkp clkn dacp dacn outp outn vcc 0 ibias sampler
xd c0 c1 c2 c3 c4 c5 c6 dacp dacn vcc vdd 0 iref threshold_dac
{codes}

* Voter input pair as load
xlp lp outp le 0 npn13G2 Nx=1 selft=0
xln ln outn le 0 npn13G2 Nx=1 selft=0
rlp vcc lp 260
rln vcc ln 260
ile le 0 1m

* Start the held latches in a stable state and integrate with gear, because
* trapezoidal steps of 0.2 ns make a metastable latch ring and flip
.option method=gear maxord=1 rshunt=1e9
.nodeset v(inp)={cm} v(inn)={cm} v(dacp)={emitter} v(dacn)={emitter}
.nodeset v(ibias)={ibias} v(xs.bl)={line} v(iref)={iref} v(xd.bl)={dac_line}
.nodeset v(xs.slp)={high} v(xs.sln)={low} v(outp)={high} v(outn)={low}

.control
{control}
.endc
.end
"""


def log(message):
    print(f"dac: {message}", file=sys.stderr, flush=True)


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(7)]


def window_start(code):
    return LEAD_TIME + code * CODE_TIME


def level_times(code):
    """Times at which each input level of one code's window is read."""
    first = window_start(code) + SETTLE_TIME
    return [first + (level + 1) * LEVEL_TIME - SAMPLE_BEFORE for level in range(LEVELS)]


def level_offsets():
    return [(level - (LEVELS - 1) / 2) * LEVEL_STEP for level in range(LEVELS)]


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.7g}" for time, value in points)


def static_sources(vdd):
    """Inputs and code for the static sweeps of the end codes."""
    inputs = "vip bp cmp 0\nein bn cmn bp cmp -1"
    codes = "\n".join(f"vc{bit} c{bit} 0 0" for bit in range(7))
    control = []
    for name, code in (("lowest", 0), ("highest", CODES - 1)):
        for bit, value in enumerate(code_bits(code)):
            control.append(f"alter vc{bit} dc={value * vdd:g}")
        control.append(f"dc vip {-COARSE_LIMIT / 2} {COARSE_LIMIT / 2} {COARSE_STEP / 2}")
        control.append("let master = v(xs.xms.mp) - v(xs.xms.mn)")
        control.append("let source = v(bp) - v(bn)")
        control.append(f"meas dc {name} find source when master=0")
        control.append(f'echo "end threshold {code} $&{name}"')
    return inputs, codes, "\n".join(control)


def level_sources(vdd, lowest, highest):
    """Inputs and code for the input levels around every code's threshold."""
    # Step the bits at the start of each window
    codes = []
    for bit in range(7):
        points = [(0.0, code_bits(0)[bit] * vdd)]
        for code in range(1, CODES):
            before, after = code_bits(code - 1)[bit], code_bits(code)[bit]
            if before != after:
                points += [(window_start(code), before * vdd),
                           (window_start(code) + EDGE_TIME, after * vdd)]
        codes.append(f"vc{bit} c{bit} 0 pwl({pwl(points)})")

    # Step the input through levels around the predicted threshold and read
    # each one settled, so the reading does not depend on the time step
    slope = (highest - lowest) / (CODES - 1)
    offsets = level_offsets()
    points = [(0.0, lowest + offsets[0])]
    for code in range(CODES):
        centre = lowest + slope * code
        points.append((window_start(code), points[-1][1]))
        points.append((window_start(code) + EDGE_TIME, centre + offsets[0]))
        for level in range(1, LEVELS):
            change = window_start(code) + SETTLE_TIME + level * LEVEL_TIME
            points += [(change, centre + offsets[level - 1]),
                       (change + EDGE_TIME, centre + offsets[level])]
    half = [(time, value / 2) for time, value in points]
    inputs = (f"vip bp cmp pwl({pwl(half)})\n"
              f"vin bn cmn pwl({pwl([(time, -value) for time, value in half])})")
    control = [f"tran 0.1n {window_start(CODES) * 1e9:g}n 0 0.2n",
               "wrdata sweep.txt v(inp,inn) v(xs.xms.mp,xs.xms.mn)"]
    return inputs, "\n".join(codes), "\n".join(control)


def end_thresholds(log_text):
    """Source voltages at the thresholds of codes 0 and 127, from the static run."""
    found = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[:2] == ["end", "threshold"]:
            try:
                found[int(fields[2])] = float(fields[3])
            except ValueError:
                raise ValueError(f"unparsed line '{line}'") from None
    if sorted(found) != [0, CODES - 1]:
        raise ValueError(f"static run gave end thresholds for codes {sorted(found)}")
    return found[0], found[CODES - 1]


def read_sweep(path):
    """Return time, input and master differential voltages of the wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed line '{line}'") from None
        if len(values) != 4:
            raise ValueError(f"{path}:{number}: expected 4 columns, got {len(values)}")
        rows.append(values)
    if len(rows) < 3:
        raise ValueError(f"{path}: only {len(rows)} points")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 3]


def thresholds_from_sweep(time, vin, vout):
    """Threshold of every code from its settled input levels."""
    if np.any(np.diff(time) <= 0):
        raise ValueError("sweep time does not rise")
    thresholds = []
    for code in range(CODES):
        reads = level_times(code)
        if reads[-1] > time[-1]:
            raise ValueError(f"code {code}: sweep ends at {time[-1]:.3e} s")
        try:
            thresholds.append(level_crossing(np.interp(reads, time, vin),
                                             np.interp(reads, time, vout)))
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from None
    return np.array(thresholds)


def level_crossing(vin, vout):
    """Input voltage where a straight line through the levels crosses zero."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.size < 2:
        raise ValueError("input and output levels differ in number or are too few")
    if not np.all(np.isfinite(vin)) or not np.all(np.isfinite(vout)):
        raise ValueError("a level holds a non-finite value")
    gain, offset = np.polyfit(vin, vout, 1)
    if gain <= 0:
        raise ValueError(f"master gain {gain:.3g} is not positive")
    residual = np.max(np.abs(vout - (gain * vin + offset)))
    if residual > MAX_NONLINEARITY * np.ptp(vout):
        raise ValueError(f"levels are not on a line, residual {residual:.3g} V")
    threshold = -offset / gain
    spread = np.ptp(vin)
    if not vin.min() - spread / 2 <= threshold <= vin.max() + spread / 2:
        raise ValueError(f"threshold {threshold:.4g} V lies outside the levels")
    return float(threshold)


def figures(thresholds):
    """Spans and steps in mV from the threshold of every code in volts."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (CODES,):
        raise ValueError(f"expected {CODES} thresholds, got {thresholds.size}")
    if not np.all(np.isfinite(thresholds)):
        raise ValueError("a threshold is not finite")
    if thresholds[-1] - thresholds[0] < MIN_THRESHOLD_SPAN:
        raise ValueError("thresholds do not rise from code 0 to code 127")
    steps = np.diff(thresholds) * 1e3
    return {
        "span_low_mv": abs(thresholds[0]) * 1e3,
        "span_high_mv": thresholds[-1] * 1e3,
        "step_max_mv": float(steps.max()),
        "step_min_mv": float(steps.min()),
    }, steps


def corner_header(corner, rundir):
    header = rundir / "header.sp"
    text = subprocess.run([str(ROOT / "benches/corner_header.sh"), corner], check=True,
                          capture_output=True, text=True).stdout
    header.write_text(text)
    return header


def corner_netlist(rundir):
    netlist = rundir / "netlist.sp"
    netlist.write_text("".join((ROOT / "circuits" / name).read_text()
                               for name in ("sampler.sp", "threshold_dac.sp")))
    return netlist


def header_param(header, name):
    for line in Path(header).read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[0].lower() == ".param" and fields[1] == name:
            return float(fields[2])
        if name == "temp" and len(fields) == 2 and fields[0].lower() == ".temp":
            return float(fields[1])
    raise ValueError(f"{header}: no .param {name}")


def run_ngspice(rundir, deck, log_name):
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, rundir / ".spiceinit")
    with open(rundir / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(rundir / log_name, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
    text = (rundir / log_name).read_text()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {rundir / log_name}")
    for marker in ("simulation(s) aborted", "Error", "no such vector", "failed!"):
        if marker in text:
            raise RuntimeError(f"ngspice reported '{marker}', see {rundir / log_name}")
    return text


def measure(corner, header, netlist, rundir):
    """Threshold of every code at the sampler input, in volts; also written to dac_steps.log."""
    rundir = Path(rundir)
    vcc = header_param(header, "vcc")
    vdd = header_param(header, "vdd")
    # Guess the operating point from VBE at 1 mA, which the fast_hot
    # operating point needs to converge
    vbe = 0.87 - 0.0009 * (header_param(header, "temp") - 27)
    cm = vcc - 0.15 - vbe
    common = dict(corner=corner, header=header, netlist=netlist, cm=f"{cm:.3f}",
                  emitter=f"{cm - vbe:.3f}", high=f"{vcc:.3f}", low=f"{vcc - 0.26:.3f}",
                  ibias=f"{2 * vbe - 0.22:.3f}", line=f"{vbe - 0.06:.3f}",
                  iref=f"{2 * vbe - 0.35:.3f}", dac_line=f"{vbe - 0.18:.3f}")
    sweep = rundir / "sweep.txt"
    if sweep.exists():
        sweep.unlink()

    # Find both end thresholds with static sweeps
    log(f"static sweeps of codes 0 and {CODES - 1} at {corner} in {rundir}")
    inputs, codes, control = static_sources(vdd)
    deck = rundir / "dac_ends.sp"
    deck.write_text(BENCH.format(inputs=inputs, codes=codes, control=control, **common))
    # Start every HBT off from 100 C up, as the lane does, because at fast_hot
    # the junction guess of the code-127 sweep runs VBIC's self-heating away
    if operating.hot_start(header_param(header, "temp")):
        control = "\n".join(operating.deck_off_lines(Path(netlist).read_text(), deck.read_text()) + [control])
        deck.write_text(BENCH.format(inputs=inputs, codes=codes, control=control, **common))
    lowest, highest = end_thresholds(run_ngspice(rundir, deck, "dac_ends.log"))
    log(f"end thresholds {lowest * 1e3:.2f} mV and {highest * 1e3:.2f} mV at the source")

    # Step the input across every code's threshold in one transient
    log(f"stepping the input across all {CODES} codes")
    inputs, codes, control = level_sources(vdd, lowest, highest)
    deck = rundir / "dac.sp"
    deck.write_text(BENCH.format(inputs=inputs, codes=codes, control=control, **common))
    run_ngspice(rundir, deck, "dac.log")

    # Find each threshold
    thresholds = thresholds_from_sweep(*read_sweep(sweep))
    _, steps = figures(thresholds)
    log(f"threshold at code 64 is {thresholds[64] * 1e3:.3f} mV")

    # Keep every step with its code
    with open(rundir / "dac_steps.log", "w") as out:
        out.write(f"# {corner}: threshold of each code and the step to the next, mV\n")
        for code in range(CODES):
            step = f"{steps[code]:.4f}" if code < CODES - 1 else "-"
            out.write(f"{code:3d} {thresholds[code] * 1e3:9.3f} {step}\n")
    log(f"steps written to {rundir / 'dac_steps.log'}")

    return thresholds


def main():
    parser = argparse.ArgumentParser(description="threshold of every DAC code at one corner")
    parser.add_argument("--corner", help="corner name, for a run by hand")
    parser.add_argument("--rundir", help="run folder, for a run by hand")
    args = parser.parse_args()

    # Find the corner files
    if args.corner or args.rundir:
        if not (args.corner and args.rundir):
            parser.error("--corner and --rundir go together")
        corner = args.corner
        rundir = Path(args.rundir).resolve()
        rundir.mkdir(parents=True, exist_ok=True)
        header = corner_header(corner, rundir)
        netlist = corner_netlist(rundir)
    else:
        corner = os.environ["SIGNOFF_CORNER"]
        rundir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    results, _ = figures(measure(corner, header, netlist, rundir))
    for name, value in results.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        log(f"failed: {error}")
        sys.exit(1)

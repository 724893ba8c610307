#!/usr/bin/env python3
"""Converter operating bench: input window, lv device stress and duty cycle of cml_to_cmos."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mazlib import MeasurementError, bench, waves  # noqa: E402
from mazlib.bench import parse_measure  # noqa: E402

UI = 500e-12
EDGE = 30e-12
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# The sweep drives each side 0.1 V about its common mode, the class minimum of 0.2 V single-ended.
SWEEP_SIDE = 0.1
SWEEP_STEP = 0.02
SWEEP_STOP = 6e-9
SWEEP_SETTLE = 2e-9
OP_STOP = 36e-9
SETTLE = 30e-9

# After the running pattern every input is held high, then low, so the lv stress
# is read at the settled operating point of both data states.
HOLD = 3e-9
SETTLED_READ = 200e-12
HOLD_STOP = OP_STOP + 2 * HOLD
DUTY_LIMIT_PCT = 10.0
FULL_SWING = 0.1


# Netlist reading

def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("continuation line before any statement")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_parts(line):
    """Split an x line into (name, nodes, subcircuit)."""
    line = re.sub(r"\{[^}]*\}", "0", line)
    tokens = [token for token in line.split() if "=" not in token and token.lower() != "params:"]
    if len(tokens) < 3:
        raise MeasurementError(f"cannot read instance line: {line}")
    return tokens[0].lower(), [node.lower() for node in tokens[1:-1]], tokens[-1].lower()


def read_subckts(text):
    """Map each subcircuit name to (ports, instance lines)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            subckts[current][1].append(instance_parts(line))
    return subckts


def lv_devices(subckts, cell, path, nodes):
    """Flatten one instance of cell and return (device path, [d, g, s, b] node names) for its lv MOS."""
    if cell not in subckts:
        raise MeasurementError(f"subcircuit {cell} not in the netlist")
    ports, instances = subckts[cell]
    if len(ports) != len(nodes):
        raise MeasurementError(f"{path} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nodes))

    def outer(node):
        if node in ("0", "gnd"):
            return "0"
        return mapping.get(node, f"{path}.{node}")

    found = []
    for name, inner_nodes, model in instances:
        resolved = [outer(node) for node in inner_nodes]
        if model in LV_MODELS:
            found.append((f"{path}.{name}", resolved))
        elif model in subckts:
            found.extend(lv_devices(subckts, model, f"{path}.{name}", resolved))
    return found


def lv_stress(devices, voltages):
    """Largest voltage across two terminals of any device, with the device's path.

    voltages maps each node to an array of its values (samples or settled
    levels, the same length for every node); node "0" is ground.
    """
    if not devices:
        raise MeasurementError("no lv devices to check")
    worst = (-np.inf, None)
    for path, nodes in devices:
        traces = []
        for node in nodes:
            if node == "0":
                continue
            if node not in voltages:
                raise MeasurementError(f"no waveform for node {node} of {path}")
            traces.append(np.asarray(voltages[node], dtype=float))
        if "0" in nodes:
            traces.append(np.zeros_like(traces[0]))
        stack = np.vstack(traces)
        value = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
        if value > worst[0]:
            worst = (value, path)
    return worst


# Waveform measures

def crossings(t, v, level):
    """Rising and falling crossing times of v through level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    index = np.nonzero(np.sign(v[:-1]) != np.sign(v[1:]))[0]
    index = index[v[index] != v[index + 1]]
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    rising = v[index + 1] > v[index]
    return times[rising], times[~rising]


def high_time(t, v, level, start):
    """Mean time v spends above level in the complete pulses after start."""
    rises, falls = crossings(t, v, level)
    rises = rises[rises > start]
    if rises.size < 2:
        raise MeasurementError(f"{rises.size} rising edges after {start:.3g} s, need 2")
    widths = []
    for rise in rises[:-1]:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasurementError("no complete high pulse")
    return float(np.mean(widths))


def duty_error_pct(t, v, vdd, nominal_high, start):
    """|mean high time - nominal| as a share of the 500 ps bit at 2 Gb/s."""
    return abs(high_time(t, v, vdd / 2, start) - nominal_high) / UI * 100


def passes(t, v, vdd, start, period):
    """True when v toggles once a period, swings rail to rail and keeps its duty cycle."""
    window = t > start
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples after the settling time")
    rises, falls = crossings(t[window], v[window], vdd / 2)
    expected = (t[-1] - start) / period
    if rises.size < expected - 1.5 or rises.size > expected + 1.5:
        return False
    if v[window].max() < (1 - FULL_SWING) * vdd or v[window].min() > FULL_SWING * vdd:
        return False

    # every pulse must reach its rail
    edges = np.sort(np.concatenate([rises, falls]))
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (t > left) & (t < right)
        if not np.any(inside):
            return False
        middle = v[inside]
        if np.mean(middle) > vdd / 2 and middle.max() < (1 - FULL_SWING) * vdd:
            return False
        if np.mean(middle) < vdd / 2 and middle.min() > FULL_SWING * vdd:
            return False
    try:
        error = duty_error_pct(t, v, vdd, period / 2, start)
    except MeasurementError:
        return False
    return error <= DUTY_LIMIT_PCT


def window_margin(levels, passed, operating):
    """Window edges about the operating common mode and its margin to the nearer edge.

    levels are the swept common modes in rising order and passed the result at each.
    The window is the run of passing levels that holds the operating point. Where the
    operating point lies outside every run, the margin is minus its distance to the
    nearest passing level.
    """
    levels = np.asarray(levels, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if levels.size != passed.size or levels.size < 2:
        raise MeasurementError("levels and results must match, two at least")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise")
    if not passed.any():
        raise MeasurementError("no swept level passes")

    # Find the run of passing levels around the operating point
    inside = np.nonzero((levels[:-1] <= operating) & (levels[1:] >= operating))[0]
    if inside.size and passed[inside[0]] and passed[inside[0] + 1]:
        low = high = inside[0]
        while low > 0 and passed[low - 1]:
            low -= 1
        while high < levels.size - 1 and passed[high + 1]:
            high += 1
        return levels[low], levels[high], min(operating - levels[low], levels[high] - operating)
    nearest = levels[passed][np.argmin(np.abs(levels[passed] - operating))]
    return nearest, nearest, -abs(operating - nearest)


# Decks

def pwl(points):
    """PWL source text, a few points a line."""
    text = [f"{t * 1e12:.1f}p {v:.5g}" for t, v in points]
    return "\n".join("+ " + " ".join(text[k:k + 6]) for k in range(0, len(text), 6))


def square(low, high, period, stop, delay=0.0):
    """Square wave from low to high with EDGE transitions, high in the first half period."""
    points = [(0.0, low)]
    k = 0
    while delay + k * period < stop:
        start = delay + k * period
        points += [(start, low), (start + EDGE, high), (start + period / 2, high), (start + period / 2 + EDGE, low)]
        k += 1
    return points


def held(points, low, high, start):
    """Cut a pattern at start, then hold it high for HOLD and low for HOLD."""
    kept = [(t, v) for t, v in points if t < start - EDGE]
    if not kept:
        raise MeasurementError("the pattern has no points before the hold")
    kept.append((start - EDGE, kept[-1][1]))
    return kept + [(start, low), (start + EDGE, high), (start + HOLD, high),
                   (start + HOLD + EDGE, low), (start + 2 * HOLD, low)]


def settled_levels(t, v, ends):
    """Mean of v over the SETTLED_READ before each time in ends."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2:
        raise MeasurementError("settled_levels needs two traces of equal length")
    levels = []
    for end in ends:
        inside = (t >= end - SETTLED_READ) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"fewer than two samples in the {SETTLED_READ:.3g} s before {end:.3g} s")
        levels.append(float(np.mean(v[inside])))
    return np.array(levels)


def gate_load(name, node, m):
    """m logic inputs on node, drawn as one small inverter each."""
    return (f"xn{name} {name}_y {node} 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={m}\n"
            f"xp{name} {name}_y {node} vdd_b vdd_b sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={m}\n")


def cml_pair(name, pattern, outp, outn):
    """Bench CML-C driver: npn13G2 pair on a 900 ohm tail (about 1 mA), 250 ohm loads, bases 0.6 V below vcc."""
    swing = [(t, 0.15 * v) for t, v in pattern]
    return f"""vm{name} {name}_m vcc -0.6
vp{name} {name}_dp {name}_m PWL(
{pwl(swing)}
+ )
vn{name} {name}_m {name}_dn PWL(
{pwl(swing)}
+ )
rp{name} {name}_dp {name}_bp 50
rn{name} {name}_dn {name}_bn 50
xq{name}1 {outn} {name}_bp {name}_e 0 npn13G2 Nx=2 selft=0
xq{name}2 {outp} {name}_bn {name}_e 0 npn13G2 Nx=2 selft=0
r{name}t {name}_e 0 900
rl{name}1 vcc {outp} 250
rl{name}2 vcc {outn} 250
"""


def follower(name, inp, out):
    """Bench emitter follower on 900 ohm (about 1.5 mA), for CML-F clocks."""
    return f"xq{name} vcc {inp} {out} 0 npn13G2 Nx=2 selft=0\nr{name} {out} 0 900\n"


def bias_source(name, node):
    """50 uA into ibias with 1 Mohm in parallel."""
    return f"i{name} vcc {node} 50u\nr{name} vcc {node} 1meg\n"


def op_deck(folder, header, netlist, use_demux, probe_nodes):
    """Transient of the converters in their lane setting, written as op.sp."""
    low, high = -1.0, 1.0
    if use_demux:
        # 4 Gb/s 1100 pattern into demux2, clocked at 2 GHz CML-F, so both outputs alternate at 2 Gb/s
        data = held(square(low, high, 4 * UI / 2, OP_STOP, delay=0.2e-9), low, high, OP_STOP)
        clock = square(low, high, UI, HOLD_STOP, delay=0.2e-9 + UI / 4)
        driver = (cml_pair("pd", data, "dinp", "dinn") + cml_pair("pc", clock, "ckcp", "ckcn")
                  + follower("fcp", "ckcp", "ckp") + follower("fcn", "ckcn", "ckn")
                  + bias_source("bdm", "bdm")
                  + "xdm dinp dinn ckp ckn a0p a0n a1p a1n vcc 0 bdm demux2\n")
    else:
        data = held(square(low, high, 2 * UI, OP_STOP, delay=0.2e-9), low, high, OP_STOP)
        other = held(square(low, high, 2 * UI, OP_STOP, delay=0.2e-9 + UI), low, high, OP_STOP)
        driver = cml_pair("pa", data, "a0p", "a0n") + cml_pair("pb", other, "a1p", "a1n")
    clock = held(square(low, high, UI, OP_STOP, delay=0.2e-9), low, high, OP_STOP)
    driver += cml_pair("pk", clock, "kp", "kn")
    save = " ".join(f"v({node})" for node in probe_nodes)
    deck = f"""* cml_to_cmos in its lane setting
.include {header}
.include {netlist}

* Ramp the supplies from zero and start without an operating point, which
* fails with demux2 and the converters in one deck.
vvcc vcc 0 PWL(0 0 1n {{vcc}})
vvcv vcc_cv 0 PWL(0 0 1n {{vcc}})
vvdd vdd 0 PWL(0 0 1n {{vdd}})
vvdb vdd_b 0 PWL(0 0 1n {{vdd}})

* drivers
{driver}
* two data converters and the clk2 converter
{bias_source("b0", "ib0")}{bias_source("b1", "ib1")}{bias_source("bk", "ibk")}
xc0 a0p a0n lane0 vcc_cv vdd 0 ib0 cml_to_cmos
xc1 a1p a1n lane1 vcc_cv vdd 0 ib1 cml_to_cmos
xck kp kn clk2 vcc_cv vdd 0 ibk cml_to_cmos

* loads: the deserialiser's d and clk inputs and their routes
xnin0 lane0_y lane0 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpin0 lane0_y lane0 vdd_b vdd_b sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwl0 lane0 0 cparasitic c=5f
xnin1 lane1_y lane1 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpin1 lane1_y lane1 vdd_b vdd_b sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwl1 lane1 0 cparasitic c=5f
{gate_load("lck", "clk2", 9)}xwck clk2 0 cparasitic c=40f

.control
set wr_singlescale
set wr_vecnames
tran 5p {HOLD_STOP * 1e9:.3f}n uic
meas tran ivcc avg i(vvcv) from={SETTLE * 1e9:.3f}n to={OP_STOP * 1e9:.3f}n
meas tran ivdd avg i(vvdd) from={SETTLE * 1e9:.3f}n to={OP_STOP * 1e9:.3f}n
wrdata op.dat {save}
.endc
.end
"""
    (Path(folder) / "op.sp").write_text(deck)
    return "op.sp"


def sweep_deck(folder, header, netlist, vdd, levels):
    """Stage copies at each common mode in levels, written as sweep.sp."""
    signal = square(-SWEEP_SIDE, SWEEP_SIDE, 2 * UI, SWEEP_STOP, delay=0.2e-9)
    copies = []
    for k, level in enumerate(levels):
        copies.append(
            f"bp{k} sp{k} 0 v={level:.4f}+v(sig)\nbn{k} sn{k} 0 v={level:.4f}-v(sig)\n"
            f"rp{k} sp{k} ip{k} 2k\nrn{k} sn{k} in{k} 2k\n"
            f"xs{k} ip{k} in{k} o{k} vdd 0 cml_to_cmos_receiver\n"
            + gate_load(f"ld{k}", f"o{k}", 1) + f"xw{k} o{k} 0 cparasitic c=5f\n")
    save = " ".join(f"v(o{k})" for k in range(len(levels)))
    deck = f"""* cml_to_cmos stage window
.include {header}
.include {netlist}

vvdd vdd 0 {{vdd}}
vvdb vdd_b 0 {{vdd}}
vsig sig 0 PWL(
{pwl(signal)}
+ )

{"".join(copies)}
.control
set wr_singlescale
set wr_vecnames
tran 2p {SWEEP_STOP * 1e9:.3f}n
wrdata sweep.dat {save}
.endc
.end
"""
    (Path(folder) / "sweep.sp").write_text(deck)
    return "sweep.sp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when run by hand")
    parser.add_argument("--rundir", help="run folder when run by hand")
    args = parser.parse_args()

    # Prepare the run; demux2 drives the data converters when its file is there
    root = Path(__file__).resolve().parents[1]
    cells = ["cml_to_cmos"]
    if (root / "circuits" / "demux2.sp").is_file():
        cells.insert(0, "demux2")
    header, netlist, folder, corner = bench.setup(cells, args.corner, args.rundir)
    text = Path(netlist).read_text()
    subckts = read_subckts(text)
    use_demux = "demux2" in subckts
    _, vdd = bench.corner_supplies(header)
    print(f"converter_op: corner {corner}, vdd {vdd} V, driver {'demux2' if use_demux else 'bench CML pair'}",
          file=sys.stderr)

    # List the lv devices of the converters and of the load on their outputs
    devices = []
    for name, nodes in (("xc0", ["a0p", "a0n", "lane0"]), ("xc1", ["a1p", "a1n", "lane1"]), ("xck", ["kp", "kn", "clk2"])):
        devices += lv_devices(subckts, "cml_to_cmos", name, nodes + ["vcc_cv", "vdd", "0", f"ib{name[-1]}"])
    for lane in ("0", "1"):
        devices += [(f"xnin{lane}", [f"lane{lane}_y", f"lane{lane}", "0", "0"]),
                    (f"xpin{lane}", [f"lane{lane}_y", f"lane{lane}", "vdd_b", "vdd_b"])]
    devices += [("xnlck", ["lck_y", "clk2", "0", "0"]), ("xplck", ["lck_y", "clk2", "vdd_b", "vdd_b"])]
    nodes = sorted({node for _, terminals in devices for node in terminals if node != "0"})
    probes = nodes + [f"xc{k}.{side}" for k in "01" for side in ("shp", "shn")] + ["xck.shp", "xck.shn"]
    probes = list(dict.fromkeys(probes))

    # Run the converters in place
    log = bench.run_ngspice(folder, op_deck(folder, header, netlist, use_demux, probes))
    data = waves.read_wrdata(Path(folder) / "op.dat")
    t = data["time"]
    running = t <= OP_STOP
    after = (t > SETTLE) & running
    vcc_ma = -parse_measure(log, "ivcc") * 1e3 / 3
    vdd_ma = -parse_measure(log, "ivdd") * 1e3 / 3
    common = {}
    for name in ("xc0", "xc1", "xck"):
        common[name] = float(np.mean((data[f"v({name}.shp)"][after] + data[f"v({name}.shn)"][after]) / 2))

    # Read the lv stress from the settled high and low states. Overshoot on
    # switching edges is a transient and is not counted.
    ends = (OP_STOP + HOLD, HOLD_STOP)
    voltages = {node: settled_levels(t, data[f"v({node})"], ends) for node in nodes}
    stress, where = lv_stress(devices, voltages)
    shifted = [device for device in devices if any(node.split(".")[-1] in ("shp", "shn", "rep") for node in device[1])]
    shift_stress, _ = lv_stress(shifted, voltages)

    # Note each output that does not toggle. The bench fails on it only after the
    # other figures are printed, so a failing corner still reports them.
    failures = []
    duty = {}
    for node, nominal in (("lane0", UI), ("lane1", UI), ("clk2", UI / 2)):
        trace = data[f"v({node})"][running]
        print(f"converter_op: {node} swings {trace[t[running] > SETTLE].min():.3f} V to "
              f"{trace[t[running] > SETTLE].max():.3f} V", file=sys.stderr)
        try:
            duty[node] = duty_error_pct(t[running], trace, vdd, nominal, SETTLE)
            if not passes(t[running], trace, vdd, SETTLE, 2 * nominal):
                failures.append(f"{node} does not toggle rail to rail")
        except MeasurementError as error:
            failures.append(f"{node}: {error}")
    print(f"converter_op: op run done, stage common mode {', '.join(f'{k} {v:.3f} V' for k, v in common.items())}, "
          f"worst lv device {where}", file=sys.stderr)
    print(f"stage_cm_mv = {min(common.values()) * 1e3:.1f}")
    print(f"lv_over_vdd_mv = {(stress - vdd) * 1e3:.1f}")
    print(f"lv_shift_over_vdd_mv = {(shift_stress - vdd) * 1e3:.1f}")
    print(f"vcc_ma = {vcc_ma:.3f}")
    print(f"vdd_ma = {vdd_ma:.3f}")

    # Sweep the stage's common mode for its window
    levels = np.round(np.arange(0.05, vdd - 0.05 + 1e-9, SWEEP_STEP), 4)
    bench.run_ngspice(folder, sweep_deck(folder, header, netlist, vdd, levels))
    sweep = waves.read_wrdata(Path(folder) / "sweep.dat")
    results = [passes(sweep["time"], sweep[f"v(o{k})"], vdd, SWEEP_SETTLE, 2 * UI) for k in range(len(levels))]
    margins = [window_margin(levels, results, level) for level in common.values()]
    low, high, _ = margins[0]
    margin = min(item[2] for item in margins)
    print(f"converter_op: sweep done, window {low:.3f} V to {high:.3f} V", file=sys.stderr)

    print(f"window_margin_mv = {margin * 1e3:.1f}")
    print(f"window_low_mv = {low * 1e3:.1f}")
    print(f"window_high_mv = {high * 1e3:.1f}")
    if failures:
        raise MeasurementError("; ".join(failures))
    duty_data = max(duty["lane0"], duty["lane1"])
    print(f"duty_error_pct = {max(duty_data, duty['clk2']):.2f}")
    print(f"duty_data_pct = {duty_data:.2f}")
    print(f"duty_clock_pct = {duty['clk2']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, bench.BenchError, OSError) as error:
        print(f"converter_op: {error}", file=sys.stderr)
        sys.exit(1)

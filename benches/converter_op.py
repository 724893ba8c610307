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

# The window sweep drives the signal path at its pins with the class minimum of
# 0.2 V single-ended, so the gain stage's own swing reaches the CMOS stage.
SWEEP_SWING = 0.2
SWEEP_STEP = 0.02
SWEEP_REACH = 0.32
SWEEP_STOP = 4.5e-9
SWEEP_SETTLE = 1.5e-9

# The sweep has no demux2, and its copies pass or fail alike with a 2 ps and
# a 5 ps largest step. Its levels are time means, which the step does not move.
# It stays on the default solver, because with KLU its operating point at
# fast_hot met a singular matrix before gmin stepping found it.
SWEEP_MAX_STEP = 5e-12

# Every input is held still until START, as the lane's reset holds its dividers,
# and the converters' reference currents are read just before it.
START = 20e-9
REF_READ = 1e-9
REF_LIMIT_PCT = 2.0
SETTLE = 30e-9
OP_STOP = 36e-9

# At fast_hot a 5 ps or a 4 ps largest step stops the run 0.15 ns after the
# inputs start (NaN in the self-heating of xc1's level-shift follower), and
# demux2 alone stopped at a clock edge with 5 ps before. A run that stops so
# runs again with 2 ps. At 2 ps the 18 ns in which every input is held still
# took 9000 of the 21800 time points at typical.
MAX_STEP = 5e-12
RETRY_STEP = 2e-12

# After the running pattern every input is held high, then low, so the swing of
# the chain's input is read at the settled operating point of both data states.
HOLD = 3e-9
SETTLED_READ = 200e-12

# Each hold ends with the next input edge, which reaches the converters through
# demux2 at once, so the settled read stops short of it.
SETTLED_GAP = 100e-12
HOLD_STOP = OP_STOP + 2 * HOLD
DUTY_LIMIT_PCT = 10.0
FULL_SWING = 0.1

# Device currents compared between the cold start and a DC solve
REFERENCES = {"replica": "@n.{0}.xms.nsg13_lv_nmos[ids]", "tail": "@n.{0}.xpath.xmt.nsg13_hv_nmos[ids]"}
CONVERTERS = ("xc0", "xc1", "xck")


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


def ordered_window(levels, passed):
    """Sort measured levels with their results and drop levels within 1 mV of the one below."""
    levels = np.asarray(levels, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if levels.size != passed.size or not np.all(np.isfinite(levels)):
        raise MeasurementError("levels must be finite and match the results")
    order = np.argsort(levels, kind="stable")
    levels, passed = levels[order], passed[order]
    keep = np.concatenate([[True], np.diff(levels) > 1e-3])
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than two distinct levels")
    return levels[keep], passed[keep]


def gates_for_levels(gates, levels, targets):
    """Sink gate voltage for each target stage level, by interpolation of a DC map.

    The map's levels must fall strictly as the gate voltage rises. Targets outside
    the map are left out. Returns (gates, targets) for the targets inside.
    """
    gates = np.asarray(gates, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if gates.size != levels.size or gates.size < 2:
        raise MeasurementError("gate map needs two points at least, one level each")
    if not (np.all(np.isfinite(gates)) and np.all(np.isfinite(levels))):
        raise MeasurementError("gate map is not finite")
    order = np.argsort(gates)
    gates, levels = gates[order], levels[order]
    if np.any(np.diff(gates) <= 0) or np.any(np.diff(levels) >= 0):
        raise MeasurementError("stage level must fall strictly as the sink gate rises")
    targets = np.asarray(targets, dtype=float)
    inside = targets[(targets >= levels[-1]) & (targets <= levels[0])]
    return np.interp(inside, levels[::-1], gates[::-1]), inside


def reference_error(started, solved):
    """Worst relative difference between started and solved currents, in percent, and its name.

    started and solved map the same names to currents; a solved current must be positive.
    """
    if not solved or set(started) != set(solved):
        raise MeasurementError("started and solved currents must name the same devices")
    worst = (-1.0, None)
    for name in sorted(solved):
        reference = float(solved[name])
        value = float(started[name])
        if not (np.isfinite(reference) and np.isfinite(value)) or reference <= 0:
            raise MeasurementError(f"no usable current for {name}")
        error = abs(value - reference) / reference * 100
        if error > worst[0]:
            worst = (error, name)
    return worst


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


def bursts(low, high, period, spans, phase=0.0):
    """Square wave that runs only inside each (start, stop) span and rests low between them.

    Each burst starts at its span's start plus phase and holds only whole periods.
    """
    points = [(0.0, low)]
    for begin, end in spans:
        if end <= begin or begin < points[-1][0]:
            raise MeasurementError("spans must rise and must not overlap")
        count = int(np.floor((end - begin - phase) / period + 1e-9))
        points += square(low, high, period, begin + phase + (count - 0.5) * period, delay=begin + phase)[1:]
    return points


def held(points, low, high, start):
    """Cut a pattern at start, then hold it high for HOLD and low for HOLD."""
    kept = [(t, v) for t, v in points if t < start - EDGE]
    if not kept:
        raise MeasurementError("the pattern has no points before the hold")
    kept.append((start - EDGE, kept[-1][1]))
    return kept + [(start, low), (start + EDGE, high), (start + HOLD, high),
                   (start + HOLD + EDGE, low), (start + 2 * HOLD, low)]


def time_mean(t, v, start):
    """Mean of v over time after start, weighting each sample by its time step."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = t > start
    if t.size != v.size or np.count_nonzero(window) < 2:
        raise MeasurementError(f"time_mean needs two samples after {start:.3g} s")
    t, v = t[window], v[window]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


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


# The drivers below stand in for the lane's CML outputs and are not part of
# the IP, so their self-heating is off (selft=0), which keeps any thermal
# memory of the pattern out of the drive. With it on, the fast_hot run in
# place gave the same figures within 0.02 points of duty error and 0.1 mV of
# common mode, and took about 15% longer.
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


def op_deck(folder, header, netlist, use_demux, probe_nodes, max_step=MAX_STEP):
    """Transient of the converters in their lane setting, written as op.sp."""
    low, high = -1.0, 1.0
    if use_demux:
        # 4 Gb/s 1100 pattern into demux2, clocked at 2 GHz CML-F, so both outputs alternate at 2 Gb/s
        data = held(square(low, high, 4 * UI / 2, OP_STOP, delay=START), low, high, OP_STOP)
        # The clock rests through the last third of each hold, so the read
        # states are static and clock feedthrough does not enter them.
        spans = [(START, OP_STOP + 2 * HOLD / 3), (OP_STOP + HOLD, OP_STOP + 5 * HOLD / 3)]
        clock = bursts(low, high, UI, spans, phase=UI / 4)
        driver = (cml_pair("pd", data, "dinp", "dinn") + cml_pair("pc", clock, "ckcp", "ckcn")
                  + follower("fcp", "ckcp", "ckp") + follower("fcn", "ckcn", "ckn")
                  + bias_source("bdm", "bdm")
                  + "xdm dinp dinn ckp ckn a0p a0n a1p a1n vcc 0 bdm demux2\n")
    else:
        data = held(square(low, high, 2 * UI, OP_STOP, delay=START), low, high, OP_STOP)
        other = held(square(low, high, 2 * UI, OP_STOP, delay=START + UI), low, high, OP_STOP)
        driver = cml_pair("pa", data, "a0p", "a0n") + cml_pair("pb", other, "a1p", "a1n")
    clock = held(square(low, high, UI, OP_STOP, delay=START), low, high, OP_STOP)
    driver += cml_pair("pk", clock, "kp", "kn")
    currents = [pattern.format(name) for name in CONVERTERS for pattern in REFERENCES.values()]
    save = " ".join([f"v({node})" for node in probe_nodes] + currents)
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
.option klu

.control
set wr_singlescale
set wr_vecnames
save {save} i(vvcv) i(vvdd)
tran 5p {HOLD_STOP * 1e9:.3f}n 0 {max_step * 1e12:.1f}p uic
meas tran ivcc avg i(vvcv) from={SETTLE * 1e9:.3f}n to={OP_STOP * 1e9:.3f}n
meas tran ivdd avg i(vvdd) from={SETTLE * 1e9:.3f}n to={OP_STOP * 1e9:.3f}n
wrdata op.dat {save}
rusage
.endc
.end
"""
    (Path(folder) / "op.sp").write_text(deck)
    return "op.sp"


def dc_head(title, header, netlist):
    """Title, includes and the two supplies that every held-input deck of this bench starts with."""
    return f"* {title}\n.include {header}\n.include {netlist}\n\nvvcc vcc 0 {{vcc}}\nvvdd vdd 0 {{vdd}}\n"


def reference_deck(folder, header, netlist):
    """DC solve of one converter with its inputs held, written as reference.sp."""
    lets = "\n".join(f"let {key}_ua = {pattern.format('x1')} * 1e6" for key, pattern in REFERENCES.items())
    deck = dc_head("cml_to_cmos reference solve", header, netlist) + f"""vinp inp 0 {{vcc}}
vinn inn 0 {{vcc-0.25}}
{bias_source("b1", "ib1")}x1 inp inn out vcc vdd 0 ib1 cml_to_cmos

.control
op
{lets}
print {" ".join(f"{key}_ua" for key in REFERENCES)}
.endc
.end
"""
    (Path(folder) / "reference.sp").write_text(deck)
    return "reference.sp"


def stress_deck(folder, header, netlist, nodes):
    """DC solve of two converters held in opposite states with their clock loads, written as stress.sp."""
    deck = dc_head("cml_to_cmos settled stress", header, netlist) + f"""vvdb vdd_b 0 {{vdd}}
vhi hi 0 {{vcc}}
vlo lo 0 {{vcc-0.25}}
{bias_source("bh", "ibh")}{bias_source("bl", "ibl")}xh hi lo outh vcc vdd 0 ibh cml_to_cmos
xl lo hi outl vcc vdd 0 ibl cml_to_cmos
{gate_load("lh", "outh", 9)}{gate_load("ll", "outl", 9)}
* start the references near their diode voltage
.nodeset v(ibh)=0.95 v(ibl)=0.95

.control
op
{chr(10).join(f"print v({node})" for node in nodes)}
.endc
.end
"""
    (Path(folder) / "stress.sp").write_text(deck)
    return "stress.sp"


def parse_voltages(log, nodes):
    """Node voltages printed one a line as 'v(node) = value' in an ngspice log."""
    voltages = {}
    for node in nodes:
        voltages[node] = np.array([parse_measure(log, f"v({node})")])
    return voltages


def map_deck(folder, header, netlist, vdd):
    """DC sweep of the sink gate of two signal-path copies held in opposite states, written as map.sp."""
    deck = dc_head("cml_to_cmos stage level against sink gate", header, netlist) + f"""vhi hi 0 {{vcc}}
vlo lo 0 {{vcc-{SWEEP_SWING}}}
vg g 0 0
{bias_source("b1", "nb")}xref hi lo oref vcc vdd 0 nb cml_to_cmos

* Start the reference near its diode voltage. From 0 V the first Newton step
* puts gmin alone under the 50 uA source, and gmin stepping then fails.
.nodeset v(nb)=0.95
xa hi lo oa vcc vdd 0 nb g cml_to_cmos_path
xb lo hi ob vcc vdd 0 nb g cml_to_cmos_path

.control
set wr_singlescale
set wr_vecnames
dc vg 0.35 {vdd:.3f} 2m
wrdata map.dat v(xa.sh) v(xb.sh)
.endc
.end
"""
    (Path(folder) / "map.sp").write_text(deck)
    return "map.sp"


def sweep_deck(folder, header, netlist, data_gates, clock_gates):
    """Signal-path copies at fixed sink gates, data and clock, written as sweep.sp."""
    low, high = -SWEEP_SWING / 2, SWEEP_SWING / 2
    data = square(low, high, 2 * UI, SWEEP_STOP, delay=0.2e-9)
    clock = square(low, high, UI, SWEEP_STOP, delay=0.2e-9)
    copies = []
    saves = []
    for kind, gates, (inp, inn), load, wire in (("d", data_gates, ("dp", "dn"), 1, "5f"),
                                                ("k", clock_gates, ("kp", "kn"), 9, "40f")):
        for k, gate in enumerate(gates):
            name = f"{kind}{k}"
            copies.append(f"vg{name} g{name} 0 {gate:.5f}\n"
                          f"x{name} {inp} {inn} o{name} vcc vdd 0 nb g{name} cml_to_cmos_path\n"
                          + gate_load(f"l{name}", f"o{name}", load) + f"xw{name} o{name} 0 cparasitic c={wire}\n")
            saves += [f"v(o{name})", f"v(x{name}.sh)"]
    deck = dc_head("cml_to_cmos stage window", header, netlist) + f"""vvdb vdd_b 0 {{vdd}}
vm m 0 {{vcc-{SWEEP_SWING / 2}}}
vdp dp m PWL(
{pwl(data)}
+ )
vdn m dn PWL(
{pwl(data)}
+ )
vkp kp m PWL(
{pwl(clock)}
+ )
vkn m kn PWL(
{pwl(clock)}
+ )
{bias_source("b1", "nb")}xref vcc m oref vcc vdd 0 nb cml_to_cmos
.nodeset v(nb)=0.95

{"".join(copies)}
.control
set wr_singlescale
set wr_vecnames
save {" ".join(saves)}
tran {SWEEP_MAX_STEP * 1e12:.1f}p {SWEEP_STOP * 1e9:.3f}n 0 {SWEEP_MAX_STEP * 1e12:.1f}p
wrdata sweep.dat {" ".join(saves)}
rusage
.endc
.end
"""
    (Path(folder) / "sweep.sp").write_text(deck)
    return "sweep.sp"


def cpu_seconds(log):
    """Analysis seconds that ngspice's rusage reports, or None. This build counts them in wall time."""
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    return float(found[-1]) if found else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when run by hand")
    parser.add_argument("--rundir", help="run folder when run by hand")
    args = parser.parse_args()

    # Prepare the run. demux2 drives the data converters when its file is there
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

    # Probe the chain inputs and the outputs
    stage = {name: f"{name}.xpath.sh" for name in CONVERTERS}
    probes = list(stage.values()) + ["lane0", "lane1", "clk2"]

    # Run the converters in place, again with the shorter step if the first stops
    step, log = bench.run_with_retries(
        (MAX_STEP, RETRY_STEP),
        lambda step: bench.run_ngspice(folder, op_deck(folder, header, netlist, use_demux, probes, step)),
        Path(folder) / "op.log", "converter_op")
    print(f"op_max_step_ps = {step * 1e12:.1f}")
    data = waves.read_wrdata(Path(folder) / "op.dat")
    t = data["time"]
    running = t <= OP_STOP
    vcc_ma = -parse_measure(log, "ivcc") * 1e3 / 3
    vdd_ma = -parse_measure(log, "ivdd") * 1e3 / 3
    # Time means, which the simulator's choice of time points does not move
    common = {name: time_mean(t[running], data[f"v({node})"][running], SETTLE) for name, node in stage.items()}
    print(f"converter_op: op run done, {cpu_seconds(log)} s of analysis", file=sys.stderr)

    # Read the swing of sh from the settled high and low states
    ends = (OP_STOP + HOLD - SETTLED_GAP, HOLD_STOP - SETTLED_GAP)
    sides = {name: float(np.ptp(settled_levels(t, data[f"v({node})"], ends)) / 2) for name, node in stage.items()}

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
    print(f"converter_op: stage common mode {', '.join(f'{k} {v:.3f} V' for k, v in common.items())}",
          file=sys.stderr)

    # Read the lv stress from a DC solve of both input states. Overshoot on
    # switching edges is a transient and is not counted, and a transient hold
    # keeps slow thermal and clock-feedthrough tails of tens of microvolts.
    settled = []
    for name, nodes in (("xh", ["hi", "lo", "outh"]), ("xl", ["lo", "hi", "outl"])):
        settled += lv_devices(subckts, "cml_to_cmos", name, nodes + ["vcc", "vdd", "0", f"ib{name[-1]}"])
    for state in "hl":
        settled += [(f"xnl{state}", [f"l{state}_y", f"out{state}", "0", "0"]),
                    (f"xpl{state}", [f"l{state}_y", f"out{state}", "vdd_b", "vdd_b"])]
    dc_nodes = sorted({node for _, terminals in settled for node in terminals if node != "0"})
    log = bench.run_ngspice(folder, stress_deck(folder, header, netlist, dc_nodes))
    voltages = parse_voltages(log, dc_nodes)
    stress, where = lv_stress(settled, voltages)
    shifted = [device for device in settled if any(node.split(".")[-1] in ("sh", "rep") for node in device[1])]
    shift_stress, _ = lv_stress(shifted, voltages)
    print(f"converter_op: stress solve done, worst lv device {where}", file=sys.stderr)
    print(f"stage_cm_mv = {min(common.values()) * 1e3:.1f}")
    print(f"stage_side_mv = {min(sides.values()) * 1e3:.1f}")
    print(f"lv_over_vdd_mv = {(stress - vdd) * 1e3:.1f}")
    print(f"lv_shift_over_vdd_mv = {(shift_stress - vdd) * 1e3:.1f}")
    print(f"vcc_ma = {vcc_ma:.3f}")
    print(f"vdd_ma = {vdd_ma:.3f}")

    # Compare the reference currents after the cold start with a DC solve
    log = bench.run_ngspice(folder, reference_deck(folder, header, netlist))
    solved = {key: parse_measure(log, f"{key}_ua") for key in REFERENCES}
    still = (t > START - REF_READ) & (t < START)
    worst = (-1.0, None)
    for name in CONVERTERS:
        started = {key: float(np.mean(data[pattern.format(name)][still])) * 1e6
                   for key, pattern in REFERENCES.items()}
        error, which = reference_error(started, solved)
        print(f"converter_op: {name} after start {', '.join(f'{k} {v:.2f} uA' for k, v in started.items())}",
              file=sys.stderr)
        if error > worst[0]:
            worst = (error, f"{name} {which}")
    print(f"converter_op: DC solve {', '.join(f'{k} {v:.2f} uA' for k, v in solved.items())}", file=sys.stderr)
    print(f"ref_replica_ua = {solved['replica']:.2f}")
    print(f"ref_tail_ua = {solved['tail']:.2f}")
    print(f"ref_start_error_pct = {worst[0]:.2f}")
    if worst[0] > REF_LIMIT_PCT:
        failures.append(f"{worst[1]} is {worst[0]:.1f}% from its DC solve after the cold start")

    # Map the stage level against the sink gate, then run copies at 20 mV steps
    bench.run_ngspice(folder, map_deck(folder, header, netlist, vdd))
    mapped = waves.read_wrdata(Path(folder) / "map.dat")
    middle = (mapped["v(xa.sh)"] + mapped["v(xb.sh)"]) / 2
    centre = np.round(np.mean(list(common.values())) / SWEEP_STEP) * SWEEP_STEP
    targets = centre + SWEEP_STEP * np.arange(-round(SWEEP_REACH / SWEEP_STEP), round(SWEEP_REACH / SWEEP_STEP) + 1)
    gates, targets = gates_for_levels(mapped["v-sweep"], middle, targets)
    log = bench.run_ngspice(folder, sweep_deck(folder, header, netlist, gates, gates))
    sweep = waves.read_wrdata(Path(folder) / "sweep.dat")
    ts = sweep["time"]
    windows = {}
    for kind, period in (("d", 2 * UI), ("k", UI)):
        levels = [time_mean(ts, sweep[f"v(x{kind}{k}.sh)"], SWEEP_SETTLE) for k in range(len(gates))]
        results = [passes(ts, sweep[f"v(o{kind}{k})"], vdd, SWEEP_SETTLE, period) for k in range(len(gates))]
        windows[kind] = ordered_window(levels, results)
    print(f"converter_op: sweep done, {len(gates)} levels a kind, {cpu_seconds(log)} s of analysis", file=sys.stderr)
    margins = {name: window_margin(*windows["k" if name == "xck" else "d"], level) for name, level in common.items()}
    margin = min(item[2] for item in margins.values())
    for kind, (levels, results) in windows.items():
        if results[0] or results[-1]:
            print(f"converter_op: the {'clock' if kind == 'k' else 'data'} window reaches the end of the sweep, "
                  f"so its margin is a lower bound", file=sys.stderr)

    print(f"window_margin_mv = {margin * 1e3:.1f}")
    print(f"window_low_mv = {margins['xc0'][0] * 1e3:.1f}")
    print(f"window_high_mv = {margins['xc0'][1] * 1e3:.1f}")
    print(f"clock_window_low_mv = {margins['xck'][0] * 1e3:.1f}")
    print(f"clock_window_high_mv = {margins['xck'][1] * 1e3:.1f}")
    if failures:
        raise MeasurementError("; ".join(failures))
    duty_data = max(duty["lane0"], duty["lane1"])
    print(f"duty_error_pct = {max(duty_data, duty['clk2']):.2f}")
    print(f"duty_data_pct = {duty_data:.2f}")
    print(f"duty_clock_pct = {duty['clk2']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (MeasurementError, bench.BenchError, OSError) as error:
        print(f"converter_op: {error}", file=sys.stderr)
        status = 1
    bench.report_cpu()
    sys.exit(status)

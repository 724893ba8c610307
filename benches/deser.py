#!/usr/bin/env python3
"""One-lane deserialiser bench: PRBS7 at 2 Gb/s into deser16 and word_divider."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mazlib import MeasurementError, bench, bits, prbs, waves  # noqa: E402
from mazlib.bench import parse_measure  # noqa: E402

CELLS = ["deser16", "word_divider"]
UI = 500e-12
EDGE = 30e-12
WORD = 16

# Release reset after ten bit clocks, once the supplies and the bench drivers have settled.
RST_RELEASE = 6e-9

# Ramp the supplies and start the transient without an operating point. The
# operating point of this deck fails at slow_cold (NaN at the bench drivers).
SUPPLY_RAMP = 0.5e-9
READ_WORDS = 18
MAX_LATENCY = 32

# Drive d and clk like the output inverters of the data and clk2 converters.
DATA_DRIVER = ((1.5, 3), (5, 10))
CLOCK_DRIVER = ((3, 6), (10, 20))
RESET_DRIVER = ((0.5, 1), (1, 2))

# Start the bad-ring case in a state outside the sixteen Johnson states, with
# the clock held, as the stopped dividers hold clk2 during reset. The clock
# starts 1 ns after rst is released.
RING = 8
BAD_RING = "10100000"
CLOCK_START = RST_RELEASE + 1e-9
PERIOD_TOLERANCE = UI / 4
BAD_RING_WORDS = 5

# Start the recovery case with rst low in the state that the corrected ring
# takes longest to leave (13 clocks), and run long enough to see a late
# recovery and two clean word periods after it.
RECOVERY_RING = "10010010"
RECOVERY_CLOCK_START = 1e-9
RECOVERY_WORDS = 5
CLEAN_WORDS = 2

# Solver
#
# The TSPC nodes hold 2 to 3 fC, below ngspice's default chgtol of 10 fC, so
# the step control ignored their charge and put edges up to 50 ps late.
# chgtol = 1 fC with trtol = 40 keeps every edge within 30 ps of a run with
# 0.01 fC and a 5 ps step, for 14% more iterations than the default chgtol.
STEP = 50e-12
SOLVER = ".option klu trtol=40 chgtol=1e-15"

# load rises this long before word_clk falls in the valid sequence. q4
# follows q0 by four bit clocks, load is retimed half a clock later and its
# buffer is faster than word_clk's. At the slow corners load falls a bit
# clock late, because its retiming cell misses the fall of q0 by one clock.
LOAD_LEAD = 3.65 * UI
LOAD_TOLERANCE = UI / 2
LOAD_FALL_SLACK = UI


def rising_edges(t, v, threshold):
    """Times where v crosses threshold upwards, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2:
        raise MeasurementError("rising_edges needs two traces of equal length, two samples at least")
    below = v[:-1] <= threshold
    above = v[1:] > threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def read_words(t, outputs, edges, threshold):
    """Read q0 to q15 at each edge and return the bits in time order, q0 first in a word."""
    if len(outputs) != WORD:
        raise MeasurementError(f"expected {WORD} outputs, got {len(outputs)}")
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no word clock edges to read at")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasurementError("a word clock edge lies outside the waveform")
    columns = [(np.interp(edges, t, v) > threshold).astype(np.uint8) for v in outputs]
    return np.stack(columns, axis=1).reshape(-1)


def pwl(times_values):
    """PWL source text, a few points a line."""
    points = [f"{t * 1e12:.1f}p {v:.4g}" for t, v in times_values]
    lines = []
    for start in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[start:start + 6]))
    return "\n".join(lines)


def data_wave(sent, vdd, delay):
    """NRZ waveform of the sent bits with EDGE transitions starting at delay + k*UI."""
    points = [(0.0, vdd * sent[0])]
    for k in range(1, len(sent)):
        if sent[k] != sent[k - 1]:
            start = delay + k * UI
            points.append((start, vdd * sent[k - 1]))
            points.append((start + EDGE, vdd * sent[k]))
    return points


def clock_wave(vdd, rise, cycles, start=0.0, held=0):
    """Square wave with its rising edges at rise + k*UI, held at level held (0 or 1) before start."""
    if held not in (0, 1):
        raise MeasurementError(f"held clock level must be 0 or 1, got {held!r}")
    points = [(0.0, vdd * held)]
    level = held
    for k in range(cycles):
        edge = rise + k * UI
        for time, new in ((edge, 1), (edge + UI / 2, 0)):
            if time >= start and new != level:
                points += [(time, vdd * level), (time + EDGE, vdd * new)]
                level = new
    return points


def ring_pattern(pattern):
    """Ring state as a uint8 array from a string of RING zeros and ones, q0 first."""
    if len(pattern) != RING or any(c not in "01" for c in pattern):
        raise MeasurementError(f"ring pattern must be {RING} characters of 0 and 1, got {pattern!r}")
    return np.array([int(c) for c in pattern], dtype=np.uint8)


def tspc_state(q, d, ck):
    """Logic levels of one TSPC cell that holds q with d at its input and its clock at ck."""
    if ck:
        # n2 evaluated at the last rising edge, n1 pulled down by a high d since
        n1 = int(not q and not d)
        n2 = q
    else:
        n1 = int(not d)
        n2 = 1
    return {"q": q, "qb": int(not q), "n1": n1, "n2": n2, "x1": int(not d)}


def majority(a, b, c):
    """Majority of three logic levels."""
    return int(a + b + c >= 2)


def stack_node(output, near, far, pull):
    """Logic level of the node between two series devices, near the output and far at the rail.

    pull is the rail level (0 for an nmos stack, 1 for a pmos stack), near and
    far tell whether each device conducts.
    """
    if far:
        return pull
    return output if near else pull


def held_state(pattern, clock, load, rst=1):
    """Logic level of each divider and bench node for a ring frozen in pattern, clock held.

    With rst high d0 is held low by the NOR with rst, as in reset. With rst
    low every stage sees its input in normal operation.
    """
    ring = ring_pattern(pattern)
    if clock not in (0, 1) or load not in (0, 1) or rst not in (0, 1):
        raise MeasurementError(f"clock, load and rst levels must be 0 or 1, got {clock!r}, {load!r} and {rst!r}")
    q = [int(b) for b in ring]
    d0 = int(not (q[7] or rst))
    d6 = majority(q[5], q[6], q[1])
    nodes = {"dc_0": clock, "dc_1": 1 - clock, "clk": clock,
             "xdiv.ck1": 1 - clock, "xdiv.ck2": clock, "xdiv.ckb": 1 - clock, "xdiv.ck": clock,
             "dr_0": rst, "dr_1": 1 - rst, "rst": rst, "xdiv.rstb": 1 - rst,
             "xdiv.d0": d0, "xdiv.xp": stack_node(d0, not q[7], not rst, 1),
             "xdiv.d6b": 1 - d6, "xdiv.d6": d6}

    # Majority gate of stage 6, a mirror of series pairs
    a, b, c = q[5], q[6], q[1]
    nodes.update({"xdiv.xmaj.x1": stack_node(1 - d6, a, b, 0),
                  "xdiv.xmaj.x2": stack_node(1 - d6, c, a or b, 0),
                  "xdiv.xmaj.y1": stack_node(1 - d6, not a, not b, 1),
                  "xdiv.xmaj.y2": stack_node(1 - d6, not c, not a or not b, 1)})

    # Ring stages
    for j in range(RING):
        d = d0 if j == 0 else d6 if j == 6 else q[j - 1]
        cell = tspc_state(q[j], d, clock)
        nodes[f"xdiv.q{j}"] = cell.pop("q")
        nodes.update({f"xdiv.xj{j}.{name}": level for name, level in cell.items()})

    # Retiming cell of load, clocked by ckb
    cell = tspc_state(load, q[0], 1 - clock)
    nodes["xdiv.lr"] = cell.pop("q")
    nodes.update({f"xdiv.xr0.{name}": level for name, level in cell.items()})
    nodes.update({"xdiv.lb": 1 - load, "load": load})

    # Word clock buffer, the inverse of q4
    nodes.update({"xdiv.wa": 1 - q[4], "xdiv.wc": q[4], "word_clk": 1 - q[4]})
    return nodes


def johnson_next(state):
    """Next state of the ring: q0 takes the inverse of q7, every other stage the one before."""
    state = np.asarray(state, dtype=np.uint8)
    return np.concatenate(([1 - state[-1]], state[:-1])).astype(np.uint8)


def ring_next(state):
    """Next state of the word divider's ring: a Johnson ring whose stage 6 takes the majority of q5, q6 and q1."""
    state = np.asarray(state, dtype=np.uint8)
    following = johnson_next(state)
    following[6] = majority(state[5], state[6], state[1])
    return following


def recovery_clocks(state, step=ring_next):
    """Clocks until step takes state into the sixteen Johnson states, None if it never does."""
    state = ring_pattern(state) if isinstance(state, str) else np.asarray(state, dtype=np.uint8)
    if state.shape != (RING,) or not np.all((state == 0) | (state == 1)):
        raise MeasurementError(f"a ring state is {RING} bits of 0 and 1, got {state!r}")
    seen = set()
    clocks = 0
    while not is_johnson(state):
        if tuple(state) in seen:
            return None
        seen.add(tuple(state))
        state = step(state)
        clocks += 1
    return clocks


def is_johnson(state):
    """True for the sixteen states of a Johnson ring: ones then zeros, or zeros then ones."""
    changes = np.count_nonzero(np.diff(np.asarray(state, dtype=int)))
    return bool(changes <= 1)


def ring_errors(states):
    """Count ring samples that are wrong.

    states holds one row of RING bits per sample, q0 first. The first sample,
    taken at the release of rst, must be all zeros. Every later one must be a
    Johnson state and the successor of the sample before it.
    """
    states = np.asarray(states)
    if states.ndim != 2 or states.shape[1] != RING or states.shape[0] == 0:
        raise MeasurementError(f"ring states must be rows of {RING} bits, got shape {states.shape}")
    if not np.all((states == 0) | (states == 1)):
        raise MeasurementError("ring states hold values other than 0 and 1")
    errors = int(np.any(states[0]))
    for before, after in zip(states[:-1], states[1:]):
        if not is_johnson(after) or not np.array_equal(after, johnson_next(before)):
            errors += 1
    return errors


def valid_from(states):
    """First sample from which every ring sample is a Johnson state and the successor of the one before, None if none."""
    states = np.asarray(states)
    if states.ndim != 2 or states.shape[1] != RING or states.shape[0] == 0:
        raise MeasurementError(f"ring states must be rows of {RING} bits, got shape {states.shape}")
    first = None
    for k in range(states.shape[0] - 1, -1, -1):
        if not is_johnson(states[k]):
            break
        if k + 1 < states.shape[0] and not np.array_equal(states[k + 1], johnson_next(states[k])):
            break
        first = k
    return first


def ring_sample_times(release, rises, falls):
    """The release time, then the first falling clock edge after each rising edge that follows release."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    for name, edges in (("rises", rises), ("falls", falls)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"clock {name} must be finite and strictly increasing")
    times = [release]
    for rise in rises[rises > release]:
        later = falls[falls > rise]
        if later.size:
            times.append(later[0])
    return np.array(times)


def word_clock_period_errors(edges, period, tolerance, t_start, t_stop):
    """Count gaps that break a train of one edge every period between t_start and t_stop.

    Every interval between consecutive edges must be period within tolerance.
    The first edge must come within period + tolerance of t_start, and the last
    edge must lie within period + tolerance of t_stop. With no edge at all the
    whole span is one error.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("word clock edges must be finite and strictly increasing")
    if not period > 0 or not 0 <= tolerance < period / 2 or not t_stop > t_start:
        raise MeasurementError(f"bad period {period}, tolerance {tolerance} or span {t_start} .. {t_stop}")
    edges = edges[(edges > t_start) & (edges < t_stop)]
    if edges.size == 0:
        return 1
    errors = int(np.count_nonzero(np.abs(np.diff(edges) - period) > tolerance))
    errors += int(edges[0] - t_start > period + tolerance)
    errors += int(t_stop - edges[-1] > period + tolerance)
    return errors


def edge_train(edges, name):
    """Edge times as a float array, which must be finite and strictly increasing."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges must be finite and strictly increasing")
    return edges


def ring_recovery_words(word_clk, load, t_start, t_stop, period=WORD * UI, lead=LOAD_LEAD,
                        tolerance=PERIOD_TOLERANCE, load_tolerance=LOAD_TOLERANCE, clean=CLEAN_WORDS,
                        fall_slack=LOAD_FALL_SLACK):
    """Word periods from t_start until word_clk and load follow the valid sequence, to t_stop.

    word_clk and load are each a pair (rises, falls) of edge times. In the valid
    sequence word_clk rises once a period and falls half a period later, and
    load rises lead before each fall of word_clk (within load_tolerance). load
    falls half a period after it rises, or up to fall_slack later, at the same
    point in every period. The phase comes from the last rise of word_clk, and
    the fall of load from its last fall. Every edge from t_start to t_stop,
    less twice its tolerance at either end, must be found, and every edge found
    must be expected. The last edge that breaks this, missing or unexpected, is
    counted in started word periods from t_start, 0 if there is none. A run
    that does not end in clean word periods of the valid sequence never
    recovered and raises.
    """
    if not period > 0 or not 0 < tolerance < period / 8 or not 0 < load_tolerance < period / 8:
        raise MeasurementError(f"bad period {period} or tolerances {tolerance}, {load_tolerance}")
    if not 0 < lead < period / 2 or not t_stop > t_start:
        raise MeasurementError(f"bad load lead {lead} or span {t_start} .. {t_stop}")
    if len(word_clk) != 2 or len(load) != 2:
        raise MeasurementError("word_clk and load must each be given as (rises, falls)")
    if not 0 <= fall_slack < period / 4:
        raise MeasurementError(f"bad load fall slack {fall_slack}")
    trains = {
        "word_clk rise": (edge_train(word_clk[0], "word_clk rise"), 0.0, tolerance),
        "word_clk fall": (edge_train(word_clk[1], "word_clk fall"), period / 2, tolerance),
        "load rise": (edge_train(load[0], "load rise"), period / 2 - lead, load_tolerance),
        "load fall": (edge_train(load[1], "load fall"), period - lead, load_tolerance),
    }
    trains = {name: (edges[(edges > t_start) & (edges < t_stop)], offset, width)
              for name, (edges, offset, width) in trains.items()}
    rises = trains["word_clk rise"][0]
    falls = trains["load fall"][0]
    if rises.size == 0 or falls.size == 0:
        raise MeasurementError("no word_clk rise or load fall after the start, the ring never recovered")
    phase = rises[-1]

    # Take the fall of load from its last fall, if that lies where a valid ring puts it
    late = (falls[-1] - phase - (period - lead) + period / 2) % period - period / 2
    if -load_tolerance <= late <= fall_slack + load_tolerance:
        trains["load fall"] = (falls, period - lead + late, tolerance)

    # Edges found off the valid sequence, and edges of it not found
    wrong = [t_start]
    for edges, offset, width in trains.values():
        off = (edges - phase - offset + period / 2) % period - period / 2
        wrong += list(edges[np.abs(off) > width])
        first = np.ceil((t_start + 2 * width - phase - offset) / period)
        last = np.floor((t_stop - 2 * width - phase - offset) / period)
        expected = phase + offset + period * np.arange(first, last + 1)
        for time in expected:
            if edges.size == 0 or np.min(np.abs(edges - time)) > width:
                wrong.append(time)
    end = max(wrong)
    if t_stop - end < clean * period:
        raise MeasurementError(f"word_clk and load are off the valid sequence at {end:.4g} s, "
                               f"less than {clean} word periods before the end, the ring never recovered")
    return int(np.ceil((end - t_start) / period - 1e-9))


def inverter(name, a, y, wn, wp):
    """One bench inverter on vdd_b with junction areas."""
    return (f"xn{name} {y} {a} gnd gnd sg13_lv_nmos w={wn}u l=0.13u as={wn * 0.34:.3f}p ad={wn * 0.34:.3f}p "
            f"ps={2 * wn + 0.68:.2f}u pd={2 * wn + 0.68:.2f}u\n"
            f"xp{name} {y} {a} vdd_b vdd_b sg13_lv_pmos w={wp}u l=0.13u as={wp * 0.34:.3f}p ad={wp * 0.34:.3f}p "
            f"ps={2 * wp + 0.68:.2f}u pd={2 * wp + 0.68:.2f}u\n")


def driver(name, source, out, stages):
    """Bench inverter chain behind 1 kohm, sized (wn, wp) in um a stage, an even count."""
    if len(stages) % 2:
        raise MeasurementError(f"driver {name} needs an even number of stages to keep its polarity")
    text = f"r{name} {source} {name}_0 1k\n"
    for k, (wn, wp) in enumerate(stages):
        y = out if k == len(stages) - 1 else f"{name}_{k + 1}"
        text += inverter(f"{name}{k}", f"{name}_{k}", y, wn, wp)
    return text


def gate_load(name, node, m):
    """m logic inputs on node, drawn as one small inverter each."""
    return (f"xn{name} {name}_y {node} gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m={m}\n"
            f"xp{name} {name}_y {node} vdd_b vdd_b sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m={m}\n")


class Start:
    """A start with the supplies up: the ring frozen in pattern with the clock held, rst high or low."""

    def __init__(self, pattern, held, rst, clock_start):
        ring_pattern(pattern)
        if held not in (0, 1) or rst not in (0, 1):
            raise MeasurementError(f"held clock and rst levels must be 0 or 1, got {held!r} and {rst!r}")
        self.pattern = pattern
        self.held = held
        self.rst = rst
        self.clock_start = clock_start


def write_deck(folder, name, header, netlist, vdd, sent, t_stop, window=None, start=None, deserialiser=True):
    """Write NAME.sp, which writes NAME.dat, and return the deck's name.

    With start None the supplies ramp from zero with the clock running and rst
    released at RST_RELEASE. Otherwise the supplies are up from the start and
    the ring starts as start gives it. rst is then released at RST_RELEASE if
    it starts high. The supply charge is measured over window if one is given.
    Without the deserialiser its clk, word_clk and load inputs are one more
    gate load each, and no data are sent.
    """
    clock_rise = 1e-9 + UI / 2
    data_delay = 1e-9
    vectors = ["v(word_clk)", "v(load)", "v(clk)"]
    if start is None:
        rst_points = [(0.0, 0.0), (SUPPLY_RAMP, vdd), (RST_RELEASE, vdd), (RST_RELEASE + EDGE, 0.0)]
        supplies = f"""* supplies ramped from zero
.option rshunt=1e9
vdut vdd_dut 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})
vbench vdd_b 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})"""
        clock = clock_wave(vdd, clock_rise, int(t_stop / UI) + 2)
        initial = ""
    else:
        if start.rst:
            rst_points = [(0.0, vdd), (RST_RELEASE, vdd), (RST_RELEASE + EDGE, 0.0)]
        else:
            rst_points = [(0.0, 0.0), (t_stop, 0.0)]
        supplies = f"""* supplies up from the start, so the ring holds its initial state
.option rshunt=1e9
vdut vdd_dut 0 {vdd}
vbench vdd_b 0 {vdd}"""
        clock = clock_wave(vdd, clock_rise, int(t_stop / UI) + 2, start.clock_start, start.held)
        nodes = held_state(start.pattern, start.held, int(start.pattern[0]), start.rst)

        # Start the supply nodes at their value too. With uic they would step
        # at the first time point and couple into the ring's nodes.
        nodes.update({"vdd_dut": 1, "vdd_b": 1})
        lines = [f"v({node})={vdd * level:.4g}" for node, level in nodes.items()]
        initial = f"* ring in {start.pattern}, rst {'high' if start.rst else 'low'}\n" + "\n".join(
            ".ic " + " ".join(lines[first:first + 4]) for first in range(0, len(lines), 4)) + "\n"
        vectors += ["v(rst)", "v(xdiv.ck)"] + [f"v(xdiv.q{j})" for j in range(RING)]

    # Deserialiser with its data and word loads, or its input gates alone
    if deserialiser:
        outputs = " ".join(f"q{k}" for k in range(WORD))
        words = "".join(gate_load(f"lq{k}", f"q{k}", 1) + f"xwq{k} q{k} gnd cparasitic c=10f\n" for k in range(WORD))
        data = f"""vdata data_src 0 PWL(
{pwl(data_wave(sent, vdd, data_delay))}
+ )
{driver("dd", "data_src", "d", DATA_DRIVER)}xwd d gnd cparasitic c=5f
"""
        dut = f"xdes d clk rst {outputs} word_clk load vdd_dut gnd deser16\n"
        lanes = "seven other lanes"
        others = 7
        vectors += ["v(d)"] + [f"v(q{k})" for k in range(WORD)]
    else:
        data = words = dut = ""
        lanes = "eight lanes"
        others = 8
    measure = "" if window is None else \
        f"meas tran qdut integ i(vdut) from={window[0] * 1e9:.4f}n to={window[1] * 1e9:.4f}n\n"
    title = "deser16 and word_divider, PRBS7 at 2 Gb/s" if deserialiser else "word_divider with its lane loads"
    deck = f"""* {title}
.include {header}
.include {netlist}

{supplies}

* sources with real edges
{data}vclk clk_src 0 PWL(
{pwl(clock)}
+ )
vrst rst_src 0 PWL(
{pwl(rst_points)}
+ )
{driver("dc", "clk_src", "clk", CLOCK_DRIVER)}
{driver("dr", "rst_src", "rst", RESET_DRIVER)}
xwc clk gnd cparasitic c=40f
xwr rst gnd cparasitic c=40f

* devices under test
{dut}xdiv clk rst word_clk load vdd_dut gnd word_divider

* the {lanes} on clk, load and word_clk, and the logic
{gate_load("lck", "clk", others)}{gate_load("lld", "load", others)}{gate_load("lwc", "word_clk", others + 1)}xwld load gnd cparasitic c=40f
xwwc word_clk gnd cparasitic c=40f
{words}
{initial}
{SOLVER}
.control
set wr_singlescale
set wr_vecnames
tran {STEP * 1e12:.0f}p {t_stop * 1e9:.3f}n uic
{measure}rusage time traniter tranpoints
linearize {" ".join(vectors)}
wrdata {name}.dat {" ".join(vectors)}
.endc
.end
"""
    (Path(folder) / f"{name}.sp").write_text(deck)
    return f"{name}.sp"


def ring_figures(data, vdd, t_start, t_stop):
    """Ring and word clock figures of the bad-ring case, and the ring states found, from its wrdata vectors."""
    t = data["time"]
    ck = data["v(xdiv.ck)"]
    releases = rising_edges(t, -data["v(rst)"], -vdd / 2)
    if releases.size != 1:
        raise MeasurementError(f"rst falls {releases.size} times, expected once")
    times = ring_sample_times(releases[0], rising_edges(t, ck, vdd / 2), rising_edges(t, -ck, -vdd / 2))
    ring = [data[f"v(xdiv.q{j})"] for j in range(RING)]
    states = np.stack([(np.interp(times, t, v) > vdd / 2).astype(np.uint8) for v in ring], axis=1)
    edges = rising_edges(t, data["v(word_clk)"], vdd / 2)
    figures = {
        "ring_errors": ring_errors(states),
        "ring_states": states.shape[0],
        "word_clk_period_errors": word_clock_period_errors(edges, WORD * UI, PERIOD_TOLERANCE, t_start, t_stop),
        "word_clk_edges": int(np.count_nonzero((edges > t_start) & (edges < t_stop))),
    }
    return figures, states


def recovery_figures(data, vdd, t_start, t_stop):
    """Word periods of the recovery case and the ring states found, from its wrdata vectors."""
    t = data["time"]
    ck = data["v(xdiv.ck)"]
    times = ring_sample_times(t_start, rising_edges(t, ck, vdd / 2), rising_edges(t, -ck, -vdd / 2))
    ring = [data[f"v(xdiv.q{j})"] for j in range(RING)]
    states = np.stack([(np.interp(times, t, v) > vdd / 2).astype(np.uint8) for v in ring], axis=1)
    edges = {}
    for name in ("word_clk", "load"):
        v = data[f"v({name})"]
        edges[name] = (rising_edges(t, v, vdd / 2), rising_edges(t, -v, -vdd / 2))
    words = ring_recovery_words(edges["word_clk"], edges["load"], t_start, t_stop)
    return words, states


def bench_words(t, data, vdd, sent, window):
    """Errors, bits and latency of the words read at each rising edge of word_clk within window."""
    edges = rising_edges(t, data["v(word_clk)"], vdd / 2)
    edges = edges[(edges > window[0]) & (edges <= window[1])]
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} word clock edges after {window[0]:.3g} s, need 2")
    received = read_words(t, [data[f"v(q{k})"] for k in range(WORD)], edges, vdd / 2)

    # Start the sent stream one word ahead of the first edge read. The oldest bit
    # of that word was sent earlier still, so the latency found is positive and small.
    start = max(0, int(edges[0] / UI) - WORD)
    errors, compared, latency = bits.compare(sent[start:], received, MAX_LATENCY)
    print(f"deser: {edges.size} words read, latency {latency} bits after bit {start}", file=sys.stderr)
    return errors, compared


def simulate(folder, name, header, netlist, vdd, sent, t_stop, window=None, start=None, deserialiser=True):
    """Run one case's deck and return its log and wrdata vectors."""
    deck = write_deck(folder, name, header, netlist, vdd, sent, t_stop, window, start, deserialiser)
    log = bench.run_ngspice(folder, deck)
    print(f"deser: {name} simulated", file=sys.stderr)
    return log, waves.read_wrdata(Path(folder) / f"{name}.dat")


def ring_log(states):
    """The ring's first and last sampled states, for the progress output."""
    first = "".join(str(b) for b in states[0])
    last = "".join(str(b) for b in states[-1])
    return f"ring {first} at the start, {last} after {states.shape[0] - 1} clocks"


def power_up(folder, header, netlist, vdd, words):
    """Supplies ramped from zero, reset released with the clock running: bits, errors and energy."""
    first_edge = RST_RELEASE + 12 * UI
    t_stop = first_edge + (words - 1) * WORD * UI + 2e-9
    sent = prbs.prbs7(int(t_stop / UI) + 4, 0x7F)
    window = (first_edge + WORD * UI / 2, t_stop)
    log, data = simulate(folder, "deser_power_up", header, netlist, vdd, sent, t_stop, window)
    errors, compared = bench_words(data["time"], data, vdd, sent, window)
    charge = parse_measure(log, "qdut")
    energy = -charge * vdd / ((window[1] - window[0]) / UI) * 1e12
    return {"bit_errors": errors, "bits": compared, "energy_pj_per_bit": round(energy, 4)}


def ring_recovery(folder, header, netlist, vdd):
    """Ring started outside its valid states with rst low: word periods until it is back."""
    t_stop = RECOVERY_CLOCK_START + RECOVERY_WORDS * WORD * UI
    start = Start(RECOVERY_RING, 0, 0, RECOVERY_CLOCK_START)
    _, data = simulate(folder, "deser_ring_recovery", header, netlist, vdd, None, t_stop, start=start,
                       deserialiser=False)
    words, states = recovery_figures(data, vdd, RECOVERY_CLOCK_START, t_stop)
    clocks = valid_from(states)
    print(f"deser: {ring_log(states)}, valid from clock {clocks}, "
          f"{recovery_clocks(RECOVERY_RING)} in the ring's logic", file=sys.stderr)
    return {"ring_recovery_words": words}


def bad_ring(folder, header, netlist, vdd, held, words):
    """Ring started outside its valid states in reset with the clock held: ring and word clock errors."""
    t_stop = CLOCK_START + 12 * UI + (words - 1) * WORD * UI + 2e-9
    hold = "high" if held else "low"
    start = Start(BAD_RING, held, 1, CLOCK_START)
    _, data = simulate(folder, f"deser_bad_ring_{hold}", header, netlist, vdd, None, t_stop, start=start,
                       deserialiser=False)
    figures, states = ring_figures(data, vdd, CLOCK_START, t_stop)
    print(f"deser: bad ring held {hold}, {ring_log(states)}, {figures['ring_states']} samples, "
          f"{figures['word_clk_edges']} word_clk edges", file=sys.stderr)
    return {f"bad_ring_{hold}_ring_errors": figures["ring_errors"],
            f"bad_ring_{hold}_word_clk_period_errors": figures["word_clk_period_errors"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when run by hand")
    parser.add_argument("--rundir", help="run folder when run by hand")
    parser.add_argument("--words", type=int, default=READ_WORDS,
                        help="words to simulate in the power-up case, the first is not compared")
    parser.add_argument("--case", choices=("all", "power_up", "ring_recovery", "bad_ring"), default="all",
                        help="power_up ramps the supplies with the clock running; ring_recovery starts the ring "
                             f"in {RECOVERY_RING} with rst low; bad_ring starts it in {BAD_RING} in reset "
                             "with the clock held low and high")
    args = parser.parse_args()
    if args.words < 3:
        parser.error("--words must be 3 or more")

    # Prepare the run
    header, netlist, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
    _, vdd = bench.corner_supplies(header)
    print(f"deser: corner {corner}, case {args.case}, vdd {vdd} V, run folder {folder}", file=sys.stderr)

    # Run the cases
    figures = {}
    if args.case in ("all", "power_up"):
        figures.update(power_up(folder, header, netlist, vdd, args.words))
    if args.case in ("all", "ring_recovery"):
        figures.update(ring_recovery(folder, header, netlist, vdd))
    if args.case in ("all", "bad_ring"):
        for held in (0, 1):
            figures.update(bad_ring(folder, header, netlist, vdd, held, BAD_RING_WORDS))
    for name, value in figures.items():
        print(f"{name} = {value}")
    bench.report_cpu()

    # Fail a bad-ring case that did not start cleanly
    failed = [name for name, value in figures.items() if name.startswith("bad_ring_") and value != 0]
    if failed:
        print(f"deser: bad-ring case failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, bench.BenchError, OSError) as error:
        print(f"deser: {error}", file=sys.stderr)
        sys.exit(1)

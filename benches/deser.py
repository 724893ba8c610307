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


def held_state(pattern, clock, load):
    """Logic level of each divider and bench node for a ring frozen in pattern, rst high, clock held."""
    ring = ring_pattern(pattern)
    if clock not in (0, 1) or load not in (0, 1):
        raise MeasurementError(f"clock and load levels must be 0 or 1, got {clock!r} and {load!r}")
    nodes = {"dc_0": clock, "dc_1": 1 - clock, "clk": clock,
             "xdiv.ck1": 1 - clock, "xdiv.ck2": clock, "xdiv.ckb": 1 - clock, "xdiv.ck": clock,
             "dr_0": 1, "dr_1": 0, "rst": 1, "xdiv.d0": 0}

    # Ring stages, d0 held low by the NOR with rst
    for j in range(RING):
        d = 0 if j == 0 else int(ring[j - 1])
        cell = tspc_state(int(ring[j]), d, clock)
        nodes[f"xdiv.q{j}"] = cell.pop("q")
        nodes.update({f"xdiv.xj{j}.{name}": level for name, level in cell.items()})

    # Retiming cell of load, clocked by ckb
    cell = tspc_state(load, int(ring[0]), 1 - clock)
    nodes["xdiv.lr"] = cell.pop("q")
    nodes.update({f"xdiv.xr0.{name}": level for name, level in cell.items()})
    nodes.update({"xdiv.lb": 1 - load, "load": load})

    # Word clock buffer, the inverse of q4
    q4 = int(ring[4])
    nodes.update({"xdiv.wa": 1 - q4, "xdiv.wc": q4, "word_clk": 1 - q4})
    return nodes


def johnson_next(state):
    """Next state of the ring: q0 takes the inverse of q7, every other stage the one before."""
    state = np.asarray(state, dtype=np.uint8)
    return np.concatenate(([1 - state[-1]], state[:-1])).astype(np.uint8)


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


def write_deck(folder, header, netlist, vdd, sent, t_stop, window, held=None):
    """Write deser.sp and return its name.

    With held None the supplies ramp from zero with the clock running. With
    held 0 or 1 the supplies are up from the start, the ring starts in BAD_RING
    with the clock held at that level, and the clock starts at CLOCK_START.
    """
    clock_rise = 1e-9 + UI / 2
    data_delay = 1e-9
    outputs = " ".join(f"q{k}" for k in range(WORD))
    loads = "".join(gate_load(f"lq{k}", f"q{k}", 1) + f"xwq{k} q{k} gnd cparasitic c=10f\n" for k in range(WORD))
    vectors = ["v(word_clk)", "v(load)", "v(clk)", "v(d)"] + [f"v(q{k})" for k in range(WORD)]
    if held is None:
        rst_points = [(0.0, 0.0), (SUPPLY_RAMP, vdd), (RST_RELEASE, vdd), (RST_RELEASE + EDGE, 0.0)]
        supplies = f"""* supplies ramped from zero
.option rshunt=1e9
vdut vdd_dut 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})
vbench vdd_b 0 PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})"""
        clock = clock_wave(vdd, clock_rise, int(t_stop / UI) + 2)
        initial = ""
    else:
        rst_points = [(0.0, vdd), (RST_RELEASE, vdd), (RST_RELEASE + EDGE, 0.0)]
        supplies = f"""* supplies up from the start, so the ring holds its initial state
.option rshunt=1e9
vdut vdd_dut 0 {vdd}
vbench vdd_b 0 {vdd}"""
        clock = clock_wave(vdd, clock_rise, int(t_stop / UI) + 2, CLOCK_START, held)
        nodes = held_state(BAD_RING, held, 1)

        # Start the supply nodes at their value too. With uic they would step
        # at the first time point and couple into the ring's nodes.
        nodes.update({"vdd_dut": 1, "vdd_b": 1})
        lines = [f"v({name})={vdd * level:.4g}" for name, level in nodes.items()]
        initial = "* ring outside the Johnson states, load high\n" + "\n".join(
            ".ic " + " ".join(lines[start:start + 4]) for start in range(0, len(lines), 4)) + "\n"
        vectors += ["v(rst)", "v(xdiv.ck)"] + [f"v(xdiv.q{j})" for j in range(RING)]
    deck = f"""* deser16 and word_divider, PRBS7 at 2 Gb/s
.include {header}
.include {netlist}

{supplies}

* sources with real edges
vdata data_src 0 PWL(
{pwl(data_wave(sent, vdd, data_delay))}
+ )
vclk clk_src 0 PWL(
{pwl(clock)}
+ )
vrst rst_src 0 PWL(
{pwl(rst_points)}
+ )
{driver("dd", "data_src", "d", DATA_DRIVER)}
{driver("dc", "clk_src", "clk", CLOCK_DRIVER)}
{driver("dr", "rst_src", "rst", RESET_DRIVER)}
xwd d gnd cparasitic c=5f
xwc clk gnd cparasitic c=40f
xwr rst gnd cparasitic c=40f

* devices under test
xdes d clk rst {outputs} word_clk load vdd_dut gnd deser16
xdiv clk rst word_clk load vdd_dut gnd word_divider

* the seven other lanes on clk, load and word_clk, and the logic
{gate_load("lck", "clk", 7)}{gate_load("lld", "load", 7)}{gate_load("lwc", "word_clk", 8)}xwld load gnd cparasitic c=40f
xwwc word_clk gnd cparasitic c=40f
{loads}
{initial}
* trtol = 20 takes a quarter fewer time points than the default and about
* 40% less CPU time at typical. Every corner gave the same bits and errors,
* and the energy within 0.9%.
.option trtol=20

.control
set wr_singlescale
set wr_vecnames
tran 50p {t_stop * 1e9:.3f}n uic
meas tran qdut integ i(vdut) from={window[0] * 1e9:.4f}n to={window[1] * 1e9:.4f}n
linearize {" ".join(vectors)}
wrdata deser.dat {" ".join(vectors)}
.endc
.end
"""
    (Path(folder) / "deser.sp").write_text(deck)
    return "deser.sp"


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when run by hand")
    parser.add_argument("--rundir", help="run folder when run by hand")
    parser.add_argument("--words", type=int, default=READ_WORDS, help="words to simulate, the first is not compared")
    parser.add_argument("--case", choices=("power_up", "bad_ring"), default="power_up",
                        help="power_up ramps the supplies with the clock running; bad_ring starts the ring "
                             f"in {BAD_RING} with the clock held during reset")
    parser.add_argument("--hold", choices=("low", "high"), default="low",
                        help="clock level held during reset in the bad_ring case")
    args = parser.parse_args()
    held = None if args.case == "power_up" else int(args.hold == "high")

    # Prepare the run
    header, netlist, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
    _, vdd = bench.corner_supplies(header)

    # Stop after the last word clock edge. The first edge comes 12 bit clocks after
    # reset, or after the clock starts in the bad-ring case.
    words = args.words
    first_edge = (RST_RELEASE if held is None else CLOCK_START) + 12 * UI
    t_stop = first_edge + (words - 1) * WORD * UI + 2e-9
    n_bits = int(t_stop / UI) + 4
    sent = prbs.prbs7(n_bits, 0x7F)
    window = (first_edge + WORD * UI / 2, t_stop)
    print(f"deser: corner {corner}, case {args.case}, vdd {vdd} V, {n_bits} bits sent, run folder {folder}",
          file=sys.stderr)
    if held is not None:
        print(f"deser: ring starts in {BAD_RING}, clock held {args.hold} until {CLOCK_START * 1e9:.2f} ns",
              file=sys.stderr)

    # Simulate
    deck = write_deck(folder, header, netlist, vdd, sent, t_stop, window, held)
    log = bench.run_ngspice(folder, deck)
    print("deser: simulation done", file=sys.stderr)

    # Check the ring from the release of rst, bad-ring case only
    data = waves.read_wrdata(Path(folder) / "deser.dat")
    t = data["time"]
    if held is not None:
        figures, states = ring_figures(data, vdd, CLOCK_START, t_stop)
        first = "".join(str(b) for b in states[0])
        last = "".join(str(b) for b in states[-1])
        print(f"deser: ring {first} at release, {last} after {states.shape[0] - 1} clocks", file=sys.stderr)
        for name, value in figures.items():
            print(f"{name} = {value}")

    # Read the words at each rising edge of word_clk after the first words
    edges = rising_edges(t, data["v(word_clk)"], vdd / 2)
    edges = edges[edges > window[0]]
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} word clock edges after {window[0]:.3g} s, need 2")
    received = read_words(t, [data[f"v(q{k})"] for k in range(WORD)], edges, vdd / 2)

    # Start the sent stream one word ahead of the first edge read. The oldest bit
    # of that word was sent earlier still, so the latency found is positive and small.
    start = max(0, int(edges[0] / UI) - WORD)
    errors, compared, latency = bits.compare(sent[start:], received, MAX_LATENCY)
    print(f"deser: {edges.size} words read, latency {latency} bits after bit {start}", file=sys.stderr)

    # Energy of the lane over the window
    charge = parse_measure(log, "qdut")
    window_bits = (window[1] - window[0]) / UI
    energy = -charge * vdd / window_bits * 1e12

    print(f"bit_errors = {errors}")
    print(f"bits = {compared}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, bench.BenchError, OSError) as error:
        print(f"deser: {error}", file=sys.stderr)
        sys.exit(1)

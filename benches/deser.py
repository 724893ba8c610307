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

# Hold reset for ten bit clocks with the clock running, so the Johnson ring is flushed.
RST_RELEASE = 6e-9

# Ramp the supplies and start the transient without an operating point. The
# operating point of this deck fails at slow_cold (NaN at the bench drivers).
SUPPLY_RAMP = 0.5e-9
READ_WORDS = 18
MAX_LATENCY = 32

# Drive d and clk like the output inverters of the data and clk2 converters.
DATA_DRIVER = ((1.5, 3), (5, 10))
CLOCK_DRIVER = ((3, 6), (10, 20))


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


def clock_wave(vdd, rise, cycles):
    """Square wave with its rising edges at rise + k*UI."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        start = rise + k * UI
        points += [(start, 0.0), (start + EDGE, vdd), (start + UI / 2, vdd), (start + UI / 2 + EDGE, 0.0)]
    return points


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


def write_deck(folder, header, netlist, vdd, sent, t_stop, window):
    """Write deser.sp and return its name."""
    clock_rise = 1e-9 + UI / 2
    data_delay = 1e-9
    outputs = " ".join(f"q{k}" for k in range(WORD))
    loads = "".join(gate_load(f"lq{k}", f"q{k}", 1) + f"xwq{k} q{k} gnd cparasitic c=10f\n" for k in range(WORD))
    rst_points = [(0.0, 0.0), (SUPPLY_RAMP, vdd), (RST_RELEASE, vdd), (RST_RELEASE + EDGE, 0.0)]
    ramp = f"PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})"
    deck = f"""* deser16 and word_divider, PRBS7 at 2 Gb/s
.include {header}
.include {netlist}

* supplies ramped from zero
.option rshunt=1e9
vdut vdd_dut 0 {ramp}
vbench vdd_b 0 {ramp}

* sources with real edges
vdata data_src 0 PWL(
{pwl(data_wave(sent, vdd, data_delay))}
+ )
vclk clk_src 0 PWL(
{pwl(clock_wave(vdd, clock_rise, int(t_stop / UI) + 2))}
+ )
vrst rst_src 0 PWL(
{pwl(rst_points)}
+ )
{driver("dd", "data_src", "d", DATA_DRIVER)}
{driver("dc", "clk_src", "clk", CLOCK_DRIVER)}
{driver("dr", "rst_src", "rst", ((0.5, 1), (1, 2)))}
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

.control
set wr_singlescale
set wr_vecnames
tran 50p {t_stop * 1e9:.3f}n uic
meas tran qdut integ i(vdut) from={window[0] * 1e9:.4f}n to={window[1] * 1e9:.4f}n
linearize v(word_clk) v(load) v(clk) v(d) {" ".join(f"v(q{k})" for k in range(WORD))}
wrdata deser.dat v(word_clk) v(load) v(clk) v(d) {" ".join(f"v(q{k})" for k in range(WORD))}
.endc
.end
"""
    (Path(folder) / "deser.sp").write_text(deck)
    return "deser.sp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner name when run by hand")
    parser.add_argument("--rundir", help="run folder when run by hand")
    parser.add_argument("--words", type=int, default=READ_WORDS, help="words to simulate, the first is not compared")
    args = parser.parse_args()

    # Prepare the run
    header, netlist, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
    _, vdd = bench.corner_supplies(header)

    # Stop after the last word clock edge. The first edge comes 12 bit clocks after reset.
    words = args.words
    first_edge = RST_RELEASE + 12 * UI
    t_stop = first_edge + (words - 1) * WORD * UI + 2e-9
    n_bits = int(t_stop / UI) + 4
    sent = prbs.prbs7(n_bits, 0x7F)
    window = (first_edge + WORD * UI / 2, t_stop)
    print(f"deser: corner {corner}, vdd {vdd} V, {n_bits} bits sent, run folder {folder}", file=sys.stderr)

    # Simulate
    deck = write_deck(folder, header, netlist, vdd, sent, t_stop, window)
    log = bench.run_ngspice(folder, deck)
    print("deser: simulation done", file=sys.stderr)

    # Read the words at each rising edge of word_clk after the first words
    data = waves.read_wrdata(Path(folder) / "deser.dat")
    t = data["time"]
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

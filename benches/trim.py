#!/usr/bin/env python3
"""Trim bench: a mismatched sampler untrimmed and trimmed"""

import argparse
import contextlib
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import frontend  # noqa: E402
from lane import DATA_PHASE  # noqa: E402
from mazlib import MeasurementError, bench, bits, operating, prbs  # noqa: E402
from mazlib.photocurrent import corner_pwl  # noqa: E402
from mazlib.waves import read_wrdata  # noqa: E402

CELLS = ["input_pad", "tia", "postamp", "offset_loop", "sampler", "threshold_dac", "clock_buffer", "bias"]
DECK = bench.ROOT / "benches" / "trim.sp"
SUBRECEIVER = bench.ROOT / "circuits" / "subreceiver.sp"
INPUT_NETWORK = bench.ROOT / "channel" / "input_network.sp"
MODEL_PARAMETERS = bench.ROOT / "model" / "params_typical.txt"
MODEL_SOURCE = bench.ROOT / "model" / "subreceiver_model.sv"
CALIBRATION = bench.ROOT / "rtl" / "offset_cal.sv"

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
EDGE_RAMP = 2e-12
UNTRIMMED_CODE = 64
ODD_CODE = 64
DAC_CODES = 128

# Mismatch sample
# The kit draws one emitter-area factor a npn13G2 with 10% sigma. The sample
# takes the six devices that set the even sampler's threshold to first order
# (input pair, emitter sinks, master data pair) 2.5 sigma from nominal, each
# the way that raises the threshold at the sampler's own inputs. Their VBE
# alone would move it by about 38 mV. This is far past a likely sample, so
# that code 64 fails at a moderate signal and the trim moves the code a long
# way. The threshold it gives must lie within OFFSET_RANGE.
AREA_SIGMA = 0.1
SAMPLE_SIGMAS = 2.5
INSTANCE = "xsr"
SAMPLER = f"{INSTANCE}.xse"
RAISING = {
    "xms.xfront.xqinn": +1, "xms.xfront.xqinp": -1,
    "xms.xfront.xqsn": +1, "xms.xfront.xqsp": -1,
    "xms.xfront.xmaster.xqdn": +1, "xms.xfront.xmaster.xqdp": -1,
}
OFFSET_RANGE = (0.02, 0.08)

# Photocurrent
# The average is the lane's (100 uApp at 6 dB), so the front end runs at
# the lane's operating point, and only the swing is cut, to a signal at
# which code 64 fails with this sample.
SWING_UAPP = 4.0

# Timing: the clock starts near T_CLOCK, at the lane's sampling phase, and
# data follow at T_DATA
T_CLOCK = 0.2e-9
T_DATA = 0.5e-9
MAX_STEP = 5e-12

# The front end must sit at its closed-loop solve until data arrive
RESIDUAL_LIMIT = 10e-3
INTEGRATOR_LIMIT = 5e-3

# Decisions are read this long after each falling sampler clock crossing,
# midway between the retiming latch's output changes
READ_DELAY = 60e-12

# Quiet trials: decisions read after the first few, an odd count so that
# a share is never exactly half
QUIET_SETTLE = 3
QUIET_DECISIONS = 5

# Error runs: PRBS7 long enough that the even sampler takes all 127 of its
# bits. The sampler input is read after the first few decisions.
ERROR_BITS = 260
SETTLE_DECISIONS = 4
MAX_LATENCY = 8
MIN_COMPARED = 64
ALIGNMENT_SHARE = 0.3


def log(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


# Mismatch sample

def sampler_devices(cells, top):
    """Paths of the even sampler's npn13G2 instances, below the sub-receiver."""
    prefix = SAMPLER + "."
    return [path for path, _ in operating.npn_instances(cells, top) if path.startswith(prefix)]


def mismatch_sample(devices, sigmas=SAMPLE_SIGMAS, sign=+1):
    """Emitter-area factor of each device of the sample, by instance path.

    Fails unless every device of RAISING is among devices. sign = -1 gives
    the mirrored sample, whose threshold moves the other way.
    """
    if sign not in (-1, 1):
        raise MeasurementError(f"sign must be +1 or -1, got {sign!r}")
    if not sigmas > 0:
        raise MeasurementError(f"sigmas must be positive, got {sigmas!r}")
    present = set(devices)
    areas = {}
    for name, direction in RAISING.items():
        path = f"{SAMPLER}.{name}"
        if path not in present:
            raise MeasurementError(f"the even sampler has no device {path}")
        areas[path] = 1.0 + sign * direction * sigmas * AREA_SIGMA
    if min(areas.values()) <= 0:
        raise MeasurementError("an emitter area of the sample is not positive")
    return areas


def mismatch_lines(areas):
    lines = ["* the even sampler's mismatch sample, written by benches/trim.py", ".control"]
    lines += [f"alter @q.{path}.qnpn13g2[area]={area:.6g}" for path, area in sorted(areas.items())]
    return lines + [".endc"]


# Deck

def write_setup(folder, header, netlist):
    lines = ["* corner, cells, channel and sub-receiver, written by benches/trim.py",
             f".include {header}", f".include {netlist}", f".include {INPUT_NETWORK}", f".include {SUBRECEIVER}"]
    (folder / "trim_setup.sp").write_text("\n".join(lines) + "\n")
    (folder / "trim.sp").write_text(DECK.read_text())


def code_lines(even_code, odd_code=ODD_CODE):
    """Drivers of both DACs' code pins, from vdd or ground through 1 kohm as in the lane."""
    lines = []
    for dac, code in (("e", even_code), ("o", odd_code)):
        if not 0 <= code < DAC_CODES:
            raise MeasurementError(f"code {code} is outside 0 .. {DAC_CODES - 1}")
        lines += [f"rc{dac}{bit} {'vdd' if (code >> bit) & 1 else '0'} c{dac}{bit} 1k" for bit in range(7)]
    return lines


def code_levels(even_code, vdd, odd_code=ODD_CODE):
    levels = {}
    for dac, code in (("e", even_code), ("o", odd_code)):
        levels.update({f"c{dac}{bit}": vdd if (code >> bit) & 1 else 0.0 for bit in range(7)})
    return levels


def clock_start():
    """Start of the clock source's first rising edge, at the lane's sampling phase.

    As in the lane, the source's rising edges are centred DATA_PHASE after
    the centre of an even bit, and the first comes at or after T_CLOCK.
    """
    first_edge = T_DATA + UI / 2 + DATA_PHASE
    return first_edge - math.floor((first_edge - T_CLOCK) / CLOCK_PERIOD) * CLOCK_PERIOD - 10e-12


SAVED = ["evp", "evn", "odp", "odn", "xsr.ckp", "xsr.ckn", "xsr.smp", "xsr.smn", "xsr.xofs.x", "phf"]


def write_stimulus(folder, even_code, vcc, vdd, t_stop, points):
    lines = ["* trim stimulus, written by benches/trim.py",
             f".param vcc_chip={vcc:.6g} vdd_chip={vdd:.6g} t_clock={clock_start():.6e}",
             "* photocurrent in uA as a voltage",
             "vph phv 0 pwl(" + " ".join(f"{t:.6e} {i * 1e6:.5f}" for t, i in points) + ")",
             *code_lines(even_code),
             f".tran 1p {t_stop:.6e} 0 {MAX_STEP:.3e}",
             ".save " + " ".join(f"v({node})" for node in SAVED)]
    (folder / "trim_stimulus.sp").write_text("\n".join(lines) + "\n")


# Start

def deck_cells(netlist):
    text = "\n".join(Path(path).read_text() for path in (netlist, INPUT_NETWORK, SUBRECEIVER))
    return operating.read_subckts(text)


def front_end_names(front_end):
    """Deck names of the closed front-end solve's nodes.

    The solve's deck names the sub-receiver's inner nets at its top, and the
    sub-diode, bond wire, input net and bias branches as this deck does.
    """
    names = {}
    for name, value in front_end.items():
        if "#" in name or operating.supply_level(name, 1.0, 1.0) is not None:
            continue
        if name in ("in", "anode") or name.startswith(("b_", "xdiode.", "xbond.")):
            names[name] = value
        elif name.startswith("xwire_"):
            continue
        else:
            names[f"{INSTANCE}.{name}"] = value
    return names


class Starter:
    """Starting values of the deck at any even code, from the lane's own solves."""

    def __init__(self, folder, header, netlist, vcc, vdd, temperature):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vcc = vcc
        self.vdd = vdd
        self.temperature = temperature
        self.cells = deck_cells(netlist)
        self.top = operating.read_top_instances((folder / "trim.sp").read_text())
        self.iph = frontend.average_photocurrent()
        log("solving the front end with its loop closed")
        self.front_end = front_end_names(frontend.solve_loop(header, netlist, folder, vcc, vdd))
        self.known = {}
        self.worst = (0.0, 0.0)

    def boundary(self, code):
        values = {"in": ("i", self.iph), "xsr.corr": ("i", self.iph / 2), "irefp": ("i", operating.REFERENCE),
                  "clk8p": self.vcc - 0.25, "clk8n": self.vcc, **code_levels(code, self.vdd)}
        for pin in ("dep", "den", "dop", "don"):
            values[f"xsr.{pin}"] = ("i", -frontend.DAC_HALF_CURRENT)
        return values

    def write(self, code):
        """Write trim_nodesets.sp and trim_start_control.sp for one even code."""
        if code not in self.known:
            log(f"solving every block alone at code {code}")
            with contextlib.redirect_stdout(sys.stderr):
                known, _ = operating.solve_lane_blocks(
                    self.folder, self.header, self.netlist, self.vcc, self.vdd, self.boundary(code), "trim.sp",
                    (INPUT_NETWORK,), all_off=operating.hot_start(self.temperature))
            self.known[code] = known
        levels = {node: value for node, value in self.known[code].items() if "#" not in node}
        levels.update(self.front_end)
        levels.update({"phv": self.iph * 1e6, "phf": self.iph * 1e6, "pdk": self.vcc,
                       "clksp": self.vcc - 0.5, "clksn": self.vcc})
        unheld = operating.resistor_end_nets(self.cells, self.top)
        holds, control, off, stepping = operating.start_lines(self.cells, self.top, levels, self.vcc, self.vdd,
                                                              self.temperature)
        lines = [f".nodeset v({node})={value:.6g}" for node, value in sorted(levels.items()) if node not in unheld]
        (self.folder / "trim_nodesets.sp").write_text(
            "* starting values, written by benches/trim.py\n" + "\n".join(lines + holds) + "\n")
        (self.folder / "trim_start_control.sp").write_text(
            "* HBTs started off and the operating-point method, written by benches/trim.py\n"
            + "\n".join(control) + "\n")
        return off, stepping


def settledness(data, solved_integrator, t_stop):
    """Largest residual at the sampler input and drift of the loop's integrator from its solve, up to t_stop."""
    t = data["time"]
    window = t <= t_stop
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"no points before {t_stop:.3e} s to check the start")
    residual = np.max(np.abs(data["v(xsr.smp)"][window] - data["v(xsr.smn)"][window]))
    drift = np.max(np.abs(data["v(xsr.xofs.x)"][window] - solved_integrator))
    return float(residual), float(drift)


def run_deck(starter, name, code, vcc, vdd, t_stop, points, t_quiet):
    """Start and run the deck at one even code; return its vectors and log.

    The run fails unless the front end sits at its closed-loop solve until t_quiet.
    """
    folder = starter.folder
    starter.write(code)
    write_stimulus(folder, code, vcc, vdd, t_stop, points)
    data_file = folder / "trim.dat"
    if data_file.exists():
        data_file.unlink()
    log_text = operating.run_started(folder, "trim.sp", f"{name}.log")
    data_file.replace(folder / f"{name}.dat")
    data = read_wrdata(folder / f"{name}.dat")
    residual, drift = settledness(data, starter.front_end[f"{INSTANCE}.xofs.x"], t_quiet)
    starter.worst = (max(starter.worst[0], residual), max(starter.worst[1], drift))
    if residual > RESIDUAL_LIMIT or drift > INTEGRATOR_LIMIT:
        raise MeasurementError(f"{name}: the front end left its start, {residual * 1e3:.2f} mV at the sampler "
                               f"input and the loop's integrator {drift * 1e3:.2f} mV from its solve")
    return data, log_text


# Decisions

def falling_crossings(t, v):
    above = v > 0
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def read_decisions(t, clock, output, t_from, delay=READ_DELAY):
    """Decisions of a sampler: output > 0 read delay after each falling clock crossing after t_from.

    Fails when the crossings are not one clock period apart or too few.
    """
    t = np.asarray(t, float)
    edges = falling_crossings(t, np.asarray(clock, float))
    edges = edges[(edges > t_from) & (edges + delay < t[-1])]
    if len(edges) < 2:
        raise MeasurementError(f"only {len(edges)} falling sampler clock edges after {t_from:.3e} s")
    if np.any(np.abs(np.diff(edges) - CLOCK_PERIOD) > 0.1 * CLOCK_PERIOD):
        raise MeasurementError("the sampler clock's falling edges are not one clock period apart")
    return edges, (np.interp(edges + delay, t, np.asarray(output, float)) > 0).astype(np.uint8)


def alignments(sent, received, max_latency=MAX_LATENCY, min_bits=MIN_COMPARED):
    """(errors, compared, phase, latency) of one sampler's decisions at every alignment with the serial bits sent.

    A half-rate sampler decides every other bit, so received[i] is taken to
    decide sent[phase + 2 (i - latency)], phase 0 or 1.
    """
    sent = bits.as_bits(sent, "sent")
    received = bits.as_bits(received, "received")
    if isinstance(max_latency, bool) or not isinstance(max_latency, (int, np.integer)) or max_latency < 0:
        raise MeasurementError(f"max_latency must be a non-negative integer, got {max_latency!r}")
    result = []
    for phase in (0, 1):
        stream = sent[phase::2]
        for latency in range(max_latency + 1):
            size = min(received.size - latency, stream.size)
            if size < min_bits:
                raise MeasurementError(f"too few bits to compare: {max(size, 0)} at latency {latency}, "
                                       f"need {min_bits}")
            wrong = int(np.count_nonzero(received[latency:latency + size] != stream[:size]))
            result.append((wrong, size, phase, latency))
    return result


def align(sent, streams, max_latency=MAX_LATENCY, min_bits=MIN_COMPARED, share=ALIGNMENT_SHARE):
    """Errors and compared bits of each of one sampler's runs, at the one alignment that the data show.

    A run shows an alignment when its best one leaves under share of its bits
    wrong and every other at least twice as many and at least share. Every
    run that shows one must show the same, and at least one must. Each run
    is then counted there, so a run that fails too often to show its own
    alignment is still counted. Returns ([(errors, compared)], phase, latency).
    """
    counted = [alignments(sent, received, max_latency, min_bits) for received in streams]
    if not counted:
        raise MeasurementError("no decisions to compare")
    shown = set()
    for candidates in counted:
        ranked = sorted(candidates, key=lambda item: item[0] / item[1])
        best, second = (item[0] / item[1] for item in ranked[:2])
        if best < share and second >= max(2 * best, share):
            shown.add(ranked[0][2:])
    if not shown:
        raise MeasurementError("no run shows an alignment with the bits sent")
    if len(shown) > 1:
        raise MeasurementError(f"the runs show different alignments: {sorted(shown)}")
    phase, latency = shown.pop()
    counts = [next((wrong, size) for wrong, size, *where in candidates if tuple(where) == (phase, latency))
              for candidates in counted]
    return counts, phase, latency


# Sign of a code step

def ones_direction(trials):
    """-1 where the ones fall as the code rises, +1 where they rise, from (code, ones share) pairs.

    Each trial counts as mostly ones or mostly zeros. Every mostly-ones code
    must lie on one side of every mostly-zeros code, and both kinds must be
    there, else the direction can't be told.
    """
    ones, zeros = [], []
    for code, share in trials:
        if not 0.0 <= share <= 1.0 or not 0 <= code < DAC_CODES:
            raise MeasurementError(f"trial at code {code} with a ones share of {share} is out of range")
        if share == 0.5:
            raise MeasurementError(f"code {code} gives exactly half ones, which is neither side")
        (ones if share > 0.5 else zeros).append(code)
    if not ones or not zeros:
        raise MeasurementError("the trials hold only one kind of decision, so no direction shows")
    if max(ones) < min(zeros):
        return -1
    if min(ones) > max(zeros):
        return +1
    raise MeasurementError(f"mostly-ones codes {sorted(ones)} and mostly-zeros codes {sorted(zeros)} overlap")


def model_thresholds(parameters=MODEL_PARAMETERS):
    """The lane model's DAC threshold of every code, in volts."""
    table = {}
    for line in Path(parameters).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith("dac_threshold_v_"):
            try:
                table[int(words[0][len("dac_threshold_v_"):])] = float(words[1])
            except ValueError:
                raise MeasurementError(f"unparsed model parameter line {line!r}") from None
    if sorted(table) != list(range(DAC_CODES)) or not all(map(math.isfinite, table.values())):
        raise MeasurementError(f"{parameters} does not hold one finite DAC threshold for each of {DAC_CODES} codes")
    return [table[code] for code in range(DAC_CODES)]


def model_direction(parameters=MODEL_PARAMETERS, source=MODEL_SOURCE):
    """Direction of the ones with the code in the lane model: its DAC table and its comparison."""
    table = model_thresholds(parameters)
    if table[0] == table[-1]:
        raise MeasurementError(f"the DAC table of {parameters} has equal ends")
    rising = table[-1] > table[0]
    found = re.findall(r"compare_even\s*<=\s*[^;]*?([<>])\s*dac_threshold_v\s*\[\s*code_even\s*\]",
                       Path(source).read_text())
    if len(found) != 1:
        raise MeasurementError(f"no single comparison of the even sampler with its DAC threshold in {source}")
    one_above = found[0] == ">"
    return -1 if rising == one_above else +1


def offset_estimate(code, table):
    """Sampler offset that a quiet input crossing between code and code + 1 shows, from a DAC table.

    The DAC cancels the offset there, so the offset is minus the mean of
    the two codes' thresholds. At the top code the top threshold alone is taken.
    """
    if not 0 <= code < len(table):
        raise MeasurementError(f"code {code} is outside the DAC table")
    upper = table[min(code + 1, len(table) - 1)]
    return -0.5 * (table[code] + upper)


def error_kinds(sent, received, phase, latency):
    """Ones read as zeros and zeros read as ones, at one alignment (see alignments)."""
    stream = bits.as_bits(sent, "sent")[phase::2]
    received = bits.as_bits(received, "received")
    size = min(received.size - latency, stream.size)
    if size < 1:
        raise MeasurementError(f"nothing to compare at latency {latency}")
    got, wanted = received[latency:latency + size], stream[:size]
    return int(np.count_nonzero((wanted == 1) & (got == 0))), int(np.count_nonzero((wanted == 0) & (got == 1)))


def logic_direction(source=CALIBRATION):
    """Direction of the ones with the code that the calibration assumes: it steps toward half ones."""
    text = Path(source).read_text()
    up = re.findall(r"if\s*\(\s*(!?)above_half\b[^)]*\)\s*stepped_code\s*=\s*code\s*\+", text)
    down = re.findall(r"if\s*\(\s*(!?)above_half\b[^)]*\)\s*stepped_code\s*=\s*code\s*-", text)
    if len(up) != 1 or len(down) != 1 or up[0] == down[0]:
        raise MeasurementError(f"no single up and down step on the ones share in {source}")
    # Raising the code on too many ones assumes the ones fall as it rises
    return -1 if up[0] == "" else +1


# Trim search

def trim_search(measure, direction=-1):
    """Code at which a quiet input crosses the threshold, by the calibration's rule; and every trial.

    measure(code) gives the ones share at a quiet input. Both ends of the
    DAC are tried first, then a binary search moves the code up on mostly
    ones when direction is -1 (down when +1), as the calibration steps. The
    code kept is the last one below the crossing.
    """
    trials = [(code, measure(code)) for code in (0, DAC_CODES - 1)]
    low, high = 0, DAC_CODES
    while high - low > 1:
        middle = (low + high) // 2
        share = measure(middle)
        trials.append((middle, share))
        if (share > 0.5) == (direction < 0):
            low = middle
        else:
            high = middle
    return low, trials


# Runs

def quiet_share(starter, code, vcc, vdd):
    """Ones share of the even sampler at a quiet input and one even code."""
    t_from = clock_start() + QUIET_SETTLE * CLOCK_PERIOD
    t_stop = t_from + (QUIET_DECISIONS + 0.8) * CLOCK_PERIOD
    points = [(0.0, starter.iph), (t_stop, starter.iph)]
    data, _ = run_deck(starter, f"quiet_{code}", code, vcc, vdd, t_stop, points, t_stop)
    _, decided = read_decisions(data["time"], data["v(xsr.ckp)"] - data["v(xsr.ckn)"],
                                data["v(evp)"] - data["v(evn)"], t_from)
    if decided.size < QUIET_DECISIONS:
        raise MeasurementError(f"{decided.size} quiet decisions at code {code}, need {QUIET_DECISIONS}")
    share = float(np.mean(decided[:QUIET_DECISIONS]))
    log(f"code {code}: {share * 100:.0f}% ones at a quiet input")
    return share


def error_run(starter, code, vcc, vdd, sent, i_one, i_zero):
    """Decisions of both samplers with PRBS7 at one even code, and the even sampler's input at its instants."""
    t_stop = T_DATA + len(sent) * UI
    times, currents = corner_pwl(sent, UI, i_one, i_zero, T_DATA, EDGE_RAMP)
    data, text = run_deck(starter, f"prbs_{code}", code, vcc, vdd, t_stop, zip(times, currents), T_DATA)
    t = data["time"]
    clock = data["v(xsr.ckp)"] - data["v(xsr.ckn)"]
    result = {}
    for name, outp, outn in (("even", "evp", "evn"), ("odd", "odp", "odn")):
        _, result[name] = read_decisions(t, clock, data[f"v({outp})"] - data[f"v({outn})"], T_DATA)

    # Even sampler's input at its rising clock crossings, inputs swapped
    instants = falling_crossings(t, -clock)
    instants = instants[instants > T_DATA + SETTLE_DECISIONS * CLOCK_PERIOD]
    result["levels"] = np.interp(instants, t, data["v(xsr.smn)"] - data["v(xsr.smp)"])
    report_cost(text, f"code {code} PRBS7 run")
    return result


def report_cost(text, what):
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", text)
    if found:
        log(f"{what}: {float(found[-1]):.1f} s of analysis")


def parse():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--rundir", help="run folder when run outside signoff")
    parser.add_argument("--swing", type=float, default=SWING_UAPP, help="photocurrent swing a sub-diode, uApp")
    return parser.parse_args()


def main():
    args = parse()
    try:
        return run(args)
    except (bench.BenchError, MeasurementError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        bench.report_cpu()


def run(args):
    header, netlist, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcc, vdd = bench.corner_supplies(header)
    temperature = bench.corner_temperature(header)
    log(f"corner {corner}, vcc {vcc} V, vdd {vdd} V")
    write_setup(folder, header, netlist)

    # Sample
    cells = deck_cells(netlist)
    top = operating.read_top_instances((folder / "trim.sp").read_text())
    areas = mismatch_sample(sampler_devices(cells, top))
    (folder / "trim_mismatch.sp").write_text("\n".join(mismatch_lines(areas)) + "\n")
    for path, area in sorted(areas.items()):
        log(f"sample: {path} emitter area x{area:.3f}")

    # Search the trim at a quiet input
    starter = Starter(folder, header, netlist, vcc, vdd, temperature)
    expected = logic_direction()
    code_found, trials = trim_search(lambda code: quiet_share(starter, code, vcc, vdd), expected)
    measured = ones_direction(trials)
    model = model_direction()
    log(f"ones {'fall' if measured < 0 else 'rise'} as the code rises; the model and the calibration take them "
        f"to {'fall' if model < 0 else 'rise'} and {'fall' if expected < 0 else 'rise'}")

    # Run PRBS7 untrimmed and trimmed
    if not args.swing > 0:
        raise MeasurementError(f"the swing must be positive, got {args.swing} uApp")
    sent = prbs.prbs7(ERROR_BITS, seed=0x7F)
    i_one = starter.iph + args.swing * 0.5e-6
    i_zero = starter.iph - args.swing * 0.5e-6
    log(f"PRBS7 at {args.swing:g} uApp a sub-diode around {starter.iph * 1e6:.2f} uA")
    untrimmed = error_run(starter, UNTRIMMED_CODE, vcc, vdd, sent, i_one, i_zero)
    trimmed = error_run(starter, code_found, vcc, vdd, sent, i_one, i_zero)
    (even_untrimmed, even_trimmed), phase, latency = align(sent, [untrimmed["even"], trimmed["even"]])
    for code, run_bits, counted in ((UNTRIMMED_CODE, untrimmed, even_untrimmed), (code_found, trimmed, even_trimmed)):
        lost, gained = error_kinds(sent, run_bits["even"], phase, latency)
        levels = np.abs(run_bits["levels"])
        log(f"even sampler at code {code}: {counted[0]} errors in {counted[1]} bits ({lost} ones read as zeros, "
            f"{gained} zeros read as ones), input {levels.min() * 1e3:.1f} to {levels.max() * 1e3:.1f} mV "
            f"from zero at its instants")
    log(f"even sampler alignment: phase {phase}, latency {latency}")
    odd, phase, latency = align(sent, [untrimmed["odd"], trimmed["odd"]])
    log(f"odd sampler at code {ODD_CODE}: phase {phase}, latency {latency}, {odd[0][0]} and {odd[1][0]} errors")
    offset = offset_estimate(code_found, model_thresholds())

    print(f"swing_uapp = {args.swing:g}")
    print(f"code_found = {code_found}")
    print(f"search_trials = {len(trials)}")
    print(f"offset_mv = {offset * 1e3:.1f}")
    print(f"errors_untrimmed = {even_untrimmed[0]}")
    print(f"bits_untrimmed = {even_untrimmed[1]}")
    print(f"errors_trimmed = {even_trimmed[0]}")
    print(f"bits_trimmed = {even_trimmed[1]}")
    print(f"errors_odd = {odd[0][0] + odd[1][0]}")
    levels = np.abs(untrimmed["levels"])
    print(f"even_input_min_mv = {levels.min() * 1e3:.1f}")
    print(f"even_input_max_mv = {levels.max() * 1e3:.1f}")
    print(f"sign_agrees = {int(measured == model == expected)}")
    print(f"start_residual_mv = {starter.worst[0] * 1e3:.3f}")
    print(f"start_integrator_mv = {starter.worst[1] * 1e3:.3f}")

    # Check the sample's size
    low, high = OFFSET_RANGE
    if not low <= abs(offset) <= high:
        raise MeasurementError(f"the sample's offset of {offset * 1e3:.1f} mV lies outside "
                               f"{low * 1e3:.0f} to {high * 1e3:.0f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())

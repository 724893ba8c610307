#!/usr/bin/env python3
"""Sub-receiver model fit"""

import argparse
import math
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dac  # noqa: E402
from mazlib import MeasurementError, bench, operating  # noqa: E402
from mazlib.eye import eye_opening  # noqa: E402
from mazlib.photocurrent import SUBDIODE_TAU, corner_pwl, levels  # noqa: E402
from mazlib.prbs import prbs7  # noqa: E402
from mazlib.waves import read_wrdata  # noqa: E402

CELLS = ["input_pad", "tia", "postamp", "offset_loop", "sampler", "threshold_dac", "clock_buffer", "demux2"]
BENCHES = bench.ROOT / "benches"
SUBRECEIVER = bench.ROOT / "circuits" / "subreceiver.sp"

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
EXTINCTION_DB = 6.0
SUBDIODES = 3
EDGE_RAMP = 2e-12
CODE = 64
DAC_HALF_CURRENT = 64 * 2.5e-6
BIAS_BRANCHES = ("b_tia", "b_pa1", "b_pa2", "b_ofs", "b_se", "b_so", "b_de", "b_do", "b_ck")

# Photocurrents of the check, total over the three sub-diodes
FIT_UAPP = 100.0
SCAN_UAPP = 30.0
CHECK_UAPP = (SCAN_UAPP, FIT_UAPP)
AGREEMENT_PCT = 20.0

# Small-signal sweep: a uniform grid whose step sets the pulse response's period
AC_STEP = 50e6
AC_STOP = 100e9
AC_TAIL = 0.01
MIDBAND = 1e9
NOISE_BAND = (10e6, 12e9)
PULSE_STEP = 0.25e-12
PULSE_SPAN = 1e-9
FIT_BITS_AFTER_PEAK = 8
AC_ERROR_BAND = 16e9

# DC sweep of PA1's differential input
SWEEP_HALF = 0.03
SWEEP_STEP = 0.0002

# Transient check: settling bits, one PRBS7 period, and the largest time step
SETTLE_BITS = 8
CHECK_BITS = 127
T_DATA = 0.3e-9
MAX_STEP = 4e-12

# Stop time of an eye deck run for its offset alone: one step past the operating point
OFFSET_STOP = MAX_STEP

# Operating-point attempts, cheapest first. The plain iteration from the
# starting values solves typical and most cold-corner decks. At the hot
# corners VBIC's self-heating returns NaN even from a solved point, because
# the HBTs' internal nodes take no nodeset, and the nodesets make gmin
# stepping slow, so gmin stepping without them comes next. The transient
# operating point is off, because a failing attempt spends minutes in it.
START_MODES = [
    ("plain iteration from the starting values",
     [".include model_fit_nodesets.sp", ".include model_fit_start_control.sp",
      ".control", "optran 1 0 0 0 10u 0", ".endc"]),
    ("gmin stepping from no starting values",
     [".control", "optran 1 1 0 0 10u 0", ".endc"]),
    ("gmin stepping from the starting values",
     [".include model_fit_nodesets.sp", ".include model_fit_start_control.sp",
      ".control", "optran 1 1 0 0 10u 0", ".endc"]),
]

# Log lines of an attempt that found no operating point
START_FAILURES = ("operating point could not be simulated", "operating point failed", "solution failed",
                  "simulation(s) aborted")

# Front-end instances of the sub-receiver that the closed-loop solve holds
FRONT_END = ("xpad", "xtia", "xpa1", "xpa2", "xofs", "xw_smp", "xw_smn")

# Sub-receiver instances that the DC sweep copies, and the nets they take there
CHAIN = ("xpa1", "xpa2", "xckb", "xse", "xso", "xdace", "xdaco", "xw_smp", "xw_smn", "xw_ckp", "xw_ckn",
         "xw_evp", "xw_evn", "xw_odp", "xw_odn")
CHAIN_NETS = {"tout": "pa1p", "tref": "pa1n", "ck8p": "clk8p", "ck8n": "clk8n", "vcc_afe": "vcc",
              "vcc_smp": "vcc", "vcc_ckb": "vcc", "vdd_dac": "vdd", "gnd": "0"}
CHAIN_INTERNAL = ("p1p", "p1n", "smp", "smn", "ckp", "ckn", "dep", "den", "dop", "don", "bl_odd")

# Unit benches for the timing: deck, error counts that must be zero, and (key, printed name, scale)
TIMING = [
    ("sampler_tb.sp", ["errors"], [("sampler_clock_to_output_s", "delay_even", 1.0),
                                   ("sampler_clock_to_output_s", "delay_odd", 1.0)]),
    ("demux2_tb.sp", ["errors8", "errors4"], [("demux1_clock_to_output_s", "clk_to_out8_ps", 1e-12),
                                              ("demux2_clock_to_output_s", "clk_to_out4_ps", 1e-12)]),
]


def log(message):
    print(f"model_fit: {message}", file=sys.stderr, flush=True)


# Run files

def average_photocurrent(total_uapp):
    i_one, i_zero = levels(total_uapp, EXTINCTION_DB, SUBDIODES)
    return 0.5 * (i_one + i_zero)


def subreceiver_lines(instances, rename):
    """Instance lines of circuits/subreceiver.sp, nets renamed for a top-level deck."""
    found = {}
    for line in SUBRECEIVER.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in instances:
            found[words[0]] = " ".join(rename.get(word, word) for word in words)
    missing = [name for name in instances if name not in found]
    if missing:
        raise bench.BenchError(f"no {', '.join(missing)} in {SUBRECEIVER}")
    return [found[name] for name in instances]


def write_setup(folder, header, netlist):
    (folder / "model_fit_setup.sp").write_text("\n".join([
        "* model fit setup, written by benches/model_fit.py",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {bench.ROOT / 'channel' / 'input_network.sp'}",
        f".include {SUBRECEIVER}",
    ]) + "\n")


def write_values(folder, values):
    lines = ["* model fit values, written by benches/model_fit.py"]
    lines += [f".param {name}={value:.9g}" for name, value in values.items()]
    (folder / "model_fit_values.sp").write_text("\n".join(lines) + "\n")


def fresh(path):
    """Remove an old output, so a run that writes nothing can't be read."""
    path = Path(path)
    if path.exists():
        path.unlink()
    return path


# Log reading

def tagged_values(text, tag="@@"):
    """Values a control block echoed as 'tag name value'; a bad value raises."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3:
            raise MeasurementError(f"unparsed line {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasurementError(f"unparsed value in line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{words[1]} is not finite")
        values[words[1]] = value
    return values


def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"missing from the run: {', '.join(missing)}")
    return [values[name] for name in names]


def assigned_values(text):
    """Values a unit bench printed as 'name = value'; a bad value raises."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                continue
            if not math.isfinite(value):
                raise MeasurementError(f"{words[0]} is not finite")
            values[words[0]] = value
    return values


def cost(text):
    """CPU seconds an ngspice run reported with rusage."""
    for line in text.splitlines():
        if line.strip().startswith("Total analysis time"):
            try:
                return float(line.split("=")[1])
            except (IndexError, ValueError):
                raise MeasurementError(f"unparsed line {line.strip()!r}") from None
    raise MeasurementError("the run's log has no analysis time")


# Start

def run_started(folder, deck, log_name):
    """Run a deck that starts from its operating point, trying each start in turn; return its log."""
    failures = []
    for name, lines in START_MODES:
        (folder / "model_fit_start_mode.sp").write_text(
            f"* {name}, written by benches/model_fit.py\n" + "\n".join(lines) + "\n")
        try:
            text = bench.run_ngspice(folder, str(BENCHES / deck), log_name)
            found = [line.strip() for line in text.splitlines()
                     if any(marker in line.lower() for marker in START_FAILURES)]
            if found:
                raise bench.BenchError(found[0])
        except bench.BenchError as error:
            failures.append(f"{name}: {error}")
            log(f"{folder.name}: {deck} failed by {name}")
            continue
        log(f"{folder.name}: {deck} started by {name}")
        return text
    raise bench.BenchError(f"{deck} found no operating point in {folder}: " + "; ".join(failures))


def solve_blocks(folder, header, netlist, vcc, vdd, iph_average):
    """Solve every leaf block of the sub-receiver alone in its context; return the node voltages."""
    boundary = {"in": ("i", iph_average), "xsr.corr": ("i", iph_average / 2),
                "clk8p": vcc, "clk8n": vcc - 0.25}

    # Draw the DAC's code-64 current from the samplers' emitters until the DAC is solved
    for pin in ("dep", "den", "dop", "don"):
        boundary[f"xsr.{pin}"] = ("i", -DAC_HALF_CURRENT)
    for prefix in ("ce", "co"):
        for bit in range(7):
            boundary[f"{prefix}{bit}"] = vdd if (CODE >> bit) & 1 else 0.0
    known, _ = operating.solve_lane_blocks(folder, header, netlist, vcc, vdd, boundary,
                                           BENCHES / "model_fit_ac.sp", bias_nets=BIAS_BRANCHES)
    for branch in BIAS_BRANCHES:
        if branch not in known:
            raise bench.BenchError(f"no solved level for the bias pin {branch}")
    return known


def start(folder, netlist, vcc, vdd, known):
    """Write the sub-receiver's starting values into folder; return them by node.

    The leaf blocks' own solves give most nodes, and the front end solved
    with its offset loop closed gives its own, as the lane bench starts the
    lane. The block solves may be at another photocurrent, because only the
    front end's nodes depend on it.
    """
    # Solve the front end with its loop closed
    rename = {"vcc_afe": "vcc", "gnd": "0"}
    (folder / "model_fit_frontend.sp").write_text("\n".join(subreceiver_lines(FRONT_END, rename)) + "\n")
    raw = fresh(folder / "model_fit_start.raw")
    text = bench.run_ngspice(folder, str(BENCHES / "model_fit_start.sp"), "model_fit_start.log")
    residual, = require(tagged_values(text), ["start_residual_v"])
    log(f"{folder.name}: front end solved with its loop closed, {residual * 1e3:.2f} mV at the sampler input")
    front_end = operating.read_raw(raw)

    # Rename the front-end solve into the sub-receiver
    values = {node: value for node, value in known.items() if "#" not in node}
    inside = tuple(f"{name}." for name in FRONT_END) + ("tout", "tref", "corr", "p1p", "p1n", "smp", "smn")
    for node, value in front_end.items():
        if "#" in node:
            continue
        if node.startswith(inside):
            values[f"xsr.{node}"] = value
        elif node in ("in", "pd", "pdk") or node.startswith(("xpd.", "xbw.")):
            values[node] = value
    for node in ("vcc", "pdbias"):
        values[node] = vcc
    values["vdd"] = values["one"] = vdd
    values.update({"clksp": vcc, "clksn": vcc - 0.5, "clk8p": vcc, "clk8n": vcc - 0.25})
    (folder / "model_fit_nodesets.sp").write_text(
        "* sub-receiver starting values, written by benches/model_fit.py\n"
        + "\n".join(f".nodeset v({node})={value:.6g}" for node, value in sorted(values.items())) + "\n")

    # Start the cut-off HBTs off
    text = "\n".join(Path(path).read_text() for path in (netlist, SUBRECEIVER))
    cells = operating.read_subckts(text)
    deck = BENCHES / "model_fit_ac.sp"
    devices = operating.npn_instances(cells, operating.read_top_instances(deck.read_text()))
    off = operating.cut_off(devices, values, vcc, vdd)
    control = [".control", *operating.off_lines(off), ".endc"]
    (folder / "model_fit_start_control.sp").write_text(
        "* HBTs that the solves leave cut off, written by benches/model_fit.py\n" + "\n".join(control) + "\n")
    return values


# Small-signal run

def run_small_signal(folder, header, netlist, vcc, vdd):
    """Transimpedance and noise at the fit photocurrent, and the starting values of every node."""
    iph_average = average_photocurrent(FIT_UAPP)
    write_setup(folder, header, netlist)
    write_values(folder, {"vcc_chip": vcc, "vdd_chip": vdd, "iph_average": iph_average, "t_clock": 1.0,
                          "ac_points": round(AC_STOP / AC_STEP), "ac_start": AC_STEP, "ac_stop": AC_STOP,
                          "noise_start": NOISE_BAND[0], "noise_stop": NOISE_BAND[1]})
    known = solve_blocks(folder, header, netlist, vcc, vdd, iph_average)
    started = start(folder, netlist, vcc, vdd, known)
    fresh(folder / "model_fit_ac.txt")
    text = run_started(folder, "model_fit_ac.sp", "model_fit_ac.log")
    noise, = require(tagged_values(text), ["output_noise_v_rms"])
    if not noise > 0:
        raise MeasurementError(f"output noise {noise} V is not positive")
    data = read_wrdata(folder / "model_fit_ac.txt", ["transimpedance"])
    return {"noise_v_rms": noise, "frequency": data["frequency"], "transimpedance": data["transimpedance"],
            "blocks": known, "started": started, "cpu_s": cost(text)}


# Linear front end

def unit_pulse_spectrum(frequency, ui=UI, ramp=EDGE_RAMP, tau=SUBDIODE_TAU):
    """Spectrum of a 1 A pulse one ui long, with linear edges of ramp, through the sub-diode's RC."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    spectrum = np.empty(s.shape, dtype=complex)
    zero = s == 0
    spectrum[zero] = ui
    rest = ~zero
    edges = (1 - np.exp(-s[rest] * ramp)) / (s[rest] * ramp)
    spectrum[rest] = (1 - np.exp(-s[rest] * ui)) / s[rest] * edges
    return spectrum / (1 + s * tau)


def model_transfer(frequency, gain, pole_hz, pole_q, delay):
    """Gain, a second-order pole pair of natural frequency pole_hz and quality pole_q, and a delay."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * np.pi * pole_hz
    return gain * np.exp(-s * delay) / (1 + s / (pole_q * w0) + (s / w0) ** 2)


def pole_pair(pole_hz, pole_q):
    """The two poles in Hz, real when pole_q is 0.5 or less, else None."""
    if pole_q > 0.5:
        return None
    root = math.sqrt(1 - 4 * pole_q ** 2)
    return (pole_hz / (2 * pole_q) * (1 - root), pole_hz / (2 * pole_q) * (1 + root))


def pulse_grid(step=AC_STEP, time_step=PULSE_STEP):
    """Frequencies of the inverse transform, from 0 to the Nyquist rate of time_step."""
    count = int(round(1 / (2 * time_step * step)))
    return np.arange(count + 1) * step


def pulse_from_spectrum(spectrum, step=AC_STEP, span=PULSE_SPAN):
    """Time and value of a pulse response from its one-sided spectrum on pulse_grid."""
    points = 2 * (len(spectrum) - 1)
    values = np.fft.irfft(spectrum, n=points) * points * step
    time = np.arange(points) / (points * step)
    keep = time < span
    return time[keep], values[keep]


def measured_pulse(frequency, response):
    """Pulse response of the sub-receiver from its transimpedance on a uniform grid."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 100 or response.shape != frequency.shape:
        raise MeasurementError("the transimpedance needs at least 100 points on one grid")
    step = frequency[0]
    if not step > 0 or np.max(np.abs(np.diff(frequency) - step)) > 1e-6 * step:
        raise MeasurementError("the transimpedance is not on a uniform grid starting at one step")
    if not np.all(np.isfinite(response)):
        raise MeasurementError("the transimpedance is not finite")
    midband = abs(np.interp(MIDBAND, frequency, np.abs(response)))
    if abs(response[-1]) > AC_TAIL * midband:
        raise MeasurementError(f"the transimpedance is {abs(response[-1]) / midband:.1%} of midband at "
                               f"{frequency[-1]:.3g} Hz, too high to end the pulse response there")

    # Take DC as the first point's real part; the offset loop's high-pass is left out of the model
    grid = pulse_grid(step)
    full = np.zeros(grid.size, dtype=complex)
    full[0] = response[0].real
    full[1:frequency.size + 1] = response[:grid.size - 1]
    return pulse_from_spectrum(full * unit_pulse_spectrum(grid), step)


def model_pulse(params, step=AC_STEP):
    grid = pulse_grid(step)
    transfer = model_transfer(grid, params["gain_ohm"], params["pole_hz"], params["pole_q"], params["delay_s"])
    return pulse_from_spectrum(transfer * unit_pulse_spectrum(grid), step)


def fit_linear(frequency, response):
    """Fit gain, pole pair and delay to the pulse response; return the parameters and errors."""
    time, pulse = measured_pulse(frequency, response)
    peak = int(np.argmax(np.abs(pulse)))
    height = pulse[peak]
    window = time <= time[peak] + FIT_BITS_AFTER_PEAK * UI
    midband = np.interp(MIDBAND, frequency, response.real) + 1j * np.interp(MIDBAND, frequency, response.imag)

    def residual(x):
        params = {"gain_ohm": x[0] * 1e4, "pole_hz": x[1] * 1e10, "pole_q": x[2], "delay_s": x[3] * 1e-11}
        return (model_pulse(params, frequency[0])[1][window] - pulse[window]) / abs(height)

    # Start from the midband sign and several damping values
    sign = 1.0 if midband.real >= 0 else -1.0
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < abs(midband) / math.sqrt(2))[0]
    below = below[frequency[below] > MIDBAND]
    bandwidth = frequency[below[0]] if below.size else 10e9
    best = None
    for q in (0.4, 0.7, 1.0):
        for delay in (0.2, 0.5 * time[peak] / 1e-11):
            x0 = [sign * abs(midband) / 1e4, bandwidth / 1e10, q, delay]
            fit = least_squares(residual, x0, bounds=([-np.inf, 0.05, 0.05, -5], [np.inf, 50, 10, 100]))
            if best is None or fit.cost < best.cost:
                best = fit
    x = best.x
    params = {"gain_ohm": x[0] * 1e4, "pole_hz": x[1] * 1e10, "pole_q": x[2], "delay_s": x[3] * 1e-11}

    # Report the errors in time and in frequency
    error = residual(x)
    band = (frequency > 0) & (frequency <= AC_ERROR_BAND)
    fitted = model_transfer(frequency[band], params["gain_ohm"], params["pole_hz"], params["pole_q"],
                            params["delay_s"])
    ac_error = np.sqrt(np.mean(np.abs(fitted - response[band]) ** 2)) / abs(midband)
    return params, {"linear_fit_error": float(np.sqrt(np.mean(error ** 2))),
                    "linear_fit_error_max": float(np.max(np.abs(error))),
                    "linear_ac_error": float(ac_error), "midband_ohm": float(abs(midband)),
                    "pulse_peak_s": float(time[peak])}


# Limiter

def knee(v_linear, limit_v, order):
    """Limiter whose output approaches limit_v, with a knee as sharp as order."""
    u = np.asarray(v_linear, dtype=float)
    return u / (1 + np.abs(u / limit_v) ** order) ** (1 / order)


def tanh_limit(v_linear, limit_v):
    return limit_v * np.tanh(np.asarray(v_linear, dtype=float) / limit_v)


def fit_limiter(x, y):
    """Fit the limiter to a DC sweep of PA1's input x and the sampler input y.

    The sweep's slope at its centre is the chain's small-signal gain, so the
    fitted limiter has unit slope at zero. Only the monotonic part of the
    sweep is fitted, because PA1 folds back beyond it.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 20:
        raise MeasurementError("the DC sweep needs at least 20 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("the DC sweep is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]

    # Keep the span from the lowest output left of the operating point to the highest right of it
    middle = int(np.argmin(np.abs(x)))
    low = int(np.argmin(y[:middle + 1]))
    high = middle + int(np.argmax(y[middle:]))
    if not low < middle < high:
        raise MeasurementError("the sampler input does not rise through the operating point as PA1's input rises")
    x, y = x[low:high + 1], y[low:high + 1]
    centre = int(np.argmin(np.abs(y - 0.5 * (y[0] + y[-1]))))
    near = np.abs(y - y[centre]) < 0.2 * 0.5 * (y[-1] - y[0])
    if np.count_nonzero(near) < 5:
        raise MeasurementError("too few sweep points near the centre for the small-signal gain")
    gain, intercept = np.polyfit(x[near], y[near], 1)
    if not gain > 0:
        raise MeasurementError(f"small-signal gain {gain:.3g} is not positive")
    start = [0.5 * (y[-1] - y[0]), -intercept / gain, 0.0]

    # Fit the knee and, for comparison, the tanh
    def knee_residual(p):
        return knee(gain * (x - p[2]), p[0], p[1]) + p[3] - y

    def tanh_residual(p):
        return tanh_limit(gain * (x - p[1]), p[0]) + p[2] - y

    knee_fit = least_squares(knee_residual, [start[0], 3.0, start[1], start[2]],
                             bounds=([1e-3, 0.5, -np.inf, -np.inf], [10, 50, np.inf, np.inf]))
    tanh_fit = least_squares(tanh_residual, start, bounds=([1e-3, -np.inf, -np.inf], [10, np.inf, np.inf]))
    knee_error = knee_residual(knee_fit.x)
    tanh_error = tanh_residual(tanh_fit.x)
    centre_x = knee_fit.x[2]
    return {
        "limit_v": float(knee_fit.x[0]),
        "limit_order": float(knee_fit.x[1]),
        "limit_fit_error_v": float(np.sqrt(np.mean(knee_error ** 2))),
        "limit_fit_error_max_v": float(np.max(np.abs(knee_error))),
        "limit_range_v": float(gain * min(x[-1] - centre_x, centre_x - x[0])),
        "limit_gain": float(gain),
        "tanh_limit_v": float(tanh_fit.x[0]),
        "tanh_fit_error_v": float(np.sqrt(np.mean(tanh_error ** 2))),
        "tanh_fit_error_max_v": float(np.max(np.abs(tanh_error))),
    }


def run_dc(folder, header, netlist, vcc, vdd, small):
    """DC sweep of PA1 and PA2 into the samplers, about the front end's operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    write_setup(folder, header, netlist)
    started = small["started"]
    write_values(folder, {"vcc_chip": vcc, "vdd_chip": vdd, "t_clock": 1.0, "pa1_inp": started["xsr.tout"],
                          "pa1_inn": started["xsr.tref"], "sweep_half": SWEEP_HALF, "sweep_step": SWEEP_STEP})
    write_chain(folder, started)
    fresh(folder / "model_fit_dc.txt")
    text = run_started(folder, "model_fit_dc.sp", "model_fit_dc.log")
    data = read_wrdata(folder / "model_fit_dc.txt", ["input", "sampler_input"])
    order = np.argsort(data["input"])
    centre = np.interp(0.0, data["input"][order], data["sampler_input"][order])
    log(f"DC sweep: {data['input'].size} points, {centre * 1e3:.2f} mV with no input")
    return data["input"], data["sampler_input"], cost(text)


def write_chain(folder, started):
    """Write the DC sweep's copy of PA1 to the samplers and its starting values."""
    (folder / "model_fit_chain.sp").write_text("\n".join(subreceiver_lines(CHAIN, CHAIN_NETS)) + "\n")
    internal = tuple(f"xsr.{name}." for name in CHAIN)
    lines = []
    for node, value in sorted(started.items()):
        if "#" in node:
            continue
        if node.startswith(internal) or node.startswith("xsr.") and node[4:] in CHAIN_INTERNAL:
            name = node[4:]
        elif node in ("xsr.tout", "xsr.tref"):
            name = CHAIN_NETS[node[4:]]
        elif node.startswith("xsr.") or node in ("in", "pd", "pdk") or node.startswith(("xpd.", "xbw.")):
            continue
        else:
            name = node
        lines.append(f".nodeset v({name})={value:.6g}")
    (folder / "model_fit_nodesets.sp").write_text(
        "* DC sweep starting values, written by benches/model_fit.py\n" + "\n".join(lines) + "\n")
    (folder / "model_fit_start_control.sp").write_text("* no HBT started off in the DC sweep\n")


# Eye check

def check_stimulus(total_uapp):
    """Bits sent and the sub-diode's one and zero currents for a check run."""
    bits = prbs7(SETTLE_BITS + CHECK_BITS + 4, 0x7F)
    i_one, i_zero = levels(total_uapp, EXTINCTION_DB, SUBDIODES)
    return bits, i_one, i_zero


def eye_window():
    first = T_DATA + SETTLE_BITS * UI
    return first, first + CHECK_BITS * UI


def clock_start(peak_time, buffer_delay=10e-12):
    """Time the held clock starts, so the even sampler's rising edges meet the pulse peaks.

    The bench's clock first falls at t_clock and rises 72.5 ps later at the
    pins, and the clock buffer adds about buffer_delay.
    """
    rise = T_DATA + peak_time - buffer_delay
    return rise - 72.5e-12 - math.floor((rise - 72.5e-12 - 50e-12) / CLOCK_PERIOD) * CLOCK_PERIOD


def run_eye(folder, header, netlist, vcc, vdd, total_uapp, peak_time, known, offset_only=False):
    """Transistor sub-receiver with PRBS7 photocurrent; return its eye height, start offset and CPU seconds.

    With offset_only the run ends one step after its operating point, which
    gives the offset, and the eye height is None.
    """
    folder.mkdir(parents=True, exist_ok=True)
    bits, i_one, i_zero = check_stimulus(total_uapp)
    iph_average = 0.5 * (i_one + i_zero)
    t_stop = OFFSET_STOP if offset_only else T_DATA + len(bits) * UI
    write_setup(folder, header, netlist)
    write_values(folder, {"vcc_chip": vcc, "vdd_chip": vdd, "iph_average": iph_average,
                          "t_clock": clock_start(peak_time), "t_stop": t_stop, "max_step": MAX_STEP})

    # Write the photocurrent in uA as a voltage
    times, currents = corner_pwl(bits, UI, i_one, i_zero, T_DATA, EDGE_RAMP)
    points = " ".join(f"{t:.6e} {i * 1e6:.5f}" for t, i in zip(times, currents))
    (folder / "model_fit_photocurrent.sp").write_text(f"vph phv 0 pwl({points})\n")

    # Start from the block solves, the front end solved at this photocurrent
    start(folder, netlist, vcc, vdd, known)
    log(f"eye at {total_uapp:g} uApp: {len(bits)} bits in {folder}")
    fresh(folder / "model_fit_eye.txt")
    text = run_started(folder, "model_fit_eye.sp", "model_fit_eye.log")
    data = read_wrdata(folder / "model_fit_eye.txt", ["sampler_input"])
    offset = float(data["sampler_input"][0])
    if offset_only:
        log(f"offset at {total_uapp:g} uApp: {offset * 1e3:.2f} mV, {cost(text):.0f} CPU s")
        return None, offset, cost(text)
    height, width = eye_opening(data["time"], data["sampler_input"], UI, *eye_window())
    log(f"eye at {total_uapp:g} uApp: transistor {height * 1e3:.1f} mV, {width:.3f} UI, "
        f"{offset * 1e3:.2f} mV offset at the start, {cost(text):.0f} CPU s")
    return height, offset, cost(text)


def model_waveform(bits, i_one, i_zero, params, offset, step=AC_STEP):
    """Sampler input of the model: pulse responses of the PRBS summed, then the limiter."""
    time, pulse = model_pulse(params, step)
    dt = time[1] - time[0]
    per_bit = int(round(UI / dt))
    if abs(per_bit * dt - UI) > 1e-6 * UI:
        raise MeasurementError("the pulse response's time step does not divide the bit")
    amplitudes = np.where(np.asarray(bits) > 0, i_one, i_zero) - 0.5 * (i_one + i_zero)
    lead = int(round(T_DATA / dt))
    count = lead + len(bits) * per_bit
    impulses = np.zeros(count)
    impulses[lead + per_bit * np.arange(len(bits))] = amplitudes
    linear = np.convolve(impulses, pulse)[:count]
    output = knee(linear, params["limit_v"], params["limit_order"]) + offset
    return np.arange(count) * dt, output


def model_eye(total_uapp, params, offset):
    bits, i_one, i_zero = check_stimulus(total_uapp)
    time, output = model_waveform(bits, i_one, i_zero, params, offset)
    return eye_opening(time, output, UI, *eye_window())[0]


def agreement(model, transistor):
    """Model eye height against the transistor's, in percent."""
    if not transistor > 0:
        raise MeasurementError(f"transistor eye height {transistor} V is not positive")
    return 100.0 * (model - transistor) / transistor


# Threshold DAC and timing

def run_dac(folder, corner, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    thresholds = dac.measure(corner, header, netlist, folder)
    steps = np.diff(thresholds)
    return {"dac_step_v": float((thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)),
            "dac_step_max_v": float(steps.max()),
            **{f"dac_threshold_v_{code}": float(value) for code, value in enumerate(thresholds)}}


def run_timing(folder, header, netlist):
    """Clock-to-output times from the sampler and demultiplexer unit benches.

    Returns the times found and the reason for each bench that gave none, so
    that a failed unit bench leaves its keys out rather than stopping the fit.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.sp", "corner.sp"):
        shutil.copy(header, folder / name)
    shutil.copy(netlist, folder / "circuits.sp")
    results, failures = {}, []
    for deck, counts, figures in TIMING:
        try:
            text = bench.run_ngspice(folder, str(BENCHES / "unit" / deck), Path(deck).stem + ".log")
            values = assigned_values(text)
            errors = sum(require(values, counts))
            if errors != 0:
                raise MeasurementError(f"{deck} decided {errors:g} bits wrong")
            found = {}
            for key, name, scale in figures:
                value, = require(values, [name])
                if not value > 0:
                    raise MeasurementError(f"{deck}: {name} = {value} is not a delay")
                found[key] = max(found.get(key, 0.0), value * scale)
        except (bench.BenchError, MeasurementError) as error:
            failures.append(f"{deck}: {error}")
            log(f"timing: {deck} gave no figure")
            continue
        results.update(found)
        log(f"timing: {deck} done")
    return results, failures


# Parameter file

def write_params(path, params):
    lines = []
    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters of a model_params.txt; a garbled line raises."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed value {words[1]!r}") from None
    return params


# Main

def fit(corner, header, netlist, folder, for_lane=False):
    vcc, vdd = bench.corner_supplies(header)
    log(f"corner {corner}, vcc {vcc} V, vdd {vdd} V, run folder {folder}")
    fresh(folder / "model_params.txt")

    # Solve, sweep and fit the linear front end
    small_folder = folder / "small_signal"
    small_folder.mkdir(parents=True, exist_ok=True)
    small = run_small_signal(small_folder, header, netlist, vcc, vdd)
    linear, linear_errors = fit_linear(small["frequency"], small["transimpedance"])
    log(f"linear fit: {linear['gain_ohm']:.0f} ohm, pole pair {linear['pole_hz'] / 1e9:.2f} GHz "
        f"at Q {linear['pole_q']:.3f}, delay {linear['delay_s'] * 1e12:.2f} ps, pulse error "
        f"{linear_errors['linear_fit_error']:.2%} rms")

    # Run the sweep, the checks, the DAC and the timing two at a time
    peak = linear_errors["pulse_peak_s"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        dc_job = pool.submit(run_dc, folder / "dc_sweep", header, netlist, vcc, vdd, small)
        eye_jobs = {total: pool.submit(run_eye, folder / f"eye_{total:g}uapp", header, netlist, vcc, vdd, total,
                                       peak, small["blocks"], for_lane)
                    for total in CHECK_UAPP}
        dac_job = pool.submit(run_dac, folder / "dac", corner, header, netlist)
        timing_job = pool.submit(run_timing, folder / "timing", header, netlist)
        sweep_x, sweep_y, dc_cpu = dc_job.result()
        eyes = {total: job.result() for total, job in eye_jobs.items()}
        dac_params = dac_job.result()
        timing, timing_failures = timing_job.result()

    limiter = fit_limiter(sweep_x, sweep_y)
    log(f"limiter: {limiter['limit_v'] * 1e3:.1f} mV, order {limiter['limit_order']:.2f}, "
        f"{limiter['limit_fit_error_v'] * 1e3:.2f} mV rms; tanh {limiter['tanh_limit_v'] * 1e3:.1f} mV, "
        f"{limiter['tanh_fit_error_v'] * 1e3:.2f} mV rms")

    # Collect the parameters
    midband = linear_errors["midband_ohm"]
    params = {"subreceiver_copies": SUBDIODES, "photocurrent_share": 1.0 / SUBDIODES, **linear}
    params.update({key: linear_errors[key] for key in ("linear_fit_error", "linear_fit_error_max",
                                                      "linear_ac_error", "midband_ohm")})
    params.update({key: limiter[key] for key in ("limit_v", "limit_order", "limit_fit_error_v",
                                                 "limit_fit_error_max_v", "limit_range_v")})
    params["offset_v"] = eyes[FIT_UAPP][1]
    params["scan_photocurrent_a"] = SCAN_UAPP * 1e-6
    params["offset_scan_v"] = eyes[SCAN_UAPP][1]
    params["noise_v_rms"] = small["noise_v_rms"]
    params["noise_input_a_rms"] = small["noise_v_rms"] / midband
    params["noise_low_hz"], params["noise_high_hz"] = NOISE_BAND
    params.update(timing)
    params.update(dac_params)
    write_params(folder / "model_params.txt", params)
    log(f"parameters written to {folder / 'model_params.txt'}")

    # Give the lane its model eyes alone
    if for_lane:
        for total in CHECK_UAPP:
            print(f"eye_model_{total:g}uapp_mv = {model_eye(total, params, params['offset_v']) * 1e3:.2f}")
        log("no transistor eye check for the lane, which compares its own eyes with the model's")
        for failure in timing_failures:
            log(f"not measured, its keys are left out: {failure}")
        print(f"gain_ohm = {params['gain_ohm']:.1f}")
        print(f"limit_mv = {params['limit_v'] * 1e3:.2f}")
        print(f"noise_input_ua_rms = {params['noise_input_a_rms'] * 1e6:.4f}")
        bench.report_cpu()
        return None

    # Compare the eyes
    lines = ["photocurrent_uapp transistor_eye_v model_eye_v error_pct"]
    worst = 0.0
    for total, (transistor, _, _) in eyes.items():
        model = model_eye(total, params, params["offset_v"])
        error = agreement(model, transistor)
        worst = max(worst, abs(error))
        lines.append(f"{total:g} {transistor:.6g} {model:.6g} {error:.2f}")
        log(f"eye at {total:g} uApp: transistor {transistor * 1e3:.1f} mV, model {model * 1e3:.1f} mV, "
            f"error {error:+.1f}%")
        print(f"eye_transistor_{total:g}uapp_mv = {transistor * 1e3:.2f}")
        print(f"eye_model_{total:g}uapp_mv = {model * 1e3:.2f}")
        print(f"eye_error_{total:g}uapp_pct = {error:.2f}")
    (folder / "model_check.txt").write_text("\n".join(lines) + "\n")

    # Report the cost, this script and every ngspice run together
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in used)
    log(f"{cpu:.0f} CPU s in all, {small['cpu_s'] + dc_cpu + sum(c for _, _, c in eyes.values()):.0f} of them "
        f"in the small-signal, DC and eye analyses")
    log(f"worst eye-height error {worst:.1f}% against the specification's {AGREEMENT_PCT:g}%")
    for failure in timing_failures:
        log(f"not measured, its keys are left out: {failure}")
    print(f"model_error_pct = {worst:.2f}")
    print(f"gain_ohm = {params['gain_ohm']:.1f}")
    print(f"limit_mv = {params['limit_v'] * 1e3:.2f}")
    print(f"noise_input_ua_rms = {params['noise_input_a_rms'] * 1e6:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the sub-receiver's model parameters at one corner")
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--rundir", help="run folder when run outside signoff")
    parser.add_argument("--for-lane", action="store_true",
                        help="fit the parameters and print the model's eyes, without the transistor eye check")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        fit(corner, Path(header).resolve(), Path(netlist).resolve(), folder, args.for_lane)
    except (bench.BenchError, MeasurementError, OSError, ValueError, RuntimeError) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

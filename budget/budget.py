#!/usr/bin/env python3
"""Receiver budget"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr, logsumexp, ndtri

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_fit  # noqa: E402
from mazlib import prbs  # noqa: E402

UI = 62.5e-12
PRBS7_PERIOD = 127

# Pulse response grid of the model fit
TIME_STEP = model_fit.PULSE_STEP
PULSE_SPAN = model_fit.PULSE_SPAN
SETTLED_FRACTION = 0.01

# Operating point and target of the estimates
PHOTOCURRENT_UAPP = 100.0
JITTER_PS_RMS = 0.5
TARGET_VOTED_RATE = 1e-12
SEARCH_UAPP = (1.0, 2000.0)
SEARCH_POINTS = 80

# Shared-jitter integral over a standard normal
HERMITE_NODES = 96

# Lane energy check. The total comes from the board supplies, so it also
# holds the package's loss, which no block probe sees.
ENERGY_TOLERANCE = 0.01

# Skip the lane deck's own figure for the deserialisers' first stages, because
# the one-lane deserialiser run already holds them.
ENERGY_NOT_ADDED = ("deserialiser_first_stages_in_lane",)

REQUIRED = ("photocurrent_share", "gain_ohm", "pole_hz", "pole_q", "delay_s", "limit_v", "limit_order",
            "noise_v_rms", "noise_input_a_rms", "noise_low_hz", "noise_high_hz", "dac_step_v")
POSITIVE = ("photocurrent_share", "gain_ohm", "pole_hz", "pole_q", "limit_v", "limit_order", "noise_v_rms",
            "noise_input_a_rms", "noise_high_hz", "dac_step_v")


class BudgetError(ValueError):
    """An estimate that cannot be made from the inputs it was given."""


def log(message):
    print(f"budget: {message}", file=sys.stderr, flush=True)


# Error rates

def q_function(x):
    """Gaussian tail probability Q(x)."""
    return np.exp(log_ndtr(-np.asarray(x, dtype=float)))


def log10_q(x):
    """log10 Q(x), accurate far into the tail where Q(x) underflows."""
    return log_ndtr(-np.asarray(x, dtype=float)) / math.log(10)


def inverse_q(probability):
    return -ndtri(probability)


def sub_error_rate_log10(height_v, sigma_v):
    """log10 z with z = Q(h / 2 sigma), the decision error of one sub-receiver."""
    if not sigma_v > 0:
        raise BudgetError(f"sigma {sigma_v} V is not positive")
    return float(log10_q(height_v / (2 * sigma_v)))


def voted_error_rate_log10(sub_log10):
    """log10 of 3 z^2, two of three sub-receivers wrong with independent noise."""
    return math.log10(3) + 2 * sub_log10


def shared_jitter_voted_log10(margin_v, slope_v_per_s, noise_v, jitter_s, nodes=HERMITE_NODES):
    """log10 of the voted rate when the three samplers share one clock's jitter.

    The jitter moves the sampling instant of all three sub-receivers together,
    so only the noise is independent: the rate is the mean of 3 Q((m - s t) / sigma)^2
    over the shared timing error t.
    """
    if not noise_v > 0:
        raise BudgetError(f"noise {noise_v} V is not positive")
    x, w = np.polynomial.hermite_e.hermegauss(nodes)
    shift = slope_v_per_s * jitter_s * x
    terms = np.log(w) - 0.5 * math.log(2 * math.pi) + math.log(3) + 2 * log_ndtr(-(margin_v - shift) / noise_v)
    return float(logsumexp(terms) / math.log(10))


# Parameter file

def read_params(path, required=REQUIRED):
    """Fitted block parameters as name value lines; a missing key or a garbled line raises."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"cannot read the parameters: {error}") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BudgetError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        name, value = words
        try:
            value = float(value)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {name} has no number, got {words[1]!r}") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {name} is not finite")
        if name in params:
            raise BudgetError(f"{path}:{number}: {name} is given twice")
        params[name] = value

    # Check the keys the budget uses
    missing = [name for name in required if name not in params]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    for name in POSITIVE:
        if name in required and not params[name] > 0:
            raise BudgetError(f"{path}: {name} = {params[name]:g} is not positive")
    if "photocurrent_share" in required and params["photocurrent_share"] > 1:
        raise BudgetError(f"{path}: photocurrent_share = {params['photocurrent_share']:g} is above 1")
    return params


# Front end

def limiter(v_linear, limit_v, order):
    """Limiter of the model: unit slope at zero, approaching limit_v with a knee as sharp as order."""
    return model_fit.knee(v_linear, limit_v, order)


def limiter_slope(v_linear, limit_v, order):
    """Derivative of the limiter against its input."""
    u = np.asarray(v_linear, dtype=float)
    return (1 + np.abs(u / limit_v) ** order) ** (-(order + 1) / order)


def pulse_response(params):
    """Time and sampler-input voltage for a 1 A, one-UI pulse of one sub-diode's current.

    This is the model fit's own pulse: the fitted gain, pole pair and delay
    times the fit's stimulus pulse.
    """
    time, values = model_fit.model_pulse(params)
    keep = time < PULSE_SPAN - 0.5 * TIME_STEP
    time, values = time[keep], values[keep]

    # Check that the pulse lies inside the span
    peak = np.max(np.abs(values))
    per_bit = int(round(UI / TIME_STEP))
    if abs(values[0]) > SETTLED_FRACTION * peak or np.max(np.abs(values[-per_bit:])) > SETTLED_FRACTION * peak:
        raise BudgetError(f"the pulse response does not start and settle inside {PULSE_SPAN * 1e9:g} ns")
    return time, values


def prbs7(count=PRBS7_PERIOD, seed=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1) from the project's generator."""
    if seed <= 0 or seed >= 1 << 7:
        raise BudgetError(f"PRBS7 seed 0x{seed:X} is not a nonzero 7-bit value")
    return prbs.prbs7(count, seed).astype(int)


# Eye

@dataclass
class Eye:
    height_v: float
    instant_s: float
    steepest_v_per_s: float
    one_level_v: float
    zero_level_v: float


def worst_edges(levels, slopes, ones):
    """Eye height, steepest slope, lowest one and highest zero of one sampling instant.

    The eye height is the lowest one minus the highest zero. The slope is
    the largest magnitude over every bit, not only the edge bits, because
    the edge bits sit near their turning point at the best instant and a
    bit beside them can be much steeper.
    """
    levels = np.asarray(levels, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    ones = np.asarray(ones, dtype=bool)
    if levels.shape != ones.shape or slopes.shape != ones.shape:
        raise BudgetError("levels, slopes and decisions differ in length")
    if not ones.any() or ones.all():
        raise BudgetError("the pattern needs both ones and zeros")
    low = levels[ones].min()
    high = levels[~ones].max()
    return low - high, np.abs(slopes).max(), low, high


def _cursors(pulse, per_bit):
    # Arrange the pulse as phase rows and cursor columns
    bits = len(pulse) // per_bit
    return np.asarray(pulse[:bits * per_bit]).reshape(bits, per_bit).T


def eye_at(time, pulse, amplitude_a, limit_v, order, pattern="prbs7"):
    """Sampler-input eye of the worst case of a pattern, through the limiter.

    Symbols of +-amplitude_a (half the sub-diode's peak-to-peak current)
    drive the linear pulse response. Every bit of one PRBS7 period (or, with
    pattern "peak", the worst pattern of any length the pulse spans) gives a
    level at each sampling instant on the pulse grid, and the limiter is
    applied to each level. The instant of the largest eye height is kept.
    Because the limiter is monotonic, the worst limited level is the limiter
    of the worst linear level.
    """
    dt = time[1] - time[0]
    per_bit = int(round(UI / dt))
    if abs(per_bit * dt - UI) > 1e-6 * UI:
        raise BudgetError("the pulse response's time step does not divide the bit")
    cursors = _cursors(pulse, per_bit)
    derivatives = _cursors(np.gradient(pulse, dt), per_bit)
    taps = cursors.shape[1]

    # Sum the linear levels of every bit at every phase
    if pattern == "prbs7":
        symbols = 2 * prbs7() - 1
        history = np.array([np.roll(symbols, m) for m in range(taps)]).T
        linear = amplitude_a * cursors @ history.T
        levels = limiter(linear, limit_v, order)
        slopes = limiter_slope(linear, limit_v, order) * amplitude_a * (derivatives @ history.T)
    elif pattern != "peak":
        raise BudgetError(f"unknown pattern {pattern!r}")

    # Try each decision delay and phase
    best = None
    for delay in range(taps):
        if pattern == "prbs7":
            ones = np.roll(symbols, delay) > 0
            lowest = np.where(ones, levels, np.inf).min(axis=1)
            highest = np.where(ones, -np.inf, levels).max(axis=1)
            heights = lowest - highest
        else:
            others = np.abs(cursors).sum(axis=1) - np.abs(cursors[:, delay])
            heights = 2 * limiter(amplitude_a * (cursors[:, delay] - others), limit_v, order)
        phase = int(np.argmax(heights))
        if best is None or heights[phase] > best[0]:
            best = (heights[phase], delay, phase)

    # Measure the edges at the best instant
    _, delay, phase = best
    instant = (delay * per_bit + phase) * dt
    if pattern == "prbs7":
        ones = np.roll(symbols, delay) > 0
        height, steepest, low, high = worst_edges(levels[phase], slopes[phase], ones)
        return Eye(float(height), instant, float(steepest), float(low), float(high))

    # Bound the slope of any pattern by the limiter's unit slope at zero
    level = amplitude_a * (cursors[phase, delay] - np.abs(cursors[phase]).sum() + abs(cursors[phase, delay]))
    steepest = amplitude_a * np.abs(derivatives[phase]).sum()
    one = float(limiter(level, limit_v, order))
    return Eye(2 * one, instant, float(steepest), one, -one)


# Estimates

@dataclass
class Estimate:
    photocurrent_uapp: float
    eye: Eye
    jitter_v_rms: float
    sigma_v: float
    sub_log10: float
    voted_log10: float
    shared_voted_log10: float


class Budget:
    """Estimates of one corner from its fitted parameters."""

    def __init__(self, params, jitter_s=JITTER_PS_RMS * 1e-12, pattern="prbs7", use_limiter=True):
        if not jitter_s >= 0:
            raise BudgetError(f"rms jitter {jitter_s} s is negative")
        self.params = params
        self.jitter_s = jitter_s
        self.pattern = pattern
        self.use_limiter = use_limiter
        self.time, self.pulse = pulse_response(params)

    def estimate(self, total_uapp):
        """Eye, sigma and error rates at a total photocurrent swing in uApp."""
        if not total_uapp > 0:
            raise BudgetError(f"photocurrent {total_uapp} uApp is not positive")
        amplitude = 0.5 * self.params["photocurrent_share"] * total_uapp * 1e-6
        limit = self.params["limit_v"] if self.use_limiter else math.inf
        eye = eye_at(self.time, self.pulse, amplitude, limit, self.params["limit_order"], self.pattern)

        # Combine noise and jitter
        noise = self.params["noise_v_rms"]
        jitter = eye.steepest_v_per_s * self.jitter_s
        sigma = math.hypot(noise, jitter)
        sub = sub_error_rate_log10(eye.height_v, sigma)
        shared = shared_jitter_voted_log10(0.5 * eye.height_v, eye.steepest_v_per_s, noise, self.jitter_s)
        return Estimate(total_uapp, eye, jitter, sigma, sub, voted_error_rate_log10(sub), shared)

    def sensitivity(self, target=TARGET_VOTED_RATE, search=SEARCH_UAPP, points=SEARCH_POINTS):
        """Lowest total photocurrent in uApp at which the voted rate 3z^2 reaches target."""
        goal = math.log10(target)

        def excess(total_uapp):
            return self.estimate(total_uapp).voted_log10 - goal

        # Bracket the first crossing on a log grid, then refine it
        grid = np.geomspace(search[0], search[1], points)
        previous = excess(grid[0])
        if previous <= 0:
            raise BudgetError(f"the voted rate is already below {target:g} at {grid[0]:g} uApp")
        for low, high in zip(grid[:-1], grid[1:]):
            current = excess(high)
            if current <= 0:
                return brentq(excess, low, high, xtol=1e-6, rtol=1e-10)
            previous = current
        raise BudgetError(f"the voted rate stays above {target:g} up to {search[1]:g} uApp "
                          f"(10^{previous + goal:.1f} there)")


# Lane energy

def read_energy(path):
    """Total and block figures of a lane run's energy_*_pj_per_bit lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"cannot read the lane output: {error}") from None
    total = None
    blocks = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*energy(_\w+?)?_pj_per_bit\s*=\s*(\S+)\s*$", line)
        if not match:
            if line.strip().startswith("energy") and "pj_per_bit" in line:
                raise BudgetError(f"{path}:{number}: unparsed energy line {line.strip()!r}")
            continue
        name = match.group(1)[1:] if match.group(1) else None
        try:
            value = float(match.group(2))
        except ValueError:
            raise BudgetError(f"{path}:{number}: unparsed value {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: energy value is not finite")
        if name is None:
            if total is not None:
                raise BudgetError(f"{path}:{number}: energy_pj_per_bit is given twice")
            total = value
        else:
            if name in blocks:
                raise BudgetError(f"{path}:{number}: energy_{name}_pj_per_bit is given twice")
            blocks[name] = value
    if total is None:
        raise BudgetError(f"{path}: no energy_pj_per_bit line")
    if not blocks:
        raise BudgetError(f"{path}: no energy_<block>_pj_per_bit lines")
    if not total > 0:
        raise BudgetError(f"{path}: energy_pj_per_bit = {total:g} is not positive")
    return total, blocks


def check_energy(total, blocks, tolerance=ENERGY_TOLERANCE):
    """Sum of the blocks and its mismatch against the total in percent; a mismatch over tolerance raises."""
    added = sum(value for name, value in blocks.items() if name not in ENERGY_NOT_ADDED)
    mismatch = 100.0 * (added - total) / total
    if abs(mismatch) > 100.0 * tolerance:
        raise BudgetError(f"the blocks add up to {added:.3f} pJ/bit against a total of {total:.3f} "
                          f"({mismatch:+.2f}%, tolerance {100 * tolerance:g}%)")
    return added, mismatch


# Report

def figure(name, value, spec=".4g"):
    print(f"{name} = {value:{spec}}")


def table(rows):
    width = max(len(row[0]) for row in rows)
    value_width = max(len(row[1]) for row in rows)
    for quantity, value, basis in rows:
        print(f"  {quantity:<{width}}  {value:>{value_width}}  {basis}", file=sys.stderr)


def run(params_path, energy_path=None, jitter_ps=JITTER_PS_RMS, photocurrent_uapp=PHOTOCURRENT_UAPP,
        target=TARGET_VOTED_RATE, pattern="prbs7"):
    log(f"reading {params_path}")
    params = read_params(params_path)
    budget = Budget(params, jitter_ps * 1e-12, pattern)

    # Estimate at the operating point
    log(f"estimating at {photocurrent_uapp:g} uApp, {pattern} worst case, {jitter_ps:g} ps rms jitter")
    point = budget.estimate(photocurrent_uapp)

    # Find the sensitivity, with and without the limiter
    log(f"searching the photocurrent for a voted rate of {target:g}")
    sensitivity = budget.sensitivity(target)
    at_sensitivity = budget.estimate(sensitivity)
    linear = Budget(params, jitter_ps * 1e-12, pattern, use_limiter=False).sensitivity(target)

    # Check the lane's energy
    energy = None
    if energy_path is not None:
        log(f"reading the lane energy from {energy_path}")
        total, blocks = read_energy(energy_path)
        added, mismatch = check_energy(total, blocks)
        energy = (total, added, mismatch, len(blocks))

    # Print the figures
    noise = params["noise_v_rms"]
    figure("photocurrent_uapp", photocurrent_uapp)
    figure("jitter_ps_rms", jitter_ps)
    figure("noise_input_ua_rms", params["noise_input_a_rms"] * 1e6)
    figure("noise_mv_rms", noise * 1e3)
    figure("noise_dac_steps", noise / params["dac_step_v"])
    figure("eye_height_mv", point.eye.height_v * 1e3)
    figure("steepest_slope_mv_per_ps", point.eye.steepest_v_per_s * 1e-9)
    figure("jitter_mv_rms", point.jitter_v_rms * 1e3)
    figure("sigma_mv_rms", point.sigma_v * 1e3)
    figure("sub_error_rate_log10", point.sub_log10, ".3f")
    figure("voted_error_rate_log10", point.voted_log10, ".3f")
    figure("voted_error_rate_shared_jitter_log10", point.shared_voted_log10, ".3f")
    figure("target_voted_rate_log10", math.log10(target), ".3f")
    figure("sensitivity_uapp", sensitivity, ".2f")
    figure("sensitivity_eye_height_mv", at_sensitivity.eye.height_v * 1e3)
    figure("sensitivity_sigma_mv_rms", at_sensitivity.sigma_v * 1e3)
    figure("sensitivity_shared_jitter_voted_log10", at_sensitivity.shared_voted_log10, ".3f")
    figure("sensitivity_without_limiter_uapp", linear, ".2f")
    if energy is not None:
        figure("energy_pj_per_bit", energy[0], ".3f")
        figure("energy_blocks_pj_per_bit", energy[1], ".3f")
        figure("energy_mismatch_pct", energy[2], ".3f")

    # Print the table with its assumptions
    share = params["photocurrent_share"]
    band = f"{params['noise_low_hz'] / 1e6:g} MHz to {params['noise_high_hz'] / 1e9:g} GHz"
    edge = f"{pattern} worst case through the limiter"
    jitter = f"{jitter_ps:g} ps rms jitter times the steepest slope"
    print(f"Budget from {params_path} (model estimates, not measurements)", file=sys.stderr)
    rows = [
        ("input-referred noise", f"{params['noise_input_a_rms'] * 1e6:.3f} uA rms",
         f"per sub-receiver, .noise run {band}, over the midband transimpedance"),
        ("noise at the sampler", f"{noise * 1e3:.2f} mV rms",
         f"same run, {noise / params['dac_step_v']:.2f} DAC steps of {params['dac_step_v'] * 1e3:.3f} mV, "
         "taken at every photocurrent"),
        ("eye height", f"{point.eye.height_v * 1e3:.1f} mV",
         f"{photocurrent_uapp:g} uApp total, {share:.3f} of it per sub-diode, {edge}"),
        ("steepest slope", f"{point.eye.steepest_v_per_s * 1e-9:.2f} mV/ps",
         f"any bit at the sampling instant, {point.eye.instant_s * 1e12:.2f} ps after the pulse starts"),
        ("sigma", f"{point.sigma_v * 1e3:.2f} mV rms",
         f"noise added after the limiter, and {point.jitter_v_rms * 1e3:.2f} mV from {jitter}"),
        ("sub-receiver error rate", f"1e{point.sub_log10:.1f}",
         "z = Q(h / 2 sigma) for the worst bit, threshold at the eye centre"),
        ("voted error rate", f"1e{point.voted_log10:.1f}", "3 z^2, noise and jitter independent per sub-receiver"),
        ("voted, shared jitter", f"1e{point.shared_voted_log10:.1f}", "noise independent, clock jitter common"),
        ("sensitivity", f"{sensitivity:.2f} uApp", f"total photocurrent for a voted {target:g}, {edge}, {jitter}"),
        ("  eye and sigma there", f"{at_sensitivity.eye.height_v * 1e3:.1f} mV, {at_sensitivity.sigma_v * 1e3:.2f} mV",
         f"voted 1e{at_sensitivity.shared_voted_log10:.1f} with the jitter common"),
        ("  without the limiter", f"{linear:.2f} uApp", "linear eye, as if all noise entered ahead of the limiter"),
    ]
    if energy is None:
        rows.append(("energy", "not given", "no lane output named"))
    else:
        rows.append(("energy", f"{energy[0]:.3f} pJ/bit",
                     f"lane run, {energy[3]} block lines add up to {energy[1]:.3f} ({energy[2]:+.2f}%)"))
    table(rows)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise, error-rate, sensitivity and energy estimates of one corner")
    parser.add_argument("params", help="fitted model parameters, one 'name value' a line")
    parser.add_argument("--energy", metavar="LANE_OUTPUT", help="lane run output with energy_*_pj_per_bit lines")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_PS_RMS, help="rms sampling jitter in ps")
    parser.add_argument("--photocurrent-uapp", type=float, default=PHOTOCURRENT_UAPP,
                        help="total photocurrent swing of the operating point")
    parser.add_argument("--target", type=float, default=TARGET_VOTED_RATE, help="voted error rate of the sensitivity")
    parser.add_argument("--pattern", choices=("prbs7", "peak"), default="prbs7",
                        help="worst case of one PRBS7 period, or of any pattern (peak distortion)")
    args = parser.parse_args(argv)
    try:
        if not 0 < args.target < 1:
            raise BudgetError(f"target rate {args.target} is not between 0 and 1")
        return run(args.params, args.energy, args.jitter_ps, args.photocurrent_uapp, args.target, args.pattern)
    except BudgetError as error:
        log(f"failed: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Real-number lane model tests."""

import fcntl
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

from mazlib.prbs import prbs7, prbs31

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PARAMS = CASES / "model_params.txt"
TYPICAL = ROOT / "model" / "params_typical.txt"
HARNESS = ROOT / "build" / "model" / "model_run"

GRID_STEP = 62.5e-12 / 8
EVEN = np.arange(0, 128, 2)
ODD = np.arange(1, 128, 2)

# Word 0 after reset holds stale bits
SETTLE_WORDS = 1


@pytest.fixture(scope="module")
def harness():
    # Build the harness through the make fragment, so a missing tool fails here
    print("model: building the harness with verilator")
    HARNESS.parent.mkdir(parents=True, exist_ok=True)

    # Hold a lock while building, since parallel workers share build/model
    with open(HARNESS.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-f", "model/model.mk", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"model build failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    assert HARNESS.is_file()
    return HARNESS


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            values[fields[0]] = fields[1]
    return values


def write_parameters(path, values, comment="# Variant of the model test parameters"):
    lines = [comment] + [f"{name} {value}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run(harness, *options, params=PARAMS, check=True):
    command = [str(harness), "--params", str(params), *map(str, options)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if check:
        assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    return result


def words_of(result):
    # Return the words as a (words, 128) bit array, word bit 0 first
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("word ")]
    assert rows, "the harness printed no words"
    values = [int(row[2], 16) for row in rows]
    return np.array([[(value >> i) & 1 for i in range(128)] for value in values], dtype=np.uint8)


def serial_of(words):
    return words[SETTLE_WORDS:].reshape(-1)


def prbs7_errors(serial):
    # Count bits that break x^7 + x^6 + 1
    return int(np.count_nonzero(serial[7:] != (serial[:-7] ^ serial[1:-6])))


def alignment(serial, sent):
    # Return the offset into sent at which serial matches exactly, or None
    length = serial.size
    for start in range(sent.size - length + 1):
        if np.array_equal(sent[start:start + length], serial):
            return start
    return None


def write_schedule(path, entries):
    Path(path).write_text("".join(f"{word} {name} {value}\n" for word, name, value in entries))
    return path


def read_trace(path):
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, k] for k, name in
            enumerate(["point", "time_s", "photocurrent_a", "linear_v", "sampler_input_v", "clk8"])}


def pole_pair_step(t, pole_hz, pole_q):
    # Return the unit step response of 1 / (1 + s / (q w0) + s^2 / w0^2)
    w0 = 2 * np.pi * pole_hz
    damping = 1 / (2 * pole_q)
    t = np.maximum(t, 0.0)
    if np.isclose(damping, 1.0):
        return 1 - (1 + w0 * t) * np.exp(-w0 * t)
    if damping > 1:
        w1 = w0 * (damping - np.sqrt(damping ** 2 - 1))
        w2 = w0 * (damping + np.sqrt(damping ** 2 - 1))
        return 1 - (w2 * np.exp(-w1 * t) - w1 * np.exp(-w2 * t)) / (w2 - w1)
    ringing = w0 * np.sqrt(1 - damping ** 2)
    return 1 - np.exp(-damping * w0 * t) * (np.cos(ringing * t)
                                            + damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * t))


def knee(linear, limit_v, order):
    return linear / (1 + np.abs(linear / limit_v) ** order) ** (1 / order)


def step_trace(harness, tmp_path, values):
    # Hold the light at its average, then drop it to the zero level before word 2
    params = write_parameters(tmp_path / "params.txt", values)
    schedule = write_schedule(tmp_path / "schedule.txt", [(2, "pattern", 2)])
    trace = tmp_path / "trace.txt"
    run(harness, "--pattern", "light", "--words", 3, "--reset-points", 0, "--schedule", schedule,
        "--trace", trace, "--trace-points", 8000, params=params)
    return read_trace(trace)


# Real poles at 10 and 25 GHz, equal poles at 15 GHz, and the complex pair of the typical fit
@pytest.mark.parametrize("pole_hz, pole_q", [(1.5811388300841898e10, 0.45175395145262565), (15e9, 0.5),
                                             (8.44434e9, 0.945134)])
def test_step_response_is_the_pole_pair_response(harness, tmp_path, pole_hz, pole_q):
    values = read_parameters(PARAMS)
    values.update(pole_hz=pole_hz, pole_q=pole_q, limit_v=1000, offset_v=0, noise_v_rms=0)
    trace = step_trace(harness, tmp_path, values)
    current = trace["photocurrent_a"]
    steps = np.flatnonzero(np.diff(current)) + 1
    assert steps.size == 1, f"expected one photocurrent step, found {steps.size}"
    start = steps[0]

    # Expect the 100 uApp zero level, 6 dB below the one level
    swing = 100e-6 / 3
    zero = swing / (10 ** 0.6 - 1)
    assert current[start] == pytest.approx(zero, rel=1e-9)
    assert current[start - 1] == pytest.approx(zero + swing / 2, rel=1e-9)

    # Compare every grid point with the exact response, delay included
    t = (trace["point"][start - 8:start + 400] - start) * GRID_STEP - float(values["delay_s"])
    expected = -float(values["gain_ohm"]) * swing / 2 * pole_pair_step(t, pole_hz, pole_q)
    measured = trace["linear_v"][start - 8:start + 400]
    print(f"model: step of {expected[-1] * 1e3:.2f} mV, largest error {np.max(np.abs(measured - expected)):.1e} V")
    assert np.max(np.abs(measured - expected)) < 1e-9
    assert measured[-1] == pytest.approx(-9000 * swing / 2, rel=1e-6)


def test_limiter_and_offset_follow_the_parameters(harness, tmp_path):
    values = read_parameters(PARAMS)
    values.update(limit_v=0.05, limit_order=3.5, offset_v=0.002, noise_v_rms=0)
    trace = step_trace(harness, tmp_path, values)
    linear = trace["linear_v"]
    expected = knee(linear, 0.05, 3.5) + 0.002
    print(f"model: linear part reaches {linear.min() * 1e3:.1f} mV, limited "
          f"{trace['sampler_input_v'].min() * 1e3:.1f} mV")
    assert linear.min() < -0.14
    assert np.max(np.abs(trace["sampler_input_v"] - expected)) < 1e-9


@pytest.mark.parametrize("pattern, seed, reference", [("prbs7", 0x7F, prbs7), ("prbs31", 0x7FFFFFFF, prbs31)])
def test_stimulus_follows_the_project_prbs(harness, tmp_path, pattern, seed, reference):
    # Read each bit's photocurrent from the trace, from bit 0 on
    trace_path = tmp_path / "trace.txt"
    run(harness, "--pattern", pattern, "--prbs-seed", hex(seed), "--words", 4, "--reset-points", 0,
        "--trace", trace_path, "--trace-points", 2048)
    current = read_trace(trace_path)["photocurrent_a"]
    assert current.size == 2048
    levels = current.reshape(-1, 8)
    assert np.all(levels == levels[:, :1]), "the photocurrent changes inside a bit"
    bits = (levels[:, 0] > levels[:, 0].mean()).astype(np.uint8)
    assert np.array_equal(bits, reference(bits.size, seed=seed))


def test_prbs7_is_error_free_through_the_voters(harness):
    result = run(harness, "--words", 64)
    serial = serial_of(words_of(result))
    errors = prbs7_errors(serial)
    start = alignment(serial, prbs7(serial.size + 300))
    print(f"model: {serial.size} bits, {errors} PRBS7 errors, word 1 starts at PRBS7 bit {start} (modulo 127)")
    assert serial.size == 63 * 128
    assert errors == 0
    assert start is not None


def test_typical_parameters_are_marked_and_carry_prbs7(harness):
    first = TYPICAL.read_text().splitlines()[0]
    assert first.startswith("#") and "model_fit.py at typical" in first and "generated" in first
    serial = serial_of(words_of(run(harness, "--words", 16, params=TYPICAL)))
    assert prbs7_errors(serial) == 0


def test_one_sub_receiver_is_outvoted(harness):
    result = run(harness, "--words", 32, "--offset", "2=0.5", "--offset", "3=0.5")
    assert prbs7_errors(serial_of(words_of(result))) == 0


def test_select_passes_one_sub_receiver(harness):
    # Stick B and C at one
    stuck = ["--offset", "2=0.5", "--offset", "3=0.5", "--offset", "4=0.5", "--offset", "5=0.5", "--words", 24]

    voted = words_of(run(harness, *stuck))[SETTLE_WORDS:]
    assert np.all(voted == 1)

    passed = words_of(run(harness, *stuck, "--select-even", 1, "--select-odd", 1))
    assert prbs7_errors(serial_of(passed)) == 0

    # Pass A on the even voter only, so only even word bits carry data
    even_only = words_of(run(harness, *stuck, "--select-even", 1))[SETTLE_WORDS:]
    assert np.all(even_only[:, ODD] == 1)
    assert 0.4 < even_only[:, EVEN].mean() < 0.6

    # Pass B alone on both voters
    passed_b = words_of(run(harness, *stuck, "--select-even", 2, "--select-odd", 2))[SETTLE_WORDS:]
    assert np.all(passed_b == 1)


def fifty_percent_code(harness, tmp_path, sampler, offset_v, first=24, last=110, dwell=4):
    # Step one sampler's code under unmodulated light, its sub-receiver passed alone
    sub = sampler // 2
    entries = [(SETTLE_WORDS + dwell * (code - first), f"code{sampler}", code) for code in range(first, last + 1)]
    schedule = write_schedule(tmp_path / f"sweep_{sampler}_{offset_v}.txt", entries)
    words = words_of(run(harness, "--pattern", "light", "--select-even", sub + 1, "--select-odd", sub + 1,
                         "--offset", f"{sampler}={offset_v}", "--code", f"{sampler}={first}",
                         "--words", SETTLE_WORDS + dwell * (last - first + 1) + 1, "--schedule", schedule))

    # Ones in the sampler's own and the other parity, by code
    own = EVEN if sampler % 2 == 0 else ODD
    other = ODD if sampler % 2 == 0 else EVEN
    codes = np.arange(first, last + 1)
    # A code set before word w is read reaches the samplers within word w, so skip that word
    fraction = np.array([words[SETTLE_WORDS + 1 + dwell * k:SETTLE_WORDS + dwell * (k + 1)][:, own].mean()
                         for k in range(codes.size)])
    other_fraction = words[SETTLE_WORDS + 1:, other].mean()

    # Take the crossing from the area under the falling ones fraction
    assert fraction[0] > 0.99 and fraction[-1] < 0.01, "the sweep does not cover the crossing"
    crossing = first - 0.5 + fraction.sum()

    # Fit the noise in codes from the probit of the steep part
    steep = (fraction > 0.1) & (fraction < 0.9)
    slope = np.polyfit(codes[steep], ndtri(1 - fraction[steep]), 1)[0]
    return crossing, 1 / slope, other_fraction


def test_offset_moves_the_fifty_percent_code(harness, tmp_path):
    values = read_parameters(PARAMS)
    step = float(values["dac_step_v"])
    chain = float(values["offset_v"])
    noise = float(values["noise_v_rms"])

    base, sigma, _ = fifty_percent_code(harness, tmp_path, 2, 0.0)
    up, _, other_up = fifty_percent_code(harness, tmp_path, 2, 0.03)
    down, _, _ = fifty_percent_code(harness, tmp_path, 2, -0.03)
    print(f"model: B even 50% code {base:.2f} without extra offset, {up:.2f} at +30 mV, {down:.2f} at -30 mV, "
          f"noise {sigma:.2f} codes")

    # Expect code 64 plus the chain offset, and 30 mV / 1.6 mV = 18.75 codes either way
    assert base == pytest.approx(64 + chain / step, abs=0.5)
    assert up - base == pytest.approx(0.03 / step, abs=0.75)
    assert base - down == pytest.approx(0.03 / step, abs=0.75)
    assert sigma == pytest.approx(noise / step, rel=0.15)

    # The odd sampler of B stays at code 64, so its positions keep their ones fraction
    assert 0.5 < other_up < 0.65


def test_odd_sampler_code_moves_odd_positions(harness, tmp_path):
    crossing, _, other = fifty_percent_code(harness, tmp_path, 5, 0.03)
    print(f"model: C odd 50% code {crossing:.2f} at +30 mV")
    assert crossing == pytest.approx(64 + 0.031 / 0.0016, abs=0.75)
    assert 0.5 < other < 0.65


def test_noise_is_seeded(harness):
    options = ["--pattern", "light", "--words", 8]
    first = words_of(run(harness, *options, "--noise-seed", 7))
    again = words_of(run(harness, *options, "--noise-seed", 7))
    other = words_of(run(harness, *options, "--noise-seed", 8))
    assert np.array_equal(first, again)
    assert not np.array_equal(first[SETTLE_WORDS:], other[SETTLE_WORDS:])


def test_reset_phases_rotate_the_word_alignment(harness):
    sent31 = prbs31(3000, seed=0x7FFFFFFF)
    starts = []
    for phase in range(4):
        serial = serial_of(words_of(run(harness, "--words", 24, "--reset-phase", phase)))
        assert prbs7_errors(serial) == 0
        start7 = alignment(serial, prbs7(serial.size + 200))
        assert start7 is not None

        # Find the absolute alignment with PRBS31, whose period is far longer than the run
        serial31 = serial_of(words_of(run(harness, "--words", 8, "--reset-phase", phase, "--pattern", "prbs31",
                                          "--prbs-seed", "0x7FFFFFFF")))
        start31 = alignment(serial31, sent31)
        assert start31 is not None
        print(f"model: reset phase {phase}, word 1 starts at PRBS7 bit {start7} (modulo 127), "
              f"PRBS31 bit {start31}")
        starts.append((start7, start31))

    # Each phase moves word bit 0 two serial bits later, and even bits stay in even word bits
    for phase, (start7, start31) in enumerate(starts):
        assert start31 - starts[0][1] == 2 * phase
        assert (start7 - starts[0][0]) % 127 == 2 * phase
        assert start31 % 8 == 2 * phase


def test_missing_parameter_file_fails(harness, tmp_path):
    result = run(harness, "--words", 2, params=tmp_path / "absent.txt", check=False)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
    assert "word " not in result.stdout


def garble(values, how):
    values = dict(values)
    if how == "not a number":
        values["gain_ohm"] = "9k"
    elif how == "missing key":
        del values["pole_q"]
    elif how == "missing limiter order":
        del values["limit_order"]
    elif how == "real poles":
        del values["pole_hz"], values["pole_q"]
        values.update(pole1_hz="10e9", pole2_hz="25e9")
    elif how == "fit key not a number":
        values["linear_fit_error"] = "n/a"
    elif how == "four sub-receivers":
        values["subreceiver_copies"] = "4"
    elif how == "missing table entry":
        del values["dac_threshold_v_77"]
    elif how == "unknown key":
        values["gain"] = "9000"
    elif how == "negative gain":
        values["gain_ohm"] = "-9000"
    elif how == "table not rising":
        values["dac_threshold_v_10"], values["dac_threshold_v_11"] = \
            values["dac_threshold_v_11"], values["dac_threshold_v_10"]
    elif how == "table in millivolts":
        for code in range(128):
            values[f"dac_threshold_v_{code}"] = f"{1.6 * (code - 64):.4f}"
    elif how == "delay too long":
        values["delay_s"] = "5e-9"
    return values


@pytest.mark.parametrize("how", ["not a number", "missing key", "missing limiter order", "real poles",
                                 "fit key not a number", "four sub-receivers", "missing table entry",
                                 "unknown key", "negative gain", "table not rising", "table in millivolts",
                                 "delay too long"])
def test_garbled_parameter_file_fails(harness, tmp_path, how):
    params = write_parameters(tmp_path / "params.txt", garble(read_parameters(PARAMS), how))
    result = run(harness, "--words", 2, params=params, check=False)
    assert result.returncode != 0
    assert "model parameters" in result.stdout + result.stderr
    assert "word " not in result.stdout


@pytest.mark.parametrize("line", ["gain_ohm 9000 ohm", "gain_ohm 9000\ngain_ohm 8000", "gain_ohm",
                                  "gain_ohm 9000\nmidband_ohm 9000\nmidband_ohm 9100"])
def test_malformed_line_fails(harness, tmp_path, line):
    text = PARAMS.read_text().replace("gain_ohm 9000", line)
    params = tmp_path / "params.txt"
    params.write_text(text)
    result = run(harness, "--words", 2, params=params, check=False)
    assert result.returncode != 0
    assert "model parameters" in result.stdout + result.stderr


def test_fit_keys_are_accepted(harness, tmp_path):
    # Take every key the fit writes besides those the model uses
    values = read_parameters(TYPICAL)
    extra = {name: value for name, value in values.items() if name not in read_parameters(PARAMS)}
    assert len(extra) == 18
    params = write_parameters(tmp_path / "params.txt", {**read_parameters(PARAMS), **extra})
    assert prbs7_errors(serial_of(words_of(run(harness, "--words", 8, params=params)))) == 0


def test_empty_parameter_file_fails(harness, tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("")
    result = run(harness, "--words", 2, params=params, check=False)
    assert result.returncode != 0
    assert "has no gain_ohm" in result.stdout + result.stderr


def test_garbled_schedule_fails(harness, tmp_path):
    schedule = write_schedule(tmp_path / "schedule.txt", [(3, "code9", 64)])
    result = run(harness, "--words", 2, "--schedule", schedule, check=False)
    assert result.returncode != 0
    assert "unknown setting" in result.stderr

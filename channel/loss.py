#!/usr/bin/env python3
"""Input network loss"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from mazlib.photocurrent import levels, photocurrent_pwl, write_pwl  # noqa: E402
from mazlib.waves import read_wrdata  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_hot", "fast_cold")

# Representative TIA input, an assumption until the TIA's own input is used
TIA_RESISTANCE = 60.0
TIA_CAPACITANCE = 40e-15

# The TIA input sits at the VBE of its input device, taken here as an
# npn13G2 of three emitters at 1 mA.
BIAS_EMITTERS = 3
BIAS_CURRENT = 1e-3

SUBDIODE_CAPACITANCE = 67e-15
PAD_CAPACITANCE = 100e-15
PAD_TOLERANCE = 0.10

# Bond wire of 0.5 mm of 25 um gold
GOLD_RESISTIVITY = 2.44e-8
WIRE_DIAMETER = 25e-6
WIRE_LENGTH = 0.5e-3
WIRE_SEGMENTS = 5
SKIN_TOLERANCE = 0.05

# One bit on a 1.024 ns window sampled at 0.25 ps, for the pulse check
UI = 62.5e-12
PULSE_SAMPLES = 4096
PULSE_STEP = 0.25e-12
PULSE_START = 50e-12
PULSE_TOLERANCE = 0.05

LOSS_MARKS = (8e9, 16e9)


class ChannelError(RuntimeError):
    """A run that failed or an output that cannot be read."""


def write_header(rundir, corner):
    if corner not in CORNERS:
        raise ChannelError(f"unknown corner {corner!r}")
    script = ROOT / "benches" / "corner_header.sh"
    result = subprocess.run([str(script), corner], capture_output=True, text=True)
    if result.returncode != 0:
        raise ChannelError(f"corner_header.sh {corner} failed: {result.stderr.strip()}")
    path = Path(rundir) / f"header_{corner}.sp"
    path.write_text(result.stdout)
    return path


def run_deck(rundir, name, lines, outputs):
    """Run one deck with spice_run.sh and return the log text.

    Every file in outputs is removed first, so a file left by an earlier run
    can never pass for this one.
    """
    rundir = Path(rundir)
    for output in outputs:
        (rundir / output).unlink(missing_ok=True)
    deck = rundir / name
    deck.write_text("\n".join(lines) + "\n")

    print(f"running ngspice on {deck}", flush=True)
    script = ROOT / "benches" / "spice_run.sh"
    result = subprocess.run([str(script), str(rundir), str(deck)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (rundir / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise ChannelError(f"ngspice exited {result.returncode} on {deck}")

    # Check the log and the outputs
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low:
            raise ChannelError(f"ngspice failed on {deck}: {line.strip()}")
    for output in outputs:
        if not (rundir / output).is_file():
            raise ChannelError(f"ngspice wrote no {output} for {deck}")
    return log


def read_value(log, name):
    """Return the number that an ngspice print wrote for name."""
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
    if len(matches) != 1:
        raise ChannelError(f"expected one printed value of {name}, found {len(matches)}")
    try:
        return float(matches[0])
    except ValueError:
        raise ChannelError(f"printed value of {name} is not a number: {matches[0]!r}") from None


def includes(header):
    return [
        f".include {header}",
        f".include {ROOT / 'channel' / 'input_network.sp'}",
        f".include {ROOT / 'circuits' / 'input_pad.sp'}",
    ]


def bias_lines():
    return [
        "vcc vcc 0 {vcc}",
        f"ibias 0 bias dc {BIAS_CURRENT}",
        f"xbias bias bias 0 0 npn13G2 Nx={BIAS_EMITTERS}",
        "elevel level 0 bias 0 1",
    ]


def network_lines(source):
    return [
        "vpd cathode 0 {vcc}",
        source,
        "xdiode anode cathode subdiode",
        "xwire anode pad bondwire",
        "xpad pad vcc 0 input_pad",
        "vport pad tia dc 0",
        f"rtia tia level {TIA_RESISTANCE}",
        f"ctia tia level {TIA_CAPACITANCE}",
    ]


def wire_lines(source):
    return [
        source,
        "rsource a 0 50",
        "xwire a b bondwire",
        "vport b load dc 0",
        "rload load 0 50",
    ]


def pad_capacitance(rundir, corner):
    """Return (bias level in V, pad capacitance in F) at one corner."""
    header = write_header(rundir, corner)
    frequency = 1e9
    lines = [f"* input pad at {corner}"] + includes(header) + bias_lines() + [
        "vprobe pad level dc 0 ac 1",
        "xpad pad vcc 0 input_pad",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print v(bias)",
        f"ac lin 3 {frequency:g} {3 * frequency:g}",
        "wrdata pad_ac.txt i(vprobe)",
        ".endc",
        ".end",
    ]
    log = run_deck(rundir, f"pad_{corner}.sp", lines, ["pad_ac.txt"])
    level = read_value(log, "v(bias)")
    data = read_wrdata(Path(rundir) / "pad_ac.txt", ["i(vprobe)"])
    if not np.isclose(data["frequency"][0], frequency):
        raise ChannelError(f"pad sweep starts at {data['frequency'][0]:.4g} Hz")
    current = data["i(vprobe)"][0]
    return level, -current.imag / (2 * np.pi * frequency)


def skin_target(frequencies):
    """Resistance of the whole wire with skin effect, sqrt(Rdc^2 + Rac^2)."""
    area = np.pi * (WIRE_DIAMETER / 2) ** 2
    rdc = GOLD_RESISTIVITY * WIRE_LENGTH / area
    depth = np.sqrt(GOLD_RESISTIVITY / (np.pi * frequencies * 4e-7 * np.pi))
    rac = GOLD_RESISTIVITY * WIRE_LENGTH / (np.pi * WIRE_DIAMETER * depth)
    return np.sqrt(rdc**2 + rac**2)


def wire_impedance(rundir):
    """Return (frequencies, segment resistance x5, wire inductance at 10 GHz)."""
    lines = [
        "* bond wire impedance",
        f".include {ROOT / 'channel' / 'input_network.sp'}",
        "isegment 0 s dc 0 ac 1",
        "xsegment s 0 wire_segment",
        "iwire 0 w dc 0 ac 1",
        "xwire w 0 bondwire",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 20 1g 40g",
        "wrdata wire_ac.txt v(s) v(w)",
        ".endc",
        ".end",
    ]
    run_deck(rundir, "wire_ac.sp", lines, ["wire_ac.txt"])
    data = read_wrdata(Path(rundir) / "wire_ac.txt", ["v(s)", "v(w)"])
    frequencies = data["frequency"]
    resistance = WIRE_SEGMENTS * data["v(s)"].real
    inductance = np.interp(10e9, frequencies, data["v(w)"].imag / (2 * np.pi * frequencies))
    return frequencies, resistance, inductance


def loss_sweep(rundir, corner="typical"):
    """Return the bias level, frequencies and transfer from photocurrent to TIA input current."""
    header = write_header(rundir, corner)
    lines = [f"* input network at {corner}"] + includes(header) + bias_lines() + network_lines(
        "iph cathode anode dc 0 ac 1") + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print v(bias)",
        "ac dec 100 100meg 40g",
        "wrdata loss_ac.txt i(vport)",
        ".endc",
        ".end",
    ]
    log = run_deck(rundir, f"loss_{corner}.sp", lines, ["loss_ac.txt"])
    data = read_wrdata(Path(rundir) / "loss_ac.txt", ["i(vport)"])
    return read_value(log, "v(bias)"), data["frequency"], data["i(vport)"]


def worst_share(reference, test):
    """Worst absolute difference of test from reference, as a share of the reference's peak."""
    reference = np.asarray(reference, dtype=float)
    test = np.asarray(test, dtype=float)
    if reference.ndim != 1 or reference.shape != test.shape or reference.size < 2:
        raise ChannelError("waveforms must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(test))):
        raise ChannelError("waveforms contain NaN or infinity")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ChannelError("reference waveform is zero")
    return float(np.max(np.abs(test - reference)) / peak)


def fft_response(dc_gain, gains, samples):
    """Response of a linear network to samples, from its gains at k/T, k = 1 .. N/2."""
    samples = np.asarray(samples, dtype=float)
    transfer = np.concatenate(([dc_gain], np.asarray(gains)))
    if transfer.size != samples.size // 2 + 1:
        raise ChannelError(f"{transfer.size} gains for {samples.size} samples")
    return np.fft.irfft(transfer * np.fft.rfft(samples), n=samples.size)


def pulse_check(rundir, fixture, corner="typical"):
    """Compare a transient pulse response with the inverse FFT of the ac response.

    fixture is "wire" (the bond wire ladder between 50 ohm ends) or "network"
    (sub-diode, bond wire, pad and TIA input). Returns the worst difference as
    a share of the peak.
    """
    rundir = Path(rundir)
    i_one, i_zero = levels(100.0, 6.0)
    amplitude = i_one - i_zero
    times, currents = photocurrent_pwl([1, 0, 0, 0, 0], UI, amplitude, 0.0, PULSE_START, initial=0.0)
    write_pwl(rundir / "pulse.inc", times, currents, name="pulse")
    window = PULSE_SAMPLES * PULSE_STEP
    spacing = 1.0 / window
    top = spacing * PULSE_SAMPLES / 2

    if fixture == "wire":
        head = [f".include {ROOT / 'channel' / 'input_network.sp'}"]
        circuit = wire_lines
        source_ac, source_tran = "isource 0 a dc 0 ac 1", "xsource 0 a pulse"
    elif fixture == "network":
        head = includes(write_header(rundir, corner)) + bias_lines()
        circuit = network_lines
        source_ac, source_tran = "iph cathode anode dc 0 ac 1", "xph cathode anode pulse"
    else:
        raise ChannelError(f"unknown fixture {fixture!r}")

    # Run ac on the FFT grid
    lines = [f"* {fixture} ac response"] + head + circuit(source_ac) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac lin 3 1k 3k",
        "wrdata pulse_dc.txt i(vport)",
        f"ac lin {PULSE_SAMPLES // 2} {spacing:.9e} {top:.9e}",
        "wrdata pulse_ac.txt i(vport)",
        ".endc",
        ".end",
    ]
    run_deck(rundir, f"{fixture}_pulse_ac.sp", lines, ["pulse_dc.txt", "pulse_ac.txt"])
    low = read_wrdata(rundir / "pulse_dc.txt", ["i(vport)"])
    if not np.isclose(low["frequency"][0], 1e3):
        raise ChannelError(f"low-frequency sweep starts at {low['frequency'][0]:.4g} Hz")
    dc_gain = low["i(vport)"][0].real
    sweep = read_wrdata(rundir / "pulse_ac.txt", ["i(vport)"])
    grid = np.arange(1, PULSE_SAMPLES // 2 + 1) * spacing
    if sweep["frequency"].size != grid.size or not np.allclose(sweep["frequency"], grid, rtol=1e-6):
        raise ChannelError("ac sweep did not land on the FFT grid")

    # Run the transient pulse
    lines = [f"* {fixture} pulse response", ".include pulse.inc"] + head + circuit(source_tran) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {PULSE_STEP / 5:.4e} {window:.6e} 0 {PULSE_STEP / 2:.4e}",
        "wrdata pulse_tran.txt i(vport)",
        ".endc",
        ".end",
    ]
    run_deck(rundir, f"{fixture}_pulse_tran.sp", lines, ["pulse_tran.txt"])
    tran = read_wrdata(rundir / "pulse_tran.txt", ["i(vport)"])
    if tran["time"][-1] < window * (1 - 1e-6):
        raise ChannelError(f"transient stopped at {tran['time'][-1]:.4g} s")

    # Compare on the sample grid
    sample_times = np.arange(PULSE_SAMPLES) * PULSE_STEP
    stimulus = np.interp(sample_times, times, currents)
    expected = fft_response(dc_gain, sweep["i(vport)"], stimulus)
    simulated = np.interp(sample_times, tran["time"], tran["i(vport)"])
    simulated -= simulated[0]
    return worst_share(expected, simulated)


def crossing_below(frequencies, gain_db, level_db):
    below = np.nonzero(gain_db < level_db)[0]
    if below.size == 0:
        return None
    index = below[0]
    if index == 0:
        return frequencies[0]
    f0, f1 = np.log10(frequencies[index - 1 : index + 1])
    g0, g1 = gain_db[index - 1 : index + 1]
    return 10 ** (f0 + (level_db - g0) * (f1 - f0) / (g1 - g0))


def plot_loss(path, frequencies, gain_db, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequencies / 1e9, gain_db, color="tab:blue",
                  label=f"TIA input assumed {TIA_RESISTANCE:.0f} \u03a9 \u2225 {TIA_CAPACITANCE * 1e15:.0f} fF")
    for mark in LOSS_MARKS:
        value = np.interp(np.log10(mark), np.log10(frequencies), gain_db)
        axes.plot(mark / 1e9, value, "o", color="tab:red")
        axes.annotate(f"{value:.2f} dB", (mark / 1e9, value), textcoords="offset points", xytext=(4, -16))
    axes.set_xlim(0.1, 40)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("TIA input current / photocurrent (dB)")
    axes.set_title(f"Sub-diode, 0.5 nH bond wire and input pad, {corner}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(name, value):
    print(f"{name} = {value:.4g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="PNG of the loss")
    parser.add_argument("--rundir", required=True, help="folder for decks and outputs")
    parser.add_argument("--corner", default="typical", choices=CORNERS, help="corner of the loss sweep")
    args = parser.parse_args(argv)
    rundir = Path(args.rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    failures = []

    # Check the skin-effect branches
    frequencies, resistance, inductance = wire_impedance(rundir)
    skin_error = np.max(np.abs(resistance / skin_target(frequencies) - 1))
    report("wire_resistance_1ghz_mohm", np.interp(1e9, frequencies, resistance) * 1e3)
    report("wire_resistance_40ghz_mohm", np.interp(40e9, frequencies, resistance) * 1e3)
    report("wire_skin_error_pct", skin_error * 100)
    report("wire_inductance_nh", inductance * 1e9)
    if skin_error > SKIN_TOLERANCE:
        failures.append(f"wire resistance off its sqrt(f) target by {skin_error:.1%}")

    # Measure the pad at every corner
    pad = {}
    for corner in CORNERS:
        level, capacitance = pad_capacitance(rundir, corner)
        pad[corner] = capacitance
        report(f"pad_level_v_{corner}", level)
        report(f"pad_capacitance_ff_{corner}", capacitance * 1e15)
        if abs(capacitance / PAD_CAPACITANCE - 1) > PAD_TOLERANCE:
            failures.append(f"pad capacitance {capacitance * 1e15:.1f} fF at {corner}")

    # Sweep the loss
    level, frequencies, transfer = loss_sweep(rundir, args.corner)
    gain_db = 20 * np.log10(np.abs(transfer))
    report("tia_level_v", level)
    for mark in LOSS_MARKS:
        value = np.interp(np.log10(mark), np.log10(frequencies), gain_db)
        report(f"loss_{mark / 1e9:.0f}ghz_db", -value)
    peak = int(np.argmax(gain_db))
    report("peak_db", gain_db[peak])
    report("peak_ghz", frequencies[peak] / 1e9)
    bandwidth = crossing_below(frequencies, gain_db, -3.0)
    if bandwidth is None:
        print("bandwidth_3db_ghz: above 40 GHz", flush=True)
    else:
        report("bandwidth_3db_ghz", bandwidth / 1e9)

    # Estimate the wire's resonances with the pad
    pad_c = pad[args.corner]
    loop_c = SUBDIODE_CAPACITANCE * pad_c / (SUBDIODE_CAPACITANCE + pad_c)
    report("resonance_wire_pad_ghz", 1 / (2 * np.pi * np.sqrt(inductance * pad_c)) / 1e9)
    report("resonance_wire_loop_ghz", 1 / (2 * np.pi * np.sqrt(inductance * loop_c)) / 1e9)

    # Plot the loss
    out = Path(args.out)
    plot_loss(out, frequencies, gain_db, args.corner)
    print(f"wrote {out} ({out.stat().st_size / 1024:.0f} kB)", flush=True)

    # Compare pulse responses with the FFT of the ac responses
    for fixture in ("wire", "network"):
        share = pulse_check(rundir, fixture, args.corner)
        report(f"pulse_error_{fixture}_pct", share * 100)
        if share > PULSE_TOLERANCE:
            failures.append(f"{fixture} pulse response off the FFT by {share:.1%} of its peak")

    for failure in failures:
        print(f"FAIL: {failure}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

"""Sub-diode photocurrent stimulus."""

from pathlib import Path

import numpy as np

# A small InGaAs or Ge sub-diode is taken to have a 30 GHz transit-time
# bandwidth, which as a first-order low-pass is a 5.3 ps time constant.
SUBDIODE_BANDWIDTH = 30e9
SUBDIODE_TAU = 1.0 / (2.0 * np.pi * SUBDIODE_BANDWIDTH)

# An edge is sampled for this many time constants, at this spacing, and then
# continues as a straight line.
EDGE_SPAN_TAUS = 7.0
EDGE_STEP_TAUS = 0.2


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return value


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return value


def levels(total_uapp, extinction_db, subdiodes=3):
    """Return (i_one, i_zero) in amperes for one sub-diode.

    total_uapp is the peak-to-peak photocurrent of the whole diode in uA,
    shared equally by the sub-diodes. The extinction ratio is i_one / i_zero
    in dB (10 log10), so 6 dB is a ratio of 3.98.
    """
    total = _positive(total_uapp, "total_uapp") * 1e-6
    extinction = _positive(extinction_db, "extinction_db")
    if int(subdiodes) != subdiodes or subdiodes < 1:
        raise ValueError(f"subdiodes must be a positive integer, got {subdiodes!r}")

    swing = total / subdiodes
    ratio = 10.0 ** (extinction / 10.0)
    i_zero = swing / (ratio - 1.0)
    return i_zero + swing, i_zero


def _check_bits(bits):
    try:
        values = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("bits must be a sequence of 0 and 1") from None
    if values.ndim != 1 or values.size == 0:
        raise ValueError("bits must be a non-empty one-dimensional sequence")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError("bits must hold only 0 and 1")
    return values.astype(int)


def photocurrent_pwl(bits, ui, i_one, i_zero, t_start, tau=None, initial=None):
    """Return (times, currents) of a sub-diode's photocurrent for an ngspice PWL.

    The current sits at initial (the average of i_one and i_zero unless given)
    until t_start, then follows each bit's level for one ui. Each step is
    shaped by a first-order low-pass of time constant tau (SUBDIODE_TAU when
    None), which stands for the diode's transit time. The waveform is exact at
    every returned point and is sampled at tau/5 over each edge.
    """
    values = _check_bits(bits)
    ui = _positive(ui, "ui")
    tau = SUBDIODE_TAU if tau is None else _positive(tau, "tau")
    i_one = _finite(i_one, "i_one")
    i_zero = _finite(i_zero, "i_zero")
    t_start = _finite(t_start, "t_start")
    if t_start < 0:
        raise ValueError(f"t_start must not be negative, got {t_start!r}")
    level = 0.5 * (i_one + i_zero) if initial is None else _finite(initial, "initial")

    # Sample each edge at tau/5
    edge = np.arange(0.0, min(EDGE_SPAN_TAUS * tau, ui), EDGE_STEP_TAUS * tau)
    swing = abs(i_one - i_zero)
    settled = 1e-4 * max(swing, abs(level), 1e-18)

    times = [0.0]
    currents = [level]
    if t_start > 0:
        times.append(t_start)
        currents.append(level)

    # Relax towards each bit's level in turn
    for index, bit in enumerate(values):
        target = i_one if bit else i_zero
        begin = t_start + index * ui
        if abs(level - target) > settled:
            times.extend(begin + edge[1:])
            currents.extend(target + (level - target) * np.exp(-edge[1:] / tau))
        level = target + (level - target) * np.exp(-ui / tau)
        times.append(t_start + (index + 1) * ui)
        currents.append(level)

    return np.array(times), np.array(currents)


def write_pwl(path, times, currents, name="photocurrent"):
    """Write the waveform as a subcircuit with one PWL current source.

    ngspice reads no PWL file of its own, so the file holds a subcircuit
    with pins cathode and anode that a deck includes and instantiates once
    for each sub-diode (xph pd_cathode pd_anode photocurrent). The current
    flows out of the anode pin, as a reverse-biased photodiode's does.
    """
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if times.ndim != 1 or times.shape != currents.shape or times.size < 2:
        raise ValueError("times and currents must be one-dimensional, of equal length, at least 2")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(currents))):
        raise ValueError("times and currents must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must be strictly increasing")
    if not name.isidentifier():
        raise ValueError(f"subcircuit name {name!r} is not a plain name")

    lines = [
        f"* {name} stimulus",
        f".subckt {name} cathode anode",
        "iph cathode anode pwl(",
    ]
    lines += [f"+ {t:.9e} {i:.9e}" for t, i in zip(times, currents)]
    lines += ["+ )", f".ends {name}", ""]
    Path(path).write_text("\n".join(lines))


def corner_pwl(bits, ui, i_one, i_zero, t_start, ramp, initial=None):
    """Return (times, currents) of an NRZ current with two PWL corners an edge.

    The current sits at initial (the average of i_one and i_zero unless given)
    until t_start and then takes each bit's level for one ui, moving
    linearly over ramp at the start of every bit whose level differs from the
    one before. A bench shapes it further with its own filter, so the PWL
    adds only two breakpoints an edge.
    """
    values = _check_bits(bits)
    ui = _positive(ui, "ui")
    ramp = _positive(ramp, "ramp")
    if ramp >= ui:
        raise ValueError(f"ramp {ramp!r} must be shorter than ui {ui!r}")
    i_one = _finite(i_one, "i_one")
    i_zero = _finite(i_zero, "i_zero")
    t_start = _finite(t_start, "t_start")
    if t_start <= 0:
        raise ValueError(f"t_start must be positive, got {t_start!r}")
    level = 0.5 * (i_one + i_zero) if initial is None else _finite(initial, "initial")

    times = [0.0]
    currents = [level]
    for index, bit in enumerate(values):
        target = i_one if bit else i_zero
        if target != level:
            begin = t_start + index * ui
            times += [begin, begin + ramp]
            currents += [level, target]
            level = target
    times.append(t_start + len(values) * ui)
    currents.append(level)
    return np.array(times), np.array(currents)

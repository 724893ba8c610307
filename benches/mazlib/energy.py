"""Supply energy per bit."""

import numpy as np

from . import MeasurementError, check_trace


def integral(t, y, t0, t1):
    # Trapezoid over [t0, t1] with the end values interpolated
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def energy_pj_per_bit(t, i_supply, v_supply, t0, t1, bits):
    """Return the supply energy over [t0, t1] divided by bits, in pJ.

    Energy is the integral of v_supply * i_supply (trapezoid, ends
    interpolated). v_supply is an array on t or a constant. Positive
    i_supply is current drawn from the supply. Note that ngspice reports
    i(VDD) of a supply source as negative when the source delivers current,
    so negate it first. A mean power that is negative or zero raises, because
    it means a sign slip or a probe on the wrong source.
    """
    t, current = check_trace(t, i_supply, "i_supply")
    voltage = np.asarray(v_supply, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(t.size, float(voltage))
    t, voltage = check_trace(t, voltage, "v_supply")

    # Check the interval and bit count
    if not (np.isfinite(t0) and np.isfinite(t1)) or not t1 > t0:
        raise MeasurementError(f"t1 must be after t0, got t0 = {t0:.6g} and t1 = {t1:.6g}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(
            f"interval {t0:.6g} .. {t1:.6g} lies outside the waveform {t[0]:.6g} .. {t[-1]:.6g}")
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise MeasurementError(f"bit count must be a positive integer, got {bits!r}")

    energy = integral(t, voltage * current, t0, t1)
    if not energy > 0:
        raise MeasurementError(
            f"supply energy is {energy * 1e12:.4g} pJ, check the sign of the current and the probe")
    return energy * 1e12 / bits


def block_energies(blocks, t0, t1, bits, total=None, rel_tol=0.02):
    """Return a dict from block name to pJ/bit, each block given as (t, i, v).

    When total (pJ/bit) is given, the blocks must add up to it within rel_tol.
    """
    if not blocks:
        raise MeasurementError("no blocks given")
    energies = {name: energy_pj_per_bit(t, current, voltage, t0, t1, bits)
                for name, (t, current, voltage) in blocks.items()}
    if total is not None:
        check_total(energies, total, rel_tol)
    return energies


def check_total(energies, total, rel_tol=0.02):
    """Return the sum of the block energies after checking it is within rel_tol of total."""
    if not energies:
        raise MeasurementError("no block energies given")
    if not (np.isfinite(total) and total > 0):
        raise MeasurementError(f"total must be positive, got {total}")
    summed = float(sum(energies.values()))
    if abs(summed - total) > rel_tol * total:
        raise MeasurementError(
            f"blocks add up to {summed:.4g} pJ/bit against a total of {total:.4g} pJ/bit "
            f"(limit {rel_tol:.0%})")
    return summed

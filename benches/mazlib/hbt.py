"""Collector-emitter voltages of the npn13G2 devices"""

import math

from . import MeasurementError
from .operating import OperatingError, _resolve, device_walk, supply_level

# Base nets by the cell that holds the net. A base is fed from a high
# impedance when a current source, a current-fed collector, a helper's
# emitter line or more than about 1 kohm drives it; such a device avalanches
# at BVCEO (1.4 V), so its VCE is held below that. A base that a follower, a
# supply, a diode or a load of about 1 kohm or less drives is low impedance.
# A device's base is judged by the entries of the cell that instantiates it
# and of every cell above it, high impedance first. A base net listed in
# neither table fails, so a new or renamed net can't pass unjudged.
HIGH_IMPEDANCE_BASES = {
    # The feedback input, the offset loop's current, and the gain stage's
    # and replica's loads (570 ohm and 1.14 kohm), the followers' bases
    "tia": ("ibias", "bl", "in", "corr", "out", "rep"),
    "postamp": ("ibias", "bl"),
    "sampler_bias": ("ibias", "bl"),
    # The input cascodes' base divider is 3.2 kohm
    "sampler_front": ("bl", "cb"),
    "sampler_latch": ("bl",),
    "threshold_dac": ("iref", "bl"),
    "dac_cell": ("bl",),
    "voter": ("nref", "rail"),
    "demux2": ("nref", "rail"),
    "demux2_latch": ("rail",),
    # The reset's weak pull-up drives the clearing devices
    "divider2": ("clear",),
    "cml_to_cmos": ("rl",),
    # The gain stage's bases hang on the input pair's 1.67 kohm loads below 2.96 kohm
    "cml_to_cmos_path": ("cn", "ap", "an"),
    # The TIA's output reaches PA1's inp, and its reference inn through the 10 kohm filter
    "subreceiver": ("tout", "tref"),
}
LOW_IMPEDANCE_BASES = {
    # The cascode line's diodes, 0.74 kohm and decoupled
    "tia": ("vb", "dcas"),
    "postamp": ("inp", "inn", "midn", "midp", "chp", "chn"),
    "sampler_front": ("inp", "inn"),
    "sampler_latch": ("dp", "dn", "qp", "qn", "trk", "hld"),
    "voter": ("vcc", "ap", "an", "bp", "bn", "cp", "cn", "sump", "sumn"),
    "demux2_latch": ("dp", "dn", "cp", "cn", "qp", "qn"),
    "divider2": ("clkp", "clkn", "outp", "outn", "ap", "an"),
    "clock_buffer": ("inp", "inn", "colp", "coln"),
    "cml_to_cmos_path": ("inp", "inn", "bp", "bn"),
}

OPEN_BASE_LIMIT = 1.4
VCE_LIMIT = 1.6


class Device:
    """One npn13G2: its path, the cell it sits in, its local and resolved (c, b, e) nets.

    open_base is true when its base is fed from a high impedance.
    """

    def __init__(self, path, parent, local, nets, open_base):
        self.path = path
        self.parent = parent
        self.local = local
        self.nets = nets
        self.open_base = open_base


def npn_devices(cells, top_instances, top_cell=None, high=None, low=None):
    """Every npn13G2 below the top instances, as Device objects.

    The deck's own nets are judged by the entries of top_cell, for a deck
    that builds a cell's level itself. Fails on a device whose base net is
    in neither table.
    """
    high = HIGH_IMPEDANCE_BASES if high is None else high
    low = LOW_IMPEDANCE_BASES if low is None else low
    try:
        walked = device_walk(cells, top_instances)
    except OperatingError as error:
        raise MeasurementError(str(error)) from None
    found = []
    for path, cell, nets, parent, local, ancestors in walked:
        if cell != "npn13g2" or parent is None:
            continue
        if len(nets) < 3:
            raise MeasurementError(f"{path}: {len(nets)} nodes for an npn13G2")

        # Resolve the listed nets of every cell above, so a device below can match them
        holders = ancestors + (((top_cell, "", {}),) if top_cell else ())
        high_nets = {_resolve(net, prefix, ports) for holder, prefix, ports in holders
                     for net in high.get(holder, ())}
        low_nets = {_resolve(net, prefix, ports) for holder, prefix, ports in holders
                    for net in low.get(holder, ())}
        base = nets[1]
        if base not in high_nets and base not in low_nets:
            raise MeasurementError(f"{path}: base net {local[1]} of cell {parent} ({base}) is listed as neither a "
                                   f"high- nor a low-impedance base")
        found.append(Device(path, parent, tuple(local[:3]), tuple(nets[:3]), base in high_nets))
    return found


def level(net, voltages, vcc, vdd):
    """Voltage of a net from a solution, or from its supply name."""
    if net in voltages:
        value = voltages[net]
    else:
        value = supply_level(net, vcc, vdd)
        if value is None:
            raise MeasurementError(f"no voltage for net {net}")
    if not math.isfinite(value):
        raise MeasurementError(f"net {net} is not finite")
    return value


def vce_table(devices, voltages, vcc, vdd):
    """(path, parent cell, open base, VCE) of every device, largest VCE first."""
    if not devices:
        raise MeasurementError("no npn13G2 to measure")
    rows = []
    for device in devices:
        collector, _, emitter = device.nets
        vce = level(collector, voltages, vcc, vdd) - level(emitter, voltages, vcc, vdd)
        rows.append((device.path, device.parent, device.open_base, vce))
    return sorted(rows, key=lambda row: -row[3])


def worst(table, open_base_only=False):
    """(path, VCE) of the largest VCE in a table, among open-base devices if asked."""
    rows = [row for row in table if row[2] or not open_base_only]
    if not rows:
        raise MeasurementError("no open-base npn13G2 in the table" if open_base_only else "empty table")
    path, _, _, vce = max(rows, key=lambda row: row[3])
    return path, vce

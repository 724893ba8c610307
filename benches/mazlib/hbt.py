"""Collector-emitter voltages of the npn13G2 devices"""

import math

from . import MeasurementError
from .operating import OperatingError, _resolve, device_walk, supply_level

# Base nets fed from a high impedance, by the cell that holds the net: a
# current source, a current-fed reference collector, a helper's emitter
# line, or more than about 1 kohm. A device counts when its base is such a
# net of the cell that instantiates it or of any cell above it. Such a
# device avalanches at BVCEO (1.4 V), so its VCE is held below that. A
# device whose base a follower or a load of 1 kohm or less drives counts
# against 2.6 V only.
OPEN_BASE_NETS = {
    "tia": ("ibias", "bl", "in", "corr"),
    "postamp": ("ibias", "bl"),
    "sampler_bias": ("ibias", "bl"),
    "sampler_front": ("bl",),
    "sampler_latch": ("bl",),
    "threshold_dac": ("iref", "bl"),
    "dac_cell": ("bl",),
    "voter": ("nref", "rail", "basea", "baseb", "basec"),
    "demux2": ("nref", "rail"),
    "demux2_latch": ("rail",),
    "cml_to_cmos": ("rl",),
    "cml_to_cmos_path": ("cn",),
    # The TIA's reference reaches PA1's inn through the 10 kohm filter
    "subreceiver": ("tref",),
}

OPEN_BASE_LIMIT = 1.4
VCE_LIMIT = 2.6


class Device:
    """One npn13G2: its path, the cell it sits in, its local and resolved (c, b, e) nets."""

    def __init__(self, path, parent, local, nets, open_base):
        self.path = path
        self.parent = parent
        self.local = local
        self.nets = nets
        self.open_base = open_base


def npn_devices(cells, top_instances):
    """Every npn13G2 below the top instances, as Device objects."""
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
        open_nets = {_resolve(net, prefix, ports) for holder, prefix, ports in ancestors
                     for net in OPEN_BASE_NETS.get(holder, ())}
        found.append(Device(path, parent, tuple(local[:3]), tuple(nets[:3]), nets[1] in open_nets))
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

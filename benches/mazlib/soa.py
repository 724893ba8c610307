"""Safe operating area of the npn13G2 devices over a whole run"""

import math
import re
from collections import namedtuple

from . import MeasurementError

# The kit's npn13G2 model card (npn13G2_NX_vbic). ngspice's VBIC check
# compares the magnitudes of the external junction voltages with these.
# The kit's MOS devices are OSDI (PSP) models, and ngspice 45 checks none
# of their limits: an hv PMOS at 2.5 V drain to bulk and an lv NMOS at 2.5 V
# drain to source, both against the cards' 1.6 V, printed nothing.
LIMITS = {"vce": 1.6, "vbe": 1.6, "vbc": 5.1}

# A device conducts at a time point where its transport current is above
# this. ngspice's ic of a VBIC instance includes the junction capacitances'
# current, which gave an off device on a 1 V, 20 ps collector edge 17 uA,
# so the transport current is taken as gm times kT/q at the ambient, which
# read 2% to 7% below ic at DC in a lone device (its nf and self-heating).
CONDUCTING = 1e-6

# Readout fields of each device, in the order the deck prints them
FIELDS = ("points", "on", "it", "vce", "vce_on", "vbe", "vbe_on", "vbc", "vbc_on", "vb", "fwd", "t_vce")

# Agreement of ngspice's printed value (six digits) with the readout's own
AGREEMENT = 1e-4

Reading = namedtuple("Reading", FIELDS)
Exceeded = namedtuple("Exceeded", "path kind value limit time")


def gm_vector(path):
    """ngspice vector of a device's transconductance, from its transport current alone."""
    return f"@q.{path}.qnpn13g2[gm]"


def thermal_voltage(temperature):
    """kT/q at an ambient temperature in degrees C, volts."""
    return 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19


def _node(net):
    return "0" if net == "0" else f"v({net})"


def nets(devices):
    """Every collector, base and emitter net of the devices, ground left out."""
    return sorted({net for device in devices for net in device.nets if net != "0"})


def options_line(devices, points=10**6):
    """The option line that makes ngspice check every device at every time point.

    ngspice stops printing a limit after maxwarns lines a run, counted over
    every device, so it must exceed devices times time points.
    """
    if not devices:
        raise MeasurementError("no npn13G2 to check")
    return f".options warn=1 maxwarns={min(2**31 - 1, len(devices) * points)}"


def control_lines(devices, temperature, transient=True):
    """.control lines that print each device's readout after the analysis.

    Each device's largest |VCE|, |VBE| and |VBC| over all points and over the
    points where it conducts (-1 when it never does), its largest transport
    current, base voltage and forward VBE, and the first time of its largest
    |VCE|. The deck must save each device's gm_vector.
    """
    lines = ["set numdgt=12"]
    for index, device in enumerate(devices):
        collector, base, emitter = (_node(net) for net in device.nets)
        name = f"soa{index}"
        lines += [
            f"echo @@soa {index} {device.path}",
            f"let soa_it = abs({gm_vector(device.path)}) * {thermal_voltage(temperature):.6e}",
            f"let soa_on = soa_it gt {CONDUCTING:g}",
            f"let soa_vce = abs({collector} - {emitter})",
            f"let soa_vbe = abs({base} - {emitter})",
            f"let soa_vbc = abs({base} - {collector})",
            f"let {name}_points = length(soa_on)",
            f"let {name}_on = mean(soa_on) * length(soa_on)",
            f"let {name}_it = vecmax(soa_it)",
        ]
        for kind in LIMITS:
            lines += [f"let {name}_{kind} = vecmax(soa_{kind})",
                      f"let {name}_{kind}_on = vecmax(soa_{kind} * soa_on - (1 - soa_on))"]
        lines += [f"let {name}_vb = vecmax({base})", f"let {name}_fwd = vecmax({base} - {emitter})"]
        if transient:
            lines.append(f"let {name}_t_vce = vecmin(time + 1e3 * (soa_vce lt {name}_vce))")
        else:
            lines.append(f"let {name}_t_vce = 0")
        lines.append("print " + " ".join(f"{name}_{field}" for field in FIELDS))
    return lines


_TAG = re.compile(r"^@@soa\s+(\d+)\s+(\S+)\s*$")
_VALUE = re.compile(r"^soa(\d+)_(\w+)\s*=\s*(\S+)\s*$")


def read_readout(log, devices):
    """Every device's Reading from the lines control_lines printed, by path."""
    paths = {}
    values = {}
    for line in log.splitlines():
        line = line.strip()
        tag = _TAG.match(line)
        if tag:
            if int(tag.group(1)) in paths:
                raise MeasurementError(f"SOA readout {tag.group(1)} printed twice")
            paths[int(tag.group(1))] = tag.group(2).lower()
            continue
        found = _VALUE.match(line)
        if found:
            index, field, text = int(found.group(1)), found.group(2), found.group(3)
            if field not in FIELDS:
                raise MeasurementError(f"unknown readout field in {line!r}")
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"unparsed readout value in {line!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"readout value not finite in {line!r}")
            values.setdefault(index, {})[field] = value

    indices = {path: index for index, path in paths.items()}
    readings = {}
    for device in devices:
        index = indices.get(device.path.lower())
        if index is None:
            raise MeasurementError(f"no SOA readout of {device.path} in the run's log")
        fields = values.get(index, {})
        missing = [field for field in FIELDS if field not in fields]
        if missing:
            raise MeasurementError(f"the SOA readout of {device.path} lacks {', '.join(missing)}")
        if fields["points"] < 1:
            raise MeasurementError(f"the SOA readout of {device.path} has no time points")
        readings[device.path] = Reading(**fields)
    return readings


_WARNING = re.compile(
    r"^Instance:\s+(?P<instance>\S+)\s+Model:\s+\S+\s+(?:Time:\s+(?P<time>\S+)\s+)?"
    r"\|?(?P<kind>\w+)\|?=(?P<value>\S+)\s+has exceeded\s+(?P<name>\w+?)_max=(?P<limit>\S+)\s*$",
    re.IGNORECASE)
_INSTANCE = re.compile(r"^q\.(.+)\.qnpn13g2$", re.IGNORECASE)


def soa_like(line):
    """Whether a log line is, or looks like, one of ngspice's SOA warnings."""
    low = line.strip().lower()
    return "exceeded" in low or low.startswith("instance:")


def read_warnings(log):
    """Every SOA warning ngspice printed, as Exceeded tuples; any such line that does not parse fails."""
    warnings = []
    for line in log.splitlines():
        if not soa_like(line):
            continue
        found = _WARNING.match(line.strip())
        if not found:
            raise MeasurementError(f"unparsed SOA line in the run's log: {line.strip()!r}")
        kind, name = found.group("kind").lower(), found.group("name").lower()
        if kind != name:
            raise MeasurementError(f"SOA line compares {kind} with {name}_max: {line.strip()!r}")
        try:
            value = float(found.group("value"))
            limit = float(found.group("limit"))
            time = float(found.group("time")) if found.group("time") is not None else 0.0
        except ValueError:
            raise MeasurementError(f"unparsed number in SOA line {line.strip()!r}") from None
        instance = found.group("instance")
        device = _INSTANCE.match(instance)
        path = device.group(1).lower() if device else instance.lower()
        warnings.append(Exceeded(path, kind, value, limit, time))
    return warnings


class Finding:
    """One device that passed a card limit at some point of the run."""

    def __init__(self, device, reading, over, counted):
        self.device = device
        self.reading = reading
        self.over = over          # kind: (largest value, first time, last time, points) from ngspice
        self.counted = counted

    def margin(self):
        """Largest excess over a card limit, volts, over the points that count."""
        suffix = "_on" if self.counted else ""
        return max(getattr(self.reading, kind + suffix) - limit for kind, limit in LIMITS.items())


def judge(devices, readings, warnings):
    """Cross-check the readout with ngspice's warnings; return every Finding, counted ones first.

    A device counts when it passes a card limit at a point where it
    conducts. One that passes only while it carries no current is listed.
    ngspice must name exactly the devices whose readout passes a limit, with
    the same largest value, or the measurement fails.
    """
    table = {device.path.lower(): device for device in devices}
    missing = [device.path for device in devices if device.path not in readings]
    if missing:
        raise MeasurementError(f"no SOA readout of {missing[0]} ({len(missing)} devices)")

    # Gather ngspice's warnings by device and limit
    named = {}
    for warning in warnings:
        if warning.path not in table:
            raise MeasurementError(f"ngspice's SOA check names {warning.path}, which is not an npn13G2 of the run")
        if warning.kind not in LIMITS:
            raise MeasurementError(f"ngspice's SOA check on {warning.path} reports an unknown limit {warning.kind}")
        if not math.isclose(warning.limit, LIMITS[warning.kind], abs_tol=1e-9):
            raise MeasurementError(f"ngspice checks {warning.kind} of {warning.path} against {warning.limit:g} V, "
                                   f"the model card's is {LIMITS[warning.kind]:g} V")
        entry = named.setdefault((warning.path, warning.kind), [warning.value, warning.time, warning.time, 0])
        entry[0] = max(entry[0], warning.value)
        entry[1] = min(entry[1], warning.time)
        entry[2] = max(entry[2], warning.time)
        entry[3] += 1

    findings = []
    for device in devices:
        reading = readings[device.path]
        over = {}
        for kind, limit in LIMITS.items():
            largest = getattr(reading, kind)
            seen = named.get((device.path.lower(), kind))
            if seen is None:
                if largest > limit + 1e-6:
                    raise MeasurementError(
                        f"{device.path} reaches {kind} {largest:.4f} V against {limit:g} V, and ngspice's check "
                        f"never names it (warn or maxwarns missing)")
                continue
            if abs(seen[0] - largest) > AGREEMENT * max(1.0, largest):
                raise MeasurementError(f"ngspice's check gives {device.path} {kind} up to {seen[0]:g} V, "
                                       f"the readout {largest:.6f} V")
            over[kind] = tuple(seen)
        if over:
            counted = any(getattr(reading, kind + "_on") > limit for kind, limit in LIMITS.items())
            findings.append(Finding(device, reading, over, counted))
    return sorted(findings, key=lambda finding: (not finding.counted, -finding.margin(), finding.device.path))


def measure(log, devices):
    """Findings of a run's log: its readout cross-checked with ngspice's own warnings."""
    return judge(devices, read_readout(log, devices), read_warnings(log))


def nearest(devices, readings):
    """(device, kind, value) of the conducting device nearest to a card limit."""
    best = None
    for device in devices:
        reading = readings[device.path]
        for kind, limit in LIMITS.items():
            value = getattr(reading, kind + "_on")
            if value >= 0 and (best is None or value - limit > best[2] - LIMITS[best[1]]):
                best = (device, kind, value)
    if best is None:
        raise MeasurementError("no npn13G2 conducts in the run")
    return best


def describe(finding):
    """One line on a device over a card limit: its values, times and base drive."""
    device, reading = finding.device, finding.reading
    parts = []
    for kind, (value, first, last, points) in finding.over.items():
        parts.append(f"{kind} {value:.3f} V > {LIMITS[kind]:g} V at {points} points from {first * 1e9:.3f} "
                     f"to {last * 1e9:.3f} ns")
    if round(reading.on) >= 1:
        conducting = (f"conducting at {reading.on:.0f} of {reading.points:.0f} points, largest |VCE| while on "
                      f"{reading.vce_on:.3f} V")
    else:
        conducting = f"carries no current (largest transport current {reading.it:.2e} A)"
    base = "high" if device.open_base else "low"
    return (f"{device.path}: {', '.join(parts)}; {conducting}; base {device.nets[1]} ({base} impedance) "
            f"up to {reading.vb:.3f} V, VBE up to {reading.fwd:.3f} V")


def report(findings, devices, readings, out, err, label="SOA"):
    """Print soa_devices and the listed devices; return the count."""
    counted = [finding for finding in findings if finding.counted]
    listed = [finding for finding in findings if not finding.counted]
    print(f"soa_devices = {len(counted)}", file=out)
    if counted:
        worst = counted[0]
        kind = max(LIMITS, key=lambda name: getattr(worst.reading, name + "_on") - LIMITS[name])
        print(f"{label}: {len(counted)} conducting npn13G2 outside the model card's limits, worst "
              f"{worst.device.path} {kind} {getattr(worst.reading, kind + '_on'):.3f} V against "
              f"{LIMITS[kind]:g} V", file=err)
    else:
        device, kind, value = nearest(devices, readings)
        print(f"{label}: no conducting npn13G2 outside the model card's limits, nearest {device.path} "
              f"{kind} {value:.3f} V against {LIMITS[kind]:g} V", file=err)
    for finding in counted:
        print(f"{label}: counted {describe(finding)}", file=err)
    for finding in listed:
        print(f"{label}: listed, not counted: {describe(finding)}", file=err)
    return len(counted)


def table(findings):
    """Markdown rows of every device over a card limit, for a run folder's record."""
    rows = ["| device | conducting | base net | largest VCE, VBE, VBC (V) | while conducting (V) "
            "| time of largest VCE (ns) | over the limit (ns) |",
            "|---|---|---|---|---|---|---|"]
    for finding in findings:
        reading = finding.reading
        spans = ", ".join(f"{kind} {first * 1e9:.3f} to {last * 1e9:.3f} ({points} points)"
                          for kind, (_, first, last, points) in finding.over.items())
        on = "never"
        if round(reading.on) >= 1:
            on = f"{reading.vce_on:.3f}, {reading.vbe_on:.3f}, {reading.vbc_on:.3f}"
        rows.append(f"| {finding.device.path} | {'yes' if finding.counted else 'no'} | {finding.device.nets[1]} "
                    f"({'high' if finding.device.open_base else 'low'}) | {reading.vce:.3f}, {reading.vbe:.3f}, "
                    f"{reading.vbc:.3f} | {on} | {reading.t_vce * 1e9:.3f} | {spans} |")
    return "\n".join(rows) + "\n"

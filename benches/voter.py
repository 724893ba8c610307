#!/usr/bin/env python3
"""Voter select codes"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mazlib import MeasurementError, bench, check_trace, operating  # noqa: E402
from mazlib.prbs import prbs7  # noqa: E402
from mazlib.waves import read_wrdata  # noqa: E402

CELLS = ["voter", "demux2"]
CODES = (0, 1, 2, 3)
INPUTS = ("a", "b", "c")

# Patterns at the voter's 8 Gb/s
UI = 125e-12
LEAD = 200e-12
BITS = 40
EDGE = 20e-12
TAIL = 100e-12

# Three stretches of one PRBS7, far enough apart that every one of the
# eight input states comes up at least three times in 40 bits
VOTE_OFFSETS = (0, 31, 62)

# Read each output bit this long after its input bit's centre, past the
# 25 ps delay limit and well before the next edge
SAMPLE_AFTER = 20e-12

# Largest time step
MAX_STEP = 2e-12

# A device carries no current when its collector current stays under this
# at the operating point and on average over the run. Its largest |IC|
# holds the charging of its junctions at data edges, 9 uA on an unpowered
# pair device at typical, so a peak would count it as conducting.
CONDUCTING = 1e-6

# The beta helper and its nets in the voter
HELPER = "xqhelp"
HELPER_NETS = ("chelp", "nref", "rail")

# Deck nets on the voter's ports
PORTS = {"ap": "ap", "an": "an", "bp": "bp", "bn": "bn", "cp": "cp", "cn": "cn",
         "sel0": "sel0", "sel1": "sel1", "outp": "outp", "outn": "outn",
         "vcc": "vccdut", "vdd": "vdd", "gnd": "0", "ibias": "ib"}
PORT_DRIVERS = {
    "ap": "sub-receiver A's sampler output, a CML driver with 250 ohm loads",
    "an": "sub-receiver A's sampler output, a CML driver with 250 ohm loads",
    "bp": "sub-receiver B's sampler output, a CML driver with 250 ohm loads",
    "bn": "sub-receiver B's sampler output, a CML driver with 250 ohm loads",
    "cp": "sub-receiver C's sampler output, a CML driver with 250 ohm loads",
    "cn": "sub-receiver C's sampler output, a CML driver with 250 ohm loads",
    "vcc": "the vcc supply",
}

DECK = """\
* Voter at select code {code}, {corner}
.include {header}
.include {netlist}

* supplies and bias branches
vvcc vcc 0 {vcc}
vvccdut vccdut 0 {vcc}
vvdd vdd 0 {vdd}
ibias vcc ib 50u
rbias vcc ib 1g
ibiasl vcc ibl 50u
rbiasl vcc ibl 1g

* sampler stand-ins, a CML latch output each
.subckt benchdrv pat outp outn vcc
bdp dp 0 v = {vcc} - 0.6 + 0.15*v(pat)
bdn dn 0 v = {vcc} - 0.6 - 0.15*v(pat)
rsp dp bp 50
rsn dn bn 50
xq1 outn bp e 0 npn13G2 Nx=2
xq2 outp bn e 0 npn13G2 Nx=2
itail e 0 1m
rlp vcc outp 250
rln vcc outn 250
.ends benchdrv

* data with {edge_ps:g} ps edges
{sources}
xda pata ap an vcc benchdrv
xdb patb bp bn vcc benchdrv
xdc patc cp cn vcc benchdrv

* sampler to voter routes, 150 um as in the sub-receiver
xwap ap 0 cparasitic c=15f
xwan an 0 cparasitic c=15f
xwbp bp 0 cparasitic c=15f
xwbn bn 0 cparasitic c=15f
xwcp cp 0 cparasitic c=15f
xwcn cn 0 cparasitic c=15f

* select code {code}
vsel0 sel0 0 {sel0:g}
vsel1 sel1 0 {sel1:g}

xdut ap an bp bn cp cn sel0 sel1 outp outn vccdut vdd 0 ib voter

* voter to demultiplexer route, 100 um as in the lane
xwoutp outp 0 cparasitic c=10f
xwoutn outn 0 cparasitic c=10f

* load, the 8 to 4 Gb/s demultiplexer with its 4 GHz clock
.subckt benchclock ck outp outn vcc
bdp dp 0 v = {vcc} - 0.6 + 0.15*v(ck)
bdn dn 0 v = {vcc} - 0.6 - 0.15*v(ck)
rsp dp bp 50
rsn dn bn 50
xq1 cn bp e 0 npn13G2 Nx=2
xq2 cp bn e 0 npn13G2 Nx=2
itail e 0 2m
rlp vcc cp 150
rln vcc cn 150
xf1 vcc cp outp 0 npn13G2 Nx=2
xf2 vcc cn outn 0 npn13G2 Nx=2
if1 outp 0 1.5m
if2 outn 0 1.5m
.ends benchclock
vck4 ck4 0 pulse(-1 1 {clock_ps:g}p 20p 20p 105p 250p)
xclk4 ck4 c4p c4n vcc benchclock
xload outp outn c4p c4n l0p l0n l1p l1n vcc 0 ibl demux2 scale=1

* 1 Gohm from every node gives a conductance to the emitters of the pairs
* that a code leaves unpowered, which float, and to the inner base of the
* helper's diode, which carries almost nothing at -40 C. Without it the
* operating point of code 1 failed at fast_hot. It draws 2.5 nA at most.
.option rshunt=1e9

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=9
save all {currents}
{start}tran 1p {stop_ps:g}p 0 {step_ps:g}p
rusage totiter
wrdata {wave} {vectors}
quit
.endc
.end
"""


def log(message):
    print(f"voter: {message}", file=sys.stderr, flush=True)


# Patterns

def select_levels(code, vdd):
    """sel0 and sel1 of one code, each at vdd or ground."""
    if code not in CODES:
        raise ValueError(f"select code {code} outside 0 to 3")
    return (code & 1) * vdd, (code >> 1 & 1) * vdd


def majority(a, b, c):
    return ((np.asarray(a, dtype=int) + np.asarray(b, dtype=int) + np.asarray(c, dtype=int)) >= 2).astype(np.uint8)


def patterns(code, bits=BITS):
    """Bits of inputs A, B and C and the bits that the output must pass, for one code.

    Code 0 votes three stretches of PRBS7. Codes 1 to 3 pass A, B or C,
    which carries PRBS7, with the other two inputs at the opposite bit.
    """
    if code not in CODES:
        raise ValueError(f"select code {code} outside 0 to 3")
    source = prbs7(VOTE_OFFSETS[-1] + bits)
    if code == 0:
        inputs = [source[offset:offset + bits] for offset in VOTE_OFFSETS]
        return inputs, majority(*inputs)
    passed = source[:bits]
    inputs = [passed.copy() if index == code - 1 else 1 - passed for index in range(3)]
    return inputs, passed.copy()


def boundary(bit):
    """Middle of the edge that starts a bit."""
    return LEAD + np.asarray(bit) * UI


def pwl_points(bits):
    """PWL corners of one input, +1 for a one and -1 for a zero, two corners an edge."""
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    points = [(0.0, levels[0])]
    for bit in range(1, len(levels)):
        if levels[bit] != levels[bit - 1]:
            start = boundary(bit) - EDGE / 2
            points += [(start, levels[bit - 1]), (start + EDGE, levels[bit])]
    return points


def pwl_source(name, node, bits):
    corners = " ".join(f"{time * 1e12:.1f}p {level:g}" for time, level in pwl_points(bits))
    return f"{name} {node} 0 pwl({corners})"


def sample_times(bits):
    """When each output bit is read."""
    return boundary(np.arange(bits)) + UI / 2 + SAMPLE_AFTER


def stop_time(bits):
    return float(boundary(bits)) + TAIL


# Devices

class Device:
    """One npn13G2 of the voter: its path below the voter, its cell, its local and deck (c, b, e) nets."""

    def __init__(self, name, parent, local, nets):
        self.name = name
        self.parent = parent
        self.local = local
        self.nets = nets

    def current(self):
        return f"@q.xdut.{self.name}.qnpn13g2[ic]"


def voter_devices(netlist_text):
    """Every npn13G2 below the voter, and the netlist's cells."""
    cells = operating.read_subckts(netlist_text)
    if "voter" not in cells:
        raise bench.BenchError("no .subckt voter in the netlist")
    ports = cells["voter"].ports
    missing = [port for port in ports if port not in PORTS]
    if missing:
        raise bench.BenchError(f"voter ports that the bench does not connect: {', '.join(missing)}")
    top = [operating.Instance("xdut", [PORTS[port] for port in ports], "voter", [])]
    devices = []
    for path, cell, nets, parent, local, _ in operating.device_walk(cells, top):
        if cell == "npn13g2":
            devices.append(Device(path[len("xdut."):], parent, tuple(local[:3]), tuple(nets[:3])))
    if not any(device.name == HELPER for device in devices):
        raise bench.BenchError(f"the voter has no {HELPER}")
    return devices, cells


def base_drive(device, cells):
    """What drives a device's base: the bench's source on a port, or the other parts on its net."""
    port = {net: name for name, net in PORTS.items()}.get(device.nets[1])
    if port in PORT_DRIVERS:
        return PORT_DRIVERS[port]
    net = device.local[1]
    own = device.name.split(".")[-1]
    others = [f"{inst.name} ({inst.cell})" for inst in cells[device.parent].instances
              if net in inst.nodes and inst.name != own]
    return f"net {net} with " + ", ".join(others) if others else f"net {net}, nothing else on it"


def vector(net):
    return None if net == "0" else f"v({net})"


def wave_vectors(devices):
    """Every vector that the deck writes: inputs, outputs, supplies' currents, device nets and currents."""
    names = [f"v({node})" for node in ("ap", "an", "bp", "bn", "cp", "cn", "outp", "outn")]
    names += [f"v(xdut.{net})" for net in HELPER_NETS]
    names += ["i(vvccdut)", "i(vvdd)"]
    for device in devices:
        names += [name for name in (vector(net) for net in device.nets) if name]
    names += [device.current() for device in devices]
    return list(dict.fromkeys(names))


# Measurements

def level(waves, net):
    """A net's voltage from the waves, ground as zeros."""
    if net == "0":
        return np.zeros_like(waves["time"])
    return waves[f"v({net})"]


def crossings(t, v, rising):
    """Times where v crosses zero upwards (rising) or downwards, by linear interpolation."""
    t, v = check_trace(t, v)
    if rising:
        index = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    else:
        index = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def decisions(t, out, expected, times):
    """Wrong decisions and the smallest output in the right direction at the read times.

    out is the differential output, expected the bits it must pass, read at
    times. Returns (errors, smallest), smallest in volts and negative when
    a bit is wrong.
    """
    t, out = check_trace(t, out, "output")
    expected = np.asarray(expected)
    times = np.asarray(times, dtype=float)
    if expected.ndim != 1 or expected.size == 0 or expected.size != times.size:
        raise MeasurementError(f"{expected.size} expected bits for {times.size} read times")
    if not np.all((expected == 0) | (expected == 1)):
        raise MeasurementError("expected bits hold values other than 0 and 1")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasurementError(f"read times {times[0]:.4g} to {times[-1]:.4g} s lie outside the run")
    signed = np.interp(times, t, out) * (2.0 * expected - 1.0)
    return int(np.count_nonzero(signed <= 0)), float(signed.min())


def delays(t, out, inputs, input_bits, expected):
    """Delay from the inputs to the output at every change of the expected output.

    inputs are the three differential inputs, input_bits their bits. Each
    change is timed from the last crossing of the inputs that moved towards
    the new output bit, within half a bit of the edge, to the output's first
    crossing after it within a bit. A change without an output crossing is
    left out; it shows as a wrong decision.
    """
    t, out = check_trace(t, out, "output")
    expected = np.asarray(expected)
    found = []
    for bit in range(1, expected.size):
        if expected[bit] == expected[bit - 1]:
            continue
        rising = bool(expected[bit])
        edge = float(boundary(bit))
        starts = []
        for wave, bits in zip(inputs, input_bits):
            if bits[bit] == expected[bit] and bits[bit - 1] != expected[bit]:
                near = [time for time in crossings(t, wave, rising) if abs(time - edge) <= UI / 2]
                if len(near) != 1:
                    raise MeasurementError(f"{len(near)} input crossings at the edge of bit {bit}")
                starts.append(near[0])
        if not starts:
            raise MeasurementError(f"no input moves towards the output's change at bit {bit}")
        start = max(starts)
        after = [time for time in crossings(t, out, rising) if start <= time < start + UI]
        if after:
            found.append(after[0] - start)
    return found


def helper_junctions(waves):
    """Largest forward collector-base voltage and collector-emitter voltage of the helper."""
    collector, base, emitter = (waves[f"v(xdut.{net})"] for net in HELPER_NETS)
    return float(np.max(base - collector)), float(np.max(collector - emitter))


class Reading:
    """One device over one run: its collector current, largest VCE and VBE, and its base voltage's range."""

    def __init__(self, device, waves):
        t = waves["time"]
        current = waves[device.current()]
        collector, base, emitter = (level(waves, net) for net in device.nets)
        self.device = device
        self.ic_op = float(current[0])
        self.ic_mean = float(np.trapezoid(current, t) / (t[-1] - t[0]))
        self.ic_peak = float(np.max(np.abs(current)))
        self.vce = float(np.max(collector - emitter))
        self.vbe = float(np.max(base - emitter))
        self.base = (float(np.min(base)), float(np.max(base)))

    @property
    def conducting(self):
        return max(abs(self.ic_op), abs(self.ic_mean)) > CONDUCTING


def code_figures(waves, code, devices):
    """Decisions, delays, helper junctions, supply current and device readings of one code's run."""
    t = waves["time"]
    out = waves["v(outp)"] - waves["v(outn)"]
    inputs, expected = patterns(code)
    errors, smallest = decisions(t, out, expected, sample_times(expected.size))
    diffs = [waves[f"v({name}p)"] - waves[f"v({name}n)"] for name in INPUTS]
    vbc, vce = helper_junctions(waves)
    icc = float(-np.trapezoid(waves["i(vvccdut)"], t) / (t[-1] - t[0]))
    return {
        "errors": errors,
        "bits": int(expected.size),
        "swing": smallest,
        "delays": delays(t, out, diffs, inputs, expected),
        "vbc": vbc,
        "vce": vce,
        "icc": icc,
        "readings": [Reading(device, waves) for device in devices],
    }


def summary(results):
    """Figures over every code from each code's figures."""
    if sorted(results) != list(CODES):
        raise MeasurementError(f"runs for codes {sorted(results)}, not 0 to 3")
    every_delay = [value for result in results.values() for value in result["delays"]]
    if not every_delay:
        raise MeasurementError("no output change was timed")
    conducting = [reading for result in results.values() for reading in result["readings"] if reading.conducting]
    if not conducting:
        raise MeasurementError("no voter device conducts")
    return {
        "select_errors": sum(result["errors"] for result in results.values()),
        "helper_vbc_max_v": max(result["vbc"] for result in results.values()),
        "helper_vce_max_v": max(result["vce"] for result in results.values()),
        "bits": sum(result["bits"] for result in results.values()),
        "delay_max_ps": max(every_delay) * 1e12,
        "swing_min_mv": min(result["swing"] for result in results.values()) * 1e3,
        "vcc_current_max_ma": max(result["icc"] for result in results.values()) * 1e3,
        "vce_max_v": max(reading.vce for reading in conducting),
    }


# Runs

def write_deck(folder, code, corner, header, netlist, vcc, vdd, devices, start=""):
    inputs, _ = patterns(code)
    sel0, sel1 = select_levels(code, vdd)
    sources = "\n".join(pwl_source(f"vpat{name}", f"pat{name}", bits) for name, bits in zip(INPUTS, inputs))
    wave = f"code{code}.txt"
    text = DECK.format(
        code=code, corner=corner, header=header, netlist=netlist, vcc=f"{vcc:g}", vdd=f"{vdd:g}",
        sel0=sel0, sel1=sel1, sources=sources, edge_ps=EDGE * 1e12, clock_ps=(LEAD + UI / 2) * 1e12,
        stop_ps=stop_time(BITS) * 1e12, step_ps=MAX_STEP * 1e12, wave=wave, start=start,
        currents=" ".join(device.current() for device in devices),
        vectors=" ".join(wave_vectors(devices)))
    deck = f"voter_code{code}.sp"
    (Path(folder) / deck).write_text(text)
    return deck, Path(folder) / wave


def run_code(folder, code, corner, header, netlist, vcc, vdd, devices):
    deck, wave = write_deck(folder, code, corner, header, netlist, vcc, vdd, devices)
    if wave.exists():
        wave.unlink()
    try:
        text = bench.run_ngspice(folder, deck)
    except bench.BenchError as error:
        # Start every HBT off when the junction guess finds no operating point,
        # as code 2 at fast_cold needs (no stepping method converged there)
        log(f"code {code}: {error}; running again with every npn13G2 started off")
        start = operating.deck_off_lines(Path(netlist).read_text(), (Path(folder) / deck).read_text())
        deck, wave = write_deck(folder, code, corner, header, netlist, vcc, vdd, devices, "\n".join(start) + "\n")
        text = bench.run_ngspice(folder, deck)
    for line in text.splitlines():
        if "aborted" in line.lower() or line.lower().startswith("error"):
            raise bench.BenchError(f"ngspice failed at code {code}: {line.strip()}, see {Path(folder) / deck}")
    waves = read_wrdata(wave)
    if waves["time"][-1] < stop_time(BITS) * (1 - 1e-6):
        raise bench.BenchError(f"code {code} run ends at {waves['time'][-1]:.4g} s, short of its stop")
    return waves


def describe_off(reading, cells):
    device = reading.device
    low, high = reading.base
    base = f"{low:.3f} V" if high - low < 0.5e-3 else f"{low:.3f} to {high:.3f} V"
    return (f"{device.name} carries no current (IC {reading.ic_op:.1e} A at the operating point, "
            f"{reading.ic_mean:.1e} A on average, charging peaks {reading.ic_peak:.1e} A), VCE up to {reading.vce:.3f} V, "
            f"VBE up to {reading.vbe:.3f} V, base {device.local[1]} at {base}, driven by {base_drive(device, cells)}")


def main():
    parser = argparse.ArgumentParser(description="voter decisions and helper junctions at every select code")
    parser.add_argument("--corner", help="corner name, for a run by hand")
    parser.add_argument("--rundir", help="run folder, for a run by hand")
    args = parser.parse_args()

    header, netlist, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
    vcc, vdd = bench.corner_supplies(header)
    devices, cells = voter_devices(Path(netlist).read_text())

    # Run every code
    results = {}
    for code in CODES:
        log(f"code {code} at {corner}: {BITS} bits in {folder}")
        results[code] = code_figures(run_code(folder, code, corner, header, netlist, vcc, vdd, devices), code, devices)
        result = results[code]
        log(f"code {code}: {result['errors']} wrong of {result['bits']}, smallest output "
            f"{result['swing'] * 1e3:.1f} mV, delay up to {max(result['delays'], default=float('nan')) * 1e12:.2f} ps, "
            f"helper VBC up to {result['vbc']:+.3f} V and VCE up to {result['vce']:.3f} V, "
            f"vcc current {result['icc'] * 1e3:.3f} mA")

    # List the devices that carry no current
    for code, result in results.items():
        for reading in result["readings"]:
            if not reading.conducting:
                log(f"code {code} off device: {describe_off(reading, cells)}")
    worst = max((reading for result in results.values() for reading in result["readings"] if reading.conducting),
                key=lambda reading: reading.vce)
    log(f"largest VCE of a conducting device: {worst.device.name}, {worst.vce:.3f} V")

    for name, value in summary(results).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    bench.report_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, MeasurementError, ValueError, FileNotFoundError) as error:
        log(f"failed: {error}")
        sys.exit(1)

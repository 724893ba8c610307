#!/usr/bin/env python3
"""Sub-receiver front-end bench"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mazlib import MeasurementError, bench, hbt, operating, soa  # noqa: E402
from mazlib.eye import eye_opening  # noqa: E402
from mazlib.photocurrent import SUBDIODE_TAU, corner_pwl, levels  # noqa: E402
from mazlib.prbs import prbs7  # noqa: E402
from mazlib.waves import read_wrdata  # noqa: E402

CELLS = ["input_pad", "tia", "postamp", "offset_loop", "sampler", "threshold_dac"]
MODES = ("op", "noise", "eye", "ac")
INPUT_NETWORK = bench.ROOT / "channel" / "input_network.sp"

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
TOTAL_UAPP = 100.0
EXTINCTION_DB = 6.0
SUBDIODES = 3
BIAS_CURRENT = 50e-6
NOISE_BAND = (10e6, 12e9)
MIDBAND = 1e9
RESIDUAL_LIMIT = 10e-3

# Eye transient
# KLU and the trapezoidal rule with chgtol = 1e-16, which makes the small
# charges of the latches limit the step at their edges. A 5 ps step moves the
# eye by under 1% from the old 0.5 ps one. trtol is 20, not the lane's 40:
# at typical a 40 let a step land on the odd DAC's fixed unit sink as the
# front end's bandwidth came back, and the run stopped with a time step too small.
EDGE_RAMP = 2e-12
EYE_MAX_STEP = 5e-12
EYE_OPTIONS = ".options klu method=trap chgtol=1e-16 trtol=20"

# Bias branches as the bias block sources them. The loop solve holds the first four.
BIAS_BRANCHES = ("tia", "pa1", "pa2", "ofs", "se", "so", "de", "do")
LOOP_BRANCHES = BIAS_BRANCHES[:4]

# Both threshold DACs sit at code 64, the zero threshold. The sampler's own
# block solve draws the DAC's current at that code (64 units of 2.5 uA on each
# emitter) until the DAC block is solved.
DAC_CODE = 64
DAC_HALF_CURRENT = 64 * 2.5e-6

# Starting values and start method, written before each run
START_FILE = "afe_start_values.sp"


def pa2_parameters():
    """PA2's subcircuit parameters as the sub-receiver sets them."""
    text = (bench.ROOT / "circuits" / "subreceiver.sp").read_text()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == "xpa2":
            return " ".join(word for word in words if "=" in word)
    raise bench.BenchError("no xpa2 in circuits/subreceiver.sp")


# Tails and sinks: every npn13G2 whose base is its cell's bias line, except
# the mirror's own reference, which every cell names xqref
BIAS_LINE = "bl"
REFERENCE = "xqref"


def tail_devices(cells, top):
    """Every HBT tail and sink below the top instances: (device path, collector net, emitter net)."""
    found = []

    def walk(cell, path, nets):
        for inst in cells[cell].instances:
            nodes = [nets.get(node, "0" if node in ("0", "gnd!") else f"{path}{node}") for node in inst.nodes]
            if inst.cell in cells:
                walk(inst.cell, f"{path}{inst.name}.", dict(zip(cells[inst.cell].ports, nodes)))
            elif inst.cell == "npn13g2" and inst.nodes[1] == BIAS_LINE and inst.name != REFERENCE:
                found.append((f"{path}{inst.name}", nodes[0], nodes[2]))

    for inst in top:
        if inst.cell in cells:
            walk(inst.cell, f"{inst.name}.", dict(zip(cells[inst.cell].ports, inst.nodes)))
    return found


def smallest(values):
    """Name and value of the smallest entry of a {name: value} mapping."""
    if not values:
        raise MeasurementError("nothing to compare")
    name = min(values, key=values.get)
    return name, values[name]


# Supply probes of the front-end blocks
BLOCKS = ["tia", "pa1", "pa2", "ofs", "smp"]

# Device groups for the noise shares
NOISE_GROUPS = {
    "input_device": lambda name: ".xtia.xq1." in name,
    "feedback": lambda name: name.startswith("n.xtia.xrf.") or ".xtia.xcf." in name,
    "pa1": lambda name: ".xpa1." in name,
}


def front_end_lines(header, netlist, vcc, vdd, photocurrent, clock, load=True):
    """Deck lines for one sub-receiver front end, with both samplers and their DACs as load.

    Without load the lines hold the front end and its offset loop alone,
    the deck of the closed-loop solve.
    """
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {INPUT_NETWORK}",
        "",
        "* supplies, one probe a block",
        f"vsupply vcc 0 dc {vcc}",
        f"vlogic vdd 0 dc {vdd}",
    ]
    lines += [f"vprobe_{block} vcc vcc_{block} dc 0" for block in BLOCKS]

    lines += ["", "* bias branches"]
    for branch in BIAS_BRANCHES if load else LOOP_BRANCHES:
        lines.append(f"ibias_{branch} vcc b_{branch} dc {BIAS_CURRENT}")
        lines.append(f"rbias_{branch} vcc b_{branch} 1meg")

    lines += [
        "",
        "* sub-diode, bond wire and pad",
        "xdiode anode vcc subdiode",
        *photocurrent,
        "xbond anode in bondwire",
        "xpad in vcc_tia 0 input_pad",
        "",
        "* front end",
        "xtia in tout tref corr vcc_tia 0 b_tia tia",
        "xpa1 tout tref p1p p1n vcc_pa1 0 b_pa1 postamp",
        f"xpa2 p1p p1n smp smn vcc_pa2 0 b_pa2 postamp {pa2_parameters()}",
        "xofs smp smn corr vcc_ofs 0 b_ofs offset_loop",
        "xwire_smp smp 0 cparasitic c=6f",
        "xwire_smn smn 0 cparasitic c=6f",
    ]
    if not load:
        return lines

    lines += [
        "",
        "* samplers and their threshold DACs, wired as in the sub-receiver",
        "* The TIA inverts, so the samplers take PA2's outputs swapped.",
        "xse smn smp ckp ckn dep den evp evn vcc_smp 0 b_se sampler",
        "xso smn smp ckn ckp dop don odp odn vcc_smp 0 b_so bl_odd sampler_ms",
        f"xdace {' '.join(f'ce{bit}' for bit in range(7))} dep den vcc_smp vdd 0 b_de threshold_dac",
        f"xdaco {' '.join(f'co{bit}' for bit in range(7))} dop don vcc_smp vdd 0 b_do threshold_dac",
        "",
        f"* code {DAC_CODE} on both DACs",
        *code_lines(DAC_CODE),
        "",
        "* 8 GHz clock at follower level from 50 ohm",
        *clock,
        "rclkp clkp ckp 50",
        "rclkn clkn ckn 50",
        "",
        "* starting values and operating-point method",
        f".include {START_FILE}",
    ]
    return lines


def code_levels(code, vdd):
    """Level of every DAC code pin (ce0 to co6) for one code on both DACs."""
    return {f"c{dac}{bit}": vdd if (code >> bit) & 1 else 0.0 for dac in "eo" for bit in range(7)}


def code_lines(code):
    """Drivers of both DACs' code pins, from vdd or ground through 1 kohm as in the lane."""
    return [f"r{pin} {'vdd' if level else '0'} {pin} 1k" for pin, level in code_levels(code, 1.0).items()]


def clock_levels(vcc):
    """Held levels of clkp and clkn, clkp high."""
    center = vcc - 1.0
    return center + 0.15, center - 0.15


def static_clock(vcc):
    """Clock held with clkp high, as the running clock starts.

    With clkp low the master latches are transparent and the operating point
    of the closed offset loop does not converge, so every deck starts here.
    """
    high, low = clock_levels(vcc)
    return [f"vclkp clkp 0 dc {high:.4f}", f"vclkn clkn 0 dc {low:.4f}"]


def running_clock(vcc, first_edge):
    high, low = clock_levels(vcc)
    edge = 20e-12
    width = CLOCK_PERIOD / 2 - edge
    return [
        f"vclkp clkp 0 pulse({high:.4f} {low:.4f} {first_edge:.4e} {edge} {edge} {width:.4e} {CLOCK_PERIOD:.4e})",
        f"vclkn clkn 0 pulse({low:.4f} {high:.4f} {first_edge:.4e} {edge} {edge} {width:.4e} {CLOCK_PERIOD:.4e})",
    ]


def average_photocurrent():
    i_one, i_zero = levels(TOTAL_UAPP, EXTINCTION_DB, SUBDIODES)
    return 0.5 * (i_one + i_zero)


def write_deck(folder, name, title, lines, control):
    text = "\n".join([f"* {title}", *lines, "", ".control", *control, ".endc", ".end", ""])
    (folder / name).write_text(text)
    return name


def solve_loop(header, netlist, folder, vcc, vdd):
    """Node voltages of the front end alone with its offset loop closed, at the average photocurrent."""
    photocurrent = [f"iph vcc anode dc {average_photocurrent():.6e}"]
    lines = front_end_lines(header, netlist, vcc, vdd, photocurrent, [], load=False)
    raw = folder / "afe_loop.raw"
    if raw.exists():
        raw.unlink()
    control = ["op", "set filetype=ascii", "write afe_loop.raw", *echo("loop_residual", "v(smp)-v(smn)")]
    deck = write_deck(folder, "afe_loop.sp", "front end with its offset loop closed", lines, control)
    residual, = require(tagged_values(bench.run_ngspice(folder, deck)), ["loop_residual"])
    if abs(residual) > RESIDUAL_LIMIT:
        raise MeasurementError(f"the front end's own solve leaves {residual * 1e3:.2f} mV at the sampler")
    return operating.read_raw(raw)


def start_values(header, netlist, folder, deck, vcc, vdd, temperature):
    """Starting level of every node of a written deck, from the same solves as the lane's.

    Each block is solved alone in its context, then the front end with its
    loop closed replaces the front end's nodes, because a block solve leaves
    the offset loop open and its integrator at a rail.
    """
    # Solve each block alone in its context
    iph = average_photocurrent()
    high, low = clock_levels(vcc)
    boundary = {"in": ("i", iph), "corr": ("i", iph / 2), "ckp": high, "ckn": low, **code_levels(DAC_CODE, vdd)}
    for pin in ("dep", "den", "dop", "don"):
        boundary[pin] = ("i", -DAC_HALF_CURRENT)
    known, _ = operating.solve_lane_blocks(folder, header, netlist, vcc, vdd, boundary, deck, (INPUT_NETWORK,),
                                           bias_nets=[f"b_{branch}" for branch in BIAS_BRANCHES],
                                           all_off=operating.hot_start(temperature))

    # Take the front end's nodes from its closed-loop solve
    values = {node: value for node, value in known.items() if "#" not in node}
    values.update((node, value) for node, value in solve_loop(header, netlist, folder, vcc, vdd).items()
                  if "#" not in node)
    values.update({"clkp": high, "clkn": low, "vdd": vdd})
    return values


def write_start(header, netlist, folder, deck, vcc, vdd, temperature, klu=False):
    """Write the starting values and the start method of a written deck; return the devices started off.

    The HBTs start off, and gmin stepping is allowed, by the lane's rule for
    the corner temperature. A deck solved with KLU gets no nodeset on a net
    that only resistor ends reach, because KLU can't hold one there.
    """
    values = start_values(header, netlist, folder, deck, vcc, vdd, temperature)

    # List the deck's HBTs and pick those started off
    cells = deck_cells(netlist)
    top = operating.read_top_instances((folder / deck).read_text())
    holds, control, off, stepping = operating.start_lines(cells, top, values, vcc, vdd, temperature)
    unheld = set(operating.resistor_end_nets(cells, top)) if klu else set()

    # Write the nodesets, the latch holds and the method
    lines = [f"* starting values and start method at {temperature:g} C, written by benches/frontend.py"]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in sorted(values.items()) if node not in unheld]
    (folder / START_FILE).write_text("\n".join(lines + holds + control) + "\n")
    print(f"frontend: {len(off)} of {len(operating.npn_instances(cells, top))} HBTs started off, "
          f"{'gmin stepping allowed' if stepping else 'plain iteration only'}", file=sys.stderr)
    return off


def run_started(header, netlist, folder, deck, vcc, vdd, temperature, klu=False):
    """Start a written deck as the lane starts its own, then run it; return the log."""
    write_start(header, netlist, folder, deck, vcc, vdd, temperature, klu)
    return operating.run_started(folder, deck)


def tagged_values(log, tag="@@"):
    """Read 'tag name value' lines echoed by a control block."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == tag:
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise MeasurementError(f"unparsed value in line {line!r}") from None
    return values


def require(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"missing from the run: {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{name} is not finite")
    return [values[name] for name in names]


def echo(name, expression):
    # Clear the vector first. A let that fails keeps the last value, which
    # would be echoed under the new name.
    return ["unlet tmp_value", f"let tmp_value = {expression}", f"echo @@ {name} $&tmp_value"]


SAMPLERS = {"even": "xse", "odd": "xso"}


def deck_cells(netlist):
    """The subcircuits a front-end deck can instantiate."""
    return operating.read_subckts("\n".join(Path(path).read_text() for path in (netlist, INPUT_NETWORK)))


def sampler_inputs(top):
    """Each sampler's input pins (inp, inn) as the deck wires them."""
    instances = {inst.name: inst for inst in top}
    missing = [name for name in SAMPLERS.values() if name not in instances]
    if missing:
        raise MeasurementError(f"no sampler {', '.join(missing)} in the deck")
    return {side: tuple(instances[name].nodes[:2]) for side, name in SAMPLERS.items()}


def deck_hbts(netlist, top):
    """Every npn13G2 of a front-end deck; the deck's own nets are the sub-receiver's."""
    return hbt.npn_devices(deck_cells(netlist), top, top_cell="subreceiver")


def report_soa(folder, log, devices, name):
    """Print the run's SOA count and write every device over a card limit to NAME_soa.md."""
    findings = soa.measure(log, devices)
    soa.report(findings, devices, soa.read_readout(log, devices), sys.stdout, sys.stderr, f"frontend {name}")
    (folder / f"{name}_soa.md").write_text(soa.table(findings))


def run_op(header, netlist, folder, vcc, vdd, temperature):
    photocurrent = [f"iph vcc anode dc {average_photocurrent():.6e}"]
    lines = front_end_lines(header, netlist, vcc, vdd, photocurrent, static_clock(vcc))
    top = operating.read_top_instances("\n".join(lines))
    tails = tail_devices(deck_cells(netlist), top)
    inputs = sampler_inputs(top)
    hbts = deck_hbts(netlist, top)
    lines += ["", "* every HBT against its model card's limits", soa.options_line(hbts)]
    control = ["op"]

    # Tails and sinks, block currents and sampler inputs
    for device, collector, emitter in tails:
        control += echo(f"vce.{device}", f"v({collector})-v({emitter})")
    for block in BLOCKS:
        control += echo(f"current.{block}", f"i(vprobe_{block})")
    for side, (inp, inn) in inputs.items():
        control += echo(f"sampler.{side}", f"v({inp})-v({inn})")

    # Nodes for the log
    nodes = ["in", "tout", "tref", "corr", "p1p", "p1n", "smp", "smn", "xtia.fb", "xtia.vb", "xtia.cas",
             "xtia.rep", "xpa1.chp", "xpa1.chn", "xpa2.chp", "xpa2.chn", "xpa2.e1", "xpa2.e2",
             "xofs.x", "xofs.fp", "xofs.fn", "xofs.tail", "b_tia", "b_pa1", "b_pa2", "b_ofs"]
    for node in nodes:
        control += echo(f"node.{node}", f"v({node})")
    devices = ["xtia.xq1", "xtia.xqc", "xtia.xq2", "xtia.xq3", "xpa1.xq1", "xpa1.xq2", "xpa1.xq3", "xpa1.xq4",
               "xpa2.xq1", "xpa2.xq2", "xpa2.xq3", "xpa2.xq4", "xpa2.xq5", "xpa2.xq6"]
    for device in devices:
        control += echo(f"ic.{device}", f"@q.{device}.qnpn13g2[ic]")
    control += echo("corr_current", "@n.xofs.xm5.nsg13_hv_pmos[ids]")
    control += soa.control_lines(hbts, temperature, transient=False)

    deck = write_deck(folder, "afe_op.sp", "front-end operating point", lines, control + ["rusage time", "quit"])
    print(f"frontend op: running {folder / deck}, {len(tails)} tails and sinks", file=sys.stderr)
    output = run_started(header, netlist, folder, deck, vcc, vdd, temperature)
    values = tagged_values(output)

    vce = dict(zip([device for device, _, _ in tails], require(values, [f"vce.{device}" for device, _, _ in tails])))
    residual = dict(zip(inputs, require(values, [f"sampler.{side}" for side in inputs])))
    currents = require(values, [f"current.{block}" for block in BLOCKS])

    with open(folder / "afe_op_devices.log", "w") as log:
        for key in sorted(values):
            log.write(f"{key}\t{values[key]:.6g}\n")

    device, least = smallest(vce)
    print(f"frontend op: smallest tail VCE {least:.4f} V at {device}", file=sys.stderr)
    for side, (inp, inn) in inputs.items():
        print(f"frontend op: {side} sampler input v({inp}) - v({inn}) = {residual[side] * 1e3:.3f} mV", file=sys.stderr)
    for block, current in zip(BLOCKS, currents):
        print(f"frontend op: {block} draws {current * 1e3:.3f} mA", file=sys.stderr)
    print(f"tail_vce_min_v = {least:.4f}")
    print(f"residual_mv = {max(abs(value) for value in residual.values()) * 1e3:.3f}")
    report_soa(folder, output, hbts, "op")


def noise_shares(log, total):
    """Shares of the output noise power by device group, from the integrated noise print."""
    shares = {group: 0.0 for group in NOISE_GROUPS}
    found = 0
    for line in log.splitlines():
        if not line.startswith("onoise_total_") or " = " not in line:
            continue
        name, value = line.split(" = ", 1)
        device = name[len("onoise_total_"):]
        if " " in device or device.count(".") < 2:
            continue
        # Whole-device totals only, never their parts
        if device.startswith("q.") and not device.endswith(".qnpn13g2"):
            continue
        if device.startswith("n.") and not device.endswith(".nr1"):
            continue
        found += 1
        power = float(value) ** 2
        for group, member in NOISE_GROUPS.items():
            if member(device):
                shares[group] += power / total ** 2
    if found == 0:
        raise MeasurementError("no device noise totals in the log")
    return shares


def run_noise(header, netlist, folder, vcc, vdd, temperature):
    photocurrent = [f"iph vcc anode dc {average_photocurrent():.6e} ac 1"]
    lines = front_end_lines(header, netlist, vcc, vdd, photocurrent, static_clock(vcc))
    low, high = NOISE_BAND
    control = [
        f"ac lin 1 {MIDBAND} {MIDBAND}",
        *echo("midband_ohm", "mag(v(smp)-v(smn))"),
        f"noise v(smp,smn) iph dec 40 {low} {high} 1",
        "setplot noise2",
        *echo("onoise_rms", "onoise_total"),
        "print all",
        "quit",
    ]
    deck = write_deck(folder, "afe_noise.sp", "front-end noise", lines, control)
    print(f"frontend noise: running {folder / deck}", file=sys.stderr)
    log = run_started(header, netlist, folder, deck, vcc, vdd, temperature)
    values = tagged_values(log)
    midband, onoise = require(values, ["midband_ohm", "onoise_rms"])
    if not midband > 0 or not onoise > 0:
        raise MeasurementError(f"midband {midband} ohm and output noise {onoise} V must be positive")

    shares = noise_shares(log, onoise)
    input_rms = onoise / midband
    with open(folder / "afe_noise_shares.log", "w") as out:
        out.write(f"midband transimpedance at {MIDBAND:.3g} Hz\t{midband:.6g} ohm\n")
        out.write(f"output noise {low:.3g} to {high:.3g} Hz\t{onoise:.6g} V rms\n")
        for group, share in shares.items():
            out.write(f"{group}\t{share * 100:.2f} %\t{input_rms * math.sqrt(share) * 1e6:.4f} uA rms\n")
    for group, share in shares.items():
        print(f"frontend noise: {group} {share * 100:.1f}% of the output noise power", file=sys.stderr)
    print(f"input_ua_rms = {input_rms * 1e6:.4f}")
    print(f"band_ghz = {high / 1e9:g}")


def photocurrent_lines(folder, bits, t_start):
    """Write the eye's photocurrent and return the deck lines that drive the sub-diode with it.

    The PWL gives each edge two corners and an RC of the sub-diode's transit
    time shapes it, as in the lane, so an edge adds two breakpoints.
    """
    i_one, i_zero = levels(TOTAL_UAPP, EXTINCTION_DB, SUBDIODES)
    times, currents = corner_pwl(bits, UI, i_one, i_zero, t_start, EDGE_RAMP)
    points = [f"+ {t:.6e} {i * 1e6:.5f}" for t, i in zip(times, currents)]
    (folder / "photocurrent.sp").write_text("\n".join(["* photocurrent in uA", "vph phv 0 pwl(", *points, "+ )", ""]))
    return [
        ".include photocurrent.sp",
        "rph phv phf 1k",
        f"cph phf 0 {SUBDIODE_TAU / 1e3:.6e}",
        "gph vcc anode phf 0 1u",
    ]


def run_eye(header, netlist, folder, vcc, vdd, temperature, settle_bits=32, periods=2):
    bits = prbs7(settle_bits + periods * 127 + 2, 0x7F)
    t_start = 0.5e-9
    t_stop = t_start + len(bits) * UI
    photocurrent = photocurrent_lines(folder, bits, t_start)

    # Put the samplers' rising clock edges near mid-bit after the front-end delay
    first_edge = t_start + 0.1e-9
    lines = front_end_lines(header, netlist, vcc, vdd, photocurrent, running_clock(vcc, first_edge))
    lines += ["", "* integration", EYE_OPTIONS]

    # Every HBT against its model card's limits at every time point
    devices = deck_hbts(netlist, operating.read_top_instances("\n".join(lines)))
    lines += [soa.options_line(devices)]
    gms = [soa.gm_vector(device.path) for device in devices]
    lines += [".save all " + " ".join(gms[:8])] + [".save " + " ".join(gms[start:start + 8])
                                                   for start in range(8, len(gms), 8)]
    control = [
        f"tran 1p {t_stop:.6e} 0 {EYE_MAX_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "let vdiff = v(smp)-v(smn)",
        "wrdata afe_eye.txt vdiff",
        *soa.control_lines(devices, temperature),
        "rusage time traniter tranpoints rejected",
        "quit",
    ]
    deck = write_deck(folder, "afe_eye.sp", "front-end eye", lines, control)
    print(f"frontend eye: running {len(bits)} bits in {folder / deck}", file=sys.stderr)
    log = run_started(header, netlist, folder, deck, vcc, vdd, temperature, klu=True)

    data = read_wrdata(folder / "afe_eye.txt", ["vdiff"])
    t = data["time"]
    v = data["vdiff"]
    eye_start = t_start + settle_bits * UI
    height, width = eye_opening(t, v, UI, eye_start)
    span = v[t >= eye_start]
    print(f"frontend eye: {periods * 127} bits after {settle_bits} settling bits, {len(t)} time points, "
          f"swing {np.ptp(span) * 1e3:.1f} mVppd", file=sys.stderr)
    print(f"height_mvppd = {height * 1e3:.2f}")
    print(f"width_ui = {width:.4f}")
    print(f"input_uapp = {TOTAL_UAPP:g}")
    report_soa(folder, log, devices, "eye")


def run_ac(header, netlist, folder, vcc, vdd, temperature):
    photocurrent = [f"iph vcc anode dc {average_photocurrent():.6e} ac 1"]
    lines = front_end_lines(header, netlist, vcc, vdd, photocurrent, static_clock(vcc))
    control = [
        "ac dec 40 1e5 1e11",
        "let ztia = mag(v(tout))",
        "let zpa1 = mag(v(p1p)-v(p1n))",
        "let zall = mag(v(smp)-v(smn))",
        f"meas ac ztia_mid find ztia at={MIDBAND}",
        f"meas ac zpa1_mid find zpa1 at={MIDBAND}",
        f"meas ac zall_mid find zall at={MIDBAND}",
        "let ntia = ztia/ztia_mid",
        "let nall = zall/zall_mid",
        "meas ac bw_tia when ntia=0.7071 fall=last",
        "meas ac bw_all when nall=0.7071 fall=last",
        "meas ac peak_all max nall from=1e8 to=1e11",
        "meas ac highpass when nall=0.7071 rise=1",
    ]
    for name in ("ztia_mid", "zpa1_mid", "zall_mid", "bw_tia", "bw_all", "peak_all", "highpass"):
        control += echo(name, name)
    deck = write_deck(folder, "afe_ac.sp", "front-end transimpedance", lines, control + ["quit"])
    print(f"frontend ac: running {folder / deck}", file=sys.stderr)
    values = tagged_values(run_started(header, netlist, folder, deck, vcc, vdd, temperature))
    ztia, zpa1, zall, bw_tia, bw_all, peak, highpass = require(
        values, ["ztia_mid", "zpa1_mid", "zall_mid", "bw_tia", "bw_all", "peak_all", "highpass"])
    print(f"tia_kohm = {ztia / 1e3:.4f}")
    print(f"pa1_gain = {zpa1 / ztia:.3f}")
    print(f"pa2_gain = {zall / zpa1:.3f}")
    print(f"transimpedance_kohm = {zall / 1e3:.3f}")
    print(f"swing_mvppd = {zall * TOTAL_UAPP / SUBDIODES * 1e-3:.1f}")
    print(f"tia_bandwidth_ghz = {bw_tia / 1e9:.3f}")
    print(f"bandwidth_ghz = {bw_all / 1e9:.3f}")
    print(f"peaking_db = {20 * math.log10(max(peak, 1.0)):.3f}")
    print(f"highpass_khz = {highpass / 1e3:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sub-receiver front-end bench")
    parser.add_argument("mode", choices=MODES)
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--rundir", help="run folder when run outside signoff")
    args = parser.parse_args(argv)

    try:
        header, netlist, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        vcc, vdd = bench.corner_supplies(header)
        print(f"frontend {args.mode}: corner {corner}, vcc {vcc} V, vdd {vdd} V", file=sys.stderr)
        run = {"op": run_op, "noise": run_noise, "eye": run_eye, "ac": run_ac}[args.mode]
        run(header, netlist, folder, vcc, vdd, bench.corner_temperature(header))
    except (bench.BenchError, MeasurementError, OSError) as error:
        print(f"frontend {args.mode}: {error}", file=sys.stderr)
        return 1
    bench.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())

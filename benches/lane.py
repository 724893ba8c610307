#!/usr/bin/env python3
"""Transistor lane bench: PRBS7 through the whole lane, and the strike run.

Both runs judge every npn13G2 against the kit's model card. hbt_vce_max_v
is the largest collector-emitter voltage in the run's operating point over
the devices that conduct there (transport current above 1 uA), because
the card's vce_max binds conducting devices. hbt_open_base_vce_max_v takes
every device whose base is fed from a high impedance, conducting or not.
soa_devices counts the conducting devices past vce_max, vbe_max or vbc_max
at any time of the run, and a device past one only while it carries no
current is listed on stderr with its base drive.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mazlib import MeasurementError, bench, bits, energy, hbt, operating, prbs, soa, strike, waves  # noqa: E402
from mazlib.eye import eye_opening  # noqa: E402
from mazlib.photocurrent import corner_pwl, levels  # noqa: E402
from mazlib.sources import merge_windows, split_pwl  # noqa: E402

CELLS = [
    "input_pad", "tia", "postamp", "offset_loop", "sampler", "threshold_dac", "voter",
    "demux2", "divider2", "clock_buffer", "cml_to_cmos", "deser16", "word_divider", "bias",
]
DECK = bench.ROOT / "benches" / "lane.sp"
START_DECK = bench.ROOT / "benches" / "lane_start.sp"

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
CLOCK_SWING = 0.5
CLOCK_EDGE = 20e-12
TOTAL_UAPP = 100.0
EXTINCTION_DB = 6.0
SUBRECEIVERS = "abc"

# Sub-receiver instances that the closed front-end solve holds
FRONT_END = ("xpad", "xtia", "xpa1", "xpa2", "xofs", "xw_smp", "xw_smn")

# Start: the run begins at the operating point with the clock held and rst
# high, the clock starts, rst is released once the dividers are clocked, and
# data follow the held average photocurrent.
T_CLOCK = 0.5e-9
RELEASE_DELAY = 0.5e-9
T_DATA = 2.5e-9
EDGE_RAMP = 2e-12

# Sampling phase: the even sampler's clock edge falls this far after the
# centre of an even bit's photocurrent, an estimate of the front end's delay
# less the clock buffer's.
DATA_PHASE = 40e-12

# A run that stops with a step-size failure runs again with the next of
# these largest steps. At fast_hot the clk2 converter's follower stops a
# 5 ps run about 1.1 ns in, as the dividers start after rst; a 4 ps run
# passed there with 80 iterations a bit against 132 at 2 ps.
RETRY_STEPS = (4e-12, 2e-12)

# Settledness before the first compared bit
BIAS_TOLERANCE = 0.02
RESIDUAL_LIMIT = 10e-3
INTEGRATOR_LIMIT = 5e-3
CHECK_WINDOW = 1e-9

# Corners of the energy row; only there does the lane book the
# deserialisers' energy from their own run and print energy figures
ENERGY_CORNERS = ("typical",)

# Demultiplexer sampling margins: at least a fifth of the bit on either side
MARGIN_SHARE = 0.2

# Supply groups of lane_core, booked by block
VCC_GROUPS = [
    "vcc_afe_a", "vcc_afe_b", "vcc_afe_c", "vcc_smp_a", "vcc_smp_b", "vcc_smp_c",
    "vcc_ckb_a", "vcc_ckb_b", "vcc_ckb_c", "vcc_vote", "vcc_dmx", "vcc_clk", "vcc_cnv", "vcc_bias",
]
VDD_GROUPS = ["vdd_dac_a", "vdd_dac_b", "vdd_dac_c", "vdd_vote", "vdd_clk", "vdd_cnv", "vdd_bias"]
PROBES = VCC_GROUPS + VDD_GROUPS + ["vdd_des"]
BLOCKS = {
    "tia_pa_offset": ["vcc_afe_a", "vcc_afe_b", "vcc_afe_c"],
    "samplers_dacs": ["vcc_smp_a", "vcc_smp_b", "vcc_smp_c", "vdd_dac_a", "vdd_dac_b", "vdd_dac_c"],
    "voters": ["vcc_vote", "vdd_vote"],
    "demux2": ["vcc_dmx"],
    "clock_buffers_dividers": ["vcc_ckb_a", "vcc_ckb_b", "vcc_ckb_c", "vcc_clk", "vdd_clk"],
    "cml_to_cmos": ["vcc_cnv", "vdd_cnv"],
    "bias": ["vcc_bias", "vdd_bias"],
    "deserialisers_word_divider": ["vdd_des"],
}

# Strikes in sub-receiver B: Q, tau_alpha, tau_beta of the double exponential
STRIKE_Q = 100e-15
STRIKE_TAU_A = 20e-12
STRIKE_TAU_B = 5e-12
STRIKE_SPACING = 40

# The strike run's photocurrent and clock keep every breakpoint from two bits
# before each strike's onset to sixteen after it, and through the start; between
# those windows they come from behavioural sources, as in the PRBS run.
# Without the breakpoints around the strikes the run stopped 90 to 136 ps
# after the fourth strike (doc/notes/ci_cost.md).
STRIKE_WINDOW = (2, 16)


def parse():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--strike", action="store_true", help="the strike run in sub-receiver B")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    parser.add_argument("--bits", type=int, default=None, help="PRBS7 bits sent")
    parser.add_argument("--code", type=int, default=None,
                        help="DAC code of every sampler, in place of the codes that the logic finds on the fitted "
                             "model (the strike run takes 64)")
    # Keep the largest step at 5 ps or below. At 10 ps, even with lane.sp's
    # chgtol and trtol, VBIC's self-heating returned NaN at the clk2
    # converter's follower 1.2 ns in and the run stopped.
    parser.add_argument("--max-step", type=float, default=5e-12, help="largest transient step, s")
    return parser.parse_args()


def strike_pwl(q, onset, tau_a=STRIKE_TAU_A, tau_b=STRIKE_TAU_B, points=80):
    """Double-exponential strike current as PWL points, starting at onset."""
    span = 8 * tau_a
    t = np.concatenate(([0.0], np.geomspace(0.25e-12, span, points)))
    i = q / (tau_a - tau_b) * (np.exp(-t / tau_a) - np.exp(-t / tau_b))
    times = np.concatenate(([0.0], onset + t, [onset + span + 1e-12]))
    values = np.concatenate(([0.0], i, [0.0]))
    if onset <= 0:
        raise ValueError("strike onset must be after t = 0")
    return times, values


def pwl_text(times, values):
    return " ".join(f"{t:.12e} {v:.6e}" for t, v in zip(times, values))


def timing(n_bits):
    """Start and data times of a run with n_bits sent."""
    # clock edge a data phase after the centre of an even bit
    first_edge = T_DATA + UI / 2 + DATA_PHASE
    t_clock = first_edge - np.ceil((first_edge - T_CLOCK) / CLOCK_PERIOD) * CLOCK_PERIOD
    return {
        "t_clock": t_clock - 10e-12,
        "t_release": t_clock + RELEASE_DELAY,
        "t_data": T_DATA,
        "t_stop": T_DATA + n_bits * UI,
    }


def retry_ladder(max_step):
    """Largest steps to try in turn: the one asked for, then each shorter retry step."""
    if not max_step > 0:
        raise ValueError(f"the largest step must be positive, got {max_step!r}")
    return [max_step] + [step for step in RETRY_STEPS if step < max_step]


def unused_branches():
    """Vectors of the bias block's branches that circuits/lane.sp ties to a supply."""
    cells = operating.read_subckts((bench.ROOT / "circuits" / "lane.sp").read_text())
    for inst in cells["lane_core"].instances:
        if inst.cell == "bias":
            outputs = inst.nodes[1:1 + operating.BIAS_BRANCHES]
            return {"@" + operating.BRANCH_DEVICE.format(path=f"xlane.{inst.name}", k=k)
                    for k, net in enumerate(outputs) if operating.supply_level(net, 1.0, 1.0) is not None}
    raise bench.BenchError("no bias block in circuits/lane.sp")


def start_solve(folder, vcc, iph_average):
    """Solve one front end with its loop closed, and the bias block; return its node voltages."""
    lines = []
    for line in (bench.ROOT / "circuits" / "subreceiver.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in FRONT_END:
            lines.append(" ".join("0" if w == "gnd" else "vcc" if w == "vcc_afe" else w for w in words))
    if len(lines) != len(FRONT_END):
        raise bench.BenchError("the front end's instances were not all found in circuits/subreceiver.sp")
    (folder / "lane_start_frontend.sp").write_text("\n".join(lines) + "\n")
    (folder / "lane_start_values.sp").write_text(
        f".param vcc_chip={vcc:.6g}\n.param iph_average={iph_average:.6e}\n")
    raw = folder / "lane_start.raw"
    if raw.exists():
        raw.unlink()
    log = bench.run_ngspice(folder, str(START_DECK), "lane_start.log")
    residual = bench.parse_measure(log, "v(smp)-v(smn)")
    if abs(residual) > RESIDUAL_LIMIT:
        raise bench.BenchError(f"the front end's own solve leaves {residual * 1e3:.2f} mV at the sampler")
    return operating.read_raw(raw)


def lane_nodes(front_end, sub):
    """Lane names of the front-end solve's nodes for sub-receiver sub."""
    names = {}
    for name, value in front_end.items():
        if "#" in name:
            continue
        if name == "in":
            target = f"in_{sub}"
        elif name == "anode":
            target = f"pd_{sub}"
        elif name.startswith("xbond."):
            target = f"xbw_{sub}.{name[6:]}"
        elif name.startswith("xdiode."):
            target = f"xpd_{sub}.{name[7:]}"
        elif name in ("tout", "tref", "corr", "p1p", "p1n", "smp", "smn") or name.startswith(
                tuple(f"{inst}." for inst in FRONT_END)):
            target = f"xlane.xsr{sub}.{name}"
        else:
            continue
        names[target] = value
    return names


def start_nodesets(known, front_end, vcc, vdd, iph_average, unheld=()):
    """Starting value of every lane node the solves reach: (.nodeset lines, levels).

    The blocks solved alone give most nodes. The closed front-end solve
    replaces the front ends' nodes, because a block solve leaves the offset
    loop open and its integrator saturated. Supply, package and stimulus
    nets take their drive levels. Nodes in unheld keep their level but get
    no .nodeset line.
    """
    levels = {node: value for node, value in known.items() if "#" not in node}
    for sub in SUBRECEIVERS:
        levels.update(lane_nodes(front_end, sub))
        levels[f"phv_{sub}"] = levels[f"phf_{sub}"] = iph_average * 1e6
        levels[f"pdk_{sub}"] = vcc
    # The board nets carry only a source and inductors, so they have no
    # diagonal matrix entry for a nodeset, which KLU can't add.
    for node in ("cvcc", "pdbias", *(f"pk_vcc{k}" for k in range(4)), *VCC_GROUPS):
        levels[node] = vcc
    for node in ("cvdd", "one", "rsts", "rst", *(f"pk_vdd{k}" for k in range(2)), *VDD_GROUPS, "vdd_des"):
        levels[node] = vdd
    for node in ("cgnd", *(f"pk_gnd{k}" for k in range(6))):
        levels[node] = 0.0
    levels["clksp"] = vcc - 0.5
    levels["clksn"] = vcc

    return [f".nodeset v({node})={value:.6g}" for node, value in sorted(levels.items())
            if node not in unheld], levels


def write_start(folder, netlist, known, front_end, vcc, vdd, iph_average, temperature):
    """Write lane_nodesets.sp and lane_start_control.sp; return the devices started off and the method."""
    text = "\n".join(Path(path).read_text() for path in (
        netlist, bench.ROOT / "circuits" / "subreceiver.sp", bench.ROOT / "circuits" / "lane.sp"))
    cells = operating.read_subckts(text)
    top = operating.read_top_instances(DECK.read_text())

    # Leave out the nets that only resistor ends reach. KLU can't hold a
    # nodeset there, and the first iteration sets them from their neighbours.
    unheld = operating.resistor_end_nets(cells, top)
    lines, levels = start_nodesets(known, front_end, vcc, vdd, iph_average, unheld)
    holds, control, off, stepping = operating.start_lines(cells, top, levels, vcc, vdd, temperature)
    (folder / "lane_nodesets.sp").write_text("* lane starting values, written by benches/lane.py\n"
                                            + "\n".join(lines + holds) + "\n")
    (folder / "lane_start_control.sp").write_text(
        "* HBTs started off and the operating-point method, written by benches/lane.py\n"
        + "\n".join(control) + "\n")
    return off, stepping


def code_lines(code):
    """Drivers of the 42 code pins: one code for every sampler, or six codes in sampler order."""
    lines = []
    for sampler, value in enumerate(operating.sampler_codes(code)):
        for b in range(7):
            pin = f"c{sampler}_{b}"
            lines.append(f"r{pin} {'one' if (value >> b) & 1 else '0'} {pin} 1k")
    return lines


def saved_vectors(references, strikes, extra_nodes):
    """Vectors the run writes, by their ngspice names."""
    nodes = [f"lane{k}" for k in range(8)] + ["clk2", "cvcc", "cvdd", "cgnd"]
    for sub in SUBRECEIVERS:
        nodes += [f"xlane.xsr{sub}.smp", f"xlane.xsr{sub}.smn", f"xlane.xsr{sub}.xofs.x", f"vcc_afe_{sub}",
                  f"xlane.e{sub}_p", f"xlane.e{sub}_n", f"xlane.o{sub}_p", f"xlane.o{sub}_n"]
    nodes += ["xlane.xsra.ckp", "xlane.xsra.ckn", "xlane.xsrb.ckp", "xlane.xsrb.ckn"]
    nodes += ["xlane.ve_p", "xlane.ve_n", "xlane.vo_p", "xlane.vo_n",
              "xlane.k4p", "xlane.k4n", "xlane.k2p", "xlane.k2n"]
    nodes += [f"xlane.{s}{k}{p}" for s in "eo" for k in "01" for p in "pn"]
    nodes += [source[0] for source in strikes] + list(extra_nodes)
    currents = ["vboard_vcc", "vboard_vdd"] + [f"vprobe_{group}" for group in PROBES]
    return ([f"v({node})" for node in dict.fromkeys(nodes)] + [f"i({source})" for source in currents]
            + sorted(references))


def clock_corners(times, vcc, stop_margin=CLOCK_PERIOD):
    """Corners of the clk8p source: 0.5 V swing below vcc, 20 ps edges, held low until t_clock."""
    low, high = vcc - CLOCK_SWING, vcc
    t = times["t_clock"]
    corners = [(0.0, low), (t, low)]
    while t < times["t_stop"] + stop_margin:
        corners += [(t + CLOCK_EDGE, high), (t + CLOCK_PERIOD / 2, high),
                    (t + CLOCK_PERIOD / 2 + CLOCK_EDGE, low), (t + CLOCK_PERIOD, low)]
        t += CLOCK_PERIOD
    return corners


def start_window(corners, t_data):
    """(0, split): the clock's breakpoints through the start, up to the first period start after t_data."""
    t_clock = corners[1][0]
    split = t_clock + max(0, np.ceil((t_data - t_clock) / CLOCK_PERIOD - 1e-9)) * CLOCK_PERIOD
    if split > corners[-1][0]:
        raise ValueError("the clock has no period start after t_data")
    return (0.0, split)


def strike_windows(plan, t_data, t_clock):
    """Windows of every breakpoint around each strike: (photocurrent, clock) lists.

    The photocurrent's run from STRIKE_WINDOW[0] bits before each strike's
    onset to STRIKE_WINDOW[1] bits after it, widened to bit centres, where the
    current is flat; the clock's are those widened to period starts.
    """
    before, after = STRIKE_WINDOW
    current, clock = [], []
    for item in plan:
        start = t_data + (np.floor((item["onset"] - t_data) / UI - before - 0.5) + 0.5) * UI
        end = t_data + (np.ceil((item["onset"] - t_data) / UI + after - 0.5) + 0.5) * UI
        current.append((start, end))
        clock.append((t_clock + np.floor((start - t_clock) / CLOCK_PERIOD) * CLOCK_PERIOD,
                      t_clock + np.ceil((end - t_clock) / CLOCK_PERIOD) * CLOCK_PERIOD))
    return merge_windows(current), merge_windows(clock)


def clock_lines(corners, windows):
    """Sources of clk8p and clk8n: a PWL source with breakpoints in the windows, a behavioural one elsewhere.

    ngspice cuts the step to a tenth of the time to the next breakpoint at
    each source corner. Through the start the clock's corners keep the steps
    short while the dividers start; once data run, the same corners from a
    behavioural source leave the step to the circuit, which at typical took
    the lane from 26.3 to 14.7 time points and from 106 to 73 iterations a bit,
    with the same errors, start and energy, the eye 0.3 mV and 0.008 UI
    smaller and the margins within 0.004 UI (doc/notes/ci_cost.md).
    """
    low = corners[0][1]
    kept, smooth = split_pwl([(t, v - low) for t, v in corners], windows)
    lines = []
    for name, sign, rest in (("p", 1.0, low), ("n", -1.0, low + CLOCK_SWING)):
        lines.append(f"vclk{name} clks{name} clkm{name} pwl(" + " ".join(
            f"{t:.6e} {rest + sign * v:.6f}" for t, v in kept) + ")")
        lines.append(f"bclk{name} clkm{name} 0 v = pwl(time, " + ", ".join(
            f"{t:.6e}, {sign * v + 0.0:.6f}" for t, v in smooth) + ")")
    return lines


def write_stimulus(folder, sent, times, code, strikes, vectors, max_step, vcc, vdd, plan=()):
    """Write lane_stimulus.sp: timing, photocurrent, codes, strikes, start values and the run."""
    i_one, i_zero = levels(TOTAL_UAPP, EXTINCTION_DB)
    t_pwl, i_pwl = corner_pwl(sent, UI, i_one, i_zero, times["t_data"], EDGE_RAMP)
    lines = ["* lane stimulus, written by benches/lane.py"]
    lines += [f".param {name}={value:.6e}" for name, value in times.items()]
    lines += [f".param vcc_board={vcc:.6g} vdd_board={vdd:.6g}"]
    corners = clock_corners(times, vcc)
    current_windows, clock_windows = strike_windows(plan, times["t_data"], corners[1][0])
    clock_windows = merge_windows([start_window(corners, times["t_data"])] + clock_windows)

    # photocurrent in uA as a voltage, the same into every sub-diode, from a
    # behavioural source, whose pwl() of time sets no breakpoints; around each
    # strike a PWL source in series with it sets them.
    kept, smooth = split_pwl(list(zip(t_pwl, i_pwl * 1e6)), current_windows)
    for sub in SUBRECEIVERS:
        points = ", ".join(f"{t:.6e}, {i:.5f}" for t, i in smooth)
        if current_windows:
            lines.append(f"vph_{sub} phv_{sub} phm_{sub} pwl(" + " ".join(f"{t:.6e} {i:.5f}" for t, i in kept) + ")")
            lines.append(f"bph_{sub} phm_{sub} 0 v = pwl(time, {points})")
        else:
            lines.append(f"bph_{sub} phv_{sub} 0 v = pwl(time, {points})")

    # 8 GHz clock, held low until t_clock: a PWL source with breakpoints
    # through the start and around each strike, in series with a behavioural
    # source elsewhere. With the clock behavioural after the start, the strike
    # run's 5 ps run stopped at typical 136 ps after the fourth strike (NaN in
    # the struck TIA's input device); with the photocurrent behavioural, 5 ps
    # and 4 ps runs stopped at slow_hot 90 ps after it, in sub-receiver A's
    # sampler; a 2 ps run costs twice as much.
    lines += clock_lines(corners, clock_windows)

    lines += code_lines(code)
    for index, (node, times_s, values_s, injected) in enumerate(strikes):
        ends = f"cgnd {node}" if injected else f"{node} cgnd"
        lines.append(f"istrike{index} {ends} pwl({pwl_text(times_s, values_s)})")
    lines.append(f".tran 1p {times['t_stop']:.6e} 0 {max_step:.3e}")
    lines.append(".save " + " ".join(vectors))
    (folder / "lane_stimulus.sp").write_text("\n".join(lines) + "\n")


def lane_hbts(netlist):
    """Every npn13G2 of the lane deck, with its nets as the flattened deck names them."""
    text = "\n".join(Path(path).read_text() for path in (
        netlist, bench.ROOT / "circuits" / "subreceiver.sp", bench.ROOT / "circuits" / "lane.sp"))
    cells = operating.read_subckts(text)
    return hbt.npn_devices(cells, operating.read_top_instances(DECK.read_text()))


def terminal_nets(devices):
    """Collector and emitter nets of the devices, ground left out."""
    return sorted({net for device in devices for net in (device.nets[0], device.nets[2]) if net != "0"})


def write_readout(folder, vectors, devices, temperature, per_line=8):
    """Write lane_readout.sp: the HBTs' nets and gm, the run's file and the SOA readout.

    Every HBT's collector, base and emitter net and its gm are saved for the
    whole run. The collector and emitter nets and gm are printed at index
    0, the transient's first point, for the operating point's VCE, and
    lane.dat keeps the run's own vectors. The SOA readout comes after
    wrdata, because it sets a longer number format.
    """
    nets = terminal_nets(devices)
    saved = [f"v({net})" for net in soa.nets(devices)] + [soa.gm_vector(device.path) for device in devices]
    printed = [f"v({net})[0]" for net in nets] + [f"{soa.gm_vector(device.path)}[0]" for device in devices]
    lines = ["* HBT nets and gm, the run's vectors, the SOA readout and the cost, written by benches/lane.py",
             soa.options_line(devices)]
    for start in range(0, len(saved), per_line):
        lines.append(".save " + " ".join(saved[start:start + per_line]))
    lines += [".control"]
    for start in range(0, len(printed), per_line):
        lines.append("print " + " ".join(printed[start:start + per_line]))
    lines += ["wrdata lane.dat " + " ".join(vectors), *soa.control_lines(devices, temperature),
              "rusage time totiter traniter tranpoints accept rejected trantime",
              "quit", ".endc"]
    (folder / "lane_readout.sp").write_text("\n".join(lines) + "\n")


_OPERATING_LINE = re.compile(r"^v\((\S+)\)\[0\]\s*=\s*(\S+)\s*$", re.MULTILINE)
_GM_LINE = re.compile(r"^@q\.(\S+)\.qnpn13g2\[gm\]\[0\]\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def operating_voltages(log, nets):
    """Voltages of nets at the run's first point, from the lines the readout printed."""
    found = {}
    for name, value in _OPERATING_LINE.findall(log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"unparsed operating-point value {value!r} of {name}") from None
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise MeasurementError(f"the run printed no operating-point voltage for {len(missing)} HBT nets, "
                               f"{missing[0]} first")
    return {net: found[net.lower()] for net in nets}


def operating_currents(log, devices, temperature):
    """Transport current of every device at the run's first point, gm times kT/q, by path."""
    found = {}
    for name, value in _GM_LINE.findall(log):
        try:
            found[name.lower()] = abs(float(value)) * soa.thermal_voltage(temperature)
        except ValueError:
            raise MeasurementError(f"unparsed operating-point gm {value!r} of {name}") from None
    missing = [device.path for device in devices if device.path.lower() not in found]
    if missing:
        raise MeasurementError(f"the run printed no operating-point gm for {len(missing)} HBTs, "
                               f"{missing[0]} first")
    return {device.path: found[device.path.lower()] for device in devices}


def report_vce(devices, voltages, currents, vcc, vdd):
    """Print the largest VCE of the open-base HBTs and of the conducting HBTs; return them.

    The open-base figure takes every device whose base is fed from a high
    impedance, the other every device whose transport current is above
    soa.CONDUCTING, as the model card's vce_max binds conducting devices.
    """
    table = hbt.vce_table(devices, voltages, vcc, vdd)
    open_path, open_vce = hbt.worst(table, open_base_only=True)
    conducting = [row for row in table if currents[row[0]] > soa.CONDUCTING]
    off = [row for row in table if currents[row[0]] <= soa.CONDUCTING]
    any_path, any_vce = hbt.worst(conducting)
    print(f"hbt_open_base_vce_max_v = {open_vce:.4f}")
    print(f"hbt_vce_max_v = {any_vce:.4f}")
    print(f"HBT VCE at the operating point: open base {open_vce:.3f} V ({open_path}), "
          f"conducting {any_vce:.3f} V ({any_path}), {len(conducting)} of {len(table)} devices conducting",
          file=sys.stderr)
    if off:
        off_path, off_vce = hbt.worst(off)
        print(f"HBT VCE at the operating point: largest without current {off_vce:.3f} V ({off_path})",
              file=sys.stderr)
    return open_vce, any_vce


def report_soa(folder, log, devices):
    """Print the run's SOA count and write every device over a card limit to soa_devices.md."""
    findings = soa.measure(log, devices)
    count = soa.report(findings, devices, soa.read_readout(log, devices), sys.stdout, sys.stderr)
    (folder / "soa_devices.md").write_text(soa.table(findings))
    return count


def write_setup(folder, header, netlist):
    root = bench.ROOT
    (folder / "lane_setup.sp").write_text("\n".join([
        "* lane setup, written by benches/lane.py",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'channel' / 'input_network.sp'}",
        f".include {root / 'circuits' / 'subreceiver.sp'}",
        f".include {root / 'circuits' / 'lane.sp'}",
    ]) + "\n")


def read_run(path):
    """The run's vectors, also under their v() and i() names."""
    data = waves.read_wrdata(path)
    for name in list(data):
        if name.startswith(("v(", "i(")):
            continue
        if name.endswith("#branch"):
            data[f"i({name[:-7]})"] = data[name]
        elif name != "time" and not name.startswith("@"):
            data[f"v({name})"] = data[name]
    return data


def window_mean(t, v, t0, t1):
    """Mean of v over t0 .. t1 by the trapezoid rule."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasurementError(f"window {t0:.4g} .. {t1:.4g} lies outside the run {t[0]:.4g} .. {t[-1]:.4g}")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def settledness(data, static_window, running_window, solved, integrator):
    """Figures of the lane's state before the first compared bit.

    Returns (reference_error, branch_error, residual, integrator_error).
    Each block's bias reference current is compared with its block's own
    solve in static_window, before the clock starts, because a clocked
    block's reference moves with its switching; every bias branch current
    with the bias block's own solve in running_window, just before data; the
    residual at every sampler input in running_window; and every offset
    loop's integrator, taken against its sub-receiver's vcc, with integrator
    (the same quantity in the closed front-end solve) in running_window.
    Currents are relative errors, the rest volts, each the worst of its group.
    """
    t = data["time"]
    if not any(".xbias.xbr" in vector for vector in solved) or all(".xbias.xbr" in v for v in solved):
        raise MeasurementError("the block solves lack the bias branches or the block references")
    if not np.isfinite(integrator):
        raise MeasurementError(f"the front-end solve's integrator level {integrator} is not finite")
    errors = {"reference": 0.0, "branch": 0.0}
    for vector, expected in solved.items():
        if vector not in data:
            raise MeasurementError(f"the run did not write {vector}")
        if not expected > 0:
            raise MeasurementError(f"block solve of {vector} gave {expected}")
        group = "branch" if ".xbias.xbr" in vector else "reference"
        window = running_window if group == "branch" else static_window
        errors[group] = max(errors[group], abs(window_mean(t, data[vector], *window) / expected - 1.0))
    residual = 0.0
    loop = 0.0
    for sub in SUBRECEIVERS:
        for name in (f"v(xlane.xsr{sub}.smp)", f"v(xlane.xsr{sub}.smn)", f"v(xlane.xsr{sub}.xofs.x)",
                     f"v(vcc_afe_{sub})"):
            if name not in data:
                raise MeasurementError(f"the run did not write {name}")
        p, n = data[f"v(xlane.xsr{sub}.smp)"], data[f"v(xlane.xsr{sub}.smn)"]
        residual = max(residual, abs(window_mean(t, p - n, *running_window)))
        held = data[f"v(xlane.xsr{sub}.xofs.x)"] - data[f"v(vcc_afe_{sub})"]
        loop = max(loop, abs(window_mean(t, held, *running_window) - integrator))
    return errors["reference"], errors["branch"], residual, loop


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, by linear interpolation."""
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def all_crossings(t, v, level):
    return np.sort(np.concatenate((crossings(t, v, level, True), crossings(t, v, level, False))))


def sampling_margin(t, data_diff, clock_diff, t_from, sample_rising=True):
    """Smallest times from a data transition to the next sampling edge and from it to the next transition.

    Returns (setup, hold) over the sampling edges after t_from that have a
    data transition on either side.
    """
    edges = crossings(t, clock_diff, 0.0, rising=sample_rising)
    edges = edges[edges > t_from]
    changes = all_crossings(t, data_diff, 0.0)
    setup, hold = [], []
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if len(before) and len(after) and before[-1] > t_from:
            setup.append(edge - before[-1])
            hold.append(after[0] - edge)
    if not setup:
        raise MeasurementError("no sampling edge with a data transition on either side")
    return min(setup), min(hold)


def capture_lanes(data, vdd, t_settle):
    """Lane bits at each rising clk2 edge after t_settle, with setup and hold."""
    t = data["time"]
    edges = crossings(t, data["v(clk2)"], vdd / 2, rising=True)
    edges = edges[(edges > t_settle) & (edges < t[-1] - 0.2e-9)]
    if len(edges) < 8:
        raise bench.BenchError(f"only {len(edges)} clk2 edges after {t_settle:.3e} s")
    lanes, setup, hold = [], [], []
    for k in range(8):
        v = data[f"v(lane{k})"]
        lanes.append((np.interp(edges, t, v) > vdd / 2).astype(np.uint8))
        changes = all_crossings(t, v, vdd / 2)
        for edge in edges:
            before = changes[changes <= edge]
            after = changes[changes > edge]
            if len(before):
                setup.append(edge - before[-1])
            if len(after):
                hold.append(after[0] - edge)
    if not setup or not hold:
        raise bench.BenchError("no lane transition seen around the clk2 edges")
    return edges, lanes, min(setup), min(hold)


def compare_lanes(sent, edges, lanes, t_start, window=64):
    """Compare the captured lanes with the sent bits at one common latency.

    The newest bit that the first capture can hold was sent just before it,
    so the sent stream is taken from that bit and the latency searched back
    from there over window bits.
    """
    start = int(np.floor((edges[0] - t_start) / UI))
    errors, compared, latency = bits.lane_compare(sent[start:], lanes, window // 8 + 1)
    return errors, compared, latency, start


def decisions(data, prefix_p, prefix_n, clock_p, clock_n, t_settle):
    """Serial decisions of one sub-receiver, read where the voted data are sampled.

    The first demultiplexer level samples the voted even and odd streams at
    every edge of its clock, and the voter passes the sampler outputs
    straight on, so each edge reads one even and one odd decision.
    """
    t = data["time"]
    for name in (clock_p, clock_n, f"v({prefix_p[0]})", f"v({prefix_n[0]})",
                 f"v({prefix_p[1]})", f"v({prefix_n[1]})"):
        if name not in data:
            raise MeasurementError(f"no vector {name} for the sub-receiver's decisions")
    read = all_crossings(t, data[clock_p] - data[clock_n], 0.0)
    read = read[(read > t_settle) & (read < t[-1] - CLOCK_PERIOD)]
    if len(read) < 8:
        raise bench.BenchError("too few first-level sampling edges")
    if np.any(np.abs(np.diff(read) - CLOCK_PERIOD) > 0.2 * CLOCK_PERIOD):
        raise MeasurementError("the first-level sampling edges are not one clock period apart")
    even = np.interp(read, t, data[f"v({prefix_p[0]})"] - data[f"v({prefix_n[0]})"]) > 0
    odd = np.interp(read, t, data[f"v({prefix_p[1]})"] - data[f"v({prefix_n[1]})"]) > 0
    serial = np.empty(2 * len(read), dtype=np.uint8)
    serial[0::2] = even
    serial[1::2] = odd
    return read, serial


def lane_energy(data, vcc, vdd, t0, t1, n_bits):
    """Energy per bit from both board supplies, and by block group."""
    t = data["time"]
    total = energy.energy_pj_per_bit(t, -data["i(vboard_vcc)"], np.full_like(t, vcc), t0, t1, n_bits)
    total += energy.energy_pj_per_bit(t, -data["i(vboard_vdd)"], np.full_like(t, vdd), t0, t1, n_bits)
    # A group may draw nothing (the bias block's vdd pin), so the groups are
    # integrated signed, and only the board totals are checked for sign.
    blocks = {}
    for name, groups in BLOCKS.items():
        value = 0.0
        for group in groups:
            volts = vcc if group.startswith("vcc") else vdd
            value += volts * energy.integral(t, data[f"i(vprobe_{group})"], t0, t1) / n_bits * 1e12
        blocks[name] = value
    return total, blocks


# Strike places in sub-receiver B. Each entry: name, node pair (struck node for
# a '1' bit first), the delay from the photocurrent bit centre to the moment
# the strike must peak at that place, and whether the strike injects current
# into the node rather than drawing it out. The sampler's outputs are ports
# of the sub-receiver, so they are reached by their lane-level names.
STRIKE_PLACES = [
    ("tia_input", ("in_b", None), 0.0, False),
    ("pa2_collector", ("xlane.xsrb.xpa2.chn", "xlane.xsrb.xpa2.chp"), 25e-12, False),
    ("sampler_output", ("xlane.eb_p", "xlane.eb_n"), None, False),
    ("tia_input_injected", ("in_b", None), 0.0, True),
]
STRIKE_PEAK = 9.24e-12  # tau_a*tau_b/(tau_a-tau_b)*ln(tau_a/tau_b)

# Bits a strike run sends: 40 past the last strike's planned bit cover its
# recovery window, the decisions' latency and the lane compare
STRIKE_BITS = 232


def plan_strikes(sent, t_start, charge=STRIKE_Q):
    """Pick the struck bits and nodes; return (plan, strike sources).

    The TIA input is struck twice: on a '1' bit drawing current against the
    photocurrent, and on a '0' bit injecting current as holes collected at
    its p regions do, which drives the input device towards saturation. The
    others are struck at the node that is high for that bit, which the run
    checks afterwards. A source is (node, times, values, injected).
    """
    plan, sources = [], []
    bit = 48
    for name, (node_one, node_zero), delay, injected in STRIKE_PLACES:
        if node_zero is None:
            wanted = 0 if injected else 1
            while sent[bit] != wanted:
                bit += 1
        if name == "sampler_output" and bit % 2:
            bit += 1
        value = int(sent[bit])
        node = node_one if value == 1 or node_zero is None else node_zero
        other = None if node_zero is None else (node_zero if node == node_one else node_one)
        centre = t_start + (bit + 0.5) * UI
        if delay is None:
            # Peak as the third latch closes on this even bit, one clock
            # period after its sampling edge, so the latch keeps what the
            # strike left through its hold phase.
            onset = centre + DATA_PHASE + CLOCK_PERIOD - STRIKE_PEAK
        else:
            onset = centre + delay - STRIKE_PEAK
        times, values = strike_pwl(charge, onset)
        sources.append((node, times, values, injected))
        plan.append({"place": name, "bit": bit, "value": value, "node": node, "other": other,
                     "injected": injected, "onset": onset})
        bit += STRIKE_SPACING
    return plan, sources


def report_strikes(data, sent, plan, t_start, t_settle, voted_errors, voted_bits):
    """Print the strike figures: voted errors, upset places, recovery."""
    t = data["time"]
    for item in plan:
        if item["other"] is None:
            continue
        before = item["onset"] - 2e-12
        high = np.interp(before, t, data[f"v({item['node']})"])
        low = np.interp(before, t, data[f"v({item['other']})"])
        if high <= low:
            raise bench.BenchError(f"strike at {item['place']} was not drawn from the high node")

    # Align on sub-receiver A, which no strike reaches, because a struck or
    # failing B can match the sent bits at a wrong latency
    clock = ("v(xlane.k4p)", "v(xlane.k4n)")
    read, unstruck = decisions(data, ("xlane.ea_p", "xlane.oa_p"), ("xlane.ea_n", "xlane.oa_n"), *clock, t_settle)
    _, serial = decisions(data, ("xlane.eb_p", "xlane.ob_p"), ("xlane.eb_n", "xlane.ob_n"), *clock, t_settle)
    start = int(np.floor((read[0] - t_start) / UI))
    _, _, latency = bits.compare(sent[start:], unstruck[:40], 24)
    offset = start - latency          # serial[i] decides sent[i + offset]
    if offset < 0:
        raise bench.BenchError("sub-receiver B's decisions lead the sent bits")

    places = 0
    worst = 0
    for item in plan:
        index = item["bit"] - offset
        reference = sent[offset:offset + len(serial)]
        upset, recovery = strike.upsets(reference, serial[:len(reference)], index, 14)
        places += upset > 0
        worst = max(worst, recovery)
        print(f"{item['place']}: bit {item['bit']} ({item['value']}), node {item['node']}, charge "
              f"{'injected' if item['injected'] else 'drawn'}, upset bits {upset}, recovery {recovery} UI",
              file=sys.stderr)
        print(f"upsets_{item['place']} = {upset}")
        print(f"recovery_{item['place']}_ui = {recovery}")

    print(f"voted_errors = {voted_errors}")
    print(f"bits = {voted_bits}")
    print(f"upset_places = {places}")
    print(f"charge_fc = {STRIKE_Q * 1e15:.1f}")
    print(f"recovery_ui = {worst}")


# Words of the deser run that books the deserialisers' energy at the corner,
# the deserialiser bench's own count, so that one run serves both
DESER_WORDS = 18


def start_bench(folder, corner, script, name, arguments=()):
    """Start another bench at the same corner in its own sub-folder, as signoff or by hand."""
    command = [sys.executable, str(bench.ROOT / "benches" / script), *arguments]
    env = dict(os.environ)
    if env.get("SIGNOFF_DIR"):
        env["SIGNOFF_DIR"] = str(folder / name)
    else:
        command += ["--corner", corner, "--rundir", str(folder / name)]
    (folder / name).mkdir(exist_ok=True)
    return subprocess.Popen(command, env=env, cwd=bench.ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)


def start_deser(folder, corner):
    """Start the one-lane deserialiser run at the same corner, for its energy."""
    return start_bench(folder, corner, "deser.py", "deser", ("--case", "power_up", "--words", str(DESER_WORDS)))


def deser_energy(process):
    """Energy per bit of one deser16 with the word divider, from its run's output."""
    out, err = process.communicate()
    if process.returncode != 0:
        raise bench.BenchError(f"the deserialiser run failed: {err.strip().splitlines()[-1] if err.strip() else ''}")
    return bench.parse_measure(out, "energy_pj_per_bit")


def start_model_fit(folder, corner):
    """Start the lane's own model fit at the same corner, for the codes and the model's eye.

    The fit runs without its transistor eye check (--for-lane), because the
    lane compares the model's eye with its own transistor eyes.
    """
    return start_bench(folder, corner, "model_fit.py", "model_fit", ("--for-lane",))


def model_eye(fit_output):
    """Sampler-input eye height of the fitted model at the lane's photocurrent, volts."""
    return bench.parse_measure(fit_output, f"eye_model_{TOTAL_UAPP:g}uapp_mv") * 1e-3


def finish_model_fit(process):
    """Wait for the model fit and return its output."""
    out, err = process.communicate()
    if process.returncode != 0:
        raise bench.BenchError(f"the model fit failed: {err.strip().splitlines()[-1] if err.strip() else ''}")
    return out


def logic_codes(folder):
    """Six DAC codes that the logic finds on the model fitted at this corner, and how many it found."""
    params = folder / "model_fit" / "model_params.txt"
    command = [sys.executable, str(bench.ROOT / "benches" / "find_codes.py"), str(params),
               "--rundir", str(folder / "find_codes")]
    result = subprocess.run(command, cwd=bench.ROOT, capture_output=True, text=True)
    (folder / "find_codes.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = result.stderr.strip().splitlines()[-1] if result.stderr.strip() else ""
        raise bench.BenchError(f"the logic found no codes on the model: {tail}")
    codes = [int(bench.parse_measure(result.stdout, f"code{k}")) for k in range(6)]
    return codes, int(bench.parse_measure(result.stdout, "codes_found"))


def model_error(model, lane_heights):
    """Worst error of the model's eye height against each sub-receiver's eye in the lane, percent."""
    heights = np.asarray(lane_heights, float)
    if heights.size == 0 or not np.all(heights > 0) or not model > 0:
        raise MeasurementError(f"eye heights must be positive, got model {model} and lane {list(heights)}")
    return float(np.max(np.abs(model - heights) / heights) * 100)


def cost(log, n_bits):
    """Time points, iterations and CPU seconds of the run from ngspice's rusage."""
    found = {}
    for key, label in (("points", "Transient timepoints"), ("iterations", "Transient iterations"),
                       ("seconds", "Transient analysis time")):
        for line in log.splitlines():
            if line.strip().startswith(label):
                found[key] = float(line.split("=")[1])
    if len(found) != 3:
        raise bench.BenchError("the run's log has no rusage figures")
    return {key: value / n_bits for key, value in found.items()} | {"total_seconds": found["seconds"]}


def main():
    args = parse()
    header, netlist, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
    vcc, vdd = bench.corner_supplies(header)
    print(f"lane bench at {corner}: vcc {vcc} V, vdd {vdd} V, {'strike run' if args.strike else 'PRBS7 run'}",
          file=sys.stderr)

    deser = None if args.strike or corner not in ENERGY_CORNERS else start_deser(folder, corner)
    fit = None if args.strike or args.code is not None else start_model_fit(folder, corner)
    try:
        return run(args, header, netlist, folder, corner, vcc, vdd, deser, fit)
    finally:
        for process in (deser, fit):
            if process is not None and process.poll() is None:
                process.kill()
                process.communicate()
        bench.report_cpu()


def run(args, header, netlist, folder, corner, vcc, vdd, deser, fit):
    n_bits = args.bits or (STRIKE_BITS if args.strike else 336)
    sent = prbs.prbs7(n_bits, seed=0x7F)
    times = timing(n_bits)
    i_one, i_zero = levels(TOTAL_UAPP, EXTINCTION_DB)
    write_setup(folder, header, netlist)

    # Find the codes with the logic on the model fitted at this corner
    codes, found, fit_output = (64 if args.code is None else args.code), None, None
    if fit is not None:
        print("waiting for the model fit, then finding the codes", file=sys.stderr)
        fit_output = finish_model_fit(fit)
        codes, found = logic_codes(folder)
        print(f"codes {' '.join(str(code) for code in codes)}, {found} found by the logic", file=sys.stderr)

    # Solve every block alone, then the front end with its loop closed
    iph_average = 0.5 * (i_one + i_zero)
    print("solving every block alone", file=sys.stderr)
    boundary = operating.lane_boundary(vcc, vdd, codes, iph_average, rst=vdd)
    temperature = bench.corner_temperature(header)
    known, solved = operating.solve_lane_blocks(folder, header, netlist, vcc, vdd, boundary, DECK,
                                                all_off=operating.hot_start(temperature))
    for vector in unused_branches():
        del solved[vector]
    print("solving the front end with its loop closed", file=sys.stderr)
    front_end = start_solve(folder, vcc, iph_average)
    integrator = front_end["xofs.x"] - front_end["vcc"]
    off, stepping = write_start(folder, netlist, known, front_end, vcc, vdd, iph_average, temperature)
    print(f"starting values written, {len(off)} HBTs started off, "
          f"{'gmin stepping allowed' if stepping else 'plain iteration only'}", file=sys.stderr)

    strikes, plan = [], []
    if args.strike:
        plan, strikes = plan_strikes(sent, times["t_data"])
    extra = [item["other"] for item in plan if item["other"]]
    vectors = saved_vectors(solved, strikes, extra)
    devices = lane_hbts(netlist)
    write_readout(folder, vectors, devices, temperature)
    (folder / "lane_run.json").write_text(json.dumps({"corner": corner, "times": times, "strikes": plan}, indent=1))

    def run_lane(step):
        write_stimulus(folder, sent, times, codes, strikes, vectors, step, vcc, vdd, plan)
        print(f"running the lane: {n_bits} bits, {times['t_stop'] * 1e9:.2f} ns, "
              f"largest step {step * 1e12:.0f} ps", file=sys.stderr)
        return operating.run_started(folder, str(DECK), "lane.log")

    step, log = bench.run_with_retries(retry_ladder(args.max_step), run_lane, folder / "lane.log", "lane")
    print(f"max_step_ps = {step * 1e12:.1f}")
    data = read_run(folder / "lane.dat")
    spent = cost(log, n_bits)
    print(f"cost: {spent['total_seconds']:.0f} CPU s, {spent['points']:.1f} time points and "
          f"{spent['iterations']:.1f} iterations a bit", file=sys.stderr)

    # Every HBT against the model card's limits over the whole run
    try:
        report_soa(folder, log, devices)
    except MeasurementError as error:
        print(f"not measured, its row fails: SOA: {error}", file=sys.stderr)

    # Prove the start before any bit is compared
    t_data = times["t_data"]
    static = (times["t_clock"] - 0.3e-9, times["t_clock"] - 0.05e-9)
    running = (t_data - CHECK_WINDOW, t_data)
    reference_error, branch_error, residual, loop_error = settledness(data, static, running, solved, integrator)
    print(f"start: block references {reference_error * 100:.2f}%, bias branches {branch_error * 100:.2f}%, "
          f"residual {residual * 1e3:.2f} mV, offset integrators {loop_error * 1e3:.2f} mV from the "
          f"front-end solve", file=sys.stderr)
    print(f"start_reference_error_pct = {reference_error * 100:.3f}")
    print(f"start_branch_error_pct = {branch_error * 100:.3f}")
    print(f"start_residual_mv = {residual * 1e3:.3f}")
    print(f"start_integrator_mv = {loop_error * 1e3:.3f}")
    if max(reference_error, branch_error) > BIAS_TOLERANCE or residual > RESIDUAL_LIMIT \
            or loop_error > INTEGRATOR_LIMIT:
        raise bench.BenchError("the lane was not settled before the first compared bit")

    # HBT collector-emitter voltages at the operating point
    report_vce(devices, operating_voltages(log, terminal_nets(devices)),
               operating_currents(log, devices, temperature), vcc, vdd)

    # lanes at the clk2 edges
    t_settle = t_data + 1.5e-9
    edges, lanes, setup, hold = capture_lanes(data, vdd, t_settle)
    errors, compared, latency, start = compare_lanes(sent, edges, lanes, t_data)
    print(f"lanes: {len(edges)} clk2 edges, latency {latency} bits from sent bit {start}", file=sys.stderr)

    if args.strike:
        report_strikes(data, sent, plan, t_data, t_settle, errors, compared)
        return 0

    print(f"bit_errors = {errors}")
    print(f"bits = {compared}")
    print(f"input_uapp = {TOTAL_UAPP}")
    print(f"baud_gbd = {1e-9 / UI:.3f}")
    print(f"clk2_setup_ps = {setup * 1e12:.1f}")
    print(f"clk2_hold_ps = {hold * 1e12:.1f}")
    print(f"cpu_s_per_bit = {spent['seconds']:.2f}")
    print(f"points_per_bit = {spent['points']:.1f}")
    print(f"iterations_per_bit = {spent['iterations']:.1f}")

    # A figure that can't be measured is left unprinted, so its row fails
    t = data["time"]
    t_end = t[-1]
    failed = []
    try:
        level1 = [sampling_margin(t, data[f"v(xlane.v{s}_p)"] - data[f"v(xlane.v{s}_n)"],
                                  data["v(xlane.k4p)"] - data["v(xlane.k4n)"], t_settle, rising)
                  for s in "eo" for rising in (True, False)]
        level2 = [sampling_margin(t, data[f"v(xlane.{s}{k}p)"] - data[f"v(xlane.{s}{k}n)"],
                                  data["v(xlane.k2p)"] - data["v(xlane.k2n)"], t_settle, rising)
                  for s in "eo" for k in "01" for rising in (True, False)]
        print(f"demux1_margin_ui = {min(min(pair) for pair in level1) / (2 * UI):.3f}")
        print(f"demux2_margin_ui = {min(min(pair) for pair in level2) / (4 * UI):.3f}")
    except MeasurementError as error:
        failed.append(f"demultiplexer margins: {error}")

    # sampler-input eyes
    openings = []
    try:
        openings = [eye_opening(t, data[f"v(xlane.xsr{sub}.smp)"] - data[f"v(xlane.xsr{sub}.smn)"],
                                UI, t_settle, t_end) for sub in SUBRECEIVERS]
        print(f"eye_height_mvppd = {min(o[0] for o in openings) * 1e3:.1f}")
        print(f"eye_width_ui = {min(o[1] for o in openings):.3f}")
    except MeasurementError as error:
        failed.append(f"sampler-input eye: {error}")

    # model against transistor eye
    if found is not None:
        print(f"logic_codes = {found}")
        for k, code in enumerate(codes):
            print(f"code{k} = {code}")
    if fit_output is not None:
        try:
            model = model_eye(fit_output)
            print(f"model_eye_height_mvppd = {model * 1e3:.1f}")
            print(f"model_error_pct = {model_error(model, [o[0] for o in openings]):.2f}")
        except (MeasurementError, bench.BenchError) as error:
            failed.append(f"model agreement: {error}")

    if deser is None:
        print(f"no energy figures at {corner}: the energy row binds at {', '.join(ENERGY_CORNERS)} only",
              file=sys.stderr)
    else:
        try:
            energy_figures(data, vcc, vdd, t_settle, t_end, deser)
        except (MeasurementError, bench.BenchError, ValueError) as error:
            failed.append(f"energy: {error}")

    for text in failed:
        print(f"not measured, its row fails: {text}", file=sys.stderr)
    return 0


def energy_figures(data, vcc, vdd, t_settle, t_end, deser):
    """Print the lane's energy a bit, in all and by block.

    The lane deck holds only the deserialisers' first stages. Their energy
    comes from the one-lane run, whose figure is one deser16 and the word
    divider per 2 Gb/s bit: eight deserialisers at 16 Gb/s give the same
    figure, with the word divider counted eight times over.
    """
    total, blocks = lane_energy(data, vcc, vdd, t_settle, t_end, int(round((t_end - t_settle) / UI)))
    loads = blocks.pop("deserialisers_word_divider")
    blocks["deserialiser_first_stages_in_lane"] = loads
    blocks["deserialisers_word_divider"] = deser_energy(deser)
    total += blocks["deserialisers_word_divider"] - loads
    print(f"energy_pj_per_bit = {total:.3f}")
    for name, value in blocks.items():
        print(f"energy_{name}_pj_per_bit = {value:.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, MeasurementError, ValueError, FileNotFoundError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)

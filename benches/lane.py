#!/usr/bin/env python3
"""Transistor lane bench: PRBS7 through the whole lane, and the strike run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mazlib import bench, bits, energy, operating, prbs, strike, waves  # noqa: E402
from mazlib.photocurrent import levels, photocurrent_pwl, write_pwl  # noqa: E402

CELLS = [
    "input_pad", "tia", "postamp", "offset_loop", "sampler", "threshold_dac", "voter",
    "demux2", "divider2", "clock_buffer", "cml_to_cmos", "deser16", "word_divider", "bias",
]

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
TOTAL_UAPP = 100.0
EXTINCTION_DB = 6.0

# Sampling phase: the even sampler's clock edge falls this far after the centre
# of an even bit's photocurrent. It is an estimate of the front end's delay less
# the clock buffer's, not yet set on a lane run.
DATA_PHASE = 40e-12

# Package: 0.5 nH and 0.2 ohm a pin
PINS = {"vcc": 4, "vdd": 2, "gnd": 6}
PIN_L = 0.5e-9
PIN_R = 0.2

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


def parse():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--strike", action="store_true", help="the strike run in sub-receiver B")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    parser.add_argument("--bits", type=int, default=None, help="PRBS7 bits sent")
    parser.add_argument("--code", type=int, default=64, help="DAC code of every sampler")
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


def write_deck(folder, header, netlist, sent, t_start, t_stop, vcc, vdd, code, strikes, deser_loads,
               extra_nodes=()):
    """Write the lane deck and its stimulus files; return the saved vector names."""
    root = bench.ROOT
    i_one, i_zero = levels(TOTAL_UAPP, EXTINCTION_DB)
    times, currents = photocurrent_pwl(sent, UI, i_one, i_zero, t_start)
    write_pwl(folder / "photocurrent.sp", times, currents)

    code_bits = [(code >> b) & 1 for b in range(7)]
    lines = [
        "* MAZVOTE transistor lane",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'channel' / 'input_network.sp'}",
        f".include {root / 'circuits' / 'subreceiver.sp'}",
        f".include {root / 'circuits' / 'lane.sp'}",
        ".include photocurrent.sp",
        "",
        "* board supplies and photodiode bias",
        f"vboard_vcc bvcc 0 dc {vcc}",
        f"vboard_vdd bvdd 0 dc {vdd}",
        f"vpd pdbias 0 dc {vcc}",
    ]

    # package pins
    for net, board, chip in (("vcc", "bvcc", "cvcc"), ("vdd", "bvdd", "cvdd"), ("gnd", "0", "cgnd")):
        for pin in range(PINS[net]):
            lines.append(f"lpk_{net}{pin} {board} pk_{net}{pin} {PIN_L}")
            lines.append(f"rpk_{net}{pin} pk_{net}{pin} {chip} {PIN_R}")

    # on-chip supply groups, each through a current probe
    for group in VCC_GROUPS:
        lines.append(f"vprobe_{group} cvcc {group} dc 0")
    for group in VDD_GROUPS:
        lines.append(f"vprobe_{group} cvdd {group} dc 0")

    # sub-diodes and bond wires
    for sub in "abc":
        lines += [
            f"xph_{sub} pdk_{sub} pd_{sub} photocurrent",
            f"xpd_{sub} pd_{sub} pdk_{sub} subdiode",
            f"rpdk_{sub} pdk_{sub} pdbias 1",
            f"xbw_{sub} pd_{sub} in_{sub} bondwire",
        ]

    # 8 GHz clock from a 50 ohm source
    first_edge = t_start + UI / 2 + DATA_PHASE
    first_edge -= np.floor(first_edge / CLOCK_PERIOD) * CLOCK_PERIOD
    edge = 20e-12
    high = CLOCK_PERIOD / 2 - edge
    lo, hi = vcc - 0.5, vcc
    lines += [
        f"vclkp clksp 0 pulse({lo} {hi} {first_edge - edge / 2:.4e} {edge} {edge} {high:.4e} {CLOCK_PERIOD:.4e})",
        f"vclkn clksn 0 pulse({hi} {lo} {first_edge - edge / 2:.4e} {edge} {edge} {high:.4e} {CLOCK_PERIOD:.4e})",
        "rclkp clksp clk8p 50",
        "rclkn clksn clk8n 50",
    ]

    # reference current, reset, codes and selects
    lines += [
        "iref cvcc irefp dc 100u",
        "riref cvcc irefp 1meg",
        "vrst rsts 0 pwl(0 0 10p {v} 600p {v} 640p 0)".format(v=vdd),
        "rrst rsts rst 1k",
        f"vone one 0 dc {vdd}",
    ]
    code_pins = []
    for sampler in range(6):
        for b in range(7):
            pin = f"c{sampler}_{b}"
            code_pins.append(pin)
            lines.append(f"r{pin} {'one' if code_bits[b] else '0'} {pin} 1k")
    for pin in ("sel_even0", "sel_even1", "sel_odd0", "sel_odd1"):
        lines.append(f"r{pin} 0 {pin} 1k")

    # the lane
    supplies = [
        "vcc_afe_a", "vcc_smp_a", "vcc_ckb_a", "vdd_dac_a",
        "vcc_afe_b", "vcc_smp_b", "vcc_ckb_b", "vdd_dac_b",
        "vcc_afe_c", "vcc_smp_c", "vcc_ckb_c", "vdd_dac_c",
        "vcc_vote", "vdd_vote", "vcc_dmx", "vcc_clk", "vdd_clk", "vcc_cnv", "vdd_cnv",
        "vcc_bias", "vdd_bias", "cgnd",
    ]
    lines.append(
        "xlane in_a in_b in_c clk8p clk8n irefp rst " + " ".join(code_pins)
        + " sel_even0 sel_even1 sel_odd0 sel_odd1"
        + " lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7 clk2 "
        + " ".join(supplies) + " lane_core"
    )

    # deserialiser loads on the lanes and clk2
    lines += deser_loads

    # strikes
    for index, (node, times_s, values_s) in enumerate(strikes):
        lines.append(f"istrike{index} {node} cgnd pwl({pwl_text(times_s, values_s)})")

    probes = [f"i(vprobe_{g})" for g in PROBES]
    vectors = (
        [f"v(lane{k})" for k in range(8)] + ["v(clk2)"]
        + [f"v(xlane.{n})" for n in ("ea_p", "ea_n", "eb_p", "eb_n", "oa_p", "oa_n", "ob_p", "ob_n",
                                     "ve_p", "ve_n", "vo_p", "vo_n")]
        + ["v(xlane.xsra.smp)", "v(xlane.xsra.smn)", "v(xlane.xsrb.smp)", "v(xlane.xsrb.smn)",
           "v(xlane.xsra.ckp)", "v(xlane.xsra.ckn)", "v(xlane.xsrb.ckp)", "v(xlane.xsrb.ckn)",
           "v(cvcc)", "v(cvdd)", "i(vboard_vcc)", "i(vboard_vdd)"]
        + probes
        + [f"v({node})" for node, _, _ in strikes]
        + [f"v({node})" for node in extra_nodes]
    )
    lines += [
        "",
        ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran 1p {t_stop:.4e} 0 2p",
        "wrdata lane.dat " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "lane_run.sp").write_text("\n".join(lines) + "\n")
    return vectors


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, by linear interpolation."""
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def all_crossings(t, v, level):
    return np.sort(np.concatenate((crossings(t, v, level, True), crossings(t, v, level, False))))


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
    """Serial decisions of one sub-receiver from its even and odd sampler outputs.

    Both outputs change after the falling edge of the sub-receiver's clock, so
    each pair is read one clock half-period after that edge.
    """
    t = data["time"]
    clock = data[clock_p] - data[clock_n]
    falls = crossings(t, clock, 0.0, rising=False)
    falls = falls[(falls > t_settle) & (falls < t[-1] - CLOCK_PERIOD)]
    if len(falls) < 8:
        raise bench.BenchError("too few sampler clock edges")
    read = falls + CLOCK_PERIOD / 2
    even = bits.sample(t, data[f"v({prefix_p[0]})"] - data[f"v({prefix_n[0]})"], read[0], CLOCK_PERIOD, len(read))
    odd = bits.sample(t, data[f"v({prefix_p[1]})"] - data[f"v({prefix_n[1]})"], read[0], CLOCK_PERIOD, len(read))
    serial = np.empty(2 * len(read), dtype=np.uint8)
    serial[0::2] = even
    serial[1::2] = odd
    return read, serial


def lane_energy(data, vcc, vdd, t0, t1, n_bits):
    """Energy per bit from both board supplies, and by block group."""
    t = data["time"]
    total = energy.energy_pj_per_bit(t, -data["i(vboard_vcc)"], np.full_like(t, vcc), t0, t1, n_bits)
    total += energy.energy_pj_per_bit(t, -data["i(vboard_vdd)"], np.full_like(t, vdd), t0, t1, n_bits)
    blocks = {}
    for name, groups in BLOCKS.items():
        value = 0.0
        for group in groups:
            volts = vcc if group.startswith("vcc") else vdd
            value += energy.energy_pj_per_bit(t, data[f"i(vprobe_{group})"], np.full_like(t, volts), t0, t1, n_bits)
        blocks[name] = value
    return total, blocks


# Strike places in sub-receiver B. Each entry: name, node pair (struck node for
# a '1' bit first), and the delay from the photocurrent bit centre to the
# moment the strike must peak at that place. The sampler's outputs are ports
# of the sub-receiver, so they are reached by their lane-level names.
STRIKE_PLACES = [
    ("tia_input", ("in_b", None), 0.0),
    ("pa2_collector", ("xlane.xsrb.xpa2.chn", "xlane.xsrb.xpa2.chp"), 25e-12),
    ("sampler_output", ("xlane.eb_p", "xlane.eb_n"), None),
]
STRIKE_PEAK = 9.24e-12  # tau_a*tau_b/(tau_a-tau_b)*ln(tau_a/tau_b)


def plan_strikes(sent, t_start, charge=STRIKE_Q):
    """Pick the struck bits and nodes; return (plan, strike sources).

    The TIA input is struck on a '1' bit, drawing current against the
    photocurrent. The others are struck at the node that is high for that
    bit, which the run checks afterwards.
    """
    plan, sources = [], []
    bit = 48
    for name, (node_one, node_zero), delay in STRIKE_PLACES:
        if name == "tia_input":
            while sent[bit] != 1:
                bit += 1
        if name == "sampler_output" and bit % 2:
            bit += 1
        value = int(sent[bit])
        node = node_one if value == 1 or node_zero is None else node_zero
        other = None if node_zero is None else (node_zero if node == node_one else node_one)
        centre = t_start + (bit + 0.5) * UI
        if delay is None:
            # third latch: hold phase begins one clock period after the
            # sampling edge of this even bit
            onset = centre + DATA_PHASE + CLOCK_PERIOD + 5e-12
        else:
            onset = centre + delay - STRIKE_PEAK
        times, values = strike_pwl(charge, onset)
        sources.append((node, times, values))
        plan.append({"place": name, "bit": bit, "value": value, "node": node, "other": other,
                     "onset": onset})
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

    prefix_p = ("xlane.eb_p", "xlane.ob_p")
    prefix_n = ("xlane.eb_n", "xlane.ob_n")
    read, serial = decisions(data, prefix_p, prefix_n, "v(xlane.xsrb.ckp)", "v(xlane.xsrb.ckn)", t_settle)
    start = int(np.floor((read[0] - t_start) / UI))
    _, _, latency = bits.compare(sent[start:], serial[:40], 24)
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
        print(f"{item['place']}: bit {item['bit']}, node {item['node']}, upset bits {upset}, "
              f"recovery {recovery} UI", file=sys.stderr)
        print(f"upsets_{item['place']} = {upset}")
        print(f"recovery_{item['place']}_ui = {recovery}")

    print(f"voted_errors = {voted_errors}")
    print(f"bits = {voted_bits}")
    print(f"upset_places = {places}")
    print(f"charge_fc = {STRIKE_Q * 1e15:.1f}")
    print(f"recovery_ui = {worst}")


def clk2_loads(full=True):
    """The eight deserialisers and the word divider on the lanes and clk2.

    They take their vdd through their own probe, so the lane books their
    energy with clk2 loaded as on chip.
    """
    lines = ["vprobe_vdd_des cvdd vdd_des dc 0",
             "xwdiv clk2 rst word_clk load vdd_des cgnd word_divider"]
    for k in range(8):
        outputs = " ".join(f"q{k}_{b}" for b in range(16))
        lines.append(f"xdes{k} lane{k} clk2 rst {outputs} word_clk load vdd_des cgnd deser16")
    return lines


def main():
    args = parse()
    header, netlist, folder, corner = bench.setup(CELLS, args.corner, args.rundir)
    vcc, vdd = bench.corner_supplies(header)
    print(f"lane bench at {corner}: vcc {vcc} V, vdd {vdd} V, {'strike run' if args.strike else 'PRBS7 run'}",
          file=sys.stderr)

    n_bits = args.bits or (176 if args.strike else 336)
    sent = prbs.prbs7(n_bits, seed=0x7F)
    t_start = 0.3e-9
    t_stop = t_start + n_bits * UI
    t_settle = 3.5e-9

    strikes = []
    struck = []
    if args.strike:
        struck, strikes = plan_strikes(sent, t_start)

    deser_loads = clk2_loads()
    extra = [item["other"] for item in struck if item["other"]]
    vectors = write_deck(folder, header, netlist, sent, t_start, t_stop, vcc, vdd, args.code, strikes,
                         deser_loads, extra)

    # Start every node from its block's own operating point
    i_one, i_zero = levels(TOTAL_UAPP, EXTINCTION_DB)
    boundary = operating.lane_boundary(vcc, vdd, args.code, 0.5 * (i_one + i_zero))
    nodesets = operating.lane_nodesets(folder, header, netlist, vcc, vdd, boundary)
    deck = folder / "lane_run.sp"
    deck.write_text(deck.read_text().replace(".options method=gear", "\n".join(nodesets) + "\n.options method=gear", 1))
    print(f"running ngspice on {n_bits} bits, {t_stop * 1e9:.2f} ns", file=sys.stderr)
    bench.run_ngspice(folder, "lane_run.sp")
    data = waves.read_wrdata(folder / "lane.dat", ["time"] + vectors)

    # lanes at the clk2 edges
    edges, lanes, setup, hold = capture_lanes(data, vdd, t_settle)
    errors, compared, latency, start = compare_lanes(sent, edges, lanes, t_start)
    print(f"lanes: {len(edges)} clk2 edges, latency {latency} bits from sent bit {start}", file=sys.stderr)

    if args.strike:
        report_strikes(data, sent, struck, t_start, t_settle, errors, compared)
        return 0

    total, blocks = lane_energy(data, vcc, vdd, t_settle, t_stop, int(round((t_stop - t_settle) / UI)))

    print(f"bit_errors = {errors}")
    print(f"bits = {compared}")
    print(f"input_uapp = {TOTAL_UAPP}")
    print(f"baud_gbd = {1e-9 / UI:.3f}")
    print(f"energy_pj_per_bit = {total:.3f}")
    for name, value in blocks.items():
        print(f"energy_{name}_pj_per_bit = {value:.3f}")
    print(f"clk2_setup_ps = {setup * 1e12:.1f}")
    print(f"clk2_hold_ps = {hold * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ValueError, FileNotFoundError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)

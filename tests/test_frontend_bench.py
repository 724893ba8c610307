"""Front-end bench measurements"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import frontend  # noqa: E402
from mazlib import MeasurementError, hbt  # noqa: E402
from mazlib import bench, operating, soa  # noqa: E402
from mazlib.bench import BenchError  # noqa: E402


# Echoed values

def test_tagged_values_reads_echo_lines():
    log = "noise\n@@ midband_ohm 19413\n@@ onoise_rms 1.6e-2\nother = 3\n"
    assert frontend.tagged_values(log) == {"midband_ohm": 19413.0, "onoise_rms": 0.016}


def test_tagged_values_rejects_garbled_value():
    with pytest.raises(MeasurementError):
        frontend.tagged_values("@@ midband_ohm nan-ish\n")


def test_require_reports_missing_name():
    with pytest.raises(MeasurementError, match="onoise_rms"):
        frontend.require({"midband_ohm": 1.0}, ["midband_ohm", "onoise_rms"])


def test_require_rejects_nan():
    with pytest.raises(MeasurementError):
        frontend.require({"residual": math.nan}, ["residual"])


# Noise shares

NOISE_LOG = """
onoise_total = 2.000000e-02
onoise_total_q.xtia.xq1.qnpn13g2 = 1.200000e-02
onoise_total_q.xtia.xq1.qnpn13g2_rb = 1.000000e-02
onoise_total_n.xtia.xrf.nr1 = 6.000000e-03
onoise_total_n.xtia.xrf.nr1_body thermal noise = 5.000000e-03
onoise_total_q.xpa1.xq1.qnpn13g2 = 4.000000e-03
onoise_total_q.xpa1.xq2.qnpn13g2 = 2.000000e-03
onoise_total_q.xpa2.xq1.qnpn13g2 = 8.000000e-03
"""


def test_noise_shares_sum_whole_devices_by_group():
    shares = frontend.noise_shares(NOISE_LOG, 0.02)
    assert shares["input_device"] == pytest.approx(0.36)
    assert shares["feedback"] == pytest.approx(0.09)
    assert shares["pa1"] == pytest.approx(0.05)


def test_noise_shares_order_of_lines_does_not_matter():
    lines = NOISE_LOG.strip().splitlines()
    shares = frontend.noise_shares("\n".join(reversed(lines)), 0.02)
    assert shares["input_device"] == pytest.approx(0.36)
    assert shares["pa1"] == pytest.approx(0.05)


def test_noise_shares_without_devices_fails():
    with pytest.raises(MeasurementError):
        frontend.noise_shares("onoise_total = 2e-2\n", 0.02)


# Corner supplies

def test_corner_supplies_from_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCC", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* slow_hot\n.temp 125\n.param vdd=1.14\n.param vcc = 2.375\n")
    assert bench.corner_supplies(header) == (2.375, 1.14)


def test_corner_supplies_missing_vcc_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCC", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(BenchError):
        bench.corner_supplies(header)


# Deck lines

def deck_lines(load=True):
    return frontend.front_end_lines("header.spice", "cells.spice", 2.5, 1.2, ["iph vcc anode dc 2.8e-05"],
                                    frontend.static_clock(2.5), load=load)


def cells_text():
    return "\n".join((bench.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in frontend.CELLS)


def test_deck_holds_two_threshold_dacs_and_no_ideal_sinks():
    lines = deck_lines()
    dacs = [inst for inst in operating.read_top_instances("\n".join(lines)) if inst.cell == "threshold_dac"]
    assert [inst.name for inst in dacs] == ["xdace", "xdaco"]
    assert not [line for line in lines if line.lower().startswith(("i", "g")) and
                any(pin in line.split()[1:3] for pin in ("dep", "den", "dop", "don"))]
    assert not [line for line in lines if line.lower().startswith("isink")]
    print("deck lines: xdace and xdaco present, no current source on a DAC pin")


def test_dacs_are_wired_as_in_the_subreceiver():
    rename = {"vdd_dac": "vdd", "gnd": "0"}
    subreceiver = {inst.name: inst for inst in operating.read_top_instances(
        "\n".join(line for line in (bench.ROOT / "circuits" / "subreceiver.sp").read_text().splitlines()
                  if line.split()[:1] in (["xdace"], ["xdaco"])))}
    deck = {inst.name: inst for inst in operating.read_top_instances("\n".join(deck_lines()))}
    for name in ("xdace", "xdaco"):
        assert deck[name].nodes == [rename.get(node, node) for node in subreceiver[name].nodes]


def test_code_pins_driven_through_1k_at_code_64():
    lines = frontend.code_lines(64)
    assert len(lines) == 14
    high = sorted(line.split()[2] for line in lines if line.split()[1] == "vdd")
    assert high == ["ce6", "co6"]
    assert all(line.split()[3] == "1k" for line in lines)


def test_loop_solve_deck_has_no_load_and_no_unloaded_branch():
    lines = deck_lines(load=False)
    cells = {inst.cell for inst in operating.read_top_instances("\n".join(lines))}
    assert not cells & {"sampler", "sampler_ms", "threshold_dac"}
    assert not [line for line in lines if line.startswith("ibias_") and line.split()[2] not in
                ("b_tia", "b_pa1", "b_pa2", "b_ofs")]
    assert f".include {frontend.START_FILE}" not in lines


def test_samplers_take_pa2_swapped_as_in_the_subreceiver():
    subreceiver = operating.read_subckts((bench.ROOT / "circuits" / "subreceiver.sp").read_text())["subreceiver"]
    reference = {inst.name: inst for inst in subreceiver.instances}
    deck = {inst.name: inst for inst in operating.read_top_instances("\n".join(deck_lines()))}
    for name in ("xse", "xso"):
        assert deck[name].nodes[:2] == reference[name].nodes[:2] == ["smn", "smp"], name
        assert deck[name].nodes[2:6] == reference[name].nodes[2:6], name
    assert frontend.sampler_inputs(list(deck.values())) == {"even": ("smn", "smp"), "odd": ("smn", "smp")}
    print("deck lines: both samplers take smn, smp")


def test_sampler_inputs_without_a_sampler_fails():
    top = [inst for inst in operating.read_top_instances("\n".join(deck_lines())) if inst.name != "xso"]
    with pytest.raises(MeasurementError, match="xso"):
        frontend.sampler_inputs(top)


# Tails and sinks

def deck_tails():
    top = operating.read_top_instances("\n".join(deck_lines()))
    return frontend.tail_devices(operating.read_subckts(cells_text()), top)


def test_every_tail_and_sink_is_read():
    names = [device for device, _, _ in deck_tails()]
    expected = ["xtia.xqt2", "xtia.xqt4"]
    expected += [f"{pa}.{tail}" for pa in ("xpa1", "xpa2") for tail in ("xqt1", "xqt2", "xqt5", "xqt6")]
    expected += ["xse.xms.xfront.xqsp", "xse.xms.xfront.xqsn", "xse.xms.xfront.xmaster.xqtail",
                 "xse.xms.xslave.xqtail", "xse.xretime.xqtail",
                 "xso.xfront.xqsp", "xso.xfront.xqsn", "xso.xfront.xmaster.xqtail", "xso.xslave.xqtail"]
    segments = [f"xc{bit}" for bit in range(4)] + [f"xs{unit}" for unit in range(1, 8)] + ["xcfix"]
    expected += [f"{dac}.{segment}.xqsink" for dac in ("xdace", "xdaco") for segment in segments]
    assert sorted(names) == sorted(expected)
    assert not [name for name in names if name.endswith((".xqref", ".xqhelp"))]
    print(f"tails: {len(names)} tails and sinks read")


def test_tail_nets_follow_ports_and_inner_nodes():
    tails = {device: (collector, emitter) for device, collector, emitter in deck_tails()}
    assert tails["xtia.xqt2"] == ("xtia.fb", "xtia.et2")
    assert tails["xse.xms.xfront.xqsp"] == ("dep", "xse.xms.xfront.esp")
    assert tails["xso.xfront.xqsn"] == ("don", "xso.xfront.esn")
    assert tails["xdaco.xcfix.xqsink"] == ("xdaco.xcfix.c", "xdaco.xcfix.e")


def test_smallest_picks_the_least_in_either_order():
    assert frontend.smallest({"a": 0.52, "b": 0.31, "c": 0.61}) == ("b", 0.31)
    assert frontend.smallest({"c": 0.61, "b": 0.31, "a": 0.52}) == ("b", 0.31)
    assert frontend.smallest({"a": 0.31, "b": 0.52}) == ("a", 0.31)
    with pytest.raises(MeasurementError):
        frontend.smallest({})


def soa_lines(devices, over=None):
    """An op run's SOA readout: every device conducting at 1.0 V, each of over at its VCE with ngspice's line."""
    over = over or {}
    lines = []
    for index, device in enumerate(devices):
        vce = over.get(device.path, 1.0)
        values = dict(points=1, on=1, it=1e-4, vce=vce, vce_on=vce, vbe=0.85, vbe_on=0.85, vbc=vce - 0.85,
                      vbc_on=vce - 0.85, vb=1.5, fwd=0.85, t_vce=0)
        lines.append(f"@@soa {index} {device.path}")
        lines += [f"soa{index}_{field} = {values[field]:.12e}" for field in soa.FIELDS]
        if device.path in over:
            lines.append(f"Instance: q.{device.path}.qnpn13g2 Model: {device.path}:npn13g2_nx_vbic |Vce|={vce:g} "
                         f"has exceeded Vce_max=1.6")
    return lines


def op_log(tails, vce, residual, over=None):
    lines = [f"@@ vce.{device} {vce.get(device, 0.6)}" for device, _, _ in tails]
    lines += [f"@@ current.{block} -0.001" for block in frontend.BLOCKS]
    lines += [f"@@ sampler.{side} {residual}" for side in frontend.SAMPLERS]
    top = operating.read_top_instances("\n".join(deck_lines()))
    lines += soa_lines(hbt.npn_devices(operating.read_subckts(cells_text()), top, top_cell="subreceiver"), over)
    return "\n".join(lines) + "\n"


def run_op_with(tmp_path, monkeypatch, capsys, vce, residual=-0.0009, drop=None, over=None):
    (tmp_path / "cells.spice").write_text(cells_text())
    tails = deck_tails()
    log = op_log(tails, vce, residual, over)
    if drop:
        log = "\n".join(line for line in log.splitlines() if drop not in line)
    monkeypatch.setattr(frontend, "run_started", lambda *args, **kwargs: log)
    frontend.run_op("header.spice", tmp_path / "cells.spice", tmp_path, 2.5, 1.2, 27)
    return capsys.readouterr()


def test_op_prints_the_least_vce_and_its_device(tmp_path, monkeypatch, capsys):
    out = run_op_with(tmp_path, monkeypatch, capsys, {"xdace.xs3.xqsink": 0.318, "xse.xms.xfront.xqsn": 0.41})
    assert "tail_vce_min_v = 0.3180" in out.out
    assert "xdace.xs3.xqsink" in out.err
    assert "residual_mv = 0.900" in out.out
    out = run_op_with(tmp_path, monkeypatch, capsys, {"xdace.xs3.xqsink": 0.41, "xse.xms.xfront.xqsn": 0.318})
    assert "tail_vce_min_v = 0.3180" in out.out
    assert "xse.xms.xfront.xqsn" in out.err
    print("op: least VCE found in both orders")


def test_op_prints_each_sampler_residual_once(tmp_path, monkeypatch, capsys):
    out = run_op_with(tmp_path, monkeypatch, capsys, {}, residual=0.0021)
    assert out.err.count("even sampler input") == 1 and out.err.count("odd sampler input") == 1
    assert out.out.count("residual_mv") == 1 and "residual_mv = 2.100" in out.out


def test_op_with_a_missing_tail_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError, match="xdaco.xcfix.xqsink"):
        run_op_with(tmp_path, monkeypatch, capsys, {}, drop="xdaco.xcfix.xqsink")


def test_op_counts_devices_over_the_card_limit(tmp_path, monkeypatch, capsys):
    out = run_op_with(tmp_path, monkeypatch, capsys, {})
    assert "soa_devices = 0" in out.out
    over = {"xtia.xq2": 1.91, "xse.xms.xfront.xqinn": 1.86}
    out = run_op_with(tmp_path, monkeypatch, capsys, {}, over=over)
    assert "soa_devices = 2" in out.out
    assert "worst xtia.xq2 vce 1.910 V against 1.6 V" in out.err
    assert "| xse.xms.xfront.xqinn | yes |" in (tmp_path / "op_soa.md").read_text()


def test_op_without_the_soa_readout_or_with_a_hidden_device_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasurementError, match="xtia.xq4"):
        run_op_with(tmp_path, monkeypatch, capsys, {}, drop=" xtia.xq4")
    with pytest.raises(MeasurementError, match="never names"):
        run_op_with(tmp_path, monkeypatch, capsys, {}, over={"xtia.xq4": 1.9}, drop="Instance:")


# Eye photocurrent

def test_eye_photocurrent_has_two_corners_an_edge_into_the_anode(tmp_path):
    bits = [0, 1, 1, 0, 1, 0, 0, 0]
    lines = frontend.photocurrent_lines(tmp_path, bits, 0.5e-9)
    points = [line.split() for line in (tmp_path / "photocurrent.sp").read_text().splitlines()
              if line.startswith("+ ") and len(line.split()) == 3]
    times = [float(word[1]) for word in points]
    currents = [float(word[2]) for word in points]
    edges = sum(1 for a, b in zip(bits, bits[1:]) if a != b) + 1
    assert len(points) == 2 * edges + 2
    i_one, i_zero = frontend.levels(100.0, 6.0, 3)
    assert max(currents) == pytest.approx(i_one * 1e6, rel=1e-4)
    assert min(currents) == pytest.approx(i_zero * 1e6, rel=1e-4)
    assert times[2] - times[1] == pytest.approx(frontend.EDGE_RAMP)
    source = next(line.split() for line in lines if line.startswith("gph"))
    assert source[1:3] == ["vcc", "anode"]
    resistor = next(line.split() for line in lines if line.startswith("rph"))
    capacitor = next(line.split() for line in lines if line.startswith("cph"))
    assert float(resistor[3].rstrip("k")) * 1e3 * float(capacitor[3]) == pytest.approx(5.305e-12, rel=1e-3)


# Start by the lane's rule

def write_deck_and_netlist(folder):
    """Write a deck and its netlist; return the cells, the top instances and the HBTs."""
    (folder / "cells.spice").write_text(cells_text())
    frontend.write_deck(folder, "afe_op.sp", "front-end operating point", deck_lines(), ["op"])
    cells = operating.read_subckts("\n".join([cells_text(), frontend.INPUT_NETWORK.read_text()]))
    top = operating.read_top_instances((folder / "afe_op.sp").read_text())
    return cells, top, operating.npn_instances(cells, top)


def device_levels(devices):
    """Levels that leave some HBTs cut off: bases at 0.8 V, emitters at ground."""
    levels = {}
    for _, (collector, base, emitter) in devices:
        levels.setdefault(collector, 1.6)
        levels[base] = 0.8
        levels[emitter] = 0.0
    return levels


def test_hot_corner_starts_every_hbt_off_with_gmin_stepping(tmp_path, monkeypatch):
    cells, top, devices = write_deck_and_netlist(tmp_path)
    levels = device_levels(devices)
    for path, cell, _, nets in operating.Lane(cells, top).blocks:
        for high, low in operating.state_pairs(cells, cell, f"{path}.", dict(zip(cells[cell].ports, nets))):
            levels[high], levels[low] = 1.6, 1.35
    holds = operating.latch_holds(cells, top, levels)
    assert holds
    monkeypatch.setattr(frontend, "start_values", lambda *args: dict(levels))
    off = frontend.write_start("header.spice", tmp_path / "cells.spice", tmp_path, "afe_op.sp", 2.375, 1.14, 125)
    text = (tmp_path / frontend.START_FILE).read_text()
    assert len(off) == len(devices)
    assert "alter @q.xdace.xqref.qnpn13g2[off]=1" in text
    assert "alter @q.xdaco.xcfix.xqsink.qnpn13g2[off]=1" in text
    assert "optran 1 1 0 0 10u 0" in text
    assert all(line in text.splitlines() for line in holds)
    print(f"hot start: {len(off)} HBTs off, {len(holds)} latch nodes held, gmin stepping allowed")


def test_cold_corner_starts_cut_off_hbts_off_with_plain_iteration(tmp_path, monkeypatch):
    cells, top, devices = write_deck_and_netlist(tmp_path)
    levels = device_levels(devices)
    expected = operating.cut_off(devices, levels, 2.5, 1.2)
    assert 0 < len(expected) < len(devices)
    monkeypatch.setattr(frontend, "start_values", lambda *args: dict(levels))
    off = frontend.write_start("header.spice", tmp_path / "cells.spice", tmp_path, "afe_op.sp", 2.5, 1.2, 27)
    text = (tmp_path / frontend.START_FILE).read_text()
    assert off == expected
    assert "optran 1 0 0 0 10u 0" in text
    assert ".ic " not in text
    assert f".nodeset v({devices[0][1][1]})=0.8" in text
    print(f"cold start: {len(off)} of {len(devices)} HBTs off, plain iteration only")


def test_klu_start_holds_no_resistor_end_net(tmp_path, monkeypatch):
    cells, top, devices = write_deck_and_netlist(tmp_path)
    levels = device_levels(devices)
    unheld = sorted(levels)[:3]
    monkeypatch.setattr(operating, "resistor_end_nets", lambda *args: unheld)
    monkeypatch.setattr(frontend, "start_values", lambda *args: dict(levels))
    frontend.write_start("header.spice", tmp_path / "cells.spice", tmp_path, "afe_op.sp", 2.5, 1.2, 27, klu=True)
    text = (tmp_path / frontend.START_FILE).read_text()
    assert not [net for net in unheld if f".nodeset v({net})=" in text]
    frontend.write_start("header.spice", tmp_path / "cells.spice", tmp_path, "afe_op.sp", 2.5, 1.2, 27)
    text = (tmp_path / frontend.START_FILE).read_text()
    assert all(f".nodeset v({net})=" in text for net in unheld)
    print(f"klu start: {len(unheld)} resistor-end nets left without a nodeset")

"""Tests of the lane bench's own measurements."""

import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
from mazlib import MeasurementError, bench, hbt, operating, prbs  # noqa: E402


def square(t, period, delay, low=0.0, high=1.2, edge=10e-12):
    """Clock-like waveform with linear edges; rising edges at delay + k*period."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge + 0.5, 0, 1)
    fall = np.clip((phase - period / 2) / edge + 0.5, 0, 1)
    return low + (high - low) * (rise - fall)


def test_crossings_known_times_and_direction():
    t = np.linspace(0, 1e-9, 10001)
    v = square(t, 200e-12, 50e-12)
    rising = lane.crossings(t, v, 0.6, rising=True)
    falling = lane.crossings(t, v, 0.6, rising=False)
    assert rising[0] == pytest.approx(50e-12, abs=0.2e-12)
    assert falling[0] == pytest.approx(150e-12, abs=0.2e-12)
    assert len(rising) == 5 and len(falling) == 5


def synthetic_lanes(sent, ui, lane_delay, clock_delay):
    """Eight CMOS lanes and clk2 as the lane would give them: lane k holds
    serial bits 8j + k, each word one word time after it was sent."""
    t = np.linspace(0, len(sent) * ui, len(sent) * 40 + 1)
    data = {"time": t, "v(clk2)": square(t, 8 * ui, clock_delay)}
    for k in range(8):
        word = sent[k::8]
        index = np.clip(np.floor((t - lane_delay) / (8 * ui)).astype(int) - 1, 0, len(word) - 1)
        data[f"v(lane{k})"] = 1.2 * word[index].astype(float)
    return data


SENT = prbs.prbs7(8 * 60)


def lanes_with_clock(clock_delay):
    """Synthetic lanes changing at 0.1 ns, with clk2 rising clock_delay in."""
    return synthetic_lanes(SENT, lane.UI, 100e-12, clock_delay)


def test_capture_lanes_zero_errors_and_setup_hold():
    sent = SENT
    # clk2 rises 250 ps after the lanes change, at mid-word
    data = lanes_with_clock(350e-12)
    edges, lanes, setup, hold = lane.capture_lanes(data, 1.2, 1e-9)
    errors, compared, _, _ = lane.compare_lanes(sent, edges, lanes, 0.0)
    assert errors == 0 and compared > 200
    assert setup == pytest.approx(250e-12, abs=3e-12)
    assert hold == pytest.approx(250e-12, abs=3e-12)


def test_capture_lanes_sees_a_late_clock():
    # clk2 only 40 ps after the lanes change: setup 40 ps, hold 460 ps
    data = lanes_with_clock(140e-12)
    _, _, setup, hold = lane.capture_lanes(data, 1.2, 1e-9)
    assert setup == pytest.approx(40e-12, abs=3e-12)
    assert hold == pytest.approx(460e-12, abs=3e-12)
    data = lanes_with_clock(560e-12)
    _, _, setup, hold = lane.capture_lanes(data, 1.2, 1e-9)
    assert setup == pytest.approx(460e-12, abs=3e-12)
    assert hold == pytest.approx(40e-12, abs=3e-12)


def test_capture_lanes_swapped_lanes_give_errors():
    sent = SENT
    data = lanes_with_clock(350e-12)
    data["v(lane2)"], data["v(lane3)"] = data["v(lane3)"], data["v(lane2)"]
    edges, lanes, _, _ = lane.capture_lanes(data, 1.2, 1e-9)
    errors, _, _, _ = lane.compare_lanes(sent, edges, lanes, 0.0)
    assert errors > 20


def test_compare_lanes_one_lane_a_word_late_gives_errors():
    sent = SENT
    data = lanes_with_clock(350e-12)
    edges, lanes, _, _ = lane.capture_lanes(data, 1.2, 1e-9)
    lanes[5] = np.concatenate(([0], lanes[5][:-1]))
    errors, _, _, _ = lane.compare_lanes(sent, edges, lanes, 0.0)
    assert errors > 20


def test_capture_lanes_without_clock_fails():
    data = lanes_with_clock(350e-12)
    data["v(clk2)"] = np.zeros_like(data["time"])
    with pytest.raises(bench.BenchError):
        lane.capture_lanes(data, 1.2, 1e-9)
    data = lanes_with_clock(350e-12)
    del data["v(lane5)"]
    with pytest.raises(KeyError):
        lane.capture_lanes(data, 1.2, 1e-9)


def test_strike_pulse_charge_and_peak():
    times, values = lane.strike_pwl(100e-15, 1e-9)
    charge = np.trapezoid(values, times)
    assert charge == pytest.approx(100e-15, rel=0.02)
    assert values.max() == pytest.approx(3.15e-3, rel=0.02)
    assert times[np.argmax(values)] - 1e-9 == pytest.approx(lane.STRIKE_PEAK, abs=1e-12)
    with pytest.raises(ValueError):
        lane.strike_pwl(100e-15, 0.0)


def test_plan_strikes_places_and_spacing():
    sent = prbs.prbs7(lane.STRIKE_BITS, seed=0x7F)
    plan, sources = lane.plan_strikes(sent, 0.3e-9)
    assert [item["place"] for item in plan] == ["tia_input", "pa2_collector", "sampler_output",
                                                "tia_input_injected"]
    assert sent[plan[0]["bit"]] == 1
    assert plan[2]["bit"] % 2 == 0
    assert plan[1]["bit"] - plan[0]["bit"] == lane.STRIKE_SPACING
    assert plan[2]["bit"] - plan[1]["bit"] in (lane.STRIKE_SPACING, lane.STRIKE_SPACING + 1)
    assert all(item["onset"] > 0 for item in plan)
    assert len(sources) == 4


def test_plan_strikes_injects_at_the_tia_input_on_a_zero():
    sent = prbs.prbs7(lane.STRIKE_BITS, seed=0x7F)
    plan, sources = lane.plan_strikes(sent, 0.3e-9)
    last = plan[-1]
    assert last["node"] == "in_b" and last["injected"] and last["value"] == 0
    assert sent[last["bit"]] == 0
    assert last["bit"] - plan[2]["bit"] >= lane.STRIKE_SPACING
    assert [source[3] for source in sources] == [False, False, False, True]
    # room for the recovery window and the decisions' latency
    assert last["bit"] + 14 + 24 <= lane.STRIKE_BITS


def test_strike_sources_draw_or_inject(tmp_path):
    sent = prbs.prbs7(lane.STRIKE_BITS, seed=0x7F)
    times = lane.timing(lane.STRIKE_BITS)
    plan, sources = lane.plan_strikes(sent, times["t_data"])
    lane.write_stimulus(tmp_path, sent, times, 64, sources, ["v(lane0)"], 5e-12, 2.5, 1.2)
    lines = [line.split(" pwl(")[0] for line in (tmp_path / "lane_stimulus.sp").read_text().splitlines()
             if line.startswith("istrike")]
    assert lines[0] == "istrike0 in_b cgnd"
    assert lines[3] == "istrike3 cgnd in_b"
    assert lines[1].endswith(" cgnd") and lines[2].endswith(" cgnd")


def decision_data(bits_sent, change_after):
    """k4 with an edge every clock period from 0.5 ns, and sampler outputs
    holding an even and an odd bit each, changing change_after past each edge."""
    period = lane.CLOCK_PERIOD
    t = np.linspace(0, 0.5e-9 + period * (len(bits_sent) // 2 + 2), 20001)
    data = {"time": t,
            "v(xlane.k4p)": square(t, 2 * period, 0.5e-9, -0.2, 0.2),
            "v(xlane.k4n)": np.zeros_like(t)}
    index = np.clip(np.floor((t - 0.5e-9 - change_after) / period).astype(int), 0, len(bits_sent) // 2 - 1)
    for name, offset in (("eb", 0), ("ob", 1)):
        level = 0.3 * (2.0 * bits_sent[2 * index + offset] - 1.0)
        data[f"v(xlane.{name}_p)"] = level
        data[f"v(xlane.{name}_n)"] = -level
    return data


def test_decisions_read_at_every_first_level_edge():
    sent = prbs.prbs7(80)
    # outputs change 20 ps after an edge, so edge k reads pair k - 1
    data = decision_data(sent, 20e-12)
    read, serial = lane.decisions(data, ("xlane.eb_p", "xlane.ob_p"), ("xlane.eb_n", "xlane.ob_n"),
                                  "v(xlane.k4p)", "v(xlane.k4n)", 0.4e-9)
    assert np.diff(read) == pytest.approx(np.full(len(read) - 1, lane.CLOCK_PERIOD), abs=0.3e-12)
    assert read[0] == pytest.approx(0.5e-9, abs=0.5e-12)
    assert list(serial[2:40]) == list(sent[0:38])
    # changing just before the edges moves every decision one pair on
    early = decision_data(sent, -20e-12)
    _, shifted = lane.decisions(early, ("xlane.eb_p", "xlane.ob_p"), ("xlane.eb_n", "xlane.ob_n"),
                                "v(xlane.k4p)", "v(xlane.k4n)", 0.4e-9)
    assert list(shifted[0:38]) == list(sent[0:38])


def test_decisions_fail_without_their_vectors():
    data = decision_data(prbs.prbs7(40), 20e-12)
    del data["v(xlane.ob_n)"]
    with pytest.raises(MeasurementError):
        lane.decisions(data, ("xlane.eb_p", "xlane.ob_p"), ("xlane.eb_n", "xlane.ob_n"),
                       "v(xlane.k4p)", "v(xlane.k4n)", 0.4e-9)


def test_lane_energy_known_answer():
    t = np.linspace(0, 2e-9, 201)
    data = {"time": t, "i(vboard_vcc)": np.full_like(t, -10e-3), "i(vboard_vdd)": np.full_like(t, -5e-3)}
    for group in lane.PROBES:
        data[f"i(vprobe_{group})"] = np.full_like(t, 0.1e-3)
    data["i(vprobe_vcc_vote)"] = np.full_like(t, 10e-3)
    data["i(vprobe_vdd_des)"] = np.full_like(t, 5e-3)
    total, blocks = lane.lane_energy(data, 2.5, 1.2, 0.0, 1e-9, 16)
    # 25 mW and 6 mW from the boards for 1 ns over 16 bits
    assert total == pytest.approx(31e-3 * 1e-9 / 16 * 1e12, rel=1e-3)
    assert blocks["voters"] == pytest.approx((25e-3 + 0.12e-3) * 1e-9 / 16 * 1e12, rel=1e-3)
    assert blocks["deserialisers_word_divider"] == pytest.approx(6e-3 * 1e-9 / 16 * 1e12, rel=1e-3)


def test_lane_energy_wrong_sign_fails():
    t = np.linspace(0, 2e-9, 201)
    data = {"time": t, "i(vboard_vcc)": np.full_like(t, 10e-3), "i(vboard_vdd)": np.full_like(t, -5e-3)}
    for group in lane.PROBES:
        data[f"i(vprobe_{group})"] = np.full_like(t, 0.1e-3)
    with pytest.raises(ValueError):
        lane.lane_energy(data, 2.5, 1.2, 0.0, 1e-9, 16)


def test_strike_pwl_text_keeps_time_increasing():
    times, values = lane.strike_pwl(100e-15, 8.6263e-9)
    numbers = [float(x) for x in lane.pwl_text(times, values).split()]
    written = np.array(numbers[0::2])
    assert np.all(np.diff(written) > 0)


def test_window_mean_known_answer_and_bounds():
    t = np.linspace(0, 1e-9, 1001)
    v = 2.0 * t / 1e-9
    assert lane.window_mean(t, v, 0.2e-9, 0.6e-9) == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(MeasurementError):
        lane.window_mean(t, v, 0.8e-9, 1.2e-9)


INTEGRATOR = -0.350  # the front-end solve's integrator against its vcc


def start_data(residual_a=1e-3, residual_b=-2e-3, loop_a=0.0, loop_b=0.0, reference_scale=1.0, branch_scale=1.0,
               sag=0.008):
    """A settled-looking run: flat sampler inputs, integrators and bias currents.

    Every on-chip vcc sits sag below the board's, and each integrator
    follows it, off its solved level by loop_a, loop_b or nothing.
    """
    t = np.linspace(0, 40e-9, 4001)
    data = {"time": t}
    for sub, residual, loop in zip("abc", (residual_a, residual_b, 0.0), (loop_a, loop_b, 0.0)):
        data[f"v(xlane.xsr{sub}.smp)"] = np.full_like(t, 1.5 + residual)
        data[f"v(xlane.xsr{sub}.smn)"] = np.full_like(t, 1.5)
        data[f"v(vcc_afe_{sub})"] = np.full_like(t, 2.5 - sag)
        data[f"v(xlane.xsr{sub}.xofs.x)"] = 2.5 - sag + INTEGRATOR + loop * (t < 20.5e-9)
    reference = "@q.xlane.xsra.xtia.xqref.qnpn13g2[ic]"
    divider = "@n.xlane.xdiv1.xmref.nsg13_hv_nmos[ids]"
    branch = "@n.xlane.xbias.xbr3.xmcas.nsg13_hv_pmos[ids]"
    solved = {reference: 49e-6, divider: 50e-6, branch: 50.2e-6}
    # the reference is read before the clock starts at 5 ns, the branch before data at 20 ns
    data[reference] = np.where(t < 5e-9, 49e-6 * reference_scale, 30e-6)
    data[divider] = np.where(t < 5e-9, 50e-6, 41e-6)
    data[branch] = np.where(t < 5e-9, 10e-6, 50.2e-6 * branch_scale)
    return data, solved


WINDOWS = ((4e-9, 4.9e-9), (19e-9, 20e-9))


def settle(data, solved, integrator=INTEGRATOR):
    static, running = WINDOWS
    return lane.settledness(data, static, running, solved, integrator)


def test_settledness_known_answer():
    data, solved = start_data()
    reference, branch, residual, loop = settle(data, solved)
    assert reference == pytest.approx(0.0, abs=1e-9)
    assert branch == pytest.approx(0.0, abs=1e-9)
    assert residual == pytest.approx(2e-3, rel=1e-6)
    assert loop == pytest.approx(0.0, abs=1e-9)


def test_settledness_takes_the_worst_in_either_order():
    data, solved = start_data(residual_a=-7e-3, residual_b=3e-3)
    assert settle(data, solved)[2] == pytest.approx(7e-3, rel=1e-6)
    data, solved = start_data(residual_a=3e-3, residual_b=7e-3)
    assert settle(data, solved)[2] == pytest.approx(7e-3, rel=1e-6)
    data, solved = start_data(loop_a=-6e-3, loop_b=2e-3)
    assert settle(data, solved)[3] == pytest.approx(6e-3, rel=1e-6)
    data, solved = start_data(loop_a=2e-3, loop_b=6e-3)
    assert settle(data, solved)[3] == pytest.approx(6e-3, rel=1e-6)


def test_settledness_sees_low_currents_and_an_unsettled_integrator():
    data, solved = start_data(reference_scale=0.96, branch_scale=1.03, loop_b=8e-3)
    reference, branch, _, loop = settle(data, solved)
    assert reference == pytest.approx(0.04, rel=1e-6)
    assert branch == pytest.approx(0.03, rel=1e-6)
    assert loop == pytest.approx(8e-3, rel=1e-6)
    assert loop > lane.INTEGRATOR_LIMIT


def test_settledness_reads_the_integrator_against_its_own_vcc():
    # a supply sag moves the integrator against ground, not against vcc
    data, solved = start_data(sag=0.011)
    assert settle(data, solved)[3] == pytest.approx(0.0, abs=1e-9)
    # the solve's level with the wrong sign is far off
    assert settle(data, solved, -INTEGRATOR)[3] == pytest.approx(0.7, rel=1e-6)


def test_settledness_fails_without_its_vectors():
    data, solved = start_data()
    del data["@n.xlane.xdiv1.xmref.nsg13_hv_nmos[ids]"]
    with pytest.raises(MeasurementError):
        settle(data, solved)
    data, solved = start_data()
    with pytest.raises(MeasurementError):
        settle(data, {key: value for key, value in solved.items() if ".xbias.xbr" not in key})
    data, solved = start_data()
    with pytest.raises(MeasurementError):
        settle(data, {key: 0.0 for key in solved})
    for name in ("v(xlane.xsrb.xofs.x)", "v(vcc_afe_c)"):
        data, solved = start_data()
        del data[name]
        with pytest.raises(MeasurementError):
            settle(data, solved)
    data, solved = start_data()
    with pytest.raises(MeasurementError):
        settle(data, solved, float("nan"))


def test_sampling_margin_known_answer_and_edge():
    t = np.linspace(0, 4e-9, 40001)
    # data changes every 250 ps at 100 ps + k 250 ps; clock rises every 250 ps at 160 ps + k 250 ps
    data = square(t, 500e-12, 100e-12, -0.2, 0.2, edge=5e-12)
    clock = square(t, 250e-12, 160e-12, -0.2, 0.2, edge=5e-12)
    setup, hold = lane.sampling_margin(t, data, clock, 0.5e-9, sample_rising=True)
    assert setup == pytest.approx(60e-12, abs=2e-12)
    assert hold == pytest.approx(190e-12, abs=2e-12)
    setup, hold = lane.sampling_margin(t, data, clock, 0.5e-9, sample_rising=False)
    assert setup == pytest.approx(185e-12, abs=2e-12)
    assert hold == pytest.approx(65e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        lane.sampling_margin(t, np.full_like(t, 0.2), clock, 0.5e-9)


def test_code_lines_bits():
    lines = lane.code_lines(65)
    assert "rc0_0 one c0_0 1k" in lines and "rc5_6 one c5_6 1k" in lines
    assert "rc2_1 0 c2_1 1k" in lines
    assert len(lines) == 42
    with pytest.raises(ValueError):
        lane.code_lines(128)


def test_code_lines_six_codes_in_sampler_order():
    lines = lane.code_lines([64, 65, 66, 67, 1, 127])
    # sampler 1 at 65 sets bit 0, sampler 0 at 64 does not
    assert "rc0_0 0 c0_0 1k" in lines and "rc1_0 one c1_0 1k" in lines
    assert "rc4_0 one c4_0 1k" in lines and "rc4_6 0 c4_6 1k" in lines
    assert "rc5_6 one c5_6 1k" in lines
    with pytest.raises(ValueError):
        lane.code_lines([64] * 5)
    with pytest.raises(ValueError):
        lane.code_lines([64, 64, 64, -1, 64, 64])


def test_model_eye_reads_the_fit_and_fails_without_it():
    assert lane.model_eye("eye_model_100uapp_mv = 268.03\n") == pytest.approx(0.26803)
    with pytest.raises(MeasurementError):
        lane.model_eye("eye_model_30uapp_mv = 173.02\n")


def test_cost_reads_rusage_and_fails_without_it():
    log = ("Transient iterations = 2000\nTransient timepoints = 1000\n"
           "Transient analysis time = 50.5\n")
    spent = lane.cost(log, 100)
    assert spent["points"] == pytest.approx(10.0)
    assert spent["iterations"] == pytest.approx(20.0)
    assert spent["seconds"] == pytest.approx(0.505)
    with pytest.raises(bench.BenchError):
        lane.cost("Transient timepoints = 1000\n", 100)


def test_model_error_takes_the_worst_sub_receiver():
    assert lane.model_error(0.30, [0.25, 0.30, 0.30]) == pytest.approx(20.0)
    assert lane.model_error(0.20, [0.30, 0.25]) == pytest.approx(100 / 3)
    # the same worst in either order
    assert lane.model_error(0.28, [0.26, 0.30]) == lane.model_error(0.28, [0.30, 0.26])
    with pytest.raises(MeasurementError):
        lane.model_error(0.3, [])
    with pytest.raises(MeasurementError):
        lane.model_error(0.3, [0.0, 0.3])



# HBT collector-emitter voltages at the operating point

DEVICES = [
    hbt.Device("xlane.xsra.xtia.xqh", "tia", ("vcc", "bl", "hx"),
               ("vcc_afe_a", "xlane.xsra.xtia.bl", "xlane.xsra.xtia.hx"), True),
    hbt.Device("xlane.xsra.xtia.xq1", "tia", ("c1", "fb", "e1"),
               ("xlane.xsra.xtia.c1", "xlane.xsra.xtia.fb", "0"), False),
]


def test_terminal_nets_leave_out_ground():
    assert lane.terminal_nets(DEVICES) == ["vcc_afe_a", "xlane.xsra.xtia.c1", "xlane.xsra.xtia.hx"]


def test_write_readout_prints_at_index_zero_and_writes_the_vectors(tmp_path):
    lane.write_readout(tmp_path, ["v(lane0)", "i(vboard_vcc)"], DEVICES, 27, per_line=2)
    text = (tmp_path / "lane_readout.sp").read_text()
    assert ".save v(vcc_afe_a) v(xlane.xsra.xtia.bl)" in text
    assert ".save v(xlane.xsra.xtia.hx) @q.xlane.xsra.xtia.xqh.qnpn13g2[gm]\n" in text
    assert ".save @q.xlane.xsra.xtia.xq1.qnpn13g2[gm]\n" in text
    assert "print v(xlane.xsra.xtia.hx)[0] @q.xlane.xsra.xtia.xqh.qnpn13g2[gm][0]" in text
    assert "let soa_it = abs(@q.xlane.xsra.xtia.xq1.qnpn13g2[gm]) * 2.586" in text
    assert ".options warn=1 maxwarns=2000000" in text
    assert "wrdata lane.dat v(lane0) i(vboard_vcc)" in text
    assert "echo @@soa 1 xlane.xsra.xtia.xq1" in text
    assert "let soa_vce = abs(v(xlane.xsra.xtia.c1) - 0)" in text
    order = [text.index(key) for key in (".control", "print", "wrdata", "set numdgt", "@@soa 0", "rusage", "quit")]
    assert order == sorted(order)


LOG = """No. of Data Rows : 9123
v(vcc_afe_a)[0] = 2.492000e+00
v(xlane.xsra.xtia.c1)[0] = 1.100000e+00
v(xlane.xsra.xtia.hx)[0] = 1.050000e+00
@q.xlane.xsra.xtia.xqh.qnpn13g2[gm][0] = 7.735000e-04
@q.xlane.xsra.xtia.xq1.qnpn13g2[gm][0] = -5.801000e-02
"""


def operating_point(log=LOG):
    return (lane.operating_voltages(log, lane.terminal_nets(DEVICES)), lane.operating_currents(log, DEVICES, 27))


def test_operating_voltages_and_vce_known_answer(capsys):
    voltages, currents = operating_point()
    assert voltages["vcc_afe_a"] == pytest.approx(2.492)
    # gm times kT/q at 27 C, 25.87 mV, in magnitude
    assert currents == {"xlane.xsra.xtia.xqh": pytest.approx(2.001e-5, rel=1e-3),
                        "xlane.xsra.xtia.xq1": pytest.approx(1.5007e-3, rel=1e-3)}
    open_vce, any_vce = lane.report_vce(DEVICES, voltages, currents, 2.5, 1.2)
    assert open_vce == pytest.approx(1.442)
    assert any_vce == pytest.approx(1.442)
    out = capsys.readouterr().out
    assert "hbt_open_base_vce_max_v = 1.4420" in out and "hbt_vce_max_v = 1.4420" in out


def test_vce_worst_in_either_order():
    voltages, currents = operating_point()
    voltages["xlane.xsra.xtia.c1"] = 2.0
    for devices in (DEVICES, DEVICES[::-1]):
        open_vce, any_vce = lane.report_vce(devices, voltages, currents, 2.5, 1.2)
        assert open_vce == pytest.approx(1.442)
        assert any_vce == pytest.approx(2.0)


def test_vce_of_conducting_devices_only(capsys):
    # xq1 at 2.0 V carries 0.5 uA, so the conducting figure is the helper's
    voltages, currents = operating_point()
    voltages["xlane.xsra.xtia.c1"] = 2.0
    currents["xlane.xsra.xtia.xq1"] = 0.5e-6
    for devices in (DEVICES, DEVICES[::-1]):
        open_vce, any_vce = lane.report_vce(devices, voltages, currents, 2.5, 1.2)
        assert any_vce == pytest.approx(1.442)
    assert "largest without current 2.000 V (xlane.xsra.xtia.xq1)" in capsys.readouterr().err
    currents["xlane.xsra.xtia.xqh"] = 0.5e-6
    with pytest.raises(MeasurementError):
        lane.report_vce(DEVICES, voltages, currents, 2.5, 1.2)


def test_operating_voltages_fail_on_a_missing_or_garbled_net():
    nets = lane.terminal_nets(DEVICES)
    with pytest.raises(MeasurementError):
        lane.operating_voltages(LOG.replace("v(xlane.xsra.xtia.hx)[0] = 1.050000e+00\n", ""), nets)
    with pytest.raises(MeasurementError):
        lane.operating_voltages(LOG.replace("1.050000e+00", "1.05x"), nets)
    with pytest.raises(MeasurementError):
        lane.operating_voltages("", nets)


def test_operating_currents_fail_on_a_missing_or_garbled_device():
    with pytest.raises(MeasurementError, match="xlane.xsra.xtia.xq1"):
        lane.operating_currents(LOG.replace("@q.xlane.xsra.xtia.xq1.qnpn13g2[gm][0] = -5.801000e-02\n", ""),
                                DEVICES, 27)
    with pytest.raises(MeasurementError):
        lane.operating_currents(LOG.replace("7.735000e-04", "7.7e-04x"), DEVICES, 27)


def test_lane_hbts_cover_the_lane(tmp_path):
    netlist = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in lane.CELLS)
    path = tmp_path / "cells.sp"
    path.write_text(netlist)
    devices = lane.lane_hbts(path)
    assert len(devices) > 500
    assert any(d.open_base for d in devices) and not all(d.open_base for d in devices)
    assert all(d.path.startswith("xlane.") for d in devices)


def test_read_run_keeps_named_vectors(tmp_path):
    path = tmp_path / "lane.dat"
    path.write_text(" time v(lane0) i(vboard_vcc) vboard_vdd#branch xlane.eb_p\n"
                    " 0 1.0 -0.1 -0.2 0.3\n 1e-12 1.1 -0.1 -0.2 0.4\n")
    data = lane.read_run(path)
    assert data["v(lane0)"][1] == pytest.approx(1.1)
    assert data["i(vboard_vcc)"][0] == pytest.approx(-0.1)
    assert data["i(vboard_vdd)"][0] == pytest.approx(-0.2)
    assert data["v(xlane.eb_p)"][1] == pytest.approx(0.4)
    assert "v(v(lane0))" not in data


def test_energy_corners_match_the_energy_row():
    limits = tomllib.loads((ROOT / "signoff" / "mazvote.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row.get("figure") == "lane.energy_pj_per_bit"]
    assert len(rows) == 1
    assert tuple(rows[0]["corners"]) == lane.ENERGY_CORNERS


def test_lane_asks_its_helpers_for_only_what_it_reads(monkeypatch):
    asked = {}
    monkeypatch.setattr(lane, "start_bench", lambda folder, corner, script, name, arguments=(): asked.update(
        {script: list(arguments)}))
    lane.start_deser(Path("run"), "typical")
    lane.start_model_fit(Path("run"), "typical")
    assert asked["deser.py"] == ["--case", "power_up", "--words", str(lane.DESER_WORDS)]
    assert asked["model_fit.py"] == ["--for-lane"]


def source_points(line):
    """(times, values) of a PWL or behavioural pwl(time, ...) source line."""
    body = line.split("pwl(", 1)[1].rsplit(")", 1)[0].replace(",", " ").split()
    if body[0] == "time":
        body = body[1:]
    values = np.array([float(x) for x in body])
    return values[0::2], values[1::2]


def pulse(t, t_clock, low, high):
    """The clk8p pulse source of earlier revisions: 20 ps edges, 125 ps period, held low before t_clock."""
    phase = np.mod(t - t_clock, 125e-12)
    rise = np.clip(phase / 20e-12, 0, 1)
    fall = np.clip((phase - 62.5e-12) / 20e-12, 0, 1)
    return np.where(t < t_clock, low, low + (high - low) * (rise - fall))


def test_clock_sources_sum_to_the_pulse_and_split_after_data():
    times = lane.timing(336)
    corners = lane.clock_corners(times, 2.5)
    lines = lane.clock_lines(corners, [lane.start_window(corners, times["t_data"])])
    assert [line.split()[0] for line in lines] == ["vclkp", "bclkp", "vclkn", "bclkn"]
    t = np.linspace(0, times["t_stop"], 200001)
    waves = {}
    for line in lines:
        tp, vp = source_points(line)
        waves[line.split()[0]] = np.interp(t, tp, vp)
        if line.startswith("v"):
            assert tp[-1] >= times["t_data"] and tp[-1] < times["t_data"] + 125e-12
        else:
            periods = (tp[1] - times["t_clock"]) / 125e-12
            assert tp[1] >= times["t_data"] and periods == pytest.approx(round(periods), abs=1e-6)
    clkp = waves["vclkp"] + waves["bclkp"]
    clkn = waves["vclkn"] + waves["bclkn"]
    expected = pulse(t, times["t_clock"], 2.0, 2.5)
    assert np.max(np.abs(clkp - expected)) < 1e-6
    assert np.max(np.abs(clkn - (4.5 - expected))) < 1e-6
    # the behavioural part is zero through the start, the PWL part is held after it
    start = t < times["t_data"]
    assert np.max(np.abs(waves["bclkp"][start])) == 0
    late = t > times["t_data"] + 125e-12
    assert np.ptp(waves["vclkp"][late]) == 0 and np.ptp(waves["vclkn"][late]) == 0


def test_clock_without_a_period_after_data_fails():
    times = lane.timing(336)
    corners = lane.clock_corners(times, 2.5)
    with pytest.raises(ValueError):
        lane.start_window(corners, times["t_stop"] + 1e-9)


def test_lane_asks_for_the_deserialiser_bench_s_own_power_up_case():
    import deser
    assert lane.DESER_WORDS == deser.READ_WORDS


def test_retry_ladder_goes_down_from_the_step_asked_for():
    assert lane.retry_ladder(5e-12) == [5e-12, 4e-12, 2e-12]
    assert lane.retry_ladder(4e-12) == [4e-12, 2e-12]
    assert lane.retry_ladder(3e-12) == [3e-12, 2e-12]
    assert lane.retry_ladder(2e-12) == [2e-12]
    with pytest.raises(ValueError):
        lane.retry_ladder(0.0)


def test_strike_run_keeps_breakpoints_around_its_strikes_and_the_prbs_run_only_through_the_start(tmp_path):
    sent = prbs.prbs7(64, seed=0x7F)
    times = lane.timing(64)
    strike = ("in_b",) + lane.strike_pwl(100e-15, 3e-9) + (False,)
    plan = [{"bit": 8, "onset": 3e-9}]
    for strikes, folder in (([], tmp_path / "prbs"), ([strike], tmp_path / "strike")):
        folder.mkdir()
        lane.write_stimulus(folder, sent, times, 64, strikes, ["v(lane0)"], 5e-12, 2.5, 1.2,
                            plan if strikes else ())
        heads = [line.split()[0] for line in (folder / "lane_stimulus.sp").read_text().splitlines() if line]
        assert {"bph_a", "bph_b", "bph_c", "vclkp", "bclkp", "vclkn", "bclkn"} <= set(heads)
        if strikes:
            assert {"vph_a", "vph_b", "vph_c", "istrike0"} <= set(heads)
        else:
            assert not any(head.startswith("vph") for head in heads)


def test_strike_windows_cover_each_strike_from_bit_centre_to_period_start():
    times = lane.timing(lane.STRIKE_BITS)
    sent = prbs.prbs7(lane.STRIKE_BITS, seed=0x7F)
    plan, _ = lane.plan_strikes(sent, times["t_data"])
    t_clock = lane.clock_corners(times, 2.5)[1][0]
    current, clock = lane.strike_windows(plan, times["t_data"], t_clock)
    assert len(current) == len(clock) == 4
    for item, (a, b), (c, d) in zip(plan, current, clock):
        # from a bit centre 2 to 3 bits before the onset to one 16 to 17 bits after it
        for edge in (a, b):
            bits = (edge - times["t_data"]) / lane.UI - 0.5
            assert bits == pytest.approx(round(bits), abs=1e-6)
        assert 2 * lane.UI <= item["onset"] - a <= 3 * lane.UI
        assert 16 * lane.UI <= b - item["onset"] <= 17 * lane.UI
        assert c <= a and d >= b and d - c < b - a + 2 * lane.CLOCK_PERIOD
        for edge in (c, d):
            periods = (edge - t_clock) / lane.CLOCK_PERIOD
            assert periods == pytest.approx(round(periods), abs=1e-6)


def test_strike_stimulus_sums_to_the_wave_of_every_breakpoint(tmp_path):
    sent = prbs.prbs7(lane.STRIKE_BITS, seed=0x7F)
    times = lane.timing(lane.STRIKE_BITS)
    plan, sources = lane.plan_strikes(sent, times["t_data"])
    lane.write_stimulus(tmp_path, sent, times, 64, sources, ["v(lane0)"], 5e-12, 2.5, 1.2, plan)
    lines = {line.split()[0]: line for line in (tmp_path / "lane_stimulus.sp").read_text().splitlines()
             if "pwl(" in line}
    t = np.linspace(0, times["t_stop"], 400001)
    i_one, i_zero = lane.levels(lane.TOTAL_UAPP, lane.EXTINCTION_DB)
    t_pwl, i_pwl = lane.corner_pwl(sent, lane.UI, i_one, i_zero, times["t_data"], lane.EDGE_RAMP)
    for sub in lane.SUBRECEIVERS:
        total = np.interp(t, *source_points(lines[f"vph_{sub}"])) + np.interp(t, *source_points(lines[f"bph_{sub}"]))
        assert np.max(np.abs(total - np.interp(t, t_pwl, i_pwl * 1e6))) < 1e-4
        for name in (f"vph_{sub}", f"bph_{sub}"):
            assert np.all(np.diff(source_points(lines[name])[0]) > 0)
        # breakpoints only near the strikes
        tk, _ = source_points(lines[f"vph_{sub}"])
        assert all(t_k == 0 or any(item["onset"] - 3 * lane.UI <= t_k <= item["onset"] + 17 * lane.UI
                                   for item in plan) for t_k in tk)
    for name in ("vclkp", "bclkp", "vclkn", "bclkn"):
        assert np.all(np.diff(source_points(lines[name])[0]) > 0), f"{name} repeats a time point"
    clkp = np.interp(t, *source_points(lines["vclkp"])) + np.interp(t, *source_points(lines["bclkp"]))
    assert np.max(np.abs(clkp - pulse(t, times["t_clock"], 2.0, 2.5))) < 1e-6


def test_readout_runs_in_ngspice_and_counts_the_case(tmp_path, capsys):
    # The SOA case deck run as the lane runs: its own control block, then lane_readout.sp
    case = (ROOT / "tests" / "cases" / "soa_late.sp").read_text()
    devices = hbt.npn_devices(operating.read_subckts(case), operating.read_top_instances(case),
                              high={"soa_case": ("b5",)}, low={"soa_case": ("b1", "b2", "b3", "b4", "b6")})
    lane.write_readout(tmp_path, ["v(c3)"], devices, 27)
    header = subprocess.run([str(ROOT / "benches" / "corner_header.sh"), "typical"], capture_output=True, text=True,
                            check=True).stdout
    deck = ["* lane readout case", header, case, ".tran 1p 300p 0 5p", ".control", "set num_threads=1",
            "set wr_singlescale", "set wr_vecnames", *operating.off_lines(["xtop.xq4", "xtop.xq6"]), "run", ".endc",
            ".include lane_readout.sp", ".end"]
    (tmp_path / "case.sp").write_text("\n".join(deck) + "\n")
    log = bench.run_ngspice(tmp_path, "case.sp")
    print(f"readout case: {log.count('exceeded')} SOA lines")

    voltages = lane.operating_voltages(log, lane.terminal_nets(devices))
    currents = lane.operating_currents(log, devices, 27)
    assert currents["xtop.xq4"] < 1e-9 and currents["xtop.xq1"] > 1e-5
    open_vce, any_vce = lane.report_vce(devices, voltages, currents, 2.5, 1.2)
    assert open_vce == pytest.approx(1.2, abs=1e-6) and any_vce == pytest.approx(2.5, abs=1e-6)
    assert lane.report_soa(tmp_path, log, devices) == 3
    assert "soa_devices = 3" in capsys.readouterr().out
    assert "| xtop.xq6 | no |" in (tmp_path / "soa_devices.md").read_text()
    assert lane.read_run(tmp_path / "lane.dat")["v(c3)"][-1] == pytest.approx(2.0)

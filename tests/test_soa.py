"""SOA count tests"""

import io
import subprocess
from pathlib import Path

import pytest

from mazlib import MeasurementError, bench, hbt, operating, soa

CASE = Path(__file__).resolve().parent / "cases" / "soa_late.sp"
BASES = {"soa_case": ("b1", "b2", "b3", "b4", "b5", "b6")}


def case_devices():
    text = CASE.read_text()
    return hbt.npn_devices(operating.read_subckts(text), operating.read_top_instances(text), high={}, low=BASES)


def write_deck(folder, options):
    """The case deck with its readout: a 300 ps transient, the given option line.

    xq4 and xq6 start off, because from VBIC's junction guess the
    self-heating node of xq4 returned NaN and gmin stepping had to finish
    the operating point.
    """
    devices = case_devices()
    header = subprocess.run([str(bench.ROOT / "benches" / "corner_header.sh"), "typical"],
                            capture_output=True, text=True, check=True).stdout
    lines = ["* SOA readout case", header, CASE.read_text(), options, ".control", "set num_threads=1",
             "save all " + " ".join(soa.gm_vector(device.path) for device in devices),
             *operating.off_lines(["xtop.xq4", "xtop.xq6"]), "tran 1p 300p 0 5p", *soa.control_lines(devices, 27),
             "quit", ".endc", ".end"]
    (folder / "soa_case.sp").write_text("\n".join(lines) + "\n")
    log = bench.run_ngspice(folder, "soa_case.sp")
    assert "nan" not in log.lower() and "gmin" not in log.lower()
    return log


@pytest.fixture(scope="module")
def run_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("soa")
    print("running the SOA case deck in", folder)
    return write_deck(folder, soa.options_line(case_devices()))


def test_case_counts_the_late_device_and_lists_the_off_one(run_log):
    devices = case_devices()
    findings = soa.measure(run_log, devices)
    by_path = {finding.device.path: finding for finding in findings}
    print({path: (finding.counted, finding.over) for path, finding in by_path.items()})
    assert sorted(by_path) == ["xtop.xq1", "xtop.xq2", "xtop.xq3", "xtop.xq4", "xtop.xq6"]
    assert [by_path[f"xtop.xq{k}"].counted for k in (1, 2, 3, 4, 6)] == [True, True, True, False, False]

    # xq1 and xq2 from the operating point, xq3 only once its collector passes 1.6 V at 110 ps
    assert by_path["xtop.xq1"].over["vce"][1] == 0.0 and by_path["xtop.xq2"].over["vce"][1] == 0.0
    first = by_path["xtop.xq3"].over["vce"][1]
    assert 110e-12 < first <= 120e-12
    assert by_path["xtop.xq3"].reading.t_vce == pytest.approx(120e-12, abs=1e-15)

    # Known values of the readout
    readings = soa.read_readout(run_log, devices)
    assert readings["xtop.xq1"].vce_on == pytest.approx(2.5, abs=1e-6)
    assert readings["xtop.xq2"].vce_on == pytest.approx(2.0, abs=1e-6)
    assert readings["xtop.xq3"].vce_on == pytest.approx(2.0, abs=1e-6)
    assert readings["xtop.xq4"].vce == pytest.approx(2.3, abs=1e-6)
    assert readings["xtop.xq4"].vbc == pytest.approx(2.5, abs=1e-6)
    assert readings["xtop.xq4"].fwd == pytest.approx(-0.2, abs=1e-6)
    assert readings["xtop.xq4"].vce_on == -1 and readings["xtop.xq4"].on == 0
    assert readings["xtop.xq5"].vce_on == pytest.approx(1.2, abs=1e-6)
    assert readings["xtop.xq1"].points == readings["xtop.xq1"].on > 40

    # xq6's collector edges draw microamperes through its junction capacitances, none of it transport current
    assert readings["xtop.xq6"].vce == pytest.approx(2.0, abs=1e-6)
    assert readings["xtop.xq6"].on == 0 and readings["xtop.xq6"].it < 1e-9
    assert readings["xtop.xq1"].it == pytest.approx(1.4e-4, rel=0.3)


def test_report_prints_the_count_and_lists_the_off_device(run_log):
    devices = case_devices()
    findings = soa.measure(run_log, devices)
    out, err = io.StringIO(), io.StringIO()
    assert soa.report(findings, devices, soa.read_readout(run_log, devices), out, err) == 3
    print(err.getvalue())
    assert out.getvalue() == "soa_devices = 3\n"
    assert "worst xtop.xq1 vce 2.500 V against 1.6 V" in err.getvalue()
    listed = [line for line in err.getvalue().splitlines() if "listed" in line]
    assert len(listed) == 2 and "xtop.xq4" in listed[0] and "base b4 (low impedance)" in listed[0]
    assert "xtop.xq6" in listed[1]
    assert "| xtop.xq4 | no |" in soa.table(findings)


def test_default_maxwarns_hides_the_late_device(tmp_path):
    # ngspice's default of 5 warnings a run never names xq3, and the readout sees it
    log = write_deck(tmp_path, ".options warn=1")
    assert "q.xtop.xq3.qnpn13g2" not in log
    with pytest.raises(MeasurementError, match="xtop.xq3.*never names"):
        soa.measure(log, case_devices())


def test_warning_lines_in_either_order(run_log):
    lines = run_log.splitlines()
    warnings = [line for line in lines if soa.soa_like(line)]
    rest = [line for line in lines if not soa.soa_like(line)]
    devices = case_devices()
    forward = soa.measure("\n".join(rest + warnings), devices)
    backward = soa.measure("\n".join(warnings[::-1] + rest), devices[::-1])
    assert [finding.device.path for finding in forward] == [finding.device.path for finding in backward]
    assert [finding.over for finding in forward] == [finding.over for finding in backward]
    assert forward[0].device.path == "xtop.xq1"


def test_worst_in_either_order():
    devices = case_devices()[:2]
    readings = {}
    for device, vce in zip(devices, (1.7, 2.1)):
        readings[device.path] = soa.Reading(10, 10, 1e-3, vce, vce, 0.8, 0.8, 1.0, 1.0, 0.8, 0.8, 0.0)
    warnings = [soa.Exceeded(device.path, "vce", readings[device.path].vce, 1.6, 0.0) for device in devices]
    for order in (devices, devices[::-1]):
        findings = soa.judge(order, readings, warnings[::-1] if order is devices else warnings)
        assert findings[0].device.path == "xtop.xq2" and findings[0].margin() == pytest.approx(0.5)


def test_operating_point_line_without_time():
    line = "Instance: q.xtop.xq4.qnpn13g2 Model: xtop.xq4:npn13g2_nx_vbic |Vce|=2.3 has exceeded Vce_max=1.6"
    assert soa.read_warnings(line) == [soa.Exceeded("xtop.xq4", "vce", 2.3, 1.6, 0.0)]
    line = ("Instance: q.xtop.xq3.qnpn13g2 Model: xtop.xq3:npn13g2_nx_vbic Time: 1.125e-10 |Vbc|=5.2 "
            "has exceeded Vbc_max=5.1")
    assert soa.read_warnings(line) == [soa.Exceeded("xtop.xq3", "vbc", 5.2, 5.1, 1.125e-10)]


@pytest.mark.parametrize("line", [
    "Instance: q.xtop.xq1.qnpn13g2 Model: xtop.xq1:npn13g2_nx_vbic Time: 0 |Vce|=2.5x has exceeded Vce_max=1.6",
    "Instance: q.xtop.xq1.qnpn13g2 Model: xtop.xq1:npn13g2_nx_vbic Time: 0 |Vce|=2.5 has exceeded Vbe_max=1.6",
    "Instance: q.xtop.xq1.qnpn13g2 Model: xtop.xq1:npn13g2_nx_vbic Time: 0 |Vce|=2.5 has exce",
    "Vce has exceeded its limit",
])
def test_garbled_soa_line_fails(run_log, line):
    with pytest.raises(MeasurementError):
        soa.measure(run_log + "\n" + line + "\n", case_devices())


def test_missing_readout_fails(run_log):
    devices = case_devices()
    without_tag = "\n".join(line for line in run_log.splitlines() if line.strip() != "@@soa 2 xtop.xq3")
    with pytest.raises(MeasurementError, match="xtop.xq3"):
        soa.measure(without_tag, devices)
    without_field = "\n".join(line for line in run_log.splitlines() if not line.startswith("soa4_vce_on"))
    with pytest.raises(MeasurementError, match="xtop.xq5 lacks vce_on"):
        soa.measure(without_field, devices)
    with pytest.raises(MeasurementError):
        soa.measure("", devices)
    garbled = run_log.replace("soa0_vce = 2.5", "soa0_vce = x2.5")
    with pytest.raises(MeasurementError):
        soa.measure(garbled, devices)


def test_unknown_device_and_other_limit_fail(run_log):
    devices = case_devices()
    stranger = ("Instance: q.xtop.xq9.qnpn13g2 Model: xtop.xq9:npn13g2_nx_vbic Time: 0 "
                "|Vce|=2.5 has exceeded Vce_max=1.6")
    with pytest.raises(MeasurementError, match="xtop.xq9"):
        soa.measure(run_log + "\n" + stranger + "\n", devices)
    with pytest.raises(MeasurementError, match="xtop.xq1"):
        soa.measure(run_log + "\n" + stranger.replace("xq9", "xq1").replace("Vce_max=1.6", "Vce_max=2.2") + "\n",
                    devices)


def test_readout_that_disagrees_with_ngspice_fails(run_log):
    # A collector and an emitter read from the wrong nets
    devices = case_devices()
    readings = soa.read_readout(run_log, devices)
    readings["xtop.xq2"] = readings["xtop.xq2"]._replace(vce=1.9, vce_on=1.9)
    with pytest.raises(MeasurementError, match="xtop.xq2"):
        soa.judge(devices, readings, soa.read_warnings(run_log))


def test_options_line_covers_devices_times_points():
    devices = case_devices()
    assert soa.options_line(devices) == f".options warn=1 maxwarns={6 * 10**6}"
    with pytest.raises(MeasurementError):
        soa.options_line([])

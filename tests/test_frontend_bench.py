"""Front-end bench measurements"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import frontend  # noqa: E402
from mazlib import MeasurementError  # noqa: E402
from mazlib import bench  # noqa: E402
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

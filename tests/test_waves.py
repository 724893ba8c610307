"""wrdata reader tests."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mazlib import MeasurementError
from mazlib.waves import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
RC_FILE = CASES / "wrdata_rc.txt"


def rc_response(t):
    # Answer of 1k and 1p to a 0 to 1 V ramp from 1 ns to 1.1 ns
    tau, start, ramp = 1e-9, 1e-9, 0.1e-9
    during = (t - start) / ramp - tau / ramp * (1 - np.exp(-(t - start) / tau))
    after = 1 - tau / ramp * (1 - np.exp(-ramp / tau)) * np.exp(-(t - start - ramp) / tau)
    return np.where(t < start, 0.0, np.where(t < start + ramp, during, after))


def rewrite(tmp_path, change):
    # Write a changed copy of the RC file
    lines = RC_FILE.read_text().splitlines()
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_rc_file_matches_circuit():
    data = read_wrdata(RC_FILE)
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    t = data["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(5e-9)
    assert np.max(np.abs(data["v(out)"] - rc_response(t))) < 2e-3
    assert data["v(out)"][-1] == pytest.approx(0.98074, abs=1e-3)

    # Check the source current sign, negative while the source charges c1
    expected = -(data["v(in)"] - data["v(out)"]) / 1e3
    assert np.max(np.abs(data["i(v1)"] - expected)) < 1e-9
    assert data["i(v1)"][-1] < -1e-5


def test_requested_names_and_case():
    data = read_wrdata(RC_FILE, ["V(OUT)"])
    assert set(data) == {"time", "V(OUT)"}
    assert data["V(OUT)"][-1] == pytest.approx(0.98074, abs=1e-3)
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(RC_FILE, ["v(missing)"])


def test_ac_file_gives_complex():
    data = read_wrdata(CASES / "wrdata_ac.txt")
    assert list(data) == ["frequency", "v(out)", "vdb(out)"]
    f = data["frequency"]
    expected = 1 / (1 + 2j * np.pi * f * 1e-9)
    assert np.max(np.abs(data["v(out)"] - expected)) < 1e-6
    assert np.max(np.abs(data["vdb(out)"] - 20 * np.log10(np.abs(expected)))) < 1e-4


def test_fresh_ngspice_run_matches_stored_file(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "wrdata_rc.cir", tmp_path)
    subprocess.run([ngspice, "-b", "wrdata_rc.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    fresh = read_wrdata(tmp_path / "wrdata_rc.txt")
    stored = read_wrdata(RC_FILE)
    assert np.allclose(fresh["v(out)"][-1], stored["v(out)"][-1], rtol=1e-6)
    assert np.max(np.abs(fresh["v(out)"] - rc_response(fresh["time"]))) < 2e-3


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_truncated_file_raises():
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(CASES / "wrdata_rc_garbled.txt")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:], "could not convert"),
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], "columns"),
    (lambda lines: lines[:5] + [lines[5].split()[0] + " nan 0 0"] + lines[6:], "NaN"),
    (lambda lines: lines[:6] + [lines[5]] + lines[6:], "not strictly increasing"),
    (lambda lines: [lines[0]] + list(reversed(lines[1:])), "not strictly increasing"),
    (lambda lines: lines[1:], "numeric"),
    (lambda lines: lines[:2], "data rows"),
    (lambda lines: [], "no vector names"),
    (lambda lines: ["time v(out) time v(in)"] + ["%d 1 %d 2" % (k, k) for k in range(4)], "twice"),
])
def test_garbled_content_raises(tmp_path, change, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(rewrite(tmp_path, change))

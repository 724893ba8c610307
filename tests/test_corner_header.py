"""Corner header tests."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from mazlib import bench

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "corner_header.sh"
LIMITS = ROOT / "signoff" / "mazvote.limits.toml"

def header(corner):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("the kit under PDK_ROOT is needed")
    return subprocess.run([str(SCRIPT), corner], check=True, capture_output=True, text=True).stdout


def sections(text):
    # Map each corner library to the section it loads
    found = {}
    for library, section in re.findall(r"^\.lib \S+/corner(\w+)\.lib (\w+)$", text, re.MULTILINE):
        found.setdefault(library, set()).add(section)
    return found


def values(text):
    temp = float(re.search(r"^\.temp (\S+)$", text, re.MULTILINE).group(1))
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.MULTILINE))
    return temp, float(params["vdd"]), float(params["vcc"])


def locked_corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def test_locked_corners_match_the_limits():
    corners = locked_corners()
    assert [corner["name"] for corner in corners] == list(bench.CORNERS)
    for corner in corners:
        print(f"checking {corner['name']}")
        text = header(corner["name"])
        mos = corner["process"]
        assert sections(text) == {
            "MOSlv": {f"mos_{mos}"}, "MOShv": {f"mos_{mos}"},
            "RES": {f"res_{corner.get('res', 'typ')}"}, "CAP": {f"cap_{corner.get('cap', 'typ')}"},
            "HBT": {f"hbt_{corner.get('hbt', 'typ')}"}, "DIO": {f"dio_{mos}"},
        }
        assert values(text) == (corner["temp"], corner["vdd"], corner["params"]["vcc"])


def test_crossed_corners_stay_out_of_signoff():
    locked = {corner["name"] for corner in locked_corners()}
    assert not locked & set(bench.CROSSED_CORNERS)


@pytest.mark.parametrize("corner, expected, supplies", [
    ("fast_hot_low", {"MOSlv": {"mos_ff"}, "RES": {"res_bcs"}, "CAP": {"cap_bcs"}, "HBT": {"hbt_bcs"},
                      "DIO": {"dio_ff"}}, (125.0, 1.14, 2.375)),
    ("rc_slow_dev_fast", {"MOSlv": {"mos_ff"}, "RES": {"res_wcs"}, "CAP": {"cap_wcs"}, "HBT": {"hbt_bcs"},
                          "DIO": {"dio_ff"}}, (27.0, 1.2, 2.5)),
    ("rc_fast_dev_slow", {"MOSlv": {"mos_ss"}, "RES": {"res_bcs"}, "CAP": {"cap_bcs"}, "HBT": {"hbt_wcs"},
                          "DIO": {"dio_ss"}}, (27.0, 1.2, 2.5)),
])
def test_crossed_corner_sections(corner, expected, supplies):
    text = header(corner)
    found = sections(text)
    for library, section in expected.items():
        assert found[library] == section
    assert found["MOShv"] == found["MOSlv"]
    assert values(text) == supplies


def test_unknown_corner_fails():
    result = subprocess.run([str(SCRIPT), "slow_hot_low"], capture_output=True, text=True)
    assert result.returncode != 0
    with pytest.raises(bench.BenchError):
        bench.setup([], "slow_hot_low", rundir="unused")

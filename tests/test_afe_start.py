"""Front-end power-up deck"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mazlib import bench, operating
from mazlib.photocurrent import levels

DECK = bench.ROOT / "benches" / "afe_start.sp"
JUDGE = bench.ROOT / "benches" / "afe_start_judge.sp"
CASE = Path(__file__).resolve().parent / "cases" / "afe_start_residual.sp"
CELLS = ["input_pad", "tia", "postamp", "offset_loop", "sampler", "threshold_dac", "bias"]


def top_instances():
    return {inst.name: inst for inst in operating.read_top_instances(DECK.read_text())}


def cells():
    return operating.read_subckts("\n".join((bench.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))


# Deck structure

def test_deck_instantiates_every_cell_with_its_ports():
    subckts = cells()
    used = {inst.cell for inst in top_instances().values()}
    assert set(CELLS) - {"sampler"} <= used and {"sampler", "sampler_ms"} <= used
    for inst in top_instances().values():
        if inst.cell in subckts:
            assert len(inst.nodes) == len(subckts[inst.cell].ports), inst.name
    print(f"afe_start: {len(top_instances())} instances, ports match")


def test_samplers_and_dacs_are_wired_as_in_the_subreceiver():
    rename = {"vcc_afe": "vcc", "vcc_smp": "vcc", "gnd": "0"}
    text = (bench.ROOT / "circuits" / "subreceiver.sp").read_text()
    reference = {inst.name: inst for inst in operating.read_subckts(text)["subreceiver"].instances}
    deck = top_instances()
    for name in ("xse", "xso"):
        assert deck[name].nodes == [rename.get(node, node) for node in reference[name].nodes], name
    assert deck["xse"].nodes[:2] == ["smn", "smp"]
    print("afe_start: samplers take smn, smp as in the sub-receiver")


def test_dacs_sit_at_code_64():
    text = DECK.read_text()
    level = {"c0": "0", "c1": "vdd"}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("rcode"):
            driven = {words[1], words[2]} - {"0", "vdd"}
            level[driven.pop()] = "vdd" if "vdd" in words[1:3] else "0"
    for name in ("xdace", "xdaco"):
        pins = top_instances()[name].nodes[:7]
        code = sum(1 << bit for bit, pin in enumerate(pins) if level[pin] == "vdd")
        assert code == 64, name


def test_every_source_starts_from_zero():
    sources = [line.split() for line in DECK.read_text().splitlines()
               if re.match(r"[vi]\w* ", line.lower()) and not line.lower().startswith("vb_")]
    assert len(sources) >= 6
    for words in sources:
        text = " ".join(words).lower()
        assert "pwl(0 0 {ramp}" in text, words[0]
    probes = [line for line in DECK.read_text().splitlines() if line.startswith("vb_")]
    assert len(probes) == 8 and all(line.endswith("dc 0") for line in probes)


def test_photocurrent_is_the_average_of_a_subdiode():
    i_one, i_zero = levels(100.0, 6.0, 3)
    value = re.search(r"\.param photo=([\d.]+)u", DECK.read_text())
    assert float(value[1]) * 1e-6 == pytest.approx(0.5 * (i_one + i_zero), rel=1e-3)


# Judging the residual

def judge(tmp_path, stop="8u", settle="3u", level="0.05", final="0.002", branch="50u"):
    """Run the judge on a residual with known settling; return the figures and the log."""
    text = CASE.read_text()
    for key, value in {"STOP": stop, "JUDGE": str(JUDGE), "SETTLE": settle, "LEVEL": level, "FINAL": final,
                       "BRANCH": branch}.items():
        text = text.replace(key, value)
    (tmp_path / "case.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(settle_us|residual_mv)\s*=\s*(\S+)", log)}
    return figures, log


@pytest.fixture(autouse=True)
def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not installed")


def test_settling_time_and_residual_read(tmp_path):
    figures, log = judge(tmp_path)
    assert "Error" not in log
    assert figures["settle_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["residual_mv"] == pytest.approx(2.0, rel=1e-3)
    print(f"judge: settled at {figures['settle_us']} us, {figures['residual_mv']} mV left")


def test_negative_residual_reads_the_same(tmp_path):
    figures, _ = judge(tmp_path, settle="1.5u", level="-0.05", final="-0.004")
    assert figures["settle_us"] == pytest.approx(1.5, abs=0.02)
    assert figures["residual_mv"] == pytest.approx(4.0, rel=1e-3)


def test_residual_outside_the_window_gives_no_figure(tmp_path):
    figures, log = judge(tmp_path, final="0.02")
    assert not figures
    assert "Error: the residual is not within 10 mV" in log


def test_late_entry_gives_no_figure(tmp_path):
    figures, log = judge(tmp_path, settle="7.5u")
    assert not figures
    assert "Error" in log


def test_dead_bias_branch_gives_no_figure(tmp_path):
    figures, log = judge(tmp_path, branch="0")
    assert not figures
    assert "Error: a bias branch" in log


def test_short_run_gives_no_figure(tmp_path):
    figures, log = judge(tmp_path, stop="9u")
    assert not figures
    assert "Error: the run stopped" in log

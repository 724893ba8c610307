"""Lane operating point tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mazlib import bench, operating

RAW = """Title: op
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(out)\tvoltage
\t1\tv(xblk.mid)\tvoltage
\t2\tp0\tvoltage
\t3\ti(vsupply)\tcurrent
Values:
 0\t1.5
\t0.75
\t2.5
\t-1e-3
"""

CELLS = """
.subckt half a y gnd
xr1 a m gnd rppd w=1u l=1u
xl m y gnd demux2_latch
.ends half
.subckt demux2_latch qp qn gnd
.ends demux2_latch
.subckt core in out vcc gnd ib
xh in out gnd half
xd ib out gnd half
.ends core
"""


def test_raw_known_answer(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    volts = operating.read_raw(path)
    print("read", volts)
    assert volts == {"out": 1.5, "xblk.mid": 0.75, "p0": 2.5}


@pytest.mark.parametrize("text", [
    RAW.replace("Values:\n 0\t1.5\n", "Values:\n 0\tnan\n"),
    RAW.replace("\t-1e-3\n", ""),
    RAW.replace("No. Variables: 4", "No. Variables: x"),
    RAW.split("Values:")[0],
    "",
])
def test_raw_garbled_fails(tmp_path, text):
    path = tmp_path / "op.raw"
    path.write_text(text)
    with pytest.raises(operating.OperatingError):
        operating.read_raw(path)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(operating.OperatingError):
        operating.read_raw(tmp_path / "none.raw")


def test_node_map():
    cells = operating.read_subckts(CELLS)
    top = operating.read_top_instances("xtop pin pout vcc_a cgnd bnet core\n")
    lane = operating.Lane(cells, top)
    print("blocks", lane.blocks)
    assert lane.blocks == [("xtop", "core", [], ["pin", "pout", "vcc_a", "cgnd", "bnet"])]

    # map a block solution to the lane's names
    known = {}
    operating._map({"xblk.m": 1.1, "p0": 2.0, "p2": 0.0, "i": 3.0}, "xtop.xh", ["pin", "pout", "cgnd"], known)
    assert known == {"xtop.xh.m": 1.1, "pin": 2.0}

    # the held latch is set high on qp and low on qn
    pairs = operating.state_pairs(cells, "half", "xblk.", {"a": "p0", "y": "p1", "gnd": "p2"})
    state = operating.state_nodesets(pairs, 2.5)
    assert state == {"xblk.m": 2.5, "p1": 2.5 - operating.LATCH_SWING}


def test_container_expands_nested():
    cells = operating.read_subckts(CELLS + ".subckt lane_core i o vcc gnd\nxc i o vcc gnd inner core\n.ends lane_core\n")
    lane = operating.Lane(cells, operating.read_top_instances("xlane a b vcc_x cgnd lane_core\n"))
    assert [b[0] for b in lane.blocks] == ["xlane.xc"]
    assert lane.blocks[0][3] == ["a", "b", "vcc_x", "cgnd", "xlane.inner"]


def test_resistor_end_nets_and_devices():
    cells = operating.read_subckts(
        ".subckt shift a b gnd\nxr1 a m gnd rppd w=1u l=1u\nxr2 m b gnd rppd w=1u l=1u\n"
        "xq b a gnd gnd npn13G2 Nx=1\n.ends shift\n")
    top = operating.read_top_instances("xs in out cgnd shift\nxc out cgnd cparasitic c=1f\n")

    # only the middle of the two resistors has no other device on it
    assert operating.resistor_end_nets(cells, top) == {"xs.m"}
    assert operating.npn_instances(cells, top) == [("xs.xq", ("out", "in", "cgnd"))]


def test_braced_parameter_with_spaces_keeps_the_cell():
    cells = operating.read_subckts(
        ".subckt tail et rail gnd\nxqt et rail etr gnd npn13G2 Nx={max(1, floor(6*scale + 0.5))}\n"
        "xr etr gnd gnd rppd w=4u l='(r - 17)*4e-6/260'\n.ends tail\n")
    top = operating.read_top_instances("xt a b cgnd tail\n")
    devices = operating.device_instances(cells, top)
    assert [(path, cell) for path, cell, _ in devices] == [("xt.xqt", "npn13g2"), ("xt.xr", "rppd")]
    assert operating.npn_instances(cells, top) == [("xt.xqt", ("a", "b", "xt.etr"))]


def need_ngspice():
    # A missing simulator or kit fails the test, never skips it
    if not os.environ.get("PDK_ROOT") or not shutil.which("ngspice"):
        pytest.fail("ngspice and the kit under PDK_ROOT are needed")


def test_divider_deck_known_answer(tmp_path):
    need_ngspice()
    deck = "\n".join([
        "* divider", "vsupply vsupply 0 dc 2.5", "r1 vsupply mid 1k", "r2 mid 0 3k",
        ".control", "set filetype=ascii", "op", "write tiny.raw", "quit", ".endc", ".end", "",
    ])
    volts = operating.solve_block(tmp_path, "tiny", deck)
    print("solved", volts)
    assert volts["mid"] == pytest.approx(1.875, rel=1e-6)
    assert volts["vsupply"] == pytest.approx(2.5)


def test_operating_point_reached_after_a_singular_first_iteration():
    stepped = "Warning: singular matrix:  check node n1\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    failed = ("Warning: singular matrix:  check node n1\nWarning: Dynamic gmin stepping failed\n"
              "Warning: True gmin stepping failed\nWarning: source stepping failed\n")
    late = "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node n2\n"
    assert operating.operating_point_reached("Doing analysis at TEMP = 27\n")
    assert operating.operating_point_reached(stepped)
    assert not operating.operating_point_reached(failed)
    # a stepping that finished before the last singular matrix does not count
    assert not operating.operating_point_reached(late)


def test_floating_node_solved_by_stepping(tmp_path):
    need_ngspice()
    deck = "\n".join([
        "* floating middle node", "vsupply a 0 dc 1", "c1 a m 1p", "c2 m 0 1p", "r1 a b 1k", "r2 b 0 1k",
        ".control", "set filetype=ascii", "op", "write float.raw", "quit", ".endc", ".end", "",
    ])
    volts = operating.solve_block(tmp_path, "float", deck)
    print("solved", volts)
    assert volts["b"] == pytest.approx(0.5, rel=1e-6)


def test_balanced_pairs_finds_only_balanced_latches():
    text = "\n".join([
        ".subckt demux2_latch dp dn cp cn qp qn vcc gnd rail", "r1 vcc qp 1k", ".ends",
        ".subckt pair a b c d out0p out0n out1p out1n vcc gnd rail",
        "xl1 a b c d out0p out0n vcc gnd rail demux2_latch",
        "xl2 a b c d m1p m1n vcc gnd rail demux2_latch", ".ends", "",
    ])
    cells = operating.read_subckts(text)
    pairs = operating.state_pairs(cells, "pair", "xblk.", {p: f"p{i}" for i, p in enumerate(cells["pair"].ports)})
    assert pairs == [("p4", "p5"), ("xblk.m1p", "xblk.m1n")]
    voltages = {"p4": 2.51, "p5": 2.51, "xblk.m1p": 2.625, "xblk.m1n": 2.39}
    assert operating.balanced_pairs(pairs, voltages) == [("p4", "p5")]
    # the worst pair in either order of the two outputs
    voltages.update({"p4": 2.40, "p5": 2.62, "xblk.m1p": 2.50, "xblk.m1n": 2.52})
    assert operating.balanced_pairs(pairs, voltages) == [("xblk.m1p", "xblk.m1n")]


def test_hot_start_boundary():
    assert not operating.hot_start(27.0)
    assert not operating.hot_start(99.9)
    assert operating.hot_start(100.0)
    assert operating.hot_start(125.0)


LONE_HBT = """* one npn13G2 at fixed terminals
.include {header}
vc c 0 1.25
vb b 0 0.79
xq c b e 0 npn13G2 Nx=10
re e 0 55
.options klu
.control
optran 1 0 0 0 10u 0
{alter}
op
print v(e)
.endc
.end
"""


def lone_hbt(tmp_path, corner, off):
    header = tmp_path / f"{corner}.sp"
    header.write_text(subprocess.run(["bash", str(bench.ROOT / "benches" / "corner_header.sh"), corner],
                                     capture_output=True, text=True, check=True).stdout)
    alter = "alter @q.xq.qnpn13g2[off]=1" if off else ""
    name = f"lone_{corner}_{'off' if off else 'guess'}.sp"
    (tmp_path / name).write_text(LONE_HBT.format(header=header, alter=alter))
    init = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init)
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    found = re.findall(r"^v\(e\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    return float(found[0]) if found else None


def test_lone_hbt_needs_the_hot_start(tmp_path):
    # The reason for hot_start: from VBIC's junction guess the plain
    # iteration fails at slow_hot and converges at typical, and started
    # off it converges at slow_hot.
    need_ngspice()
    assert lone_hbt(tmp_path, "slow_hot", off=False) is None
    typical = lone_hbt(tmp_path, "typical", off=False)
    hot = lone_hbt(tmp_path, "slow_hot", off=True)
    print("emitter at typical", typical, "at slow_hot started off", hot)
    assert typical == pytest.approx(0.022, abs=0.01)
    assert hot == pytest.approx(0.076, abs=0.01)


DEMUX_CELLS = """
.subckt demux2_latch qp qn gnd
.ends demux2_latch
.subckt demux2 d q gnd
xl1 d dn gnd demux2_latch
xl2 q qn gnd demux2_latch
.ends demux2
"""


def test_start_method_below_and_above_the_hot_start():
    devices = [("xa.xq1", ("c", "b1", "e")), ("xa.xq2", ("c", "b2", "e"))]
    levels = {"b1": 0.9, "b2": 0.1, "e": 0.0}
    # cold: only the cut-off device, plain iteration
    assert operating.start_method(devices, levels, 2.5, 1.2, 99.0) == (["xa.xq2"], False)
    # hot: every device, with gmin stepping
    assert operating.start_method(devices, levels, 2.5, 1.2, 125.0) == (["xa.xq1", "xa.xq2"], True)
    assert operating.start_method(devices, levels, 2.5, 1.2, 100.0)[1] is True


def test_latch_holds_hold_decided_latches_only():
    cells = operating.read_subckts(DEMUX_CELLS)
    top = operating.read_top_instances("xd a b cgnd demux2\n")
    levels = {"a": 2.5, "xd.dn": 2.25, "b": 2.40, "xd.qn": 2.41}
    holds = operating.latch_holds(cells, top, levels)
    # the balanced second latch is left free, the first is held as solved
    assert holds == [".ic v(a)=2.5", ".ic v(xd.dn)=2.25"]

    # a latch without a solved level fails
    del levels["xd.dn"]
    with pytest.raises(operating.OperatingError):
        operating.latch_holds(cells, top, levels)


def test_start_lines_cold_and_hot():
    cells = operating.read_subckts(DEMUX_CELLS + ".subckt pair a b gnd\nxq a b gnd gnd npn13G2 Nx=1\n.ends pair\n")
    top = operating.read_top_instances("xd a b cgnd demux2\nxp c d cgnd pair\n")
    levels = {"a": 2.5, "xd.dn": 2.25, "b": 2.40, "xd.qn": 2.41, "c": 2.5, "d": 0.1, "cgnd": 0.0}

    # cold: the cut-off HBT off, plain iteration, no holds
    holds, control, off, stepping = operating.start_lines(cells, top, levels, 2.5, 1.2, 27.0)
    assert (holds, off, stepping) == ([], ["xp.xq"], False)
    assert control == [".control", "alter @q.xp.xq.qnpn13g2[off]=1", "optran 1 0 0 0 10u 0", ".endc"]

    # hot: every HBT off, gmin stepping, the decided latch held
    levels["d"] = 0.9
    holds, control, off, stepping = operating.start_lines(cells, top, levels, 2.5, 1.2, 125.0)
    assert (holds, off, stepping) == ([".ic v(a)=2.5", ".ic v(xd.dn)=2.25"], ["xp.xq"], True)
    assert control[-2] == "optran 1 1 0 0 10u 0"


def test_run_started_fails_on_a_singular_matrix_without_stepping(tmp_path):
    need_ngspice()
    deck = "\n".join([
        "* divider", "vsupply vsupply 0 dc 2.5", "r1 vsupply mid 1k", "r2 mid 0 3k",
        ".control", "op", "print v(mid)", "quit", ".endc", ".end", "",
    ])
    (tmp_path / "good.sp").write_text(deck)
    assert "1.875" in operating.run_started(tmp_path, "good.sp")
    (tmp_path / "lone.sp").write_text(deck.replace("r2 mid 0 3k", "c2 mid 0 1p\nc3 mid lone 1p")
                                      .replace(".control", ".control\noptran 1 0 0 0 10u 0"))
    with pytest.raises(operating.OperatingError, match="singular matrix"):
        operating.run_started(tmp_path, "lone.sp")


# Every HBT of a deck started off

def test_deck_off_lines_name_every_npn():
    cells = ".subckt pair a b e\nxq1 a b e 0 npn13G2 Nx=1\nxq2 b a e 0 npn13G2 Nx=1\nxr a 0 0 rppd w=1u l=1u\n.ends pair\n"
    deck = "* deck\nxp n1 n2 n3 pair\nxf vcc n1 n3 0 npn13G2 Nx=2\n.end\n"
    assert sorted(operating.deck_off_lines(cells, deck)) == [
        "alter @q.xf.qnpn13g2[off]=1", "alter @q.xp.xq1.qnpn13g2[off]=1", "alter @q.xp.xq2.qnpn13g2[off]=1"]


def test_deck_off_lines_take_the_deck_s_own_subcircuits():
    deck = "* deck\n.subckt drv a b\nxq a b 0 0 npn13G2 Nx=1\n.ends drv\nxd n1 n2 drv\n.end\n"
    assert operating.deck_off_lines("", deck) == ["alter @q.xd.xq.qnpn13g2[off]=1"]


def test_deck_off_lines_without_npn_fail():
    with pytest.raises(operating.OperatingError):
        operating.deck_off_lines(".subckt load a\nxr a 0 0 rppd w=1u l=1u\n.ends load\n", "* deck\nxl n1 load\n.end\n")

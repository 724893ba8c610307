"""HBT collector-emitter voltage tests"""

import math

import pytest

from mazlib import MeasurementError, hbt, operating

# A made-up bias reference and follower: the helper's base is the
# current-fed ibias, the reference's and the tail's base the helper's
# emitter line bl, and the follower's base the low-impedance node out.
CELLS = """
.subckt tia out vcc gnd ibias
xqref cref bl eref gnd npn13G2 Nx=1
xrcref ibias cref gnd rppd w=0.5u l=15.9u
xqhelp chelp ibias bl gnd npn13G2 Nx=2
xqfol vcc out fb gnd npn13G2 Nx=2
xqtail fb bl etail gnd npn13G2 Nx=4
.ends tia
.subckt pair a b vcc gnd ib1 ib2
xone a vcc gnd ib1 tia
xtwo b vcc gnd ib2 tia
.ends pair
"""
TOP = "xtop o1 o2 vcc 0 p1 p2 pair\n"
HIGH = {"tia": ("ibias", "bl")}
LOW = {"tia": ("out",)}


def voltages(helper_emitter=0.80, follower_emitter=0.90):
    """Node voltages of both copies; the second copy's helper line and follower sit apart."""
    volts = {}
    for name, shift in (("xtop.xone.", 0.0), ("xtop.xtwo.", 0.10)):
        volts.update({
            f"{name}cref": 1.20, f"{name}bl": helper_emitter - shift, f"{name}eref": 0.10,
            f"{name}chelp": 2.20, f"{name}fb": follower_emitter + shift / 2, f"{name}etail": 0.08,
        })
    volts.update({"o1": 1.70, "o2": 1.70, "p1": 1.65, "p2": 1.55})
    return volts


def devices(text=CELLS, top=TOP, high=HIGH, low=LOW, top_cell=None):
    return hbt.npn_devices(operating.read_subckts(text), operating.read_top_instances(top), top_cell, high, low)


def test_classification():
    found = {device.path: device for device in devices()}
    print("devices", sorted(found))
    assert sorted(found) == sorted(f"xtop.{copy}.{name}" for copy in ("xone", "xtwo")
                                   for name in ("xqref", "xqhelp", "xqfol", "xqtail"))
    for copy in ("xone", "xtwo"):
        assert found[f"xtop.{copy}.xqhelp"].open_base
        assert found[f"xtop.{copy}.xqref"].open_base
        assert found[f"xtop.{copy}.xqtail"].open_base
        assert not found[f"xtop.{copy}.xqfol"].open_base
        assert found[f"xtop.{copy}.xqhelp"].parent == "tia"
    assert found["xtop.xtwo.xqhelp"].nets == ("xtop.xtwo.chelp", "p2", "xtop.xtwo.bl")
    assert found["xtop.xone.xqfol"].nets == ("vcc", "o1", "xtop.xone.fb")


def test_vce_known_answer_and_sign():
    rows = {path: (parent, open_base, vce) for path, parent, open_base, vce
            in hbt.vce_table(devices(), voltages(), 2.5, 1.2)}
    print("rows", rows)
    assert rows["xtop.xone.xqhelp"][2] == pytest.approx(2.20 - 0.80)
    assert rows["xtop.xtwo.xqhelp"][2] == pytest.approx(2.20 - 0.70)
    assert rows["xtop.xone.xqref"][2] == pytest.approx(1.10)
    assert rows["xtop.xone.xqfol"][2] == pytest.approx(2.5 - 0.90)

    # Collector below emitter reads negative, never as a magnitude
    low = hbt.vce_table(devices(), voltages(follower_emitter=2.9), 2.5, 1.2)
    follower = [row for row in low if row[0] == "xtop.xone.xqfol"][0]
    print("follower", follower)
    assert follower[3] == pytest.approx(-0.40)


def test_table_sorted_largest_first():
    table = hbt.vce_table(devices(), voltages(), 2.5, 1.2)
    values = [row[3] for row in table]
    print("values", values)
    assert values == sorted(values, reverse=True)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_worst_of_unequal_values(order):
    table = hbt.vce_table(devices(), voltages(), 2.5, 1.2)
    if order == "reverse":
        table = table[::-1]

    # The follower's 1.60 V is the largest of all, the xtwo helper's 1.50 V of the open bases
    path, vce = hbt.worst(table)
    print(order, "worst", path, vce)
    assert path == "xtop.xone.xqfol" and vce == pytest.approx(1.60)
    path, vce = hbt.worst(table, open_base_only=True)
    print(order, "worst open base", path, vce)
    assert path == "xtop.xtwo.xqhelp" and vce == pytest.approx(1.50)


def test_worst_swapped_copies():
    # The first copy's helper sits higher: the worst moves with it
    volts = voltages()
    volts["xtop.xone.bl"], volts["xtop.xtwo.bl"] = 0.70, 0.80
    path, vce = hbt.worst(hbt.vce_table(devices(), volts, 2.5, 1.2), open_base_only=True)
    print("worst open base", path, vce)
    assert path == "xtop.xone.xqhelp" and vce == pytest.approx(1.50)



# Two copies of one cell, one fed from a net that the level above lists
NESTED = """
.subckt postamp inp inn outp vcc gnd
xq1 midn inp e1 gnd npn13G2 Nx=2
xq2 midp inn e1 gnd npn13G2 Nx=2
xq5 vcc midp outp gnd npn13G2 Nx=1
.ends postamp
.subckt subreceiver in vcc gnd
xpa1 tout tref p1 vcc gnd postamp
xpa2 p1 p1n p2 vcc gnd postamp
xr tout tref gnd rppd w=1u l=38.6u
.ends subreceiver
"""


NESTED_HIGH = {"postamp": ("ibias",), "subreceiver": ("tref",)}
NESTED_LOW = {"postamp": ("inp", "inn", "midn", "midp")}


def test_net_listed_above_the_device():
    # PA1's inn is listed low in its own cell and high a level up: high wins
    found = {device.path: device for device in devices(NESTED, "xsr in vcc 0 subreceiver\n", NESTED_HIGH,
                                                       NESTED_LOW)}
    print({path: device.open_base for path, device in found.items()})
    assert found["xsr.xpa1.xq2"].open_base
    assert found["xsr.xpa1.xq2"].nets[1] == "xsr.tref"
    assert not found["xsr.xpa2.xq2"].open_base
    assert not found["xsr.xpa1.xq1"].open_base
    assert not found["xsr.xpa1.xq5"].open_base


def test_top_cell_judges_the_deck_s_own_nets():
    # A deck that builds the sub-receiver's level itself, as the front-end bench does
    top = "xpa1 tout tref p1 vcc 0 postamp\nxpa2 p1 p1n p2 vcc 0 postamp\n"
    found = {device.path: device for device in devices(NESTED, top, NESTED_HIGH, NESTED_LOW, "subreceiver")}
    assert found["xpa1.xq2"].open_base and not found["xpa2.xq2"].open_base
    found = {device.path: device for device in devices(NESTED, top, NESTED_HIGH, NESTED_LOW)}
    assert not found["xpa1.xq2"].open_base


def test_unlisted_base_net_fails():
    # Without its entry, xq5's base midp is in neither table
    unlisted = {"postamp": ("inp", "inn", "midn")}
    with pytest.raises(MeasurementError, match=r"xsr\.xpa1\.xq5: base net midp of cell postamp"):
        devices(NESTED, "xsr in vcc 0 subreceiver\n", NESTED_HIGH, unlisted)
    assert len(devices(NESTED, "xsr in vcc 0 subreceiver\n", NESTED_HIGH, NESTED_LOW)) == 6


def test_unlisted_follower_base_fails():
    with pytest.raises(MeasurementError, match=r"xtop\.xone\.xqfol: base net out of cell tia"):
        devices(low={})


def test_missing_net_fails():
    volts = voltages()
    del volts["xtop.xtwo.chelp"]
    with pytest.raises(MeasurementError, match="xtop.xtwo.chelp"):
        hbt.vce_table(devices(), volts, 2.5, 1.2)


def test_non_finite_net_fails():
    volts = voltages()
    volts["xtop.xone.fb"] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        hbt.vce_table(devices(), volts, 2.5, 1.2)


def test_no_devices_fails():
    with pytest.raises(MeasurementError):
        hbt.vce_table([], voltages(), 2.5, 1.2)
    with pytest.raises(MeasurementError):
        hbt.worst([])


def test_no_open_base_fails():
    table = [row for row in hbt.vce_table(devices(), voltages(), 2.5, 1.2) if not row[2]]
    with pytest.raises(MeasurementError, match="open-base"):
        hbt.worst(table, open_base_only=True)


def test_port_count_mismatch_fails():
    with pytest.raises(MeasurementError, match="ports"):
        devices(top="xtop o1 o2 vcc 0 p1 pair\n")
    with pytest.raises(MeasurementError, match="ports"):
        devices(text=CELLS.replace("xtwo b vcc gnd ib2 tia", "xtwo b vcc gnd tia"))


def circuit_cells():
    text = "\n".join(path.read_text() for path in (operating.bench.ROOT / "circuits").glob("*.sp"))
    return operating.read_subckts(text)


def test_every_listed_cell_and_net_exists():
    # A cell or net renamed in circuits/ would leave its entry unused
    cells = circuit_cells()
    unused = []
    for table in (hbt.HIGH_IMPEDANCE_BASES, hbt.LOW_IMPEDANCE_BASES):
        for cell, nets in table.items():
            if cell not in cells:
                unused.append(cell)
                continue
            used = set(cells[cell].ports) | {node for inst in cells[cell].instances for node in inst.nodes}
            unused += [f"{cell}.{net}" for net in nets if net not in used]
    print("unused entries", unused)
    assert not unused


def test_no_net_is_listed_both_ways():
    both = [(cell, net) for cell, nets in hbt.HIGH_IMPEDANCE_BASES.items() for net in nets
            if net in hbt.LOW_IMPEDANCE_BASES.get(cell, ())]
    assert not both


def test_every_cell_classifies_alone():
    # Each cell with its ports as the deck's nets, so a port base needs its own entry
    cells = circuit_cells()
    counted = 0
    for name, cell in cells.items():
        counted += len(hbt.npn_devices(cells, [operating.Instance("xdut", list(cell.ports), name, [])]))
    print("devices in cells alone", counted)
    assert counted > 100


def test_lane_classification():
    # Walk the real lane from its top cell, without a simulation
    cells = circuit_cells()
    top = operating.Instance("xlane", list(cells["lane_core"].ports), "lane_core", [])
    found = {device.path: device.open_base for device in hbt.npn_devices(cells, [top])}
    print("open-base devices", sum(found.values()), "of", len(found))
    assert found["xlane.xsra.xpa1.xq2"] and found["xlane.xsra.xpa1.xq1"]
    assert not found["xlane.xsra.xpa2.xq2"]
    assert not found["xlane.xsra.xpa1.xq3"]
    assert found["xlane.xsra.xtia.xqhelp"] and found["xlane.xsra.xtia.xqref"]
    assert found["xlane.xsrb.xpa2.xqt5"] and found["xlane.xve.xqtbuf"]

    # Both TIA followers: the gain stage's 570 ohm and the replica's 1.14 kohm
    assert found["xlane.xsra.xtia.xq2"] and found["xlane.xsrc.xtia.xq4"]
    assert not found["xlane.xsra.xtia.xqc"]

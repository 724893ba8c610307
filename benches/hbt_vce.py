#!/usr/bin/env python3
"""HBT collector-emitter voltages from the lane's block solves, a design run."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from mazlib import MeasurementError, bench, hbt, operating  # noqa: E402
from mazlib.photocurrent import levels  # noqa: E402


def parse():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir", required=True)
    parser.add_argument("--show", type=int, default=12, help="devices listed, largest VCE first")
    return parser.parse_args()


def main():
    args = parse()
    header, netlist, folder, corner = bench.setup(lane.CELLS, args.corner, args.rundir)
    vcc, vdd = bench.corner_supplies(header)
    temperature = bench.corner_temperature(header)
    lane.write_setup(folder, header, netlist)

    # Solve every block alone in its lane context, as the lane's start does
    i_one, i_zero = levels(lane.TOTAL_UAPP, lane.EXTINCTION_DB)
    boundary = operating.lane_boundary(vcc, vdd, 64, 0.5 * (i_one + i_zero), rst=vdd)
    print(f"hbt_vce at {corner}: solving the lane's blocks", file=sys.stderr)
    known, _ = operating.solve_lane_blocks(folder, header, netlist, vcc, vdd, boundary, lane.DECK,
                                           all_off=operating.hot_start(temperature))

    # Measure every npn13G2 of the lane
    text = "\n".join(Path(path).read_text() for path in (
        netlist, bench.ROOT / "circuits" / "subreceiver.sp", bench.ROOT / "circuits" / "lane.sp"))
    cells = operating.read_subckts(text)
    devices = hbt.npn_devices(cells, operating.read_top_instances(lane.DECK.read_text()))
    table = hbt.vce_table(devices, known, vcc, vdd)

    # Largest VCE of each cell's open-base devices and of all its devices
    by_cell = {}
    for path, parent, open_base, vce in table:
        entry = by_cell.setdefault(parent, [None, None])
        if open_base and entry[0] is None:
            entry[0] = (vce, path)
        if entry[1] is None:
            entry[1] = (vce, path)
    for parent, (open_worst, any_worst) in sorted(by_cell.items()):
        open_text = f"open base {open_worst[0]:.3f} V ({open_worst[1]})" if open_worst else "no open base"
        print(f"{parent:18s} {open_text}, all {any_worst[0]:.3f} V ({any_worst[1]})", file=sys.stderr)
    for path, parent, open_base, vce in table[:args.show]:
        print(f"  {vce:.3f} V {'open base' if open_base else '         '} {path}", file=sys.stderr)

    open_path, open_vce = hbt.worst(table, open_base_only=True)
    any_path, any_vce = hbt.worst(table)
    print(f"hbt_open_base_vce_max_v = {open_vce:.4f}")
    print(f"hbt_vce_max_v = {any_vce:.4f}")
    print(f"worst open base {open_path}, worst of all {any_path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, MeasurementError, ValueError, FileNotFoundError) as error:
        print(f"hbt_vce failed: {error}", file=sys.stderr)
        sys.exit(1)

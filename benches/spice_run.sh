#!/usr/bin/env bash
# Run one ngspice deck in its own folder
#
# Usage: spice_run.sh RUNDIR DECK [ngspice args]. Copies the kit's .spiceinit
# (OSDI models for the MOS devices) beside the deck and runs ngspice in batch
# mode there, one thread. Exits non-zero when ngspice fails.
set -euo pipefail
rundir=${1:?usage: spice_run.sh RUNDIR DECK}
deck=${2:?usage: spice_run.sh RUNDIR DECK}
shift 2
export PDK=ihp-sg13g2
mkdir -p "$rundir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$rundir/.spiceinit"
echo "set num_threads=1" >> "$rundir/.spiceinit"
deck=$(realpath "$deck")
cd "$rundir"
ngspice -b "$@" "$deck"

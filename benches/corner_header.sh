#!/usr/bin/env bash
# Corner model header for design runs
#
# Writes the kit's corner libraries, temperature and supplies for one of the
# five corners to stdout, in the same form as the sign-off header, so a deck
# under development can .include it. Sign-off runs use $SIGNOFF_HEADER instead.
set -euo pipefail
corner=${1:?usage: corner_header.sh CORNER}
models=${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  typical)   mos=tt; dev=typ; dio=tt; temp=27;  vdd=1.2;  vcc=2.5 ;;
  slow_hot)  mos=ss; dev=wcs; dio=ss; temp=125; vdd=1.14; vcc=2.375 ;;
  slow_cold) mos=ss; dev=wcs; dio=ss; temp=-40; vdd=1.14; vcc=2.375 ;;
  fast_hot)  mos=ff; dev=bcs; dio=ff; temp=125; vdd=1.26; vcc=2.625 ;;
  fast_cold) mos=ff; dev=bcs; dio=ff; temp=-40; vdd=1.26; vcc=2.625 ;;
  *) echo "corner_header.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac

cat <<HDR
* $corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$dev
.lib $models/cornerCAP.lib cap_$dev
.lib $models/cornerHBT.lib hbt_$dev
.lib $models/cornerDIO.lib dio_$dio
.temp $temp
.param vdd=$vdd
.param vcc=$vcc
HDR

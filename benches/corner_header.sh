#!/usr/bin/env bash
# Corner model header for design runs
#
# Writes the kit's corner libraries, temperature and supplies for one of the
# five locked corners, or one of the three crossed corners kept for design
# runs, to stdout in the same form as the sign-off header, so a deck under
# development can .include it. Sign-off runs use $SIGNOFF_HEADER instead and
# never see the crossed corners.
set -euo pipefail
corner=${1:?usage: corner_header.sh CORNER}
models=${PDK_ROOT:?PDK_ROOT must be set}/ihp-sg13g2/libs.tech/ngspice/models

rc=
case $corner in
  typical)   mos=tt; dev=typ; dio=tt; temp=27;  vdd=1.2;  vcc=2.5 ;;
  slow_hot)  mos=ss; dev=wcs; dio=ss; temp=125; vdd=1.14; vcc=2.375 ;;
  slow_cold) mos=ss; dev=wcs; dio=ss; temp=-40; vdd=1.14; vcc=2.375 ;;
  fast_hot)  mos=ff; dev=bcs; dio=ff; temp=125; vdd=1.26; vcc=2.625 ;;
  fast_cold) mos=ff; dev=bcs; dio=ff; temp=-40; vdd=1.26; vcc=2.625 ;;

  # crossed corners, design runs only
  fast_hot_low)     mos=ff; dev=bcs; dio=ff; temp=125; vdd=1.14; vcc=2.375 ;;
  rc_slow_dev_fast) mos=ff; dev=bcs; dio=ff; rc=wcs; temp=27; vdd=1.2; vcc=2.5 ;;
  rc_fast_dev_slow) mos=ss; dev=wcs; dio=ss; rc=bcs; temp=27; vdd=1.2; vcc=2.5 ;;
  *) echo "corner_header.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac

# Take the passives with the devices unless the corner splits them
rc=${rc:-$dev}

cat <<HDR
* $corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$rc
.lib $models/cornerCAP.lib cap_$rc
.lib $models/cornerHBT.lib hbt_$dev
.lib $models/cornerDIO.lib dio_$dio
.temp $temp
.param vdd=$vdd
.param vcc=$vcc
HDR

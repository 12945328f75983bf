#!/usr/bin/env bash
# usage: run_block.sh DECK [CORNER [POST]]   runs a bench outside signoff, POST a measure module
set -euo pipefail
deck=$(realpath "$1")
corner=${2:-tt}
post=${3:-}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
out="$root/build/blocks/$name/$corner"
mkdir -p "$out"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# mos, hbt, res and cap libraries, supply, temperature
case $corner in
  tt)             mos=mos_tt; hbt=typ; pas=typ; vdd=3.3;  temp=27 ;;
  slow_cold)      mos=mos_ss; hbt=wcs; pas=wcs; vdd=2.97; temp=-20 ;;
  slow_hot)       mos=mos_ss; hbt=wcs; pas=wcs; vdd=2.97; temp=85 ;;
  fast_cold)      mos=mos_ff; hbt=bcs; pas=bcs; vdd=3.63; temp=-20 ;;
  fast_hot)       mos=mos_ff; hbt=bcs; pas=bcs; vdd=3.63; temp=85 ;;
  slow_cold_vmax) mos=mos_ss; hbt=wcs; pas=wcs; vdd=3.63; temp=-20 ;;
  fast_hot_vmin)  mos=mos_ff; hbt=bcs; pas=bcs; vdd=2.97; temp=85 ;;
  slow_rbcs_cold) mos=mos_ss; hbt=wcs; pas=bcs; vdd=2.97; temp=-20 ;;
  slow_rbcs_hot)  mos=mos_ss; hbt=wcs; pas=bcs; vdd=2.97; temp=85 ;;
  fast_rwcs_cold) mos=mos_ff; hbt=bcs; pas=wcs; vdd=3.63; temp=-20 ;;
  fast_rwcs_hot)  mos=mos_ff; hbt=bcs; pas=wcs; vdd=3.63; temp=85 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# osdi models as signoff loads them
for f in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $f"; done > "$out/.spiceinit"

{
  echo "* $name at $corner"
  echo ".lib $models/cornerMOShv.lib $mos"
  echo ".lib $models/cornerRES.lib res_$pas"
  echo ".lib $models/cornerCAP.lib cap_$pas"
  echo ".lib $models/cornerHBT.lib hbt_$hbt"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".option method=gear reltol=1e-4 itl1=500"
  sed -e '1d' \
      -e "s#^\.include \(circuits\|benches\)/#.include $root/\1/#" \
      -e "s|^\.include \.\./circuits/|.include $root/circuits/|" \
      -e "s|^\.include \([a-z0-9_]*\.spice\)$|.include $root/benches/\1|" "$deck"
} > "$out/run.sp"

# a run with an error line or without figures has failed
cd "$out"
ngspice -b run.sp > run.log 2>&1 || { tail -30 run.log >&2; exit 1; }
if grep -qiE '^error|error:|failed!' run.log; then grep -iE '^error|error:|failed!' run.log | head >&2; exit 1; fi
grep -E '^[a-z_0-9]+ = ' run.log > figures.txt || { [ -n "$post" ] || { tail -30 run.log >&2; exit 1; }; }
if [ -n "$post" ]; then (cd "$root" && python3 -m "$post" "$out") >> figures.txt; fi
cat figures.txt

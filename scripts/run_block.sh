#!/usr/bin/env bash
# usage: run_block.sh DECK [CORNER]   runs a block bench outside signoff
set -euo pipefail
deck=$(realpath "$1")
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
out="$root/build/blocks/$name/$corner"
mkdir -p "$out"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  tt)        mos=mos_tt; pas=typ; vdd=3.3;  temp=27 ;;
  slow_cold) mos=mos_ss; pas=wcs; vdd=2.97; temp=-20 ;;
  slow_hot)  mos=mos_ss; pas=wcs; vdd=2.97; temp=85 ;;
  fast_cold) mos=mos_ff; pas=bcs; vdd=3.63; temp=-20 ;;
  fast_hot)  mos=mos_ff; pas=bcs; vdd=3.63; temp=85 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# osdi models as signoff loads them
for f in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $f"; done > "$out/.spiceinit"

{
  echo "* $name at $corner"
  echo ".lib $models/cornerMOShv.lib $mos"
  echo ".lib $models/cornerRES.lib res_$pas"
  echo ".lib $models/cornerCAP.lib cap_$pas"
  echo ".lib $models/cornerHBT.lib hbt_$pas"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  sed -e '1d' -e "s#^\.include \(circuits\|benches\)/#.include $root/\1/#" "$deck"
} > "$out/run.sp"

cd "$out"
ngspice -b run.sp > run.log 2>&1 || { tail -30 run.log >&2; exit 1; }
grep -E '^[a-z_0-9]+ = ' run.log || true

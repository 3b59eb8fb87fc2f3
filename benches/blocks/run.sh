#!/usr/bin/env bash
# Runs one block deck at one corner with plain ngspice, in its own folder under build/blocks.
# usage: benches/blocks/run.sh DECK.sp [tt|slow_cold|fast_hot]
# Decks include netlists from the project root (build/xschem/CELL.spice), as signoff's decks do.
set -euo pipefail
deck=$(realpath "$1")
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
case $corner in
  tt)        mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.2;  temp=27 ;;
  slow_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-40 ;;
  fast_hot)  mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=85 ;;
  *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac
name=$(basename "$deck" .sp)
dir=$root/build/blocks/$name.$corner
mkdir -p "$dir"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for f in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $osdi/$f.osdi"; done
} > "$dir/.spiceinit"
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib $mos"
  echo ".lib $models/cornerRES.lib $res"
  echo ".lib $models/cornerCAP.lib $cap"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$deck" | sed "s|^\.include build/|.include $root/build/|I"
} > "$dir/run.sp"
cd "$dir"
ngspice -b run.sp 2>&1 | tee run.log

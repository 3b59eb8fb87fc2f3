#!/usr/bin/env bash
# Runs one block deck at one corner with plain ngspice, in its own folder under build/blocks.
# usage: benches/blocks/run.sh DECK.sp [tt|slow_cold|fast_hot]
#        benches/blocks/run.sh DECK.sp PROCESS RESCAP VDD TEMP    (a crossing, e.g. ss bcs 1.08 -40)
# PROCESS is tt, ss, ff, sf or fs; RESCAP is typ, wcs or bcs for both resistors and capacitors.
# Decks include netlists from the project root (build/xschem/CELL.spice), as signoff's decks do.
set -euo pipefail
deck=$(realpath "$1")
root=$(cd "$(dirname "$0")/../.." && pwd)
name=$(basename "$deck" .sp)
if [ $# -eq 5 ]; then
  process=$2; rescap=$3; vdd=$4; temp=$5
  case $process in tt|ss|ff|sf|fs) ;; *) echo "run.sh: unknown process $process" >&2; exit 2 ;; esac
  case $rescap in typ|wcs|bcs) ;; *) echo "run.sh: unknown res/cap corner $rescap" >&2; exit 2 ;; esac
  [[ $vdd =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "run.sh: supply $vdd is not a number of volts" >&2; exit 2; }
  [[ $temp =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "run.sh: temperature $temp is not a number of degrees" >&2; exit 2; }
  mos=mos_$process; res=res_$rescap; cap=cap_$rescap
  dir=$root/build/blocks/crossings/${process}_${rescap}_${vdd}V_${temp}C/$name
elif [ $# -le 2 ]; then
  corner=${2:-tt}
  case $corner in
    tt)        mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.2;  temp=27 ;;
    slow_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-40 ;;
    fast_hot)  mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=85 ;;
    *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
  esac
  dir=$root/build/blocks/$name.$corner
else
  echo "usage: run.sh DECK.sp [tt|slow_cold|fast_hot] | run.sh DECK.sp PROCESS RESCAP VDD TEMP" >&2
  exit 2
fi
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

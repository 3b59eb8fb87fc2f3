#!/usr/bin/env bash
# Runs every block's shortest deck and the noise bench's resolution estimate once at each crossing of process,
# passives, supply and temperature that the specification's ranges allow; outside CI (`make crossings`).
# Each run has its own folder under build/blocks/crossings/CROSSING/; at most $JOBS ngspice runs at once.
# usage: benches/blocks/crossings.sh [CROSSING...]    a crossing is PROCESS_RESCAP_VDD_TEMP, e.g. ss_bcs_1.08_-40
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
jobs=${JOBS:-3}

# one deck a block, the shortest that still measures its budget
decks=${DECKS-"bias_op osc_enoff comp_clk mixer ota_gain trim_array tia_startup channels"}

# process, passives, supply and temperature; the locked corners pair ss with wcs and ff with bcs passives
all=(
  ss_wcs_1.08_85      # slow at the low supply, hot
  ff_bcs_1.08_85      # fast at the low supply, hot
  ff_bcs_1.08_-40     # fast at the low supply, cold
  ss_wcs_1.32_-40     # slow at the high supply, cold
  ss_bcs_1.08_-40     # slow_cold's supply and temperature with the passives swapped
  ff_wcs_1.32_85      # fast_hot's supply and temperature with the passives swapped
  sf_typ_1.08_-40 sf_typ_1.08_85 fs_typ_1.08_-40 fs_typ_1.08_85
)
crossings=("${@:-${all[@]}}")

models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

# the noise bench's header and cells, as signoff writes them for a corner
noise_inputs() {
  local process=$1 rescap=$2 vdd=$3 temp=$4 dir=$5 dio=dio_tt hbt=hbt_typ
  case $process in ss|ff) dio=dio_$process ;; esac
  case $rescap in wcs|bcs) hbt=hbt_$rescap ;; esac
  mkdir -p "$dir"
  {
    echo "* crossing at $process, $vdd V, $temp C, res $rescap, cap $rescap"
    echo ".lib $models/cornerMOSlv.lib mos_$process"
    echo ".lib $models/cornerMOShv.lib mos_$process"
    echo ".lib $models/cornerRES.lib res_$rescap"
    echo ".lib $models/cornerCAP.lib cap_$rescap"
    echo ".lib $models/cornerHBT.lib $hbt"
    echo ".lib $models/cornerDIO.lib $dio"
    echo ".include $models/sg13g2_bondpad.lib"
    echo ".option seed=1 method=gear reltol=1e-4"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
  } > "$dir/header.spice"
  cat build/xschem/{bias,osc_lc,comp_clk,mixer,ota_core,ota_cmfb}.spice build/layout/sens_channel.merged.spice \
    > "$dir/cells.spice"
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for f in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $osdi/$f.osdi"; done
  } > "$dir/.spiceinit"
}

one() {
  local crossing=$1 what=$2 process rescap vdd temp dir
  IFS=_ read -r process rescap vdd temp <<< "$crossing"
  dir=build/blocks/crossings/${process}_${rescap}_${vdd}V_${temp}C
  if [ "$what" = noise ]; then
    noise_inputs "$process" "$rescap" "$vdd" "$temp" "$dir/noise"
    SIGNOFF_DIR=$root/$dir/noise SIGNOFF_HEADER=$root/$dir/noise/header.spice \
      SIGNOFF_NETLIST=$root/$dir/noise/cells.spice SIGNOFF_CORNER=$crossing SIGNOFF_PROCESS=$process \
      SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp \
      python3 benches/noise.py > "$dir/noise/figures.log" 2>&1
  else
    benches/blocks/run.sh "benches/blocks/$what.sp" "$process" "$rescap" "$vdd" "$temp" > /dev/null 2>&1
  fi
  echo "$crossing $what: exit $?"
}
export -f one noise_inputs
export root models osdi

for crossing in "${crossings[@]}"; do
  for what in $decks noise; do echo "$crossing $what"; done
done | xargs -P "$jobs" -L 1 bash -c 'one "$0" "$1"'

#!/bin/sh
# Run a block deck at one corner in plain ngspice: run.sh DECK CORNER
set -eu

deck=$1
corner=$2
name=$(basename "$deck" .sp)
root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/blocks/$name/$corner
kit=$PDK_ROOT/sky130A/libs.tech/combined
parasitics=$PDK_ROOT/sky130A/libs.tech/ngspice/parasitics

# corners as in signoff/ebewellbias.limits.toml
case $corner in
  tt)      process=tt; res=nom;  cap=nom;  rescap=res_typical__cap_typical; vdd=1.8;  temp=27;  vneg=-1.5 ;;
  ss_cold) process=ss; res=high; cap=high; rescap=res_high__cap_high;       vdd=1.62; temp=-20; vneg=-1.2 ;;
  ff_hot)  process=ff; res=low;  cap=low;  rescap=res_low__cap_low;         vdd=1.98; temp=105; vneg=-1.8 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

mkdir -p "$out"
{
  head -n 1 "$deck"
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for file in continuous/parameters_fet_$process continuous/parameters_res_$res \
      continuous/parameters_cap_$cap continuous/models_global continuous/models_fet \
      continuous/models_bjt continuous/models_diodes continuous/models_resistors \
      continuous/models_capacitors corners/$process corners/$process/specialized_cells \
      rescap/$rescap rescap/${rescap}__lin; do
    echo ".include $kit/$file.spice"
  done
  echo ".include $parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
  echo ".include $parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn.model.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd vneg=$vneg"
  for cell in bias error_amp gate_driver pass_device divider wells; do
    echo ".include $root/spice/$cell.spice"
  done
  tail -n +2 "$deck"
} > "$out/run.sp"

cd "$out" && ngspice -b run.sp > run.log 2>&1
grep -E '^[a-z_0-9]+ = |^ *[a-z]' run.log | grep -v -E '^(Note|Warning|Using|Circuit|Doing|No\. of|Reference)' || true

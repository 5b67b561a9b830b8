#!/usr/bin/env bash
# ================================================================================================
# run_block.sh: one block bench at one corner
# ================================================================================================
# Usage: scripts/run_block.sh DECK CORNER [RUNDIR]
# CORNER: the lock's typ | slow_cold | fast_hot, or a crossing of the specification's ranges that no
# corner names (outside CI): ss_hot (ss, 3.0 V, 85 C), ff_hot_low (ff, 3.0 V, 85 C), ff_cold (ff, 3.6 V,
# 0 C), ss_cold_bcs (ss, 3.0 V, 0 C, rhigh and MIM bcs), ff_hot_wcs (ff, 3.6 V, 85 C, rhigh and MIM wcs).
set -euo pipefail
deck=$(readlink -f "$1"); corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
run=${3:-$root/build/blocks/$(basename "$deck" .sp)_$corner}
case $corner in
  typ)       mos=mos_tt; res=res_typ; cap=cap_typ; temp=27; vdd=3.3 ;;
  slow_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=0;  vdd=3.0 ;;
  fast_hot)  mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=85; vdd=3.6 ;;
  ss_hot)      mos=mos_ss; res=res_wcs; cap=cap_wcs; temp=85; vdd=3.0 ;;
  ff_hot_low)  mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=85; vdd=3.0 ;;
  ff_cold)     mos=mos_ff; res=res_bcs; cap=cap_bcs; temp=0;  vdd=3.6 ;;
  ss_cold_bcs) mos=mos_ss; res=res_bcs; cap=cap_bcs; temp=0;  vdd=3.0 ;;
  ff_hot_wcs)  mos=mos_ff; res=res_wcs; cap=cap_wcs; temp=85; vdd=3.6 ;;
  *) echo "run_block: unknown corner $corner" >&2; exit 2 ;;
esac
mkdir -p "$run"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
{
  echo "* header for $corner, written by scripts/run_block.sh"
  echo ".lib $models/cornerMOShv.lib $mos"
  echo ".lib $models/cornerRES.lib $res"
  echo ".lib $models/cornerCAP.lib $cap"
  echo ".lib $models/cornerDIO.lib dio_${mos#mos_}"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  for c in $(sed -n 's/^\* *cells: *//p' "$deck"); do
    [ -f "$root/build/spice/$c.spice" ] || { echo "run_block: build/spice/$c.spice missing" >&2; exit 1; }
    echo ".include $root/build/spice/$c.spice"
  done
} > "$run/header.inc"
cat > "$run/.spiceinit" <<INIT
set num_threads=1
set ngbehavior=hsa
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
INIT
cd "$run"
set +e
# relative includes of the deck resolve against the deck's own folder, as signoff resolves them
dir=$(dirname "$deck")
{ head -n 1 "$deck"; echo ".include header.inc"; tail -n +2 "$deck" | grep -v '^\.include header\.inc' \
    | sed -E "s|^(\.include[[:space:]]+)([^/[:space:]][^[:space:]]*)\$|\1$dir/\2|"; } > run.sp
ngspice -b run.sp > run.log 2>&1
rc=$?
set -e
cat run.log
if [ $rc -ne 0 ] || grep -qiE '^\s*error|fatal|simulation\(s\) aborted|singular matrix|timestep too small' run.log; then
  echo "run_block: ngspice failed on $(basename "$deck") at $corner (see $run/run.log)" >&2; exit 1
fi

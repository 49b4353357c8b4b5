#!/usr/bin/env bash
set -euo pipefail
netlist=build/extracted/shbinv_nx1.spice
[ -s "$netlist" ] || { echo "edge_budget: $netlist is missing (run signoff extract)" >&2; exit 1; }
mkdir -p build/budget
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/budget/
# ngspice ignores OMP_NUM_THREADS and runs two threads unless told here
echo "set num_threads=1" >> build/budget/.spiceinit
cp benches/edge_budget.sp build/budget/
cd build/budget
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

# CORNERS
while read -r corner mos hbt res temp vdd; do
  printf '.lib cornerMOSlv.lib %s\n.lib cornerHBT.lib %s\n.lib cornerRES.lib %s\n.temp %s\n.param vdd=%s\n' "$mos" "$hbt" "$res" "$temp" "$vdd" > edge_corner.inc
  start=$(date +%s%N)
  ngspice -b edge_budget.sp > "edge_$corner.log" 2>&1 || { echo "edge_budget: ngspice failed at $corner" >&2; exit 1; }
  end=$(date +%s%N)
  points=$(awk '/^Transient timepoints/ { print $NF }' "edge_$corner.log")
  tphl=$(awk '$1 == "tphl" && $2 == "=" { print $3 }' "edge_$corner.log")
  if [ -z "$points" ] || [ -z "$tphl" ]; then
    echo "edge_budget: no time points or no delay in edge_$corner.log" >&2
    exit 1
  fi
  awk -v c="$corner" -v ns="$((end - start))" -v p="$points" -v d="$tphl" \
    'BEGIN { if (d <= 0) { print "edge_budget: delay not positive at " c > "/dev/stderr"; exit 1 }
             printf "%s wall %.2f s, %d time points, tphl %.1f ps\n", c, ns / 1e9, p, d * 1e12 }'
done <<'CORNERS'
typ mos_tt hbt_typ res_typ 25 1.2
slow mos_ss hbt_wcs res_wcs 125 1.08
CORNERS

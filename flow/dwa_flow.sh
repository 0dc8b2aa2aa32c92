#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
work=$out/orfs
results=$work/results/sky130hd/dwa/base
logs=$work/logs/sky130hd/dwa/base
reports=$work/reports/sky130hd/dwa/base

fail() {
  echo "dwa_flow: $1" >&2
  exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at ORFS"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad yosys klayout magic sta python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# ORFS
# Four threads route the block in about 90 s against 145 s on one, and gave the same
# 6_final.def, byte for byte, as one thread (one run of each). ORFS's make does not take the
# jobs of a parallel make that calls this script: its steps then ran out of order.
rm -rf "$work" "$out/dwa_delays.spice"
mkdir -p "$work"
orfs=(env -u MAKEFLAGS -u MFLAGS make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/dwa_config.mk" DWA_ROOT="$root"
      WORK_HOME="$work" NUM_CORES=4)
"${orfs[@]}" finish > "$out/orfs_finish.log" 2>&1 || fail "ORFS stopped, see $out/orfs_finish.log"
"${orfs[@]}" drc > "$out/orfs_drc.log" 2>&1 || fail "KLayout DRC stopped, see $out/orfs_drc.log"

# MAGIC DRC
(cd "$out" && DWA_GDS=$results/6_final.gds magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/dwa_drc.tcl" \
  > magic_drc.log 2>&1 < /dev/null) || fail "Magic DRC stopped, see $out/magic_drc.log"

# FIGURES
python3 "$root/flow/dwa_violations.py" "$logs/5_2_route.log" "$reports/6_drc.lyrdb" "$out/magic_drc.log"
python3 "$root/flow/dwa_sta.py" "$results" "$out"

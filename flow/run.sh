#!/usr/bin/env bash
# Stock ORFS flow on the coder, then its routed netlist in kit cells
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
results="$work/results/sky130hd/rsd_coder/base"
spice="$work/rsd_coder.spice"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log"; echo "flow failed, see $work/flow.log" >&2; exit 1; }

# gate-level netlist with the kit's port order
KIT_CDL="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl" \
  ODB="$results/6_final.odb" SPICE="$spice" \
  openroad -exit -no_init -threads 1 "$root/flow/write_spice.tcl" > "$work/write_spice.log" 2>&1 \
  || { cat "$work/write_spice.log"; exit 1; }

# benches/harness_power.spice instantiates the coder in this order
expected="binary clk code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] rst_n"
expected+=" sel_a[1] sel_a[2] sel_a[3] sel_a[4] sel_a[5] sel_a[6] sel_a[7] sel_a[8]"
expected+=" sel_b[1] sel_b[2] sel_b[3] sel_b[4] sel_b[5] sel_b[6] sel_b[7] sel_b[8] VSS VDD"
ports="$(awk '/^\.SUBCKT rsd_coder /{on = 1; $1 = $2 = ""; line = $0; next}
  on && /^\+/{$1 = ""; line = line $0; next} on{print line; exit}' "$spice" | xargs)"
if [ "$ports" != "$expected" ]; then
  echo "rsd_coder ports changed: $ports" >&2
  exit 1
fi

# every cell must reach both supplies, or the power deck simulates it unpowered
unpowered="$(awk '/^X/{if (line) print line; line = $0; next} /^\+/{if (line) {sub(/^\+/, ""); line = line $0}; next}
  {if (line) print line; line = ""} END{if (line) print line}' "$spice" | awk '!/ VDD / || !/ VSS /{print $1}')"
if [ -n "$unpowered" ]; then
  echo "rsd_coder cells with a supply pin left open: $unpowered" >&2
  exit 1
fi

times > "$work/times.txt"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/);
  printf "flow CPU time (user plus sys): %.1f s\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt"

#!/usr/bin/env bash
# swaldo controller flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
flow_dir="$root/logic/flow"
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
kit_lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
slow_lib="$kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
fast_lib="$kit_lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
typical_lib="$kit_lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
for file in "$FLOW_HOME/Makefile" "$slow_lib" "$fast_lib" "$typical_lib"; do
    [[ -f $file ]] || fail "missing $file"
done

# Start from the RTL
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/make" "$work/timing" \
    "$work/tmp" "$work/runtime"
mkdir -p "$work/make" "$work/timing" "$work/tmp"
mkdir -m 700 "$work/runtime"
results="$work/results/sky130hd/swaldo_ctrl/base"
reports="$work/reports/sky130hd/swaldo_ctrl/base"
started=$SECONDS

# Keep the tools' scratch files in the work folder
export TMPDIR="$work/tmp" XDG_RUNTIME_DIR="$work/runtime"

# Run one stage of the stock flow
stage() {
    local target=$1 words=$2 scratch=$TMPDIR
    echo "flow: $words"

    # Give yosys the system's short TMPDIR. ABC echoes the path of its script,
    # and without a terminal it breaks an echo longer than about 60 columns,
    # which hides the line that yosys waits for, so a long path hangs it.
    [[ $target == synth ]] && scratch=/tmp
    if ! (cd "$work" && TMPDIR="$scratch" make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
            WORK_HOME="$work" NUM_CORES=2 "$target") > "$work/make/$target.log" 2>&1; then
        tail -n 20 "$work/make/$target.log" >&2
        fail "$target failed, see $work/make/$target.log"
    fi
}

stage synth "synthesising logic/swaldo_ctrl.sv"
stage floorplan "floorplanning"
stage place "placing"
stage cts "building the clock tree and repairing"
stage route "routing"
stage finish "extracting and writing the layout"

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/synth_stat.txt"; do
    [[ -s $file ]] || fail "missing $file"
done

# Run one OpenROAD session on the routed design
session() {
    local name=$1 script=$2 lib=$3
    if ! SWALDO_ODB="$results/6_final.odb" SWALDO_SPEF="$results/6_final.spef" \
            SWALDO_SDC="$flow_dir/constraint.sdc" SWALDO_LIB="$lib" \
            SWALDO_REPORT="$work/timing/$name" \
            openroad -no_init -no_splash -threads 1 -exit "$flow_dir/$script" \
            > "$work/timing/$name.log" 2>&1; then
        tail -n 20 "$work/timing/$name.log" >&2
        fail "$name session failed, see $work/timing/$name.log"
    fi
    if grep -q '^\[ERROR' "$work/timing/$name.log"; then
        fail "$name session reported errors, see $work/timing/$name.log"
    fi
}

# Read one number from a file, or fail
number() {
    local file=$1 pattern=$2 value
    value=$(sed -n -E "s/$pattern/\\1/p" "$file" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no number for /$pattern/ in $file"
    echo "$value"
}

# Read the time that the clock gate's latch borrows at one corner
borrowed() {
    local file=$work/timing/$1.latch value
    [[ -f $file ]] || fail "missing $file"
    grep -q '^Endpoint: ' "$file" || fail "no path into the latch in $file"
    value=$(sed -n -E 's/^actual time borrow +([0-9.]+)$/\1/p' "$file" | sort -g | tail -n 1)
    echo "${value:-0}"
}

# Check one corner's reports
judge() {
    local corner=$1 file
    for file in check electrical gate latch; do
        [[ -f $work/timing/$corner.$file ]] || fail "missing $work/timing/$corner.$file"
    done
    if [[ -s $work/timing/$corner.check ]]; then
        cat "$work/timing/$corner.check" >&2
        fail "the constraints leave gaps at $corner"
    fi
    if [[ -s $work/timing/$corner.electrical ]]; then
        cat "$work/timing/$corner.electrical" >&2
        fail "slew, capacitance or fanout violated at $corner"
    fi
    grep -q 'clock gating setup time' "$work/timing/$corner.gate" \
        && grep -q 'clock gating hold time' "$work/timing/$corner.gate" \
        || fail "the clock gate is not checked at $corner"
}

echo "flow: timing the slow corner"
session ss timing.tcl "$slow_lib"
judge ss
echo "flow: timing the fast corner"
session ff timing.tcl "$fast_lib"
judge ff
echo "flow: power and antennas at the typical corner"
session tt power.tcl "$typical_lib"

# Collect the figures
number_re='(-?[0-9.]+([eE][-+]?[0-9]+)?)'
setup_ss=$(number "$work/timing/ss.log" "^worst slack max $number_re$")
setup_ff=$(number "$work/timing/ff.log" "^worst slack max $number_re$")
hold_ss=$(number "$work/timing/ss.log" "^worst slack min $number_re$")
hold_ff=$(number "$work/timing/ff.log" "^worst slack min $number_re$")
drc=$(number "$work/logs/sky130hd/swaldo_ctrl/base/5_2_route.log" "^.*Number of violations = ([0-9]+)\.?$")
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"
drc_listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[[ $drc == "$drc_listed" ]] || fail "the router logged $drc DRC violations and listed $drc_listed"
antennas=$(number "$work/timing/tt.log" "^antenna_violations ([0-9]+)$")
cells=$(number "$reports/synth_stat.txt" "^ *([0-9]+) +[0-9.eE+]+ +cells$")
leakage_w=$(number "$work/timing/tt.log" "^Total +[-0-9.e+]+ +[-0-9.e+]+ +([-0-9.e+]+) +[-0-9.e+]+ .*$")
borrow_ss=$(borrowed ss)
borrow_ff=$(borrowed ff)

echo "flow: routing left $drc DRC and $antennas antenna violations"
echo "flow: done in $((SECONDS - started)) s"

python3 - "$setup_ss" "$setup_ff" "$hold_ss" "$hold_ff" "$drc" "$antennas" "$cells" "$leakage_w" \
    "$borrow_ss" "$borrow_ff" <<'EOF'
import sys

setup_ss, setup_ff, hold_ss, hold_ff = (float(value) for value in sys.argv[1:5])
drc, antennas, cells = (int(value) for value in sys.argv[5:8])
leakage = float(sys.argv[8])
borrow = max(float(value) for value in sys.argv[9:11])

print(f"setup_slack_ns = {min(setup_ss, setup_ff):.4f}")
print(f"hold_slack_ns = {min(hold_ss, hold_ff):.4f}")
print(f"route_violations = {drc + antennas}")
print(f"setup_slack_ss_ns = {setup_ss:.4f}")
print(f"setup_slack_ff_ns = {setup_ff:.4f}")
print(f"hold_slack_ss_ns = {hold_ss:.4f}")
print(f"hold_slack_ff_ns = {hold_ff:.4f}")
print(f"cells = {cells}")
print(f"leakage_nw = {leakage * 1e9:.4g}")
print(f"latch_borrow_ns = {borrow:.4f}")
EOF

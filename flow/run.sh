#!/usr/bin/env bash
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$run/orfs
results=$work/results/sky130hd/scpa_decoder/base
rm -rf "$work" "$run"/figures_*.txt
mkdir -p "$work"

fail() {
    echo "flow: $*" >&2
    exit 1
}

orfs() {
    make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# STOCK FLOW
# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp
orfs finish > "$run/flow.log" 2>&1 ||
    { tail -n 40 "$run/flow.log" >&2; fail "ORFS stopped, log in $run/flow.log"; }

# ROUTING AND ANTENNA CHECK
cat > "$run/check.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
set antenna_nets [check_antennas -report_file $::env(RUN)/antenna.rpt]
drt::check_drc -output_file $::env(RUN)/drc.rpt
set markers [[[ord::get_db_block] findMarkerCategory DRC] getMarkerCount]
set figures [open $::env(RUN)/figures_route.txt w]
puts $figures "route_violations = [expr {$markers + $antenna_nets}]"
close $figures
EOF
RUN=$run RESULTS=$results openroad -no_init -exit -threads 2 "$run/check.tcl" \
    > "$run/check.log" 2>&1 || fail "routing check failed, log in $run/check.log"

# SIGN-OFF TIMING, ONE CORNER A SESSION
cat > "$run/sta.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $::env(RUN)/paths_$::env(CORNER).rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $::env(RUN)/electrical_$::env(CORNER).rpt
if {![check_setup -verbose > $::env(RUN)/constraints_$::env(CORNER).rpt]} {
    error "check_setup found unconstrained or unclocked paths at $::env(CORNER)"
}

# An unconstrained design reports an infinite slack, which is refused here.
set figures [open $::env(RUN)/figures_$::env(CORNER).txt w]
foreach {check side} {setup -max hold -min} {
    set slack [sta::worst_slack $side]
    if {![string is double -strict $slack] || abs($slack) > 1000} {
        error "worst $check slack at $::env(CORNER) is not a number: $slack"
    }
    puts $figures [format "%s_slack_%s_ns = %.3f" $check $::env(CORNER) $slack]
}
close $figures
EOF
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    [[ -f $lib ]] || fail "no Liberty file in $variable: '$lib'"
    RUN=$run RESULTS=$results CORNER=$corner LIBERTY=$lib SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit -threads 2 "$run/sta.tcl" > "$run/sta_$corner.log" 2>&1 ||
        fail "timing at $corner failed, log in $run/sta_$corner.log"
done

# FIGURES
number='-?[0-9]+(\.[0-9]+)?'
figures=()
for line in "route route_violations" \
    "slow setup_slack_slow_ns" "slow hold_slack_slow_ns" \
    "fast setup_slack_fast_ns" "fast hold_slack_fast_ns"; do
    read -r file name <<< "$line"
    figure=$(grep -E -x "$name = $number" "$run/figures_$file.txt") ||
        fail "no figure $name in $run/figures_$file.txt"
    figures+=("$figure")
done
printf '%s\n' "${figures[@]}"

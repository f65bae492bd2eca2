#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run_flow.sh  Trim logic through the stock OpenROAD flow
#-------------------------------------------------------------------------------
set -u -o pipefail

# Paths count from the project root, so a copied project builds its own
cd "$(dirname "$0")/.." || exit 1
root=$(pwd)
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp

work=$root/build/flow
results=$work/results/sky130hd/trim_fsm/base
reports=$work/reports/sky130hd/trim_fsm/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "run_flow: $*" >&2; exit 1; }

for tool in make yosys openroad sta; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow at $FLOW_HOME"

# Flow, from a clean folder
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"
began=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES="$(nproc)" \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "flow failed"; }
echo "flow run time: $(( $(date +%s) - began )) s"
for file in 6_final.odb 6_final.v 6_final.spef; do
    [ -s "$results/$file" ] || fail "no $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-route DRC report"

# Routing DRC, antenna and unrouted nets
cat > "$work/violations.tcl" <<EOF
read_db $results/6_final.odb
set antenna_nets [check_antennas]
set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[\$net isSpecial] || [\$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [\$net getITerms]] + [llength [\$net getBTerms]]}]
    if {\$pins > 1 && [\$net getWire] eq "NULL"} { incr unrouted_nets }
}
puts "antenna_nets \$antenna_nets"
puts "unrouted_nets \$unrouted_nets"
EOF
openroad -no_init -exit "$work/violations.tcl" > "$work/violations.log" 2>&1 \
    || { tail -20 "$work/violations.log" >&2; fail "violation count failed"; }
# the larger of the router's last count and the report's entries
route_count=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' \
    "$work/logs/sky130hd/trim_fsm/base/5_2_route.log" | tail -n 1)
[ -n "$route_count" ] || fail "detailed-route violations not parsed"
listed=$(grep -c "violation type" "$reports/5_route_drc.rpt")
drc=$(( route_count > listed ? route_count : listed ))
antenna=$(sed -n 's/^antenna_nets \([0-9][0-9]*\)$/\1/p' "$work/violations.log")
unrouted=$(sed -n 's/^unrouted_nets \([0-9][0-9]*\)$/\1/p' "$work/violations.log")
[ -n "$antenna" ] && [ -n "$unrouted" ] || fail "violation counts not parsed"
echo "routing DRC $drc, antenna nets $antenna, unrouted nets $unrouted"
echo "violations = $(( drc + antenna + unrouted ))"

# Worst slacks, one library at a time, with the constraints' derates
slack() {
    local corner=$1 liberty=$2
    cat > "$work/sta_$corner.tcl" <<EOF
read_liberty $library/$liberty
read_verilog $results/6_final.v
link_design trim_fsm
read_spef $results/6_final.spef
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack [format %.3f [worst_slack -max]]"
puts "hold_slack [format %.3f [worst_slack -min]]"
EOF
    sta -no_init -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log" >&2; fail "timing at $corner failed"; }
    ! grep -q -E "^(Error|Warning: .*(not found|unannotated|no liberty))" "$work/sta_$corner.log" \
        || { grep -E "^(Error|Warning)" "$work/sta_$corner.log" >&2; fail "timing at $corner read badly"; }
    local issues setup hold
    # unclocked registers, unconstrained endpoints, loops
    issues=$(sed -n '/^check_setup begin$/,/^check_setup end$/p' "$work/sta_$corner.log" \
        | grep -c -v -E '^check_setup (begin|end)$|^ *$')
    [ "$issues" -eq 0 ] || fail "check_setup at $corner lists $issues lines"
    setup=$(sed -n 's/^setup_slack \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    hold=$(sed -n 's/^hold_slack \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "slacks at $corner not parsed"
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
}
slack slow sky130_fd_sc_hd__ss_100C_1v60.lib
slack fast sky130_fd_sc_hd__ff_n40C_1v95.lib

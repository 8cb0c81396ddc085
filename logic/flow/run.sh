#!/usr/bin/env bash
# Sequencer place and route

set -euo pipefail

mode=${1:-}
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform_lib=$flow_home/platforms/ihp-sg13g2/lib

# Choose the run and its work folder
case $mode in
    flow) folder=flow ;;
    power) folder=power_flow ;;
    *) echo "usage: $0 flow|power [WORK]" >&2; exit 2 ;;
esac

if [ -n "${2:-}" ]; then
    work=$2
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/$folder
else
    work=$root/build/$folder
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

say() { echo "$mode: $*" >&2; }

die() {
    echo "$mode: FAILED: $*" >&2
    exit 1
}

# Keep every tool's files inside the work folder
# KLayout and OpenROAD write settings under HOME, which can be empty or
# read-only on the sign-off machine.
export HOME=$work/home
export PYTHONDONTWRITEBYTECODE=1
export FLOW_HOME=$flow_home

for tool in make yosys openroad klayout iverilog vvp; do
    command -v "$tool" > /dev/null || die "$tool not found"
done

# Start from the RTL
rm -rf "$work"/{home,logs,objects,reports,results,figures,power.rpt,power.vcd} "$work"/make_*.log
mkdir -p "$work"/{home,figures}

orfs_args=(
    -f "$flow_home/Makefile"
    DESIGN_CONFIG="$here/config.mk"
    WORK_HOME="$work"
)
if [ "$mode" = power ]; then
    orfs_args+=(TYPICAL_ONLY=1)
fi

results=$work/results/ihp-sg13g2/sar_sequencer/base
logs=$work/logs/ihp-sg13g2/sar_sequencer/base

# Run the stock flow stage by stage
started=$(date +%s)
for stage in synth floorplan place cts route finish; do
    say "$stage"
    if ! (cd "$work" && make "${orfs_args[@]}" "$stage") > "$work/make_$stage.log" 2>&1; then
        tail -n 30 "$work/make_$stage.log" >&2
        die "stage $stage, see $work/make_$stage.log"
    fi
done
say "stock flow done in $(( $(date +%s) - started )) s"

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || die "the flow left no $file"
done

# Read a figure from a name = value file, failing when it is absent
figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || die "no $2 in $1"
    echo "$value"
}

# Time one corner with its own Liberty alone
time_corner() {
    local corner=$1 liberty=$2
    say "timing at $corner"
    if ! CORNER=$corner LIBERTY=$liberty SDC=$here/sar_sequencer.sdc \
        ODB=$results/6_final.odb SPEF=$results/6_final.spef \
        FIGURES=$work/figures/$corner.txt REPORT=$work/figures/$corner.rpt \
        openroad -no_init -no_splash -exit "$here/timing.tcl" > "$work/figures/$corner.log" 2>&1; then
        tail -n 30 "$work/figures/$corner.log" >&2
        die "timing at $corner, see $work/figures/$corner.log"
    fi
}

if [ "$mode" = flow ]; then
    time_corner slow "$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib"
    time_corner fast "$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

    slow_setup=$(figure "$work/figures/slow.txt" setup_slack_ns)
    fast_setup=$(figure "$work/figures/fast.txt" setup_slack_ns)
    slow_hold=$(figure "$work/figures/slow.txt" hold_slack_ns)
    fast_hold=$(figure "$work/figures/fast.txt" hold_slack_ns)
    clock_to_output=$(figure "$work/figures/slow.txt" clk_to_out_ns)
    for corner in slow fast; do
        electrical=$(figure "$work/figures/$corner.txt" electrical_violations)
        [ "$electrical" = 0 ] || say "note: $electrical slew, capacitance or fanout violations at $corner"
    done

    # Count routing violations after the last iteration, and antenna nets
    drc=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 \
        | sed -E 's/.*Number of violations = ([0-9]+).*/\1/' || true)
    [ -n "$drc" ] || die "no violation count in $logs/5_2_route.log"
    antenna=$(grep -E 'ANT-0002\] Found [0-9]+ net violations' "$logs/5_2_route.log" | tail -n 1 \
        | sed -E 's/.*Found ([0-9]+) net violations.*/\1/' || true)
    [ -n "$antenna" ] || die "no antenna count in $logs/5_2_route.log"

    awk -v slow="$slow_setup" -v fast="$fast_setup" \
        'BEGIN { printf "setup_slack_ns = %.4f\n", slow < fast ? slow : fast }'
    awk -v slow="$slow_hold" -v fast="$fast_hold" \
        'BEGIN { printf "hold_slack_ns = %.4f\n", slow < fast ? slow : fast }'
    echo "route_violations = $((drc + antenna))"
    echo "clk_to_out_ns = $clock_to_output"
    exit 0
fi

# Record the sequencer's activity while converting
say "testbench with a VCD"
bench=$work/figures/bench
mkdir -p "$bench"
iverilog -g2012 -Wall -Wno-timescale -o "$bench/sequencer_tb.vvp" \
    "$root/logic/sar_sequencer.sv" "$root/logic/sar_sequencer_tb.sv" > "$bench/iverilog.log" 2>&1 \
    || { cat "$bench/iverilog.log" >&2; die "testbench compile"; }
(cd "$bench" && vvp -n sequencer_tb.vvp +vcd="$bench/sequencer.vcd") > "$bench/sequencer_tb.log" 2>&1 \
    || { tail -n 30 "$bench/sequencer_tb.log" >&2; die "testbench run"; }
grep -q '^failures = 0$' "$bench/sequencer_tb.log" || die "testbench failed, see $bench/sequencer_tb.log"
[ -s "$bench/sequencer.vcd" ] || die "the testbench wrote no VCD"

say "power at typical"
if ! LIBERTY=$platform_lib/sg13g2_stdcell_typ_1p20V_25C.lib SDC=$here/sar_sequencer.sdc \
    ODB=$results/6_final.odb SPEF=$results/6_final.spef VCD=$bench/sequencer.vcd \
    SCOPE=sar_sequencer_tb/dut FIGURES=$work/figures/typical.txt REPORT=$work/power.rpt \
    openroad -no_init -no_splash -exit "$here/power.tcl" > "$work/figures/typical.log" 2>&1; then
    tail -n 30 "$work/figures/typical.log" >&2
    die "power, see $work/figures/typical.log"
fi

logic_mw=$(figure "$work/figures/typical.txt" logic_mw)
echo "logic_mw = $logic_mw"
echo "logic_activity = vcd"

#!/usr/bin/env bash
# ============================================================================
# cost.sh    Time split of one ngspice run on the extracted cell
# ============================================================================

set -euo pipefail
cd "$SIGNOFF_DIR"

devices=$(grep -ci '^x.*sky130_fd_pr__nfet_01v8' "$SIGNOFF_NETLIST" || true)
[ "$devices" -gt 0 ] || { echo "cost.sh: no transistor in $SIGNOFF_NETLIST" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Decks of 1 and 64 cells
# ----------------------------------------------------------------------------
# Every cell gets its own fixed bias, so the operating point needs a similar
# number of Newton iterations in both decks and the difference is per device.

write_deck() {
    local cells=$1 deck=$2
    {
        echo "* cost of $cells extracted dac_cell instances"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo "vdd  vdd  0  {vdd}"
        echo "vbs  vbs  0  0.68"
        echo "vbc  vbc  0  1.25"
        echo "vout out  0  1.24"
        for index in $(seq 1 "$cells"); do
            echo "xcell$index out out vdd 0 vdd 0 vbs vbc 0 dac_cell"
        done
        echo ".control"
        echo "op"
        echo "rusage all"
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$deck"
}

field() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = *//p" "$log" | head -n 1)
    if [ -z "$value" ]; then
        echo "cost.sh: no '$name' in $log" >&2
        exit 1
    fi
    echo "$value"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

for cells in 1 64; do
    write_deck "$cells" "cost_$cells.sp"
    ngspice -b "cost_$cells.sp" > "cost_$cells.log" 2>&1
    if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted' "cost_$cells.log"; then
        echo "cost.sh: ngspice failed on $cells cells, see cost_$cells.log" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

tclsh <<TCL
set devices $devices
set load1   [expr {$(field "Netlist loading time" cost_1.log)}]
set load64  [expr {$(field "Netlist loading time" cost_64.log)}]
set expand1 [expr {$(field "Subckt and Param expansion time" cost_1.log) + $(field "Netlist parsing time" cost_1.log)}]
set expand64 [expr {$(field "Subckt and Param expansion time" cost_64.log) + $(field "Netlist parsing time" cost_64.log)}]
set time1   [expr {$(field "Total analysis time (seconds)" cost_1.log)}]
set time64  [expr {$(field "Total analysis time (seconds)" cost_64.log)}]
set iter1   [expr {$(field "Total iterations" cost_1.log)}]
set iter64  [expr {$(field "Total iterations" cost_64.log)}]
set total1  [expr {$(field "Total elapsed time (seconds)" cost_1.log)}]
set total64 [expr {$(field "Total elapsed time (seconds)" cost_64.log)}]

set added        [expr {63 * \$devices}]
set expand_ms    [expr {1e3 * ((\$load64 + \$expand64) - (\$load1 + \$expand1)) / \$added}]
set newton_ms    [expr {1e3 * (\$time64 / \$iter64 - \$time1 / \$iter1) / \$added * 1000}]

puts "devices_per_cell = \$devices"
puts "elapsed_s_1 = \$total1"
puts "elapsed_s_64 = \$total64"
puts "load_s = [format %.3f \$load1]"
puts "expand_ms_per_device = [format %.4f \$expand_ms]"
puts "analysis_s_64 = [format %.4f \$time64]"
puts "iterations_64 = \$iter64"
puts "newton_ms_per_kdevice = [format %.3f \$newton_ms]"
puts "row_setup_s = [format %.2f [expr {\$load1 + 3000 * \$expand_ms / 1e3}]]"
puts "row_iteration_ms = [format %.2f [expr {3 * \$newton_ms}]]"
TCL

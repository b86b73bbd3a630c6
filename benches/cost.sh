#!/usr/bin/env bash
# ============================================================================
# cost.sh    Time split of ngspice runs on the extracted cell
# ============================================================================

set -euo pipefail
cd "$SIGNOFF_DIR"

devices=$(grep -ci '^x.*sky130_fd_pr__nfet_01v8' "$SIGNOFF_NETLIST" || true)
[ "$devices" -gt 0 ] || { echo "cost.sh: no transistor in $SIGNOFF_NETLIST" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Decks of 1 and 64 cells, for each solver
# ----------------------------------------------------------------------------
# Every cell gets the same fixed bias, so the operating point needs a similar
# number of Newton iterations in both decks and the difference is per device.
# Two operating points are solved, because ngspice orders the matrix again
# for each analysis.

write_deck() {
    local cells=$1 solver=$2 deck=$3
    {
        echo "* cost of $cells extracted dac_cell instances, $solver solver"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".option $solver"
        echo "vdd  vdd  0  {vdd}"
        echo "vbs  vbs  0  0.68"
        echo "vbc  vbc  0  1.25"
        echo "vout out  0  1.24"
        for index in $(seq 1 "$cells"); do
            echo "xcell$index out out vdd 0 vdd 0 vbs vbc 0 dac_cell"
        done
        echo ".control"
        echo "op"
        echo "alter vbs 0.69"
        echo "op"
        echo "rusage all"
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$deck"
}

field() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = *//p" "$log" | tail -n 1)
    if [ -z "$value" ]; then
        echo "cost.sh: no '$name' in $log" >&2
        exit 1
    fi
    echo "$value"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

for solver in sparse klu; do
    for cells in 1 64; do
        name="cost_${solver}_$cells"
        write_deck "$cells" "$solver" "$name.sp"
        ngspice -b "$name.sp" > "$name.log" 2>&1
        if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted' "$name.log"; then
            echo "cost.sh: ngspice failed on $cells cells, see $name.log" >&2
            exit 1
        fi
    done
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Per iteration counts matrix load, factor and solve; ordering is per
# analysis and given apart. The row figures scale the 64-cell deck linearly
# to 3000 devices and take 40 iterations an operating point.

{
    echo "set devices $devices"
    for solver in sparse klu; do
        for cells in 1 64; do
            log="cost_${solver}_$cells.log"
            echo "set load($solver,$cells)    $(field 'Netlist loading time' "$log")"
            echo "set expand($solver,$cells)  [expr {$(field 'Subckt and Param expansion time' "$log") + $(field 'Netlist parsing time' "$log")}]"
            echo "set iterations($solver,$cells) $(field 'Total iterations' "$log")"
            echo "set reorder($solver,$cells) $(field 'Matrix reorder time' "$log")"
            echo "set newton($solver,$cells)  [expr {$(field 'Matrix load time' "$log") + $(field 'Matrix factor time' "$log") + $(field 'Matrix solve time' "$log")}]"
        done
    done
    cat <<'TCL'
set added     [expr {63 * $devices}]
set row       3000
set expand_ms [expr {1e3 * (($load(klu,64) + $expand(klu,64)) - ($load(klu,1) + $expand(klu,1))) / $added}]

puts "devices_per_cell = $devices"
puts "load_s = [format %.3f $load(klu,1)]"
puts "expand_ms_per_device = [format %.3f $expand_ms]"
puts "row_setup_s = [format %.2f [expr {$load(klu,1) + $row * $expand_ms / 1e3}]]"

foreach solver {sparse klu} {
    set each      [expr {1e3 * ($newton($solver,64) / $iterations($solver,64) - $newton($solver,1) / $iterations($solver,1)) / $added}]
    set ordering  [expr {1e3 * ($reorder($solver,64) - $reorder($solver,1)) / 2 / $added}]
    puts "iteration_ms_per_kdevice_$solver = [format %.3f [expr {1e3 * $each}]]"
    puts "reorder_ms_per_device_$solver = [format %.4f $ordering]"
    puts "row_op_s_$solver = [format %.2f [expr {$row * (40 * $each + $ordering) / 1e3}]]"
}
TCL
} > figures.tcl
tclsh figures.tcl

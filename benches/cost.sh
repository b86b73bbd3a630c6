#!/usr/bin/env bash
# ============================================================================
# cost.sh    Time split of ngspice runs on the extracted cell
# ============================================================================

set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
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
            echo "xcell$index out out vdd 0 vdd vbs vbc vdd vdd 0 dac_cell"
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

tclsh "$here/cost_figures.tcl" . "$devices"

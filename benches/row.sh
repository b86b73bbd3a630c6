#!/usr/bin/env bash
# ============================================================================
# row.sh    Full scale, drops and run cost of the synapse DAC row
# ============================================================================

set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
cd "$SIGNOFF_DIR"

tclsh "$here/row_bench.tcl" deck "$SIGNOFF_NETLIST" "$SIGNOFF_HEADER" row.sp probes.tcl
ngspice -b row.sp > row.log 2>&1 || { echo "row.sh: ngspice failed, see row.log" >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|no convergence' row.log; then
    echo "row.sh: ngspice failed, see row.log" >&2
    exit 1
fi
tclsh "$here/row_bench.tcl" figures row.log probes.tcl

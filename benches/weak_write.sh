#!/bin/bash
# Weak-cell write on a column of the netlist's own cells.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}

{
    echo "* weak-cell write at $SIGNOFF_CORNER"
    echo ".param range_fast=-1"
    echo ".param ast_cycles=1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    python3 measure/cell_devices.py "$SIGNOFF_NETLIST" benches/weak_write.sp | sed "s|\$ROOT|$root|g"
    echo ".end"
} > "$run/weak_write.sp"

(cd "$run" && ngspice -b weak_write.sp > weak_write.log 2>&1) || { echo "weak_write: ngspice failed, see $run/weak_write.log" >&2; exit 1; }
if grep -qiE '^(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!|no such (vector|device)' "$run/weak_write.log"; then
    echo "weak_write: the run did not finish cleanly, see $run/weak_write.log" >&2
    exit 1
fi

for name in flip_zero flip_one flip_v nbl_low_v; do
    value=$(awk -v name="$name" '$1 == name && $2 == "=" {print $3}' "$run/weak_write.log" | tail -n 1)
    [ -n "$value" ] || { echo "weak_write: no $name in the log" >&2; exit 1; }
    echo "$name = $value"
done

#!/bin/bash
# Slowest one-bit miss of entry 15 on the critical-path netlist.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
cases=${WORST_MISS_CASES:-$root/tests/cases/worst_miss.txt}

bench=worst_miss
source "$root/benches/simulate.sh"

# CELL PORT LOADS
{
    echo "* cell port capacitances at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat benches/cell_ports.sp
    echo ".end"
} > "$run/ports.sp"
simulate ports
grep -E '^c_load_\w+ *= ' "$run/ports.log" | awk '{print ".param " $1 "=" $3}' > "$run/cell_loads.inc"
[ "$(wc -l < "$run/cell_loads.inc")" -eq 6 ] || { echo "worst_miss: the port probe gave no six capacitances" >&2; exit 1; }

# CASES
names=$(sed -e 's/#.*//' "$cases" | awk 'NF {print $1}')
[ -n "$names" ] || { echo "worst_miss: no case in $cases" >&2; exit 1; }
: > "$run/figures.txt"
for name in $names; do
    mkdir -p "$run/$name"
    python3 measure/worst_miss.py stimulus "$cases" "$name" --vdd "$SIGNOFF_VDD" > "$run/$name/stimulus.inc"
    {
        echo "* one-bit misses of entry 15, case $name at $SIGNOFF_CORNER"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $run/cell_loads.inc"
        echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        echo ".include $root/spice/cam_critical.sp"
        echo ".include $root/build/sta/stages.inc"
        echo ".include $run/$name/stimulus.inc"
        cat benches/worst_miss.sp
        echo ".end"
    } > "$run/$name/search.sp"
    (run=$run/$name; simulate search)
    python3 measure/worst_miss.py measure "$cases" "$name" --vdd "$SIGNOFF_VDD" --wave "$run/$name/wave.txt" \
        > "$run/$name/figures.txt"
    tee -a "$run/figures.txt" < "$run/$name/figures.txt"
done

# RANKING
python3 measure/worst_miss.py rank "$run/figures.txt" --table "$run/ranking.txt"

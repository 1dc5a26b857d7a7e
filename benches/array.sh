#!/bin/bash
# Array bench: the whole macro runs the test sequence in parts, side by side.
set -euo pipefail

root=$(pwd)
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

bench=array
source "$root/benches/simulate.sh"

parts=$(ls benches/array_part*_end.inc 2>/dev/null | wc -l)
[ "$parts" -gt 0 ] || { echo "array: no part includes in benches/, run make netlists" >&2; exit 1; }

# LANES
# ARRAY_LANES may name a folder of lock files, one for each ngspice run that
# may go at once, which the crossing driver shares among its runs. Each part
# then holds a lane while it runs. CI leaves it unset and runs every part at once.
take_lane() {
    [ -n "${ARRAY_LANES:-}" ] || return 0
    compgen -G "$ARRAY_LANES/lane*" > /dev/null || { echo "array: no lane files in $ARRAY_LANES" >&2; exit 1; }
    while true; do
        for lane in "$ARRAY_LANES"/lane*; do
            exec 9> "$lane"
            flock -n 9 && return 0
        done
        sleep 5
    done
}

# PARTS
# Each part resets the macro, starts its cells from the words that the
# earlier parts wrote, and runs its own operations of the sequence.
run_part() {
    local part=$1
    run=$SIGNOFF_DIR/part$part
    mkdir -p "$run"
    rm -f "$run/array.log" "$run/pulses.txt" "$run/match_vectors.txt"
    ln -sf "$root/build/cosim/array_$part.vvp" "$run/array.vvp"
    {
        echo "* array bench, part $part of $parts, at $SIGNOFF_CORNER"
        echo ".param range_fast=-1"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $stdcells"
        echo ".include $root/spice/tobra_tag.sp"
        echo ".include $root/build/synth/tobra_tag_ctrl.sp"
        echo ".include $root/benches/array_part$part.inc"
        sed -e "s|\$ROOT|$root|g" -e "s|\${PART}|$part|g" benches/array.sp
        echo ".end"
    } > "$run/array.sp"

    local windows
    windows=$(awk '$1 == "*" && $2 == "Counts:" {print $3 "," $5}' "benches/array_part$part.inc")
    [ -n "$windows" ] || { echo "array: no counts line in benches/array_part$part.inc" >&2; exit 1; }

    take_lane
    simulate array
    times > "$run/times.txt"
    python3 measure/pulses.py "$run/pulses.txt" --vdd "$SIGNOFF_VDD" --after 4e-9 --windows "$windows" > "$run/pulses.log" 2>&1 \
        || { echo "array: the pulse count of part $part failed, see $run/pulses.log" >&2; exit 1; }
}

declare -a runs
for part in $(seq 1 "$parts"); do
    run_part "$part" &
    runs+=($!)
done
failed=0
for part in $(seq 1 "$parts"); do
    wait "${runs[part - 1]}" || failed=1
done
[ "$failed" = 0 ] || { echo "array: a part failed" >&2; exit 1; }

# FIGURES
# The sums over the parts. A part without one of its figures fails the bench.
figure() {
    local name=$1 file=$2 part=$3
    local value
    value=$(awk -v name="$name" '$1 == name && $2 == "=" {print $3}' "$SIGNOFF_DIR/part$part/$file" | tail -n 1)
    [ -n "$value" ] || { echo "array: no $name in part $part's $file" >&2; exit 1; }
    echo "$value"
}

# Child CPU of the part's shell, in seconds, from the second line of times.
cpu_seconds() {
    awk 'NR == 2 {
        total = 0
        for (field = 1; field <= 2; field++) {
            split($field, parts, "m")
            sub("s", "", parts[2])
            total += parts[1] * 60 + parts[2]
        }
        printf "%.1f\n", total
    }' "$SIGNOFF_DIR/part$1/times.txt"
}

sum() {
    awk -v a="$1" -v b="$2" 'BEGIN {print a + b}'
}

errors=0 stray_wl=0 stray_sl=0 wl_windows=0 sl_windows=0
for part in $(seq 1 "$parts"); do
    part_errors=$(figure errors array.log "$part")
    errors=$(sum "$errors" "$part_errors")
    value=$(figure stray_wl_pulses pulses.log "$part")
    stray_wl=$(sum "$stray_wl" "$value")
    value=$(figure stray_sl_pulses pulses.log "$part")
    stray_sl=$(sum "$stray_sl" "$value")
    value=$(figure wl_windows pulses.log "$part")
    wl_windows=$(sum "$wl_windows" "$value")
    value=$(figure sl_windows pulses.log "$part")
    sl_windows=$(sum "$sl_windows" "$value")
    cpu=$(cpu_seconds "$part")
    [ -n "$cpu" ] || { echo "array: no CPU time for part $part" >&2; exit 1; }
    printf 'part%d_errors = %.0f\npart%d_cpu_s = %s\n' "$part" "$part_errors" "$part" "$cpu"
done
printf 'errors = %.0f\n' "$errors"
printf 'stray_wl_pulses = %.0f\nstray_sl_pulses = %.0f\n' "$stray_wl" "$stray_sl"
printf 'wl_windows = %.0f\nsl_windows = %.0f\n' "$wl_windows" "$sl_windows"

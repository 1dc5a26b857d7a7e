#!/bin/bash
# Critical-path search bench: the transistor search, the model's block runs and the model on the same program.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
timing=$root/build/synth/tobra_tag_timing.sp

bench=search
source "$root/benches/simulate.sh"

deck() {
    local title=$1 body=$2
    shift 2
    echo "* $title at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    for include in "$@"; do echo ".include $include"; done
    cat "$body"
    echo ".end"
}

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" {print $3}' "$2" | tail -n 1
}

# CELL PORT LOADS
# A VVP image runs once in an ngspice process, so the load probe has a deck of its own.
deck "cell port capacitances" benches/cell_ports.sp > "$run/ports.sp"
simulate ports
grep -E '^c_load_\w+ *= ' "$run/ports.log" | awk '{print ".param " $1 "=" $3}' > "$run/cell_loads.inc"
[ "$(wc -l < "$run/cell_loads.inc")" -eq 6 ] || { echo "search: the port probe gave no six capacitances" >&2; exit 1; }

# CELL START STATES
# Every cell gets a defined start, so that none is left metastable by the
# operating point. Entries 15, 14, 1 and 0 start in the inverse of their
# first write, so that the first write flips every cell. The bit-0 cells of
# entries 2 to 13 are never written and keep their start, Q high on BL,
# whose access device leaks most into the boosted bitline.
for entry in 15 14 1 0; do
    for bit in $(seq 0 15); do
        if (( (entry + bit) % 2 == 0 )); then q='{vdd}' qb=0; else q=0 qb='{vdd}'; fi
        echo ".ic v(xcore.xcell_${entry}_${bit}.q)=$q v(xcore.xcell_${entry}_${bit}.qb)=$qb"
    done
done > "$run/cell_states.inc"
for entry in $(seq 2 13); do
    echo ".ic v(xcore.xcell_${entry}_0.q)={vdd} v(xcore.xcell_${entry}_0.qb)=0"
done >> "$run/cell_states.inc"

# CRITICAL PATH
# The longest run goes first, and the block runs and the model follow it
# on a second core.
ln -sf "$root/build/cosim/search.vvp" "$run/search.vvp"
{
    echo "* critical-path search at $SIGNOFF_CORNER"
    echo ".param range_fast=-1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $run/cell_loads.inc"
    echo ".include $stdcells"
    echo ".include $root/spice/cam_critical.sp"
    echo ".include $timing"
    echo ".include $root/benches/sequencer.inc"
    echo ".include $root/build/sta/stages.inc"
    echo ".include $run/cell_states.inc"
    sed "s|\$ROOT|$root|g" benches/search.sp
    echo ".end"
} > "$run/search.sp"
# The logic bench's parameter sets come from the block runs alone
# (tools/model_parameters.sh), without this run and the model's.
parameters_only=${MODEL_PARAMETERS_ONLY:-0}
search_job=
if [ "$parameters_only" != 1 ]; then
    (cd "$run" && exec ngspice -b search.sp > search.log 2>&1) &
    search_job=$!
    trap '[ -z "$search_job" ] || kill "$search_job" 2> /dev/null || true' EXIT
fi

# BLOCK RUNS
# The sense delay and the stack nodes' charge are taken at the sense trip
# that the first deck finds, so they need a second deck.
loads=("$run/cell_loads.inc" "$root/benches/wire_loads.inc" "$stdcells" "$timing")
deck "model block runs" benches/model_blocks.sp "${loads[@]}" > "$run/blocks.sp"
simulate blocks
python3 measure/model.py blocks "$run" --vdd "$SIGNOFF_VDD" > /dev/null
deck "model sense and stack nodes" benches/model_sense.sp "$run/sense_levels.inc" "${loads[@]}" > "$run/sense.sp"
simulate sense
python3 measure/model.py sense "$run" --vdd "$SIGNOFF_VDD" > /dev/null

# TIMING PATH
# The routed sl_en, strobe and VALID flops and MATCH latches alone. The
# latest miss that the latches capture is first found on a 0.1 ns grid of
# offsets from the closing clock edge, then on a grid 5 times finer from
# one coarse step before the last captured to one after the first missed.
mkdir -p "$run/coarse" "$run/fine"
echo ".param setup_start=-0.6n setup_step=0.1n" > "$run/coarse/offsets.inc"
deck "timing path" benches/model_timing.sp "$run/coarse/offsets.inc" "${loads[@]}" > "$run/coarse/timing.sp"
(run=$run/coarse; simulate timing)
python3 measure/model.py capture "$run/coarse" --vdd "$SIGNOFF_VDD" --start -0.6 --step 0.1 \
    --fine "$run/fine/offsets.inc" > /dev/null
deck "timing path" benches/model_timing.sp "$run/fine/offsets.inc" "${loads[@]}" > "$run/fine/timing.sp"
(run=$run/fine; simulate timing)
read -r start step < <(sed -E 's/.*setup_start=(\S+)n setup_step=(\S+)n.*/\1 \2/' "$run/fine/offsets.inc")
python3 measure/model.py timing "$run/fine" --vdd "$SIGNOFF_VDD" --start "$start" --step "$step" \
    --blocks "$run/blocks.txt" --output "$run/core_parameters.txt" > "$run/timing_figures.txt"

if [ "$parameters_only" = 1 ]; then
    exit 0
fi

# MODEL
# The search master runs the test sequence on the timed model of the macro
# at this corner's parameters.
mkdir -p "$run/model"
cp "$run/core_parameters.txt" "$run/model/"
(cd "$run/model" && vvp -n "$root/build/cosim/model.vvp" +vdd="$SIGNOFF_VDD" > model.log 2>&1) \
    || { echo "search: the model run failed, see $run/model/model.log" >&2; exit 1; }
model_errors=$(figure errors "$run/model/model.log")
[ -n "$model_errors" ] || { echo "search: no error count in the model log" >&2; exit 1; }

wait "$search_job" || { search_job=; echo "search: ngspice failed on search, see $run/search.log" >&2; exit 1; }
search_job=
check_run search

# FIGURES
errors=$(figure errors "$run/search.log")
[ -n "$errors" ] || { echo "search: no error count in the log" >&2; exit 1; }
printf 'errors = %.0f\n' "$errors"
echo "model_errors = $model_errors"

# The strobe slack takes the MATCH latches' setup from the timing path's
# block run at this corner.
setup_ns=$(awk '$1 == "t_match_setup_ns" {print $2}' "$run/core_parameters.txt")
[ -n "$setup_ns" ] || { echo "search: no capture setup in $run/core_parameters.txt" >&2; exit 1; }
python3 measure/search.py "$run/search_wave.txt" --clock "$run/search_clock.txt" --log "$run/search_log.txt" \
    --vdd "$SIGNOFF_VDD" --setup-ns "$setup_ns"
python3 measure/model.py compare --vdd "$SIGNOFF_VDD" --setup-ns "$setup_ns" \
    --events "$run/model/model_events.txt" --model-log "$run/model/search_log.txt" \
    --model-vectors "$run/model/match_vectors.txt" --wave "$run/search_wave.txt" \
    --clock "$run/search_clock.txt" --log "$run/search_log.txt" --vectors "$run/match_vectors.txt"
cat "$run/timing_figures.txt"

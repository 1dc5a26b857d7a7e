# ngspice run of a deck in $run, sourced by the bench scripts, which set
# bench and run. A run that ngspice fails or that logs an error fails the
# bench.
simulate() {
    local name=$1
    (cd "$run" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "$bench: ngspice failed on $name, see $run/$name.log" >&2; exit 1; }
    check_run "$name"
}

check_run() {
    local name=$1
    if grep -qiE '^(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!|no such vector|non-existent node' "$run/$name.log"; then
        echo "$bench: $name did not run cleanly, see $run/$name.log" >&2
        exit 1
    fi
}

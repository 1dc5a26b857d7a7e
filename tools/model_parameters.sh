#!/bin/bash
# Core parameter sets of the typical corner for the logic bench, from the
# search bench's block runs: bash tools/model_parameters.sh OUTPUT
set -euo pipefail

output=${1:?output file}
supplies="0.9 1.08 1.2 1.32"
runs=build/signoff/tobra_tag.sim.search/spec/search

MODEL_PARAMETERS_ONLY=1 signoff sim signoff/tobra_tag.toml search --corner tt \
    --at vdd=$(echo $supplies | tr ' ' ',') > /dev/null || true

for vdd in $supplies; do
    file=$runs/tt_vdd_$vdd/core_parameters.txt
    [ -s "$file" ] || { echo "model_parameters: no $file" >&2; exit 1; }
done
for vdd in $supplies; do cat "$runs/tt_vdd_$vdd/core_parameters.txt"; done > "$output"
echo "model_parameters: $(grep -c '^vdd_v' "$output") sets in $output"

#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    run_dir=$SIGNOFF_DIR
else
    run_dir=$(mktemp -d)
    trap 'rm -rf "$run_dir"' EXIT
fi

# Prints the value of one "name = N" line of a log, and fails unless there is exactly one.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [[ -z "$lines" || $(wc -l <<< "$lines") -ne 1 ]]; then
        echo "run.sh: no single '$name' line in $log" >&2
        exit 1
    fi
    echo "${lines##* = }"
}

# COMPILE AND RUN
for bench in scpa_logic_tb scpa_reset_tb; do
    iverilog -g2012 -s "$bench" -o "$run_dir/$bench.vvp" \
        "$root/rtl/scpa_decoder.sv" "$root/model/scpa_model.sv" "$root/benches/logic/$bench.sv"
    if ! (cd "$run_dir" && vvp -n "$bench.vvp" > "$bench.log" 2>&1); then
        echo "run.sh: $bench did not finish" >&2
        tail -n 20 "$run_dir/$bench.log" >&2
        exit 1
    fi
    grep '^FAIL' "$run_dir/$bench.log" >&2 || true
done

# FIGURES
checks=$(figure checks "$run_dir/scpa_logic_tb.log")
failures=$(figure failures "$run_dir/scpa_logic_tb.log")
reset_unknowns=$(figure reset_unknowns "$run_dir/scpa_reset_tb.log")

if (( checks == 0 )); then
    echo "run.sh: the logic testbench made no check" >&2
    exit 1
fi

echo "failures = $failures"
echo "reset_unknowns = $reset_unknowns"

#!/usr/bin/env bash
# ==============================================================================
# run.sh : encoder RTL benches in Icarus
# ==============================================================================
# bench/encoder/run.sh [FOLDER], from anywhere. The folder defaults to
# $SIGNOFF_DIR, else build/encoder.

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/encoder}}")
mkdir -p "$work"

# Bench and the figure it must print
for pair in habix_encoder_tb:failures habix_encoder_reset_tb:unknown_after_reset; do
    IFS=: read -r bench figure <<< "$pair"
    log=$work/$bench.log
    rm -f "$work/$bench.vvp" "$log"

    # The bench goes first, so the RTL takes its timescale.
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" \
            "$root/bench/encoder/$bench.sv" "$root/rtl/habix_encoder.sv" > "$log" 2>&1; then
        cat "$log" >&2
        echo "run.sh: $bench does not compile" >&2
        exit 1
    fi
    if ! vvp -n "$work/$bench.vvp" >> "$log" 2>&1; then
        cat "$log" >&2
        echo "run.sh: $bench stopped with an error" >&2
        exit 1
    fi

    lines=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
    if [ "$lines" != 1 ]; then
        cat "$log" >&2
        echo "run.sh: $bench printed $lines lines of $figure, not one" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$log"
done

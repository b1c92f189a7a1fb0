#!/usr/bin/env bash
# decim_bench: the sinc3 testbench in Icarus, figures on stdout
set -euo pipefail

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
sources=(rtl/begam_sinc3.sv model/begam_modulator.sv tb/begam_sinc3_tb.sv)
log="$work/decim_bench.log"

for tool in iverilog vvp timeout; do
    command -v "$tool" >/dev/null || { echo "decim_bench: $tool not found" >&2; exit 1; }
done
for source in "${sources[@]}"; do
    [ -f "$source" ] || { echo "decim_bench: $source missing" >&2; exit 1; }
done

# compile
if ! iverilog -g2012 -o "$work/decim_bench.vvp" "${sources[@]}" >"$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "decim_bench: compilation failed" >&2
    exit 1
fi

# simulate
status=0
timeout 120 vvp -n "$work/decim_bench.vvp" >"$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$log" >&2
    echo "decim_bench: simulation exited with $status" >&2
    exit 1
fi

# The testbench prints its end marker after the figures, so a run cut short prints none.
if ! grep -qx 'decim_bench end' "$log"; then
    tail -n 20 "$log" >&2
    echo "decim_bench: no end marker in $log" >&2
    exit 1
fi

grep '^FAIL' "$log" >&2 || true
for figure in failures unknown_outputs; do
    lines=$(grep -cE "^$figure = [0-9]+$" "$log" || true)
    if [ "$lines" -ne 1 ]; then
        echo "decim_bench: expected one '$figure = N' line, found $lines" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$log"
done

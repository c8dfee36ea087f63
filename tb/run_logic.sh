#!/usr/bin/env bash
set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/tb/work_folder.sh"

# COMPILE
if ! iverilog -g2012 -o "$work/brasense_ctrl_tb.vvp" \
        "$root/tb/brasense_ctrl_tb.sv" "$root/rtl/brasense_ctrl.sv" > "$work/iverilog.log" 2>&1; then
    cat "$work/iverilog.log" >&2
    echo "iverilog failed" >&2
    exit 1
fi

# RUN
if ! vvp -n "$work/brasense_ctrl_tb.vvp" > "$work/vvp.log" 2>&1; then
    cat "$work/vvp.log" >&2
    echo "vvp failed" >&2
    exit 1
fi

# FIGURES
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/vvp.log" | tail -n 1)
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/vvp.log" | tail -n 1)
if [ -z "$failures" ] || [ -z "$unknown" ]; then
    cat "$work/vvp.log" >&2
    echo "figures missing from the testbench log" >&2
    exit 1
fi

grep '^FAIL' "$work/vvp.log" >&2
echo "failures = $failures"
echo "unknown_outputs = $unknown"

#!/usr/bin/env bash
set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/tb/work_folder.sh"

total_failures=0
total_unknown=0
for bench in brasense_ctrl brasense_select_latch; do
    # COMPILE
    if ! iverilog -g2012 -o "$work/${bench}_tb.vvp" \
            "$root/tb/${bench}_tb.sv" "$root/rtl/${bench}.sv" > "$work/iverilog.log" 2>&1; then
        cat "$work/iverilog.log" >&2
        echo "iverilog failed on ${bench}_tb" >&2
        exit 1
    fi

    # RUN
    if ! vvp -n "$work/${bench}_tb.vvp" > "$work/${bench}_vvp.log" 2>&1; then
        cat "$work/${bench}_vvp.log" >&2
        echo "vvp failed on ${bench}_tb" >&2
        exit 1
    fi

    # FIGURES
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/${bench}_vvp.log" | tail -n 1)
    unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/${bench}_vvp.log" | tail -n 1)
    if [ -z "$failures" ] || [ -z "$unknown" ]; then
        cat "$work/${bench}_vvp.log" >&2
        echo "figures missing from the ${bench}_tb log" >&2
        exit 1
    fi
    grep '^FAIL' "$work/${bench}_vvp.log" >&2
    total_failures=$((total_failures + failures))
    total_unknown=$((total_unknown + unknown))
done

echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"

#!/usr/bin/env bash
set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
. "$root/tb/work_folder.sh"

# COMPILE
if ! iverilog -g2012 -o "$work/brasense_ctrl_cosim.vvp" \
        "$root/rtl/brasense_ctrl_cosim.sv" "$root/rtl/brasense_ctrl.sv" > "$work/iverilog.log" 2>&1; then
    cat "$work/iverilog.log" >&2
    echo "iverilog failed" >&2
    echo "cosim_smoke = fail"
    exit 1
fi

# SIMULATE
# The deck loads the .vvp by a name relative to the run folder.
cd "$work"
ngspice -b "$root/tb/cosim_smoke.cir" > "$work/ngspice.log" 2>&1
status=$?

grep -E '^(cal_done_first_s|cal_done_second_s|checks) ' "$work/ngspice.log"
if [ $status -ne 0 ] || ! grep -q '^cosim_smoke = pass$' "$work/ngspice.log"; then
    tail -n 40 "$work/ngspice.log" >&2
    echo "cosim_smoke = fail"
    exit 1
fi
echo "cosim_smoke = pass"

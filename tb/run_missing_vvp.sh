#!/usr/bin/env bash
set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
pdk="${PDK_ROOT:-/opt/pdk}"
. "$root/tb/work_folder.sh"

# DECK COPY
# The models, supplies and leaf blocks that signoff would add are given here
# at the typical corner.
{
    echo "brasense calibration bench without its logic"
    echo ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".param vdd=1.8 vpp=3.3"
    echo ".temp 27"
    for block in cell dummy_cell wl_driver col_io preq sa_latch sa_restore sa_drive trim_array; do
        echo ".include $root/spice/$block.spice"
    done
    sed -e '1d' \
        -e "s|\$ROOT|$root|g" \
        -e "s|sim_args=\[\"[^\"]*\"\]|sim_args=[\"$work/absent/cal_top.vvp\"]|" \
        "$root/benches/cal.sp"
} > "$work/cal_missing_vvp.sp"

if ! grep -q "absent/cal_top.vvp" "$work/cal_missing_vvp.sp"; then
    echo "the d_cosim model line was not found in benches/cal.sp" >&2
    echo "missing_vvp = not tested"
    exit 1
fi

# RUN
cd "$work"
ngspice -b cal_missing_vvp.sp > ngspice.log 2>&1
status=$?

# VERDICT
# ngspice only warns about a missing .vvp and runs on, so the deck itself must
# print cosim_ran = 0 after its transient and no figures.
figures=$(grep -cE '^(cycles|offset_mv|offset_before_mv|cal_code) = ' ngspice.log)
if [ $status -ne 0 ] && [ "$figures" -eq 0 ] && grep -q '^cosim_ran = 0$' ngspice.log; then
    echo "missing_vvp = fails as expected"
    exit 0
fi

tail -n 30 ngspice.log >&2
echo "exit status $status, $figures figures printed" >&2
echo "missing_vvp = runs without its logic"
exit 1

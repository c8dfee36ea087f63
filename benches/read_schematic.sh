#!/usr/bin/env bash
# Runs benches/read.sp on the schematic of every block, whatever views the sign-off run holds.
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
header="${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
netlist="${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
deck="$work/read_schematic.sp"

# DECK
# The bit cell comes from the run's netlist, every other block from its schematic in spice/.
{
    echo "brasense read bench on the block schematics"
    echo ".include $header"
    echo ".include $netlist"
    for block in "$root"/spice/*.spice; do
        case "$(basename "$block")" in
            cell.spice|sense_core.spice|brasense_column.spice) ;;
            *) echo ".include $block" ;;
        esac
    done
    echo ".include $root/spice/sense_core.spice"
    echo ".include $root/spice/brasense_column.spice"
    sed -e '1d' -e '/^\.include \$ROOT\/spice\//d' -e "s#\\\$ROOT#$root#g" "$root/benches/read.sp"
} > "$deck"

# SIMULATION
cd "$work"
if ! ngspice -b "$deck" > read_schematic.log 2>&1; then
    echo "read_schematic: ngspice failed, see $work/read_schematic.log" >&2
    exit 1
fi
if grep -q -i "error" read_schematic.log; then
    grep -i "error" read_schematic.log | head -5 >&2
    exit 1
fi

# FIGURES
figures="$(grep -E '^(cosim_ran|cal_done|seq_done|correct_bits) = [-+0-9.eE]+$' read_schematic.log || true)"
if [ "$(printf '%s\n' "$figures" | grep -c .)" -ne 4 ]; then
    echo "read_schematic: the deck printed no status figures" >&2
    exit 1
fi
printf '%s\n' "$figures"
python3 "$root/benches/read_measure.py" --wave "$work/read_wave.txt" --vdd "${SIGNOFF_VDD:?}"

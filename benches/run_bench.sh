#!/usr/bin/env bash
set -uo pipefail

config="$1"
bench="$2"
corner="$3"
root="$(cd "$(dirname "$0")/.." && pwd)"
log="$root/build/$bench.$corner.log"
mkdir -p "$root/build"

signoff sim "$config" "$bench" --corner "$corner" | tee "$log"
status=${PIPESTATUS[0]}

# MISSED ROWS AGAINST THE PENDING LIST
name="$(basename "$config" .toml)"
unlisted=0
missed=0
while read -r row; do
    missed=$((missed + 1))
    if grep -Eq "^$name:spec:$row([[:space:]]|$)" "$root/signoff/pending"; then
        echo "pending: $row"
    else
        echo "missed and not pending: $row"
        unlisted=$((unlisted + 1))
    fi
done < <(sed -nE 's/^row ([A-Za-z0-9_]+), (missed|not measured).*/\1/p' "$log")

if [ "$status" -ne 0 ] && [ "$missed" -eq 0 ]; then
    echo "$bench did not run through (signoff sim exit $status)"
    exit 1
fi
if [ "$unlisted" -ne 0 ]; then
    exit 1
fi
echo "$bench at $corner: every missed row is pending"

#!/usr/bin/env bash
# Counts X or Z output bits of dervish_logic during and after reset in Icarus.
# Extra arguments go to vvp as plusargs (+seed=N, +unknown_fuse_bits=N).
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
rtl="${LOGIC_RTL:-$root/rtl/dervish_logic.sv}"
out="${LOGIC_BUILD:-$root/build/logic}"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "logic_reset: $tool not found" >&2
        exit 2
    fi
done

mkdir -p "$out"
iverilog -g2012 -o "$out/logic_reset.vvp" "$rtl" "$root/tests/logic/dervish_logic_reset_tb.sv"
vvp -n "$out/logic_reset.vvp" "$@" > "$out/logic_reset.log"

count="$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/logic_reset.log")"
samples="$(sed -n 's/^samples = \([0-9][0-9]*\)$/\1/p' "$out/logic_reset.log")"
if [ -z "$count" ] || [ -z "$samples" ] || [ "$samples" -eq 0 ]; then
    echo "logic_reset: no count in $out/logic_reset.log" >&2
    exit 3
fi

echo "unknown_outputs = $count"

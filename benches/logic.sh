#!/usr/bin/env bash
# Logic bench: the reset test and the self-checking bench around the model.
# Extra arguments go to the model bench's vvp as plusargs (+seed=N).
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
rtl="${LOGIC_RTL:-$root/rtl/dervish_logic.sv}"
out="${LOGIC_BUILD:-$root/build/logic}"
params="${MODEL_PARAMS:-$root/tests/cases/model_params.txt}"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "logic: $tool not found" >&2
        exit 2
    fi
done

# Figures are printed only once both parts have given theirs
reset_line="$(LOGIC_RTL="$rtl" LOGIC_BUILD="$out" bash "$root/benches/logic_reset.sh")"
if ! [[ "$reset_line" =~ ^unknown_outputs\ =\ [0-9]+$ ]]; then
    echo "logic: reset test gave '$reset_line'" >&2
    exit 3
fi

mkdir -p "$out"
iverilog -g2012 -s dervish_model_tb -o "$out/model_bench.vvp" \
    "$rtl" "$root/model/dervish_model.sv" "$root/tests/logic/dervish_model_tb.sv"
if ! vvp -n "$out/model_bench.vvp" "+params=$params" "$@" > "$out/model_bench.log" 2>&1; then
    tail -n 5 "$out/model_bench.log" >&2
    echo "logic: model bench stopped, log in $out/model_bench.log" >&2
    exit 1
fi

failures="$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/model_bench.log")"
checks="$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/model_bench.log")"
if [ -z "$failures" ] || [ -z "$checks" ] || [ "$checks" -eq 0 ]; then
    echo "logic: no count in $out/model_bench.log" >&2
    exit 3
fi

grep '^FAIL' "$out/model_bench.log" >&2 || true
echo "checks = $checks"
echo "failures = $failures"
echo "$reset_line"

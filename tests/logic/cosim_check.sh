#!/usr/bin/env bash
# Runs dervish with the behavioural adc stub in ngspice and checks the waveforms.
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
run="${LOGIC_BUILD:-$root/build/logic}/cosim_check"
vvp_file="$root/build/logic/dervish_cosim.vvp"
checker="$root/tests/logic/cosim_check.py"

for tool in ngspice python3 iverilog; do
    if ! command -v "$tool" >/dev/null; then
        echo "cosim_check: $tool not found" >&2
        exit 2
    fi
done

# ngspice lowercases the vvp path in the d_cosim model line, and it hangs
# instead of failing when the file cannot be opened, so check both first.
if [ "$root" != "${root,,}" ]; then
    echo "cosim_check: project path $root has capitals, which ngspice lowercases" >&2
    exit 2
fi

mkdir -p "$root/build/logic" "$run"
iverilog -g2012 -s dervish_cosim -o "$vvp_file" "$root/rtl/dervish_cosim.sv" "$root/rtl/dervish_logic.sv" || exit 2
if [ ! -r "$vvp_file" ]; then
    echo "cosim_check: $vvp_file missing" >&2
    exit 2
fi

# The deck includes dervish.sp from its own folder, so both get $ROOT here.
sed "s|\$ROOT|$root|g" "$root/spice/dervish.sp" > "$run/dervish.sp"
sed "s|\$ROOT|$root|g" "$root/tests/cases/dervish_cosim_check.sp" > "$run/dervish_cosim_check.sp"
rm -f "$run/cosim_check.txt"
(cd "$run" && timeout 600 ngspice -b dervish_cosim_check.sp > ngspice.log 2>&1)
if [ $? -ne 0 ] || [ ! -s "$run/cosim_check.txt" ]; then
    echo "cosim_check: ngspice failed, see $run/ngspice.log" >&2
    exit 2
fi

python3 "$checker" "$run/cosim_check.txt" | tee "$run/check.log"
status=${PIPESTATUS[0]}
summary="$(tail -n 1 "$run/check.log")"
passed="${summary%% passed*}"
failed="${summary#*passed, }"
failed="${failed%% failed*}"
if ! [[ "$passed" =~ ^[0-9]+$ && "$failed" =~ ^[0-9]+$ ]]; then
    echo "cosim_check: no summary from the checker" >&2
    exit 2
fi
[ "$status" -eq 0 ] || [ "$failed" -gt 0 ] || failed=$((failed + 1))

# The checker itself must reject an inverted SDO and a missing vector
python3 - "$run/cosim_check.txt" "$run/garbled.txt" "$run/missing.txt" <<'PY'
import sys
source, garbled, missing = sys.argv[1:]
with open(source) as handle:
    lines = handle.read().splitlines()
names = lines[0].split()
sdo = names.index("sdo")
with open(garbled, "w") as out:
    out.write(lines[0] + "\n")
    for line in lines[1:]:
        fields = line.split()
        fields[sdo] = repr(1.2 - float(fields[sdo]))
        out.write(" ".join(fields) + "\n")
with open(missing, "w") as out:
    for line in lines:
        fields = line.split()
        del fields[sdo]
        out.write(" ".join(fields) + "\n")
PY
if python3 "$checker" "$run/garbled.txt" > "$run/garbled.log" 2>&1; then
    echo "FAIL: checker accepted an inverted SDO"
    failed=$((failed + 1))
else
    passed=$((passed + 1))
fi
if python3 "$checker" "$run/missing.txt" > "$run/missing.log" 2>&1; then
    echo "FAIL: checker accepted a waveform file without SDO"
    failed=$((failed + 1))
else
    passed=$((passed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

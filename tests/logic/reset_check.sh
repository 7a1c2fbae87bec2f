#!/usr/bin/env bash
# Known answers for benches/logic_reset.sh.
# The bench samples 101 times in each of its two phases, and
# +unknown_fuse_bits=3 leaves three fuse bits unknown in the TEST-low phase
# only, so exactly 3 * 101 = 303 TRIM bits must be counted.
set -uo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
export LOGIC_BUILD="${LOGIC_BUILD:-$root/build/logic}/reset_check"
bench="$root/benches/logic_reset.sh"
passed=0
failed=0

expect() {
    local name="$1" expected="$2"
    shift 2
    local output
    output="$(cd "$root" && bash "$bench" "$@" 2>&1)"
    local status=$?
    if [ "$status" -eq 0 ] && [ "$output" = "unknown_outputs = $expected" ]; then
        passed=$((passed + 1))
    else
        echo "FAIL: $name gave '$output' (exit $status), expected unknown_outputs = $expected"
        failed=$((failed + 1))
    fi
}

expect "clean reset" 0
expect "other seed" 0 +seed=7
expect "three unknown fuse bits" 303 +unknown_fuse_bits=3

# A design that cannot be read must fail the bench
if LOGIC_RTL="$root/rtl/no_such_file.sv" bash "$bench" > /dev/null 2>&1; then
    echo "FAIL: bench passed without a design"
    failed=$((failed + 1))
else
    passed=$((passed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

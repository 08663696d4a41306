#!/usr/bin/env bash
# runs every test suite of the project and adds up their closing lines
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
run_suite() {
    local name=$1
    shift
    local log="build/test_$name.log"
    "$@" > "$log" 2>&1
    local status=$?
    local last
    last=$(grep -E '^[0-9]+ passed, [0-9]+ failed' "$log" | tail -n 1)
    if [ -z "$last" ]; then
        echo "$name: no closing line (exit $status); see $log"
        failed=$((failed + 1))
        return
    fi
    echo "$name: $last"
    local p f
    p=$(echo "$last" | sed -E 's/^([0-9]+) passed.*/\1/')
    f=$(echo "$last" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed.*/\1/')
    passed=$((passed + p))
    failed=$((failed + f))
    if [ "$status" -ne 0 ] && [ "$f" -eq 0 ]; then
        echo "$name: exit $status with no failure counted"
        failed=$((failed + 1))
    fi
}

mkdir -p build
run_suite measure tclsh tests/all.tcl
run_suite controller vvp -n build/tsen_ctrl_tb.vvp
run_suite controller_gates vvp -n build/tsen_ctrl_gates_tb.vvp

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

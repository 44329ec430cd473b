#!/usr/bin/env bash
set -u
passed=0
failed=0
mkdir -p build

# TCLTEST CASES
tclsh tests/all.tcl 2>&1 | tee build/tcltest.log
status=${PIPESTATUS[0]}
summary=$(grep -E 'Total[[:space:]]+[0-9]+[[:space:]]+Passed[[:space:]]+[0-9]+' build/tcltest.log | tail -n 1)
if [ -z "$summary" ]; then
    echo "tcltest: no summary line" >&2
    failed=$((failed + 1))
else
    tcl_passed=$(echo "$summary" | sed -E 's/.*Passed[[:space:]]+([0-9]+).*/\1/')
    tcl_failed=$(echo "$summary" | sed -E 's/.*Failed[[:space:]]+([0-9]+).*/\1/')
    passed=$((passed + tcl_passed))
    failed=$((failed + tcl_failed))
    if [ "$status" -ne 0 ] && [ "$tcl_failed" -eq 0 ]; then
        echo "tcltest: exit $status with no failed case" >&2
        failed=$((failed + 1))
    fi
fi

# SIGNOFF
if [ $# -eq 0 ]; then
    echo "signoff: no configuration in signoff/" >&2
    failed=$((failed + 1))
fi
for config in "$@"; do
    echo "=== signoff run $config"
    signoff run "$config" 2>&1 | tee build/signoff.$(basename "$config" .toml).log
    if [ "${PIPESTATUS[0]}" -eq 0 ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
done

# OPEN ITEMS
echo "=== signoff/pending"
if [ -f signoff/pending ]; then
    cat signoff/pending
else
    echo "(no signoff/pending)"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

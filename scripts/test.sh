#!/usr/bin/env bash
set -u
passed=0
failed=0
start_s=$(date +%s)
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
    name=$(basename "$config" .toml)
    signoff run "$config" 2>&1 | tee build/signoff.$name.log
    if [ "${PIPESTATUS[0]}" -eq 0 ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi

    # The datasheet names the run that made its figures.
    if [ -d "build/signoff/$name" ]; then
        commit=$(git rev-parse --short HEAD 2>/dev/null || echo unknown)
        changes=""
        if [ -n "$(git status --porcelain --untracked-files=no 2>/dev/null)" ]; then
            changes=" with uncommitted changes"
        fi
        echo "\`signoff run $config\` of \`make test\` on commit $commit$changes" > "build/signoff/$name/commit"
    fi
done

# DATASHEET
# Written from the run above into build/datasheet; doc/datasheet.md is renewed by hand with
# `make datasheet`.
echo "=== datasheet from build/signoff/narrow_gyre and build/signoff/narrow_gyre4"
if make --no-print-directory datasheet DATASHEET_DIR=build/datasheet; then
    passed=$((passed + 1))
else
    echo "datasheet: the generator could not read the run" >&2
    failed=$((failed + 1))
fi

# OPEN ITEMS
echo "=== signoff/pending"
if [ -f signoff/pending ]; then
    cat signoff/pending
else
    echo "(no signoff/pending)"
fi

# RUN TIME
# CPU time is that of every process this script and the build before it waited for.
# times runs in this shell, not in a command substitution, whose subshell has no children.
times > build/times.txt
cpu=$(tail -n 1 build/times.txt | awk '{t = 0; for (i = 1; i <= 2; i++) {split($i, p, "m"); sub("s", "", p[2]); t += 60 * p[1] + p[2]}; printf "%.0f", t}')
cpu=$((cpu + ${CI_BUILD_CPU_S:-0}))
wall=$(( $(date +%s) - ${CI_START_S:-$start_s} ))
awk -v wall="$wall" -v cpu="$cpu" 'BEGIN {printf "run time: wall %.1f min, CPU %.1f min\n", wall / 60, cpu / 60}'

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

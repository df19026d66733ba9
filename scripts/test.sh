#!/usr/bin/env bash
# Run the measurement tests, the kit rule tests, sign-off and the open items
set -uo pipefail

mkdir -p build
passed=0
failed=0

# Add the closing totals of a test log to the counts
add_totals() {
    local line
    line=$(grep -E "^$2: [0-9]+ passed, [0-9]+ failed\$" "$1" | tail -n 1)
    if [ -z "$line" ]; then
        echo "test: the $2 tests gave no totals"
        failed=$((failed + 1))
        return
    fi
    passed=$((passed + $(sed -E 's/.* ([0-9]+) passed.*/\1/' <<<"$line")))
    failed=$((failed + $(sed -E 's/.* ([0-9]+) failed.*/\1/' <<<"$line")))
}

# measurement tests
echo "test: measurement (tcltest)"
tclsh meas/tests/all.tcl 2>&1 | tee build/measurement.log
add_totals build/measurement.log measurement

# kit rule check on drawn layouts
echo "test: kit rules (tcltest)"
tclsh tests/kit_rules.tcl 2>&1 | tee build/kit_rules.log
add_totals build/kit_rules.log kit_rules

# measure the drawn cells' kit rules beside the sign-off runs
echo "test: kit rules on the drawn core and ramp sense, in the background"
python=${PYTHON_EXE:-python3}
drawn="core:build/core/core.gds ramp_sense:build/ramp_sense/ramp_sense.gds"
( for item in $drawn; do
      cell=${item%%:*}
      start=$(date +%s)
      "$python" scripts/kit_rules.py "${item#*:}" "$cell" > "build/kit_rules_$cell.log" 2>&1
      echo "exit $? after $(( $(date +%s) - start )) s" >> "build/kit_rules_$cell.log"
  done ) &
rules_drawn=$!

# every sign-off configuration, whole
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    echo "test: signoff run $config"
    start=$(date +%s)
    scripts/cpu_watch.sh "build/signoff/$name" > "build/cpu_$name.txt" &
    watch=$!
    signoff run "$config" 2>&1 | tee "build/signoff_$name.log"
    status=${PIPESTATUS[0]}
    kill "$watch" 2>/dev/null
    wait "$watch" 2>/dev/null
    echo "test: signoff $name took $(( $(date +%s) - start )) s, exit $status"
    scripts/bench_times.sh "build/signoff/$name" "build/cpu_$name.txt" || true
    if [ "$status" -eq 0 ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
done

# collect the drawn cells' kit rule checks
wait "$rules_drawn"
for item in $drawn; do
    cell=${item%%:*}
    echo "test: kit rules on the drawn $cell"
    cat "build/kit_rules_$cell.log"
    if grep -qx "kit_rules: PASS" "build/kit_rules_$cell.log" && grep -q "^exit 0 " "build/kit_rules_$cell.log"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
done

# open items
echo "test: open items (signoff/pending)"
if [ -f signoff/pending ]; then
    cat signoff/pending
else
    echo "(none)"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

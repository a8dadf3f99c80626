#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
python=${PYTHON_EXE:-/opt/eda/bin/python3}

# a runner that crashes or prints no counts is a failure, never zero tests
count() {
    local pattern=$1 text=$2
    grep -oE "[0-9]+ $pattern" <<<"$text" | tail -1 | cut -d' ' -f1
}

# KNOWN MISSES
# Each row of tests/known_misses is run on its own below. A garbled row, or one whose file is
# missing, fails the run, because the case it names would otherwise never be run.
list_failed=0
if [ ! -f tests/known_misses ]; then
    echo "run.sh: tests/known_misses is missing"
    echo "0 passed, 1 failed"
    exit 1
fi
tcl_misses=()
python_misses=()
number=0
while IFS= read -r row || [ -n "$row" ]; do
    number=$((number + 1))
    case $row in ''|'#'*) continue ;; esac
    read -r suite file case reason <<<"$row"
    if [[ ! $suite =~ ^(tcl|python)$ || -z ${reason:-} || ! $case =~ ^[][A-Za-z0-9_.,=-]+$
          || ! -f tests/$suite/$file ]]; then
        echo "run.sh: tests/known_misses line $number is garbled or names no test file: '$row'"
        list_failed=$((list_failed + 1))
        continue
    fi
    if [ "$suite" = tcl ]; then
        tcl_misses+=("$file $case")
    else
        python_misses+=("$file $case")
    fi
done < tests/known_misses

listed=""
for miss in "${tcl_misses[@]}"; do
    listed+="${miss#* } "
done

# TCL
# the listed cases are left out of this run's totals and run on their own below
tcl_output=$(tclsh tests/tcl/all.tcl -skip "$listed" 2>&1)
tcl_status=$?
echo "$tcl_output"
tcl_line=$(grep -E 'Total[[:space:]]+[0-9]+[[:space:]]+Passed' <<<"$tcl_output" | tail -1)
if [ -z "$tcl_line" ]; then
    echo "run.sh: tcltest printed no totals"
    echo "0 passed, 1 failed"
    exit 1
fi
tcl_passed=$(awk '{for (i = 1; i < NF; i++) if ($i == "Passed") print $(i + 1)}' <<<"$tcl_line")
tcl_failed=$(awk '{for (i = 1; i < NF; i++) if ($i == "Failed") print $(i + 1)}' <<<"$tcl_line")

miss_lines=()
miss_failed=0
for miss in "${tcl_misses[@]}"; do
    file=${miss%% *}
    case=${miss#* }
    output=$(tclsh tests/tcl/all.tcl -file "$file" -match "$case" -verbose "pass error" 2>&1)
    total=$(grep -E 'Total[[:space:]]+[0-9]+' <<<"$output" | tail -1)
    ran=$(awk '{for (i = 1; i < NF; i++) if ($i == "Total") print $(i + 1) - $(i + 5)}' <<<"$total")
    if grep -qxF "++++ $case PASSED" <<<"$output" && [ "$ran" = 1 ]; then
        miss_lines+=("known miss: $case ($file) passes now; take it off the list")
    elif grep -qxF "==== $case FAILED" <<<"$output" && [ "$ran" = 1 ]; then
        if grep -q -- '---- Test generated error' <<<"$output"; then
            echo "$output"
            miss_lines+=("known miss: $case ($file) fails with an error, not as listed; counted as failed")
            miss_failed=$((miss_failed + 1))
        else
            miss_lines+=("known miss: $case ($file) fails as listed")
        fi
    else
        echo "$output"
        miss_lines+=("known miss: $case ($file) did not run; counted as failed")
        miss_failed=$((miss_failed + 1))
    fi
done

# PYTHON
py_output=$("$python" -m pytest -q -p no:cacheprovider tests/python 2>&1)
py_status=$?
grep -v '^known miss: ' <<<"$py_output"
py_summary=$(grep -E '^[0-9]+ (passed|failed|error|xfailed|xpassed)|no tests ran' <<<"$py_output" | tail -1)
case $py_status in
    0|1|5) ;;
    *) echo "run.sh: pytest exited with $py_status"; py_summary="" ;;
esac
if [ -z "$py_summary" ] && [ "$py_status" != 5 ]; then
    echo "run.sh: pytest printed no summary"
    echo "$tcl_passed passed, $((tcl_failed + 1)) failed"
    exit 1
fi
py_passed=$(count passed "$py_summary")
py_failed=$(count failed "$py_summary")
py_errors=$(count 'errors?' "$py_summary")

# the conftest prints one line for each Python row; an error in a listed case is already in pytest's count
for miss in "${python_misses[@]}"; do
    file=${miss%% *}
    case=${miss#* }
    line=$(grep -F "known miss: $case ($file) " <<<"$py_output" | head -1)
    if [ -z "$line" ]; then
        line="known miss: $case ($file) did not run; counted as failed"
        miss_failed=$((miss_failed + 1))
    elif [[ $line == *"did not run"* ]]; then
        miss_failed=$((miss_failed + 1))
    fi
    miss_lines+=("$line")
done

# TOTALS
passed=$((tcl_passed + ${py_passed:-0}))
failed=$((tcl_failed + ${py_failed:-0} + ${py_errors:-0} + miss_failed + list_failed))
if [ "$tcl_status" -ne 0 ] && [ "$tcl_failed" -eq 0 ]; then
    echo "run.sh: tcltest exited with $tcl_status"
    failed=$((failed + 1))
fi
for line in "${miss_lines[@]}"; do
    echo "$line"
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]

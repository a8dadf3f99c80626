#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
python=${PYTHON_EXE:-/opt/eda/bin/python3}

# a runner that crashes or prints no counts is a failure, never zero tests
count() {
    local pattern=$1 text=$2
    grep -oE "[0-9]+ $pattern" <<<"$text" | tail -1 | cut -d' ' -f1
}

tcl_output=$(tclsh tests/tcl/all.tcl 2>&1)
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

py_output=$("$python" -m pytest -q -p no:cacheprovider tests/python 2>&1)
py_status=$?
echo "$py_output"
py_summary=$(grep -E '^[0-9]+ (passed|failed|error|xfailed)|no tests ran' <<<"$py_output" | tail -1)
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

passed=$((tcl_passed + ${py_passed:-0}))
failed=$((tcl_failed + ${py_failed:-0} + ${py_errors:-0}))
if [ "$tcl_status" -ne 0 ] && [ "$tcl_failed" -eq 0 ]; then
    echo "run.sh: tcltest exited with $tcl_status"
    failed=$((failed + 1))
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]

#!/usr/bin/env bash
# run.sh -- run the project's Tcl and Python tests and sum their counts.
#
#   bash tests/run.sh
#
# Runs, from the repository root:
#   ${TCLSH:-tclsh} tests/tcl/all.tcl
#   ${PYTHON_EXE:-/opt/eda/bin/python3} -m pytest -q tests/python
# and prints as its last line exactly "N passed, N failed" (sums of both).
#
# Counting:
#   tcltest  Passed and Failed from the "all.tcl: Total N Passed N Skipped N
#            Failed N" line(s); skipped tests count as neither.
#   pytest   "passed" counts as passed; "failed" and "error(s)" count as
#            failed; xfailed and xpassed (tests marked as known misses) and
#            skipped count as neither. pytest's own summary line is printed
#            just above the last line so known misses stay visible. A strict
#            xfail that passes is reported by pytest as failed and counts so.
#            Exit code 5 (no tests collected) and a missing tests/python
#            count as 0 tests, not as a crash.
#
# Exits non-zero if any test failed, if either runner crashed (non-zero exit
# with no failure to explain it, or an exit code other than 0, 1, 5 from
# pytest) or its counts could not be parsed, or if no test passed at all.

set -u

root=$(cd -P -- "$(dirname -- "${BASH_SOURCE[0]}")/.." && pwd) || {
    echo "run.sh: cannot find the repository root" >&2
    echo "0 passed, 0 failed"
    exit 2
}
cd -- "$root" || exit 2

tclsh_exe=${TCLSH:-tclsh}
python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}

tmp=$(mktemp -d "${TMPDIR:-/tmp}/wastile_run.XXXXXX") || exit 2
trap 'rm -rf -- "$tmp"' EXIT

problems=()

# Strip ANSI colour codes (FORCE_COLOR / PY_COLORS may turn them on).
strip_colour() {
    sed -e 's/\x1b\[[0-9;]*[A-Za-z]//g'
}

# ------------------------------------------------------------------ tcltest

echo "=== tcltest: $tclsh_exe tests/tcl/all.tcl"
"$tclsh_exe" tests/tcl/all.tcl 2>&1 | tee "$tmp/tcl.out"
tcl_rc=${PIPESTATUS[0]}

tcl_passed=0
tcl_failed=0
tcl_lines=0
tcl_summary=""
tcl_re='^all\.tcl:[[:space:]]+Total[[:space:]]+([0-9]+)[[:space:]]+Passed[[:space:]]+([0-9]+)[[:space:]]+Skipped[[:space:]]+([0-9]+)[[:space:]]+Failed[[:space:]]+([0-9]+)[[:space:]]*$'
while IFS= read -r line; do
    line=${line%$'\r'}
    if [[ $line =~ $tcl_re ]]; then
        tcl_passed=$((tcl_passed + 10#${BASH_REMATCH[2]}))
        tcl_failed=$((tcl_failed + 10#${BASH_REMATCH[4]}))
        tcl_lines=$((tcl_lines + 1))
        tcl_summary=$(printf '%s' "$line" | tr '\t' ' ')
    fi
done < <(strip_colour < "$tmp/tcl.out")

if ((tcl_lines == 0)); then
    problems+=("tcltest crashed or printed no 'all.tcl: Total' line (exit $tcl_rc)")
    tcl_summary="(no summary line; exit $tcl_rc)"
elif ((tcl_rc != 0 && tcl_failed == 0)); then
    problems+=("tcltest exited $tcl_rc with no failed test: a test file errored out")
fi

# ------------------------------------------------------------------ pytest

py_passed=0
py_failed=0
py_summary=""
if [[ ! -d tests/python ]]; then
    echo "=== pytest: tests/python is missing; 0 Python tests"
    py_summary="(tests/python is missing; 0 tests)"
else
    echo "=== pytest: $python_exe -m pytest -q tests/python"
    "$python_exe" -m pytest -q tests/python 2>&1 | tee "$tmp/py.out"
    py_rc=${PIPESTATUS[0]}

    # The summary is the last line that reads like
    #   "3 passed, 1 failed, 2 xfailed in 0.12s"   (-q)
    #   "===== 3 passed in 0.12s ====="           (default verbosity)
    #   "no tests ran in 0.01s"
    sum_re='^=*[[:space:]]*(([0-9]+ [a-z]+(, )?)+|no tests ran)( in [0-9.]+s.*)?[[:space:]]*=*$'
    while IFS= read -r line; do
        line=${line%$'\r'}
        if [[ $line =~ $sum_re ]] && [[ $line == *" in "*s* || $line == *"no tests ran"* ]]; then
            py_summary=$line
        fi
    done < <(strip_colour < "$tmp/py.out")

    py_errors=0
    if [[ -n $py_summary ]]; then
        rest=$py_summary
        count_re='([0-9]+) (passed|failed|errors?|skipped|xfailed|xpassed|deselected|warnings?|rerun)([^a-z]|$)'
        while [[ $rest =~ $count_re ]]; do
            n=$((10#${BASH_REMATCH[1]}))
            case ${BASH_REMATCH[2]} in
                passed) py_passed=$((py_passed + n)) ;;
                failed) py_failed=$((py_failed + n)) ;;
                error | errors) py_errors=$((py_errors + n)) ;;
            esac
            rest=${rest#*"${BASH_REMATCH[0]}"}
        done
        py_failed=$((py_failed + py_errors))
    fi

    case $py_rc in
        0)
            [[ -n $py_summary ]] || problems+=("pytest printed no summary line (exit 0)")
            ;;
        1)
            if [[ -z $py_summary ]]; then
                problems+=("pytest exited 1 and printed no summary line")
            elif ((py_failed == 0)); then
                problems+=("pytest exited 1 but its summary shows no failed test")
            fi
            ;;
        5)
            # No tests collected: 0 tests, not a crash.
            [[ -n $py_summary ]] || py_summary="(no tests collected)"
            ;;
        *)
            problems+=("pytest crashed or was interrupted (exit $py_rc)")
            [[ -n $py_summary ]] || py_summary="(no summary line; exit $py_rc)"
            ;;
    esac
fi

# ------------------------------------------------------------------ totals

passed=$((tcl_passed + py_passed))
failed=$((tcl_failed + py_failed))

status=0
if ((failed > 0)); then
    status=1
fi
if ((${#problems[@]} > 0)); then
    status=1
fi
if ((passed == 0)); then
    problems+=("no test passed")
    status=1
fi

echo
for p in "${problems[@]+"${problems[@]}"}"; do
    echo "run.sh: $p"
done
echo "tcltest: $tcl_summary"
echo "pytest:  $py_summary"
echo "$passed passed, $failed failed"
exit $status

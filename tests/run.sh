#!/usr/bin/env bash
# Runs the project's own tests and ends with one 'N passed, N failed' line.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0

for suite in tests/*.test; do
    name=$(basename "$suite")
    tcl_out=$(tclsh "$suite" 2>&1)
    echo "$tcl_out" | grep -E "FAILED|^$name"
    read -r tp tf <<<"$(echo "$tcl_out" | awk '/Total/ {print $5, $9}')"
    if [ -z "${tp:-}" ]; then
        echo "$name: no summary"
        tf=1
        tp=0
    fi
    passed=$((passed + tp))
    failed=$((failed + tf))
done

py_out=$(python3 -m unittest discover -s tests -p 'test_*.py' -v 2>&1)
echo "$py_out" | grep -E "FAIL|ERROR|^Ran"
py_run=$(echo "$py_out" | awk '/^Ran [0-9]+ test/ {print $2}')
py_bad=$(echo "$py_out" | grep -cE " \.\.\. (FAIL|ERROR)$")
if [ -z "$py_run" ]; then
    echo "unittest: no summary"
    py_run=1
    py_bad=1
fi
passed=$((passed + py_run - py_bad))
failed=$((failed + py_bad))

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

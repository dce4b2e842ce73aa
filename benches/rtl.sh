#!/bin/sh
# Calibration logic bench in Icarus, through make from the project root
set -u

cd "$(dirname "$0")/.." || exit 2

log=$(make --no-print-directory rtl-test 2>&1)
status=$?
if [ "$status" -ne 0 ]; then
    printf '%s\n' "$log" >&2
    echo "rtl.sh: build or run failed with status $status" >&2
    exit 1
fi

failures=$(printf '%s\n' "$log" | grep -E '^failures = [0-9]+$' | tail -n 1)
unknowns=$(printf '%s\n' "$log" | grep -E '^unknowns = [0-9]+$' | tail -n 1)
if [ -z "$failures" ] || [ -z "$unknowns" ]; then
    printf '%s\n' "$log" >&2
    echo "rtl.sh: the bench did not print both result lines" >&2
    exit 1
fi

printf '%s\n' "$log" | grep -E '^(FAIL|UNKNOWN)' >&2
printf '%s\n%s\n' "$failures" "$unknowns"

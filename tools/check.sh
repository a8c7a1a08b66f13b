#!/usr/bin/env bash
# Sign-off and tests
set -uo pipefail
cd "$(dirname "$0")/.."

config=${1:-signoff/sram6t.toml}
folder=build/check
mkdir -p "$folder"
rm -f "$folder/signoff.status"
: > "$folder/signoff.log"

# run the sign-off, shown as it goes and kept in a log
{ signoff run "$config"; echo $? > "$folder/signoff.status"; } 2>&1 | tee "$folder/signoff.log" &
signoff_job=$!

# Start the tests once the spec check has printed its verdict. The faults
# check that follows runs each fault's corners one after another and leaves a
# core idle, and the pattern checks read the spec check's run at ss_hot.
while ! grep -qE '^(PASS|FAIL|OPEN|N/A) +spec ' "$folder/signoff.log"; do
    if [ -f "$folder/signoff.status" ]; then
        break
    fi
    sleep 10
done
echo "check: tests started beside the sign-off, log in $folder/tests.log"
PATTERN_RUN=build/signoff/sram6t/spec/pattern/ss_hot nice -n 10 tclsh tests/run.tcl > "$folder/tests.log" 2>&1
tests_status=$?

# print the tests after the sign-off's verdict
wait "$signoff_job"
if [ ! -f "$folder/signoff.status" ]; then
    echo "check: the sign-off left no exit status" >&2
    signoff_status=1
else
    signoff_status=$(cat "$folder/signoff.status")
fi
echo "== tests"
cat "$folder/tests.log"
if [ "$signoff_status" -ne 0 ]; then
    exit "$signoff_status"
fi
exit "$tests_status"

#!/usr/bin/env bash
# Sign-off of every configuration, and the tests
#
# usage: tools/check.sh FIRST [OTHER ...]
# The first configuration runs at once, shown as it goes. The tests and the
# other configurations start once its spec check has printed its verdict.
set -uo pipefail
cd "$(dirname "$0")/.."

if [ $# -lt 1 ]; then
    echo "usage: tools/check.sh FIRST [OTHER ...]" >&2
    exit 2
fi
first=$1
shift
folder=build/check
mkdir -p "$folder"

# the name that signoff gives a configuration, which names its logs here
name_of() {
    basename "$1" .toml
}

for config in "$first" "$@"; do
    if [ ! -f "$config" ]; then
        echo "check: no configuration $config" >&2
        exit 2
    fi
    rm -f "$folder/$(name_of "$config").status"
    : > "$folder/$(name_of "$config").log"
done
first_name=$(name_of "$first")

# run the first sign-off, shown as it goes and kept in a log
{ signoff run "$first"; echo $? > "$folder/$first_name.status"; } 2>&1 | tee "$folder/$first_name.log" &
first_job=$!

# Start the rest once the spec check has printed its verdict. The faults
# check that follows runs each fault's corners one after another and leaves a
# core idle, and the pattern checks read the spec check's run at ss_hot.
while ! grep -qE '^(PASS|FAIL|OPEN|N/A) +spec ' "$folder/$first_name.log"; do
    if [ -f "$folder/$first_name.status" ]; then
        break
    fi
    sleep 10
done

# the other configurations, one after another, beside the tests
others_job=
if [ $# -gt 0 ]; then
    echo "check: $* started beside the sign-off of $first, logs in $folder"
    (
        for config in "$@"; do
            name=$(name_of "$config")
            nice -n 10 signoff run "$config" > "$folder/$name.log" 2>&1
            echo $? > "$folder/$name.status"
        done
    ) &
    others_job=$!
fi

echo "check: tests started beside the sign-off, log in $folder/tests.log"
PATTERN_RUN=build/signoff/$first_name/spec/pattern/ss_hot nice -n 10 tclsh tests/run.tcl > "$folder/tests.log" 2>&1
tests_status=$?

# print each sign-off after the first one's verdict, then the tests
wait "$first_job"
if [ -n "$others_job" ]; then
    wait "$others_job"
fi
status=0
for config in "$@"; do
    echo "== signoff $config"
    cat "$folder/$(name_of "$config").log"
done
for config in "$first" "$@"; do
    name=$(name_of "$config")
    if [ ! -f "$folder/$name.status" ]; then
        echo "check: the sign-off of $config left no exit status" >&2
        status=1
    elif [ "$(cat "$folder/$name.status")" -ne 0 ]; then
        echo "check: the sign-off of $config exited with $(cat "$folder/$name.status")" >&2
        status=1
    fi
done
echo "== tests"
cat "$folder/tests.log"
if [ "$status" -ne 0 ]; then
    exit "$status"
fi
exit "$tests_status"

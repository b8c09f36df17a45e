#!/bin/sh
set -u
tool=$1
kit=$2
work=$3
. "$(dirname "$0")/processes.sh"

rm -rf "$work"
mkdir -p "$work"

"$tool" run --kit sky130 --corner tt --jobs 1 --no-cache --out "$work/run" > /dev/null 2> "$work/first.log" &
first=$!
started=$first
wait_for_line 'sky130/tt: worker [0-9]* started' "$work/first.log" $first
worker=$(worker_of sky130/tt "$work/first.log")
started="$first $worker"

"$tool" run --kit "$kit" --jobs 1 --no-cache --out "$work/run" > /dev/null 2> "$work/second.log"
status=$?
cat "$work/second.log" >&2

kill -s TERM $first
wait_for_end $first 60 || fail "the first run did not end within 60 s of SIGTERM"
wait $first

[ "$status" -eq 2 ] || fail "the second run into the locked folder ended with status $status, not 2"
grep -q "the run folder $work/run is in use by process $first, which holds $work/run/run.lock" "$work/second.log" ||
    fail "the second run did not name the folder $work/run and process $first"

# the lock ends with its holders, and a folder with results stays refused
"$tool" run --kit "$kit" --jobs 1 --no-cache --out "$work/run" > /dev/null 2> "$work/third.log" ||
    { cat "$work/third.log" >&2; fail "a run into the folder after the first run ended failed"; }
"$tool" run --kit "$kit" --jobs 1 --no-cache --out "$work/run" > /dev/null 2> "$work/fourth.log"
status=$?
[ "$status" -eq 2 ] && grep -q "the run folder $work/run already holds results" "$work/fourth.log" ||
    { cat "$work/fourth.log" >&2; fail "a run into the folder with results ended with status $status"; }

echo "locked folder: the second run ended with status 2, naming $work/run and process $first; the lock ended with the first run"

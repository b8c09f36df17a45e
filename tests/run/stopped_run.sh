#!/bin/sh
set -u
tool=$1
work=$2
signal=$3
. "$(dirname "$0")/processes.sh"

rm -rf "$work"
mkdir -p "$work"

# sh starts a background command with SIGINT ignored, and the run keeps an ignored signal ignored
env --default-signal=INT "$tool" run --kit sky130 --corner tt --jobs 1 --cache "$work/cache" --out "$work/run" \
    > /dev/null 2> "$work/run.log" &
run=$!
started=$run

# a line after the first analysis, so that the cache holds an entry and the worker is busy with the next
wait_for_line ' diode at ' "$work/run.log" $run
worker=$(worker_of sky130/tt "$work/run.log")
[ -n "$worker" ] || fail "the run printed no worker process id"
started="$run $worker"

kill -s "$signal" $run
wait_for_end $run 60 || fail "the run did not end within 60 s of SIG$signal"
wait $run
status=$?
cat "$work/run.log" >&2

alive $worker && fail "worker $worker outlived the run stopped by SIG$signal"
case $signal in
    TERM) expected=143 ;;
    INT) expected=130 ;;
    *) fail "no expected status for SIG$signal" ;;
esac
[ "$status" -eq "$expected" ] || fail "the run stopped by SIG$signal ended with status $status, not $expected"
grep -q "stopped by SIG$signal, which ended worker $worker of sky130/tt\$" "$work/run.log" ||
    fail "the run did not say that SIG$signal ended worker $worker"
leftover=$(find "$work/run" -name '*.partial')
[ -z "$leftover" ] || fail "partial files left in the run folder: $leftover"
[ ! -e "$work/run/results.csv" ] || fail "the stopped run wrote results.csv"
check_cache "$work/cache"

echo "stopped run: SIG$signal ended the run with status $status and worker $worker with it, cache check passed on $entries and no temporary file is left"

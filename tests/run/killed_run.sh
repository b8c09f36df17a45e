#!/bin/sh
set -u
tool=$1
work=$2
. "$(dirname "$0")/processes.sh"

rm -rf "$work"
mkdir -p "$work"

"$tool" run --kit sky130 --corner tt --jobs 1 --cache "$work/cache" --out "$work/run" > /dev/null 2> "$work/run.log" &
run=$!
started=$run
wait_for_line ' diode at ' "$work/run.log" $run
worker=$(worker_of sky130/tt "$work/run.log")
[ -n "$worker" ] || fail "the run printed no worker process id"
started="$run $worker"

# SIGKILL leaves the run no chance to stop its worker, so the worker must notice the death itself
kill -s KILL $run
wait $run
wait_for_end $worker 30 || fail "worker $worker still ran 30 s after its run was killed"
check_cache "$work/cache"

echo "killed run: worker $worker ended with its run, cache check passed on $entries and no temporary file is left"

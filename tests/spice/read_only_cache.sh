#!/bin/sh
set -u
tool=$1
kit=$2
work=$3

fail() {
    echo "read-only cache: $1" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work/cache" "$work/runs"
chmod 555 "$work/cache"

# root writes through permission bits, so as root the run goes as the user nobody
if [ "$(id -u)" -eq 0 ]; then
    chown nobody:nogroup "$work/runs" || fail "cannot give $work/runs to the user nobody"
    set -- setpriv --reuid=nobody --regid=nogroup --clear-groups
else
    set --
fi

if "$@" sh -c ": > \"$work/cache/probe\"" 2> /dev/null; then
    fail "a file could be written into $work/cache, so the folder does not deny the write"
fi

"$@" "$tool" run --kit "$kit" --jobs 1 --cache "$work/cache" --out "$work/runs/run" > /dev/null 2> "$work/run.log"
status=$?
cat "$work/run.log"
[ "$status" -ne 0 ] || fail "the run ended with status 0 although no entry could be written"
grep -q "cannot write the cache entry $work/cache/[0-9a-f]\{64\}\.entry: the open of $work/cache/[0-9a-f]\{64\}\.entry\.tmp\.[0-9]*\.[0-9]* failed: Permission denied" "$work/run.log" ||
    fail "the run did not give the system's reason for the entry it could not write"
[ -z "$(ls -A "$work/cache")" ] || fail "the run left files in $work/cache"
echo "read-only cache: the run ended with status $status and gave the system's reason"

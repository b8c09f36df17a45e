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
mkdir -p "$work"

# Root writes through permission bits, so as root the run goes as the user
# nobody. The clone may lie in a folder that nobody cannot enter, so the
# program, the kit, the netlist templates and the command scripts are copied
# to a folder of /tmp.
if [ "$(id -u)" -eq 0 ]; then
    stage=$(mktemp -d /tmp/uvt_read_only_cache.XXXXXX) || fail "cannot make a folder in /tmp"
    trap 'rm -rf "$stage"' EXIT
    chmod 755 "$stage"
    cp "$tool" "$stage/uvt-kitcheck" || fail "cannot copy $tool"
    cp -r "$(dirname "$kit")" "$stage/kit" || fail "cannot copy the kit folder of $kit"
    cp -r "$(dirname "$0")/../../decks" "$stage/decks" || fail "cannot copy the netlist templates and command scripts"
    chmod -R a+rX "$stage"
    tool=$stage/uvt-kitcheck
    kit=$stage/kit/$(basename "$kit")
    export UVT_DECKS="$stage/decks"
    cache=$stage/cache
    runs=$stage/runs
    mkdir -p "$cache" "$runs"
    chown nobody:nogroup "$runs" || fail "cannot give $runs to the user nobody"
    set -- setpriv --reuid=nobody --regid=nogroup --clear-groups
else
    cache=$work/cache
    runs=$work/runs
    mkdir -p "$cache" "$runs"
    set --
fi
chmod 555 "$cache"

if "$@" sh -c ": > \"$cache/probe\"" 2> /dev/null; then
    fail "a file could be written into $cache, so the folder does not deny the write"
fi

"$@" "$tool" run --kit "$kit" --jobs 1 --cache "$cache" --out "$runs/run" > /dev/null 2> "$work/run.log"
status=$?
cat "$work/run.log"
[ "$status" -ne 0 ] || fail "the run ended with status 0 although no entry could be written"
grep -q "cannot write the cache entry $cache/[0-9a-f]\{64\}\.entry: the open of $cache/[0-9a-f]\{64\}\.entry\.tmp\.[0-9]*\.[0-9]* failed: Permission denied" "$work/run.log" ||
    fail "the run did not give the system's reason for the entry it could not write"
[ -z "$(ls -A "$cache")" ] || fail "the run left files in $cache"
echo "read-only cache: the run ended with status $status and gave the system's reason"

#!/bin/sh
set -u
tool=$1
kit=$2
work=$3

fail() {
    echo "cache check: $1" >&2
    exit 1
}

# flip the lowest bit of the byte at an offset
flip() {
    byte=$(od -An -tu1 -j "$2" -N1 "$1" | tr -d ' ')
    printf "\\$(printf %o $((byte ^ 1)))" | dd of="$1" bs=1 seek="$2" conv=notrunc 2> /dev/null
}

rm -rf "$work"
mkdir -p "$work"
"$tool" run --kit "$kit" --jobs 1 --cache "$work/cache" --out "$work/fill" > /dev/null 2>&1 || fail "the run that fills the cache failed"
cache=$work/cache
total=$(ls "$cache" | wc -l)
set -- $(ls "$cache"/*.entry | head -n 4)
[ $# -eq 4 ] || fail "the run left $total files in the cache, fewer than 4 entries"
truncated=$1
payload=$2
keyline=$3
whole=$4

# truncated entry
size=$(wc -c < "$truncated")
head -c $((size - 5)) "$truncated" > "$work/cut"
mv "$work/cut" "$truncated"

# flipped byte in the payload, the last byte of the last value
flip "$payload" $(($(wc -c < "$payload") - 1))

# flipped byte in the key line, on a digit so that the line stays 64 hex digits
key=$(basename "$keyline" .entry)
before=${key%%[0-9]*}
flip "$keyline" $((38 + ${#before}))
head -n 3 "$keyline" | tail -n 1 | grep -qx "key [0-9a-f]\{64\}" || fail "the changed key line of $keyline is not 64 hex digits"
head -n 3 "$keyline" | tail -n 1 | grep -qx "key $key" && fail "the key line of $keyline did not change"

# leftover temporary file and a file that is no entry
temporary=$whole.tmp.19039.4
head -c 40 "$whole" > "$temporary"
echo "notes" > "$cache/notes.txt"

"$tool" cache check --cache "$cache" > "$work/check.out" 2> "$work/check.err"
status=$?
cat "$work/check.out" "$work/check.err"
[ "$status" -eq 2 ] || fail "cache check ended with status $status, not 2"

grep -qx "damaged entry $truncated is truncated: its payload has [0-9]* of [0-9]* bytes" "$work/check.out" ||
    fail "the truncated entry $truncated is not listed with its cause"
grep -qx "damaged entry $payload fails its payload hash: .*" "$work/check.out" ||
    fail "the entry $payload with a changed payload byte is not listed with its cause"
grep -qx "damaged entry $keyline holds the key [0-9a-f]\{64\}, which differs from its file name" "$work/check.out" ||
    fail "the entry $keyline with a changed key byte is not listed with its cause"
grep -qx "temporary file $temporary comes from process 19039 and is not renamed into place" "$work/check.out" ||
    fail "the temporary file $temporary is not listed"
grep -qx "other file $cache/notes.txt is neither a cache entry nor a temporary file" "$work/check.out" ||
    fail "the file $cache/notes.txt is not listed"
[ "$(wc -l < "$work/check.out")" -eq 6 ] || fail "cache check printed other lines than one for each file and the summary"
grep -qx "$cache: $((total - 3)) whole entries, 3 damaged entries, 1 temporary file, 1 other file" "$work/check.out" ||
    fail "the summary does not count $((total - 3)) whole entries"
grep -q "holds 3 damaged entries, 1 temporary file, 1 other file" "$work/check.err" || fail "the error does not count the files"
echo "cache check: 3 damaged entries with their causes, a temporary file and another file listed, status 2"

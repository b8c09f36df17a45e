#!/bin/sh
set -u
tool=$1
kit=$2
filled=$3
work=$4
damage=$5

fail() {
    echo "damaged fit entry: $1" >&2
    exit 1
}

# flip the lowest bit of the byte at an offset
flip() {
    byte=$(od -An -tu1 -j "$2" -N1 "$1" | tr -d ' ')
    printf "\\$(printf %o $((byte ^ 1)))" | dd of="$1" bs=1 seek="$2" conv=notrunc 2> /dev/null
}

[ -d "$filled" ] || fail "$filled does not exist; the warm-run test fills it"
rm -rf "$work"
mkdir -p "$work"
cp -r "$filled" "$work/cache"
entry=$(grep -l -x 'uvt-kitcheck card fit entry' "$work"/cache/*.entry | head -n 1)
[ -n "$entry" ] || fail "$filled holds no fit entry"

size=$(wc -c < "$entry")
case $damage in
cut)
    head -c $((size - 5)) "$entry" > "$work/cut"
    mv "$work/cut" "$entry"
    ;;
byte)
    flip "$entry" $((size - 1))
    ;;
*)
    fail "unknown damage '$damage'"
    ;;
esac

"$tool" run --kit "$kit" --jobs 1 --cache "$work/cache" --out "$work/run" > /dev/null 2> "$work/run.log"
status=$?
cat "$work/run.log" >&2
[ "$status" -ne 0 ] || fail "the run ended with status 0 on the damaged entry $entry"
grep -qF "cache entry $entry " "$work/run.log" || fail "the run did not name $entry"

"$tool" cache check --cache "$work/cache" > "$work/check.out" 2> "$work/check.err"
check=$?
cat "$work/check.out" "$work/check.err"
[ "$check" -eq 2 ] || fail "cache check ended with status $check, not 2"
grep -qF "damaged entry $entry " "$work/check.out" || fail "cache check did not list $entry"
echo "damaged fit entry: the run ended with status $status and cache check with status $check, both naming $entry"

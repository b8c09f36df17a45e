#!/bin/sh
set -u
tool=$1
kit=$2
work=$3

rm -rf "$work"
mkdir -p "$work"
"$tool" run --kit "$kit" --jobs 1 --cache "$work/cache" --out "$work/fill" > /dev/null 2>&1 || { echo "damaged cache: the first run failed" >&2; exit 1; }

# cut one entry short, as a worker killed while writing by hand would leave it
entry=$(ls "$work"/cache/*.entry | head -n 1)
size=$(wc -c < "$entry")
head -c $((size - 5)) "$entry" > "$entry.cut"
mv "$entry.cut" "$entry"

"$tool" run --kit "$kit" --jobs 1 --cache "$work/cache" --out "$work/again" > /dev/null 2> "$work/again.log"
status=$?
cat "$work/again.log" >&2
if [ "$status" -eq 0 ]; then
    echo "damaged cache: the run ended with status 0 on a damaged entry" >&2
    exit 1
fi
if "$tool" cache check --cache "$work/cache"; then
    echo "damaged cache: cache check passed a damaged entry" >&2
    exit 1
fi
echo "damaged cache: the run ended with status $status and cache check refused the entry"

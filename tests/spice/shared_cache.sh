#!/bin/sh
set -eu
tool=$1
kit=$2
work=$3

rm -rf "$work"
mkdir -p "$work"

# reference without a cache
"$tool" run --kit "$kit" --jobs 1 --no-cache --out "$work/reference" > /dev/null 2> "$work/reference.log"

# two runs of two workers each, all four writing into one cache at once
"$tool" run --kit "$kit" --jobs 2 --cache "$work/cache" --out "$work/first" > /dev/null 2> "$work/first.log" &
first=$!
"$tool" run --kit "$kit" --jobs 2 --cache "$work/cache" --out "$work/second" > /dev/null 2> "$work/second.log" &
second=$!
wait $first
wait $second

# warm run, every analysis served
"$tool" run --kit "$kit" --jobs 2 --cache "$work/cache" --out "$work/warm" > /dev/null 2> "$work/warm.log"
"$tool" cache check --cache "$work/cache"

for run in first second warm; do
    cmp "$work/reference/results.csv" "$work/$run/results.csv"
    cmp "$work/reference/findings.csv" "$work/$run/findings.csv"
    cmp "$work/reference/ladder.csv" "$work/$run/ladder.csv"
    cmp "$work/reference/trends.csv" "$work/$run/trends.csv"
done

analyses=$(grep -cE 's  (diode_transfer|diode at|diode_sweep|transfer_lin|transfer_dibl|body|output|ladder) ' "$work/warm.log")
served=$(grep -c ', from the cache$' "$work/warm.log")
if [ "$analyses" -eq 0 ] || [ "$analyses" -ne "$served" ]; then
    echo "shared cache: the warm run served $served of $analyses analyses from the cache" >&2
    exit 1
fi
if grep -q 's  load ' "$work/warm.log"; then
    echo "shared cache: the warm run loaded the models although the cache served every analysis" >&2
    exit 1
fi
echo "shared cache: three runs equal the run without a cache, $served of $analyses analyses served warm"

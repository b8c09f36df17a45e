#!/bin/sh
set -eu
tool=$1
kit=$2
work=$3

fail() {
    echo "job list: $1" >&2
    exit 1
}

command -v parallel > /dev/null || fail "GNU parallel is not on PATH; scripts/setup.sh installs it"
rm -rf "$work"
mkdir -p "$work"

# the job list, whole and by stage, in a fixed order
"$tool" jobs --kit "$kit" --out "$work/jobs" --cache "$work/cache" > "$work/jobs.txt"
"$tool" jobs --kit "$kit" --out "$work/jobs" --cache "$work/cache" --stage extract > "$work/extract.txt"
"$tool" jobs --kit "$kit" --out "$work/jobs" --cache "$work/cache" --stage fit > "$work/fit.txt"
cat "$work/extract.txt" "$work/fit.txt" | cmp - "$work/jobs.txt" || fail "the stages do not make up the whole list"
"$tool" jobs --kit "$kit" --out "$work/jobs" --cache "$work/cache" | cmp - "$work/jobs.txt" ||
    fail "a second listing differs from the first"
lines=$(wc -l < "$work/jobs.txt")

# two jobs at once, the fit lines after every extract line, into one shared cache
parallel --jobs 2 --halt now,fail=1 < "$work/extract.txt" > "$work/extract.out" 2> "$work/extract.log" ||
    fail "an extract line failed; see $work/extract.log"
parallel --jobs 2 --halt now,fail=1 < "$work/fit.txt" > "$work/fit.out" 2> "$work/fit.log" ||
    fail "a fit line failed; see $work/fit.log"
"$tool" report --merge "$work"/jobs/* --run "$work/merged" --out "$work/merged.rst" 2> "$work/merge.log" ||
    fail "the merge failed; see $work/merge.log"

# every extraction analysis of fit is served by the cache that extract wrote
analyses=$(grep -cE 's  (diode_transfer|diode at|diode_sweep|transfer_lin|transfer_dibl|body|output|ladder) ' "$work/fit.log" || true)
served=$(grep -E 's  (diode_transfer|diode at|diode_sweep|transfer_lin|transfer_dibl|body|output|ladder) ' "$work/fit.log" |
    grep -c ', from the cache$' || true)
if [ "$analyses" -eq 0 ] || [ "$analyses" -ne "$served" ]; then
    fail "fit served $served of $analyses extraction analyses from the cache"
fi

# the whole flow in one run
"$tool" run --kit "$kit" --jobs 2 --cache "$work/cache" --out "$work/run" > /dev/null 2> "$work/run.log" ||
    fail "the run failed; see $work/run.log"

files=0
for name in results.csv ladder.csv findings.csv trends.csv cards.csv card_checks.csv checksums.csv; do
    cmp "$work/run/$name" "$work/merged/$name" || fail "$name of the merged folder differs from that of the run"
    files=$((files + 1))
done
(cd "$work/run/cards" && find . -maxdepth 1 -type f | sort) > "$work/run_cards.txt"
(cd "$work/merged/cards" && find . -maxdepth 1 -type f | sort) > "$work/merged_cards.txt"
cmp "$work/run_cards.txt" "$work/merged_cards.txt" || fail "the merged folder holds other card files than the run"
[ -s "$work/run_cards.txt" ] || fail "the run wrote no card file"
while read -r name; do
    cmp "$work/run/cards/$name" "$work/merged/cards/$name" || fail "cards/$name of the merged folder differs from that of the run"
    files=$((files + 1))
done < "$work/run_cards.txt"
echo "job list: $lines lines run by parallel two at once, fit served $served of $analyses extraction analyses from the cache, and the merged folder equals the run in $files files"

#!/bin/sh
set -u
tool=$1
kit=$2
work=$3

fail() {
    echo "fit cache: $1" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work"
"$tool" run --kit "$kit" --jobs 1 --cache "$work/cache" --out "$work/cold" > /dev/null 2> "$work/cold.log" ||
    fail "the cold run failed; see $work/cold.log"
"$tool" run --kit "$kit" --jobs 1 --cache "$work/cache" --out "$work/warm" > /dev/null 2> "$work/warm.log" ||
    fail "the warm run failed; see $work/warm.log"

# card lines after each fit
card_line='s  (class card of [^ ]+|cell card [^ ]+): check-set worst '
cold=$(grep -cE "$card_line" "$work/cold.log" || true)
cold_served=$(grep -E "$card_line" "$work/cold.log" | grep -c ', from the cache$' || true)
cards=$(grep -cE "$card_line" "$work/warm.log" || true)
served=$(grep -E "$card_line" "$work/warm.log" | grep -c ', from the cache$' || true)
[ "$cold" -gt 0 ] || fail "the cold run printed no card line"
[ "$cold_served" -eq 0 ] || fail "the cold run served $cold_served cards from an empty cache"
[ "$cards" -eq "$cold" ] || fail "the warm run printed $cards card lines and the cold run $cold"
[ "$served" -eq "$cards" ] || fail "the warm run served $served of $cards cards from the cache"
if grep -q 'least fit-set worst so far' "$work/warm.log"; then
    fail "the warm run evaluated a card"
fi
if grep -qE 's  load [0-9]+ instances' "$work/warm.log"; then
    fail "the warm run loaded the kit models"
fi

# the card tables and card files, byte for byte
files=0
for name in cards.csv card_checks.csv; do
    cmp "$work/cold/$name" "$work/warm/$name" || fail "$name of the warm run differs from that of the cold run"
    files=$((files + 1))
done
(cd "$work/cold/cards" && find . -maxdepth 1 -type f | sort) > "$work/cold_cards.txt"
(cd "$work/warm/cards" && find . -maxdepth 1 -type f | sort) > "$work/warm_cards.txt"
cmp "$work/cold_cards.txt" "$work/warm_cards.txt" || fail "the warm run wrote other card files than the cold run"
[ -s "$work/cold_cards.txt" ] || fail "the cold run wrote no card file"
while read -r name; do
    cmp "$work/cold/cards/$name" "$work/warm/cards/$name" || fail "cards/$name of the warm run differs from that of the cold run"
    files=$((files + 1))
done < "$work/cold_cards.txt"
echo "fit cache: the warm run served $served of $cards cards from the cache, evaluated none, loaded no models and equals the cold run in $files files"

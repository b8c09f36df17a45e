#!/bin/sh
# the VTO of the first card of cards.csv in the cards report, against the text of its card file
set -u
program=$1
run=$2

file=$run/cards/$(awk -F , 'NR == 2 { print $7 }' "$run/cards.csv")
model=$(awk -F , 'NR == 2 { print $6 }' "$run/cards.csv")
written=$(sed -n 's/^+ vto=//p' "$file")
report=$("$program" report --run "$run" --report cards) || { echo "the cards report of $run failed"; exit 1; }

# the column of the model in the first parameter table
reported=$(printf '%s\n' "$report" | awk -F '|' -v model="$model" '
    /^\| Parameter / && !column { for (k = 2; k < NF; ++k) { cell = $k; gsub(/ /, "", cell); if (cell == model) column = k } }
    column && /^\| VTO / { cell = $column; gsub(/ /, "", cell); print cell; exit }')

if [ -z "$written" ] || [ "$written" != "$reported" ]; then
    echo "VTO of $model: '$written' in $file, '$reported' in the report"
    exit 1
fi
echo "VTO of $model reads $reported in the report, as $file writes it"

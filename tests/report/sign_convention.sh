#!/bin/sh
set -u
program=$1
run=$2
card_run=$3
convention="Voltages are signed as the device sees them"
status=0

for report in two_current methods findings kits cards; do
    folder=$run
    [ "$report" = cards ] && folder=$card_run
    text=$("$program" report --run "$folder" --report "$report") || { echo "report $report of $folder failed"; exit 1; }
    count=$(printf '%s\n' "$text" | grep -o "$convention" | wc -l)
    if [ "$count" -ne 1 ]; then
        echo "report $report states the sign convention $count times"
        status=1
    fi

    # statements of an older convention
    other=$(printf '%s\n' "$text" | grep -n -E "is a magnitude|are magnitudes|on magnitudes|p-channel (value|V_T) is negative|with the sign of (a|the) reported" | grep -v "$convention")
    if [ -n "$other" ]; then
        echo "report $report says more about signs:"
        echo "$other"
        status=1
    fi
done

[ "$status" -eq 0 ] && echo "five reports state the sign convention once each and nothing else about signs"
exit "$status"

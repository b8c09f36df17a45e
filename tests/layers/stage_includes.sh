#!/bin/sh
set -u
source=$1
status=0

for stage in kit spice extract trend card findings; do
    if [ ! -d "$source/$stage" ]; then
        echo "stage folder $source/$stage is missing"
        status=1
        continue
    fi
    found=$(grep -rnE '^[[:space:]]*#[[:space:]]*include[[:space:]]*[<"](run|report)/' "$source/$stage")
    if [ -n "$found" ]; then
        echo "$found" | sed 's/^/stage includes a header of src\/run or src\/report: /'
        status=1
    fi
done

if [ "$status" -eq 0 ]; then
    echo "no stage folder includes a header of src/run or src/report"
fi
exit "$status"

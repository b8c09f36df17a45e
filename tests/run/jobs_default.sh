#!/bin/sh
set -eu
tool=$1
work=$2

rm -rf "$work"
mkdir -p "$work"
cd "$work"
extract=$("$tool" jobs --kit sky130 --corner tt --stage extract)
fit=$("$tool" jobs --kit sky130 --corner tt --stage fit)
folder=$(echo "$extract" | sed -n 's/.* --out \([^ ]*\) --cache .*/\1/p')
echo "extract line: $extract"
echo "fit line: $fit"
[ -n "$folder" ] || { echo "the extract line names no --out folder"; exit 1; }
[ "$fit" = "$tool fit --run $folder" ] || { echo "the fit line does not name the folder $folder"; exit 1; }
echo "both stages name $folder"

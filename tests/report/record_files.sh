#!/bin/sh
# records files written by hand in FOLDER/checksums.csv, as the tool records the files it writes
set -eu
folder=$1
shift
record=$folder/checksums.csv

if [ ! -f "$record" ]; then
    echo "file,rows,sha256" > "$record"
fi
for name in "$@"; do
    rows=$(awk 'END { print (NR > 0 ? NR - 1 : 0) }' "$folder/$name")
    sha=$(sha256sum < "$folder/$name" | cut -d ' ' -f 1)
    awk -F , -v name="$name" 'NR == 1 || $1 != name' "$record" > "$record.partial"
    echo "$name,$rows,$sha" >> "$record.partial"
    mv "$record.partial" "$record"
done

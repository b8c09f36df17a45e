#!/bin/sh
# cut: the file loses its last line, so that it ends at a line boundary
# byte: one byte of the last line changes, and the row count stays
set -eu
damage=$1
file=$2

lines=$(wc -l < "$file")
case $damage in
cut)
    head -n $((lines - 1)) "$file" > "$file.damaged"
    ;;
byte)
    awk -v last="$lines" '
        NR == last {
            if (match($0, /[0-9]/)) {
                digit = substr($0, RSTART, 1)
                $0 = substr($0, 1, RSTART - 1) ((digit + 1) % 10) substr($0, RSTART + 1)
            } else {
                $0 = toupper(substr($0, 1, 1)) substr($0, 2)
            }
        }
        { print }' "$file" > "$file.damaged"
    ;;
*)
    echo "damage_file.sh: unknown damage '$damage'" >&2
    exit 1
    ;;
esac
if cmp -s "$file" "$file.damaged"; then
    echo "damage_file.sh: $file is unchanged" >&2
    exit 1
fi
mv "$file.damaged" "$file"
echo "damage_file.sh: $damage $file, $(wc -l < "$file") of $lines lines"

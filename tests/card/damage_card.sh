#!/bin/sh
# cut TEXT: the card file ends right after the first TEXT in it, inside that line
# drop NAME: the line of parameter NAME is removed
set -eu
damage=$1
what=$2
file=$3

case $damage in
cut)
    at=$(grep -bo -F -- "$what" "$file" | head -n 1 | cut -d : -f 1)
    if [ -z "$at" ]; then
        echo "damage_card.sh: $file holds no '$what'" >&2
        exit 1
    fi
    head -c $((at + ${#what})) "$file" > "$file.damaged"
    ;;
drop)
    grep -v -- "^+ $what=" "$file" > "$file.damaged"
    ;;
*)
    echo "damage_card.sh: unknown damage '$damage'" >&2
    exit 1
    ;;
esac
if cmp -s "$file" "$file.damaged"; then
    echo "damage_card.sh: $file is unchanged" >&2
    exit 1
fi
mv "$file.damaged" "$file"
echo "damage_card.sh: $damage $what in $file"

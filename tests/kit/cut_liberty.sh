#!/bin/sh
set -u
tool=$1
kit=$2
work=$3
mode=$4

rm -rf "$work"
mkdir -p "$work"

# the header ends before the first cell group on line 163, so line 200 cuts the file inside that cell
installed=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
head -n 200 "$installed" > "$work/cut_tt.lib" || { echo "cut liberty: cannot read $installed" >&2; exit 1; }
lines=$(wc -l < "$work/cut_tt.lib")
if [ "$lines" -ne 200 ]; then
    echo "cut liberty: $installed gave $lines lines, not 200" >&2
    exit 1
fi
export UVT_CUT_LIBERTY="$work/cut_tt.lib"

case $mode in
run)
    folder=$work/run
    "$tool" run --kit "$kit" --jobs 1 --no-cache --out "$folder" > "$work/out.txt" 2> "$work/log.txt"
    ;;
bench)
    folder=$work/bench
    SIGNOFF_DIR=$folder "$tool" bench threshold --kit "$kit" > "$work/out.txt" 2> "$work/log.txt"
    ;;
*)
    echo "cut liberty: unknown mode $mode" >&2
    exit 1
    ;;
esac
status=$?
cat "$work/log.txt" >&2

if grep -q "worker [0-9]* started" "$work/log.txt"; then
    echo "cut liberty: a worker started" >&2
    exit 1
fi
if [ "$status" -ne 2 ]; then
    echo "cut liberty: the $mode ended with status $status, not 2" >&2
    exit 1
fi
if [ -e "$folder" ]; then
    echo "cut liberty: the $mode made $folder" >&2
    exit 1
fi
echo "cut liberty: the $mode ended with status 2 before any worker started and made no folder"

#!/bin/sh
set -eu
source=$1
copy=$2

rm -rf "$copy"
mkdir -p "$copy"
cp -r "$source"/. "$copy"
printf '#include "run/worker.h"\n' >> "$copy/card/stage.cpp"
sh "$(dirname "$0")/stage_includes.sh" "$copy"

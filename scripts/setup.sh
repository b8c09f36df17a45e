#!/bin/sh
set -eu
cd "$(dirname "$0")/.."

packages="cmake g++ pkg-config googletest libgtest-dev libeigen3-dev libtomlplusplus-dev nlohmann-json3-dev libcli11-dev libssl-dev zlib1g-dev time python3-docutils parallel"

# apt packages
missing=""
for package in $packages; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing="$missing $package"
done
if [ -n "$missing" ]; then
    echo "setup: installing$missing"
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q $missing
fi

# tools the project runs but does not build
for tool in ngspice signoff git; do
    command -v "$tool" > /dev/null || { echo "setup: $tool is not on PATH; this machine must provide it" >&2; exit 1; }
done

# build
cmake -S . -B build -DCMAKE_BUILD_TYPE=RelWithDebInfo
cmake --build build -j "$(nproc)"

#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_FOLDER" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
mkdir -p "$1"

iverilog -g2012 -Wall -o "$1/loop_cosim.vvp" -s loop_cosim \
    "$root/rtl/tracking_loop.sv" "$here/loop_cosim.sv"

#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_FOLDER" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
mkdir -p "$1"

iverilog -g2012 -Wall -o "$1/logic_cosim.vvp" -s logic_cosim \
    "$root/rtl/synchroniser.sv" "$root/rtl/band_counter.sv" "$root/rtl/reference_watchdog.sv" \
    "$root/rtl/tracking_loop.sv" "$root/rtl/lacetank_logic.sv" "$here/logic_cosim.sv"

#!/bin/bash
# Pattern deck cut for hand runs
set -euo pipefail

# Take the arguments
if [ $# -lt 4 ]; then
    echo "usage: scripts/cut_pattern.sh RUN_SP OUT_SP STOP_NS MAX_STEP_NS [OPTIONS_LINE] [ROW]" >&2
    echo "RUN_SP is the run.sp that signoff sim writes for the pattern bench;" >&2
    echo "ROW (0 to 15, default 0) is the row whose wordline and column-1 cell are saved" >&2
    exit 2
fi
source_deck=$1
cut_deck=$2
stop_ns=$3
max_step_ns=$4
options=${5:-"* options as signoff writes them"}
row=${6:-0}
waves=${cut_deck%.sp}.txt

# Keep the netlist up to the control block
control=$(grep -n '^\.control' "$source_deck" | cut -d: -f1)
if [ -z "$control" ]; then
    echo "cut_pattern: no .control in $source_deck" >&2
    exit 1
fi
echo "cut_pattern: netlist of $source_deck to line $((control - 1)), stop at $stop_ns ns"

# Name the read path of bit 0 in the row
nodes="CLK Q0 xdut.CLK_WL xdut.EN xdut.ISO xdut.WEN xdut.COL0 xdut.COL1 xdut.WLEN xdut.SAE xdut.PRE_N xdut.WL$row"
nodes+=" xdut.BL0 xdut.BLB0 xdut.BL1 xdut.BLB1 xdut.xslice0.DL xdut.xslice0.DLB"
for node in sa sab tail sa_hit sab_hit set_n reset_n hold hold_n; do
    nodes+=" xdut.xslice0.xsa.$node"
done
nodes+=" xdut.xarray.xr${row}c1_q xdut.xarray.xr${row}c1_qb"
vectors=""
for node in $nodes; do
    vectors+=" v($node)"
done

# Write the cut deck
{
    head -n $((control - 1)) "$source_deck"
    echo "$options"
    echo ".control"
    echo "set num_threads=1"
    echo "save VDD $nodes"
    echo "tran 1n ${stop_ns}n 0 ${max_step_ns}n uic"
    echo "rusage all"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $(basename "$waves")$vectors"
    echo ".endc"
    echo ".end"
} > "$cut_deck"
echo "cut_pattern: wrote $cut_deck"

#!/usr/bin/env bash
# usage: flow/run.sh WORK
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "$1")
case "$work/" in
    "$root"/|"$root"/flow/*|"$root"/ip/*|"$flow_home"/*)
        echo "flow: the work folder $work lies inside the sources" >&2
        exit 2 ;;
esac
if [ ! -f "$flow_home/Makefile" ]; then
    echo "flow: no OpenROAD-flow-scripts at $flow_home" >&2
    exit 1
fi

# fresh run, two threads
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
started=$(date +%s)
cd "$work"
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: OpenROAD-flow-scripts failed, see $work/flow.log" >&2
    exit 1
fi
echo "# flow: RTL to routed design in $(( $(date +%s) - started )) s"

results="$work/results/ihp-sg13g2/jt_code_reg/base"
python3 "$root/scripts/register_netlist.py" "$results/6_final.v" "$work/jt_code_reg.spice" --spef "$results/6_final.spef"

#!/bin/sh
# Deliberate test bug, the build step of the fault ring_stage_skip: stage 4 of the
# drawn ring is driven from n2 instead of n3 in its extracted netlist, the slip
# that tests/faults/ring_stage_skip.patch makes in the schematic.
set -e
netlist=build/merged/jt_ring.spice
sed -i -E 's/^(xmc4|xnc4) ([^ ]+) n3 /\1 \2 n2 /' "$netlist"
test "$(grep -c -E '^(xmc4|xnc4) [^ ]+ n2 ' "$netlist")" -eq 2

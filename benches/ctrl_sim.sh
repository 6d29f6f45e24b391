#!/usr/bin/env bash
# ctrl_sim: scabgr_ctrl against its reference model in Icarus
set -euo pipefail

root=$(pwd)
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
rm -f ctrl_sim.vvp ctrl_sim.log

iverilog -g2012 -Wall -o ctrl_sim.vvp "$root/benches/ctrl_sim/scabgr_ctrl_tb.sv" "$root/rtl/scabgr_ctrl.sv"
vvp -n ctrl_sim.vvp | tee ctrl_sim.log

# vvp exits 0 when the bench stops without $finish, so both figures must be in the log.
for figure in failures unknown_outputs; do
    if [ "$(grep -Ec "^$figure = [0-9]+\$" ctrl_sim.log)" -ne 1 ]; then
        echo "ctrl_sim: no single $figure line in ctrl_sim.log" >&2
        exit 1
    fi
done

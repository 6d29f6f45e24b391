#!/usr/bin/env bash
# scabgr_ctrl through the stock flow on sky130hd, then each library corner timed alone
set -euo pipefail

root=$PWD
: "${FLOW_HOME:?}" "${PDK_ROOT:?}" "${SIGNOFF_DIR:?}"
cd "$SIGNOFF_DIR"
work=$PWD/flow

# Run folder
rm -rf "$work"
mkdir -p "$work/home" "$work/runtime"
chmod 700 "$work/runtime"

# Yosys's abc hangs with TERM unset, as in CI, when TMPDIR is a long path, so the
# temporary files go to a short folder of their own under /tmp.
tmp=$(mktemp -d /tmp/scabgr_flow.XXXXXX)
trap 'rm -rf "$tmp"' EXIT
export HOME=$work/home TMPDIR=$tmp XDG_RUNTIME_DIR=$work/runtime

# The kit's DRC deck asks for four threads.
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -qx 'threads(1)' "$work/sky130hd.lydrc"

flow=(make -f "$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work" NUM_CORES=1
      KLAYOUT_DRC_FILE="$work/sky130hd.lydrc")

step() {
    if ! "${flow[@]}" "$1" > "$work/$1.log" 2>&1; then
        tail -n 40 "$work/$1.log" >&2
        echo "flow step $1 failed" >&2
        exit 1
    fi
}

# Flow and KLayout DRC
step finish
step drc

# Each corner alone in OpenSTA
results=$work/results/sky130hd/scabgr_ctrl/base
sta=()
for corner in slow fast; do
    key=${corner^^}_LIB_FILES
    liberty=$("${flow[@]}" "print-$key" | sed -n "s/^$key: *//p")
    test -f "$liberty"
    if ! CTRL_LIBERTY=$liberty CTRL_ODB=$results/6_final.odb CTRL_SPEF=$results/6_final.spef \
        CTRL_SDC=$root/flow/ctrl/constraint.sdc \
        openroad -no_init -threads 1 -exit "$root/flow/ctrl/corner_slack.tcl" > "$work/sta_$corner.log" 2>&1; then
        cat "$work/sta_$corner.log" >&2
        echo "timing at the $corner corner failed" >&2
        exit 1
    fi
    sta+=(--sta "$corner=$work/sta_$corner.log")
done

# Figures
reports=$work/reports/sky130hd/scabgr_ctrl/base
logs=$work/logs/sky130hd/scabgr_ctrl/base
PYTHONPATH=$root python3 -m scabgr.ctrl_flow "${sta[@]}" \
    --route-log "$logs/5_2_route.log" \
    --drc-count "$reports/6_drc_count.rpt" --drc-database "$reports/6_drc.lyrdb" \
    --report "$logs/6_report.json"

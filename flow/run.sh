#!/bin/sh
# usage: flow/run.sh WORK_HOME
set -eu

work_home=$(realpath -m "${1:?usage: flow/run.sh WORK_HOME}")
flow_dir=$(dirname "$(realpath "$0")")
: "${FLOW_HOME:?set FLOW_HOME to the ORFS flow folder}"
: "${PDK_ROOT:?set PDK_ROOT}"

export TMPDIR=/tmp
mkdir -p "$work_home"

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_home" NUM_CORES=2 "$@"
}

orfs finish

# timing at each corner alone
reports="$work_home/reports/sky130hd/dewtap_ctrl/base"
for corner in slow fast; do
  rm -f "$reports/6_sta_$corner.rpt"
  STA_CORNER=$corner orfs run RUN_SCRIPT="$flow_dir/sta.tcl" RUN_LOG_NAME_STEM="6_sta_$corner"
  grep -q '^end of report$' "$reports/6_sta_$corner.rpt" || {
    echo "flow: the $corner corner's timing report is incomplete" >&2
    exit 1
  }
done

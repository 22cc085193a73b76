#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
project_dir=$(dirname "$flow_dir")
work_home=$project_dir/build/flow

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder with sky130A}"

# abc hangs on a long TMPDIR
export TMPDIR=/tmp

# the flow's own make must not join the jobserver of a make that runs the benches
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$work_home"
mkdir -p "$work_home"
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work_home"

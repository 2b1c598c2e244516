#!/bin/bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_FOLDER" >&2
  exit 2
fi

: "${FLOW_HOME:?FLOW_HOME is not set}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Through routing and the final report. The flow's own 'make lvs' fails with the kit as
# installed, so it is not run.
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

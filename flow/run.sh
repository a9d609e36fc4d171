#!/bin/bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  RESULTS_DIR="$work/results" \
  LOG_DIR="$work/logs" \
  REPORTS_DIR="$work/reports" \
  OBJECTS_DIR="$work/objects" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish

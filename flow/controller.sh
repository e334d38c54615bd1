#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
targets=("${@:2}")
if [ ${#targets[@]} -eq 0 ]; then
    targets=(finish)
fi
mkdir -p "$work"

# run from the work folder, so that nothing lands in the flow's own tree
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    "${targets[@]}"

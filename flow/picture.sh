#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
target=$(realpath -m "${2:-$root/doc/controller_layout.png}")
gds=$work/results/sky130hd/controller/base/6_final.gds

"$PYTHON_EXE" "$root/layout/render.py" "$gds" "$target" 600

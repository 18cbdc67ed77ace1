#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${1:-build/flow}")

# The stock flow skips every stage whose result exists, so each run starts from an empty folder.
case "$work" in
  / | "$root" | "$HOME") echo "refusing to empty $work"; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish

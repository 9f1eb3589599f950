#!/bin/sh
# The stock flow on the controller, in a fresh work folder (default build/flow)
set -eu
here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-build/flow}")
rm -rf "$work"
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work"

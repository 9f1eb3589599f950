#!/bin/sh
# The stock flow on the controller, in a fresh work folder (default build/flow)
set -eu
here=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-build/flow}")

# the folder is emptied, so it must not hold this script
case "$here/" in
  "${work%/}"/*) echo "run.sh: $work holds the flow's own files" >&2; exit 1 ;;
esac

rm -rf "$work"
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work"

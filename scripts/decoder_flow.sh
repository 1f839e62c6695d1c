#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: scripts/decoder_flow.sh RUN_FOLDER" >&2
    exit 2
fi
for name in FLOW_HOME PDK_ROOT; do
    if [ -z "${!name:-}" ]; then
        echo "scripts/decoder_flow.sh: $name is not set" >&2
        exit 2
    fi
done

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)

# a fresh run, as make would otherwise keep stale stages
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"

# abc hangs when TMPDIR is a long path
export TMPDIR=/tmp
cd "$run"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$run" \
    NUM_CORES=2

#!/usr/bin/env bash
# Kavlin-Core logic through the installed OpenROAD flow: synthesis to detailed route and the
# final report (the make target logs/asap7/kavlin_ctrl/base/6_report.log), in a run folder outside
# the sources, never in $FLOW_HOME. The target is the final report, not `finish`: `finish` adds
# only the merged GDS (KLayout) and the elapsed-time table, which no figure of the bench reads.
#   flow/run.sh [RUN_DIR]      RUN_DIR defaults to build/flow (build/ is ignored by git)
# NUM_CORES: 1 unless KAVLIN_FLOW_CORES is set (the sign-off gives each bench one core).
set -euo pipefail
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
RUN_DIR="${1:-$ROOT/build/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: $FLOW_HOME/Makefile missing" >&2; exit 2; }
case "$(realpath -m "$RUN_DIR")/" in
  "$(realpath "$FLOW_HOME")"/*) echo "flow: the run folder may not lie in FLOW_HOME" >&2; exit 2 ;;
esac
mkdir -p "$RUN_DIR"
cd "$RUN_DIR"
# Yosys's abc hangs with a long TMPDIR or an unset TERM on this machine
export TMPDIR=/tmp TERM="${TERM:-xterm}"
[ "$TERM" = dumb ] && export TERM=xterm
exec make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$(pwd)" \
  NUM_CORES="${KAVLIN_FLOW_CORES:-1}" "$(pwd)/logs/asap7/kavlin_ctrl/base/6_report.log"

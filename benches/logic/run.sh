#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh      Logic bench and reset test of the search
# ----------------------------------------------------------------------------

set -euo pipefail

rtl=rtl/cal_search.sv
benches=benches/logic

for file in "$rtl" "$benches/cal_search_tb.sv" "$benches/reset_tb.sv"; do
  [[ -f $file ]] || { echo "run.sh: $file not found, start in the project root" >&2; exit 1; }
done
for tool in verilator iverilog vvp timeout; do
  command -v "$tool" >/dev/null || { echo "run.sh: missing tool $tool" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/verilator" "$work/icarus"
mkdir -p "$work/verilator" "$work/icarus"

# ============================================================================
# Helpers
# ============================================================================

# run LOG COMMAND..., printing the log and stopping when the command fails
run() {
  local log=$1
  shift
  if ! "$@" >"$log" 2>&1; then
    cat "$log"
    echo "run.sh: failed: $*" >&2
    exit 1
  fi
}

# figure NAME LOG prints N from the single line 'NAME = N' of LOG
figure() {
  local lines
  lines=$(grep -E "^$1 = [0-9]+$" "$2" || true)
  if [[ -z $lines || $(wc -l <<<"$lines") -ne 1 ]]; then
    echo "run.sh: no single line '$1 = N' in $2" >&2
    return 1
  fi
  echo "${lines##* = }"
}

echo_log() {
  grep -v -E '^(failures|cases|reset_unknowns) = ' "$1" || true
}

# ============================================================================
# Logic bench (Verilator)
# ============================================================================

run "$work/verilator/build.log" \
  verilator --binary --timing -j 2 -MAKEFLAGS "OBJCACHE=" \
    --top-module cal_search_tb -Mdir "$work/verilator" \
    "$benches/cal_search_tb.sv" "$rtl"
run "$work/verilator/run.log" timeout 300 "$work/verilator/Vcal_search_tb"

# ============================================================================
# Reset test (Icarus)
# ============================================================================

run "$work/icarus/build.log" \
  iverilog -g2012 -o "$work/icarus/reset.vvp" "$benches/reset_tb.sv" "$rtl"
run "$work/icarus/run.log" timeout 300 vvp -n "$work/icarus/reset.vvp"

# ============================================================================
# Figures
# ============================================================================

failures=$(figure failures "$work/verilator/run.log")
cases=$(figure cases "$work/verilator/run.log")
reset_unknowns=$(figure reset_unknowns "$work/icarus/run.log")

echo_log "$work/verilator/run.log"
echo_log "$work/icarus/run.log"
echo "failures = $failures"
echo "cases = $cases"
echo "reset_unknowns = $reset_unknowns"

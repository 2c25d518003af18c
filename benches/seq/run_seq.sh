#!/usr/bin/env bash
# Sequencer benches in Icarus: the self-checking bench and the reset test.
# Usage: run_seq.sh [OUT]; OUT defaults to $SIGNOFF_DIR, else build/seqwork.
# Prints failures = N and unknown_outputs = N; exits non-zero when either
# bench cannot be compiled or run, or does not print its figure.
set -u

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
OUT=${1:-${SIGNOFF_DIR:-$ROOT/build/seqwork}}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ=$ROOT/benches/seq
LIMIT_S=300

mkdir -p "$OUT" || { echo "error: cannot make $OUT"; exit 1; }
for tool in iverilog vvp timeout; do
  command -v $tool >/dev/null || { echo "error: $tool not found"; exit 1; }
done
for file in "$ROOT/rtl/luzrot_seq.sv" "$HD/primitives.v" "$HD/sky130_fd_sc_hd.v"; do
  [ -f "$file" ] || { echo "error: $file not found"; exit 1; }
done

status=0
start=$(date +%s.%N)

# run_bench TOP FIGURE: compile, run, print the figure line
run_bench() {
  local top=$1 figure=$2 line
  rm -f "$OUT/$top.vvp" "$OUT/$top.log"
  if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$top" -o "$OUT/$top.vvp" \
      "$SEQ/$top.sv" "$SEQ/luzrot_macro_model.sv" "$ROOT/rtl/luzrot_seq.sv" \
      "$HD/primitives.v" "$HD/sky130_fd_sc_hd.v" >"$OUT/$top.compile.log" 2>&1; then
    cat "$OUT/$top.compile.log"
    echo "error: $top did not compile"
    return 1
  fi
  timeout $LIMIT_S vvp -n "$OUT/$top.vvp" >"$OUT/$top.log" 2>&1
  local rc=$?
  grep -v "^$figure = " "$OUT/$top.log" | grep -v '\$finish called'
  line=$(grep -E "^$figure = [0-9]+$" "$OUT/$top.log" | tail -1)
  if [ $rc -ne 0 ]; then
    echo "error: $top stopped with status $rc"
    return 1
  fi
  if [ -z "$line" ]; then
    echo "error: $top printed no $figure"
    return 1
  fi
  echo "$line"
}

run_bench tb_luzrot_seq failures || status=1
run_bench tb_luzrot_seq_reset unknown_outputs || status=1

end=$(date +%s.%N)
echo "run time: $(awk "BEGIN {printf \"%.1f\", $end - $start}") s"
exit $status

#!/usr/bin/env bash
# Runs from the project root.
set -uo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

sources=(rtl/skaref_seq.sv)

abort() {
  echo "logic: $1" >&2
  exit 1
}

# the shorter cycles that the whole-macro benches build from the same RTL
stated=$(PYTHONPATH=python python3 -c \
  'from skaref.spice import BENCH_CYCLE, GATE_CYCLE; print(BENCH_CYCLE, GATE_CYCLE)') \
  || abort "python/skaref/spice.py gave no cycles"
read -ra cycles <<< "$stated"
[[ ${#cycles[@]} -eq 2 ]] || abort "python/skaref/spice.py gave the cycles '$stated'"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || abort "$tool is not on PATH"
done

# BENCH AND RESET TEST
run() {
  local top=$1 figure=$2 name=$3
  shift 3
  local log=$work/$name.log

  iverilog -g2012 -Wall -Wno-timescale -s "$top" "$@" -o "$work/$name.vvp" \
    "tests/logic/$top.sv" "${sources[@]}" > "$work/$name.compile.log" 2>&1 \
    || abort "$name did not compile, see $work/$name.compile.log"

  vvp -n "$work/$name.vvp" > "$log" 2>&1 \
    || abort "$name stopped with an error, see $log"

  lines=$(grep -E "^$figure = " "$log")
  [[ $(grep -c . <<< "$lines") -eq 1 && $lines =~ ^$figure\ =\ ([0-9]+)$ ]] \
    || abort "$name did not print one $figure line, see $log"
  count=${BASH_REMATCH[1]}
}

run skaref_seq_tb failures skaref_seq_tb
product=$count
failures=$count
shorter=()
for cycle in "${cycles[@]}"; do
  run skaref_seq_tb failures "skaref_seq_tb_cycle$cycle" -P "skaref_seq_tb.CYCLE=$cycle"
  shorter+=("failures_cycle$cycle = $count")
  failures=$((failures + count))
done
run skaref_seq_reset_tb x_after_reset skaref_seq_reset_tb
reset=$count

echo "failures = $failures"
echo "failures_product = $product"
printf '%s\n' "${shorter[@]}"
echo "x_after_reset = $reset"

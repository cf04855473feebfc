#!/usr/bin/env bash
# Sequencer bench: the chip testbench with four element models, then the reset test, in Icarus
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$out"

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "sequencer: $tool not found" >&2
    exit 1
  fi
done

compile() {
  local top=$1
  shift
  if ! iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$@" > "$out/$top.build.log" 2>&1; then
    cat "$out/$top.build.log" >&2
    echo "sequencer: $top does not compile" >&2
    exit 1
  fi
}

# Runs one testbench and prints the count on its summary line. A testbench may stop with
# $fatal after a non-zero summary, but a non-zero exit with a zero or no summary is a crash.
run() {
  local top=$1 name=$2 status lines count
  vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1
  status=$?
  lines=$(grep -cE "^$name = [0-9]+$" "$out/$top.log")
  if [ "$lines" -ne 1 ]; then
    tail -n 20 "$out/$top.log" >&2
    echo "sequencer: $top printed $lines summary lines for $name (exit $status)" >&2
    exit 1
  fi
  count=$(sed -nE "s/^$name = ([0-9]+)$/\1/p" "$out/$top.log")
  if [ "$status" -ne 0 ] && [ "$count" -eq 0 ]; then
    tail -n 20 "$out/$top.log" >&2
    echo "sequencer: $top exited with $status after $name = 0" >&2
    exit 1
  fi
  grep '^FAIL\|^unknown after reset' "$out/$top.log" | head -n 20 >&2
  echo "$name = $count"
}

compile piquad_chip_tb "$root/tests/rtl/piquad_chip_tb.sv" "$root/rtl/piquad_ctrl.sv" \
  "$root/rtl/model/piquad_element.sv"
compile piquad_ctrl_reset_tb "$root/tests/rtl/piquad_ctrl_reset_tb.sv" "$root/rtl/piquad_ctrl.sv"

run piquad_chip_tb failures
run piquad_ctrl_reset_tb unknown_outputs

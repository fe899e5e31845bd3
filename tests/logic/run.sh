#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/logic/tests
mkdir -p "$work"

# the logic's sources, one path a line from the project's root
logic=()
while read -r path; do
  logic+=("$root/$path")
done < "$root/rtl/logic.f"

# name, the bench's own sources beside the logic, then its figures
run_bench() {
  local name=$1 log=$work/$1.log
  local -a sources
  read -r -a sources <<< "$2"
  shift 2
  iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/tests/logic/$name.sv" "${logic[@]}" \
    "${sources[@]}"
  vvp -n "$work/$name.vvp" > "$log"
  cat "$log" >&2

  # a figure that is missing or printed twice means the run did not finish
  local figure lines
  for figure in "$@"; do
    lines=$(grep -c "^$figure = [0-9][0-9]*$" "$log" || true)
    if [ "$lines" != 1 ]; then
      echo "$name: no single '$figure' line in $log" >&2
      exit 1
    fi
    grep "^$figure = " "$log"
  done
}

run_bench sar_control_tb "$root/model/column_model.sv" failures
run_bench reset_tb "" unknown_outputs unknown_registers

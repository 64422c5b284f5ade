#!/bin/sh
set -u

bench=${1:-}
case $bench in
  synapse_bench)
    sources="rtl/synapse.sv model/synapse_model.sv benches/synapse_bench.sv"
    figures="errors checked" ;;
  synapse_reset)
    sources="rtl/synapse.sv benches/synapse_reset.sv"
    figures="unknown_bits" ;;
  *)
    echo "usage: $0 synapse_bench|synapse_reset" >&2
    exit 2 ;;
esac

out=${SIGNOFF_DIR:-build/$bench}
mkdir -p "$out"
log=$out/$bench.log

# COMPILE
if ! iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" $sources 2> "$out/$bench.compile.log"; then
  cat "$out/$bench.compile.log" >&2
  echo "$bench: compile failed" >&2
  exit 1
fi

# SIMULATE
vvp -n "$out/$bench.vvp" > "$log" 2>&1
status=$?
cat "$log"
if [ $status -ne 0 ]; then
  echo "$bench: vvp exited with status $status" >&2
  exit 1
fi

# FIGURES
for figure in $figures; do
  count=$(grep -c -E "^$figure = [0-9]+\$" "$log")
  if [ "$count" -ne 1 ]; then
    echo "$bench: $count lines for $figure, expected one" >&2
    exit 1
  fi
done

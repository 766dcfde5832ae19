#!/usr/bin/env bash
# Spike counter logic benches
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/tb"
mkdir -p "$out"

# Build both benches
for bench in spike_counter_tb spike_counter_reset_tb; do
  echo "building $bench"
  iverilog -g2012 -Wall -o "$out/$bench" "$root/rtl/spike_counter.sv" "$root/tb/$bench.sv"
done

# Run them and keep the logs
echo "running spike_counter_tb"
vvp -n "$out/spike_counter_tb" > "$out/spike_counter_tb.log"
echo "running spike_counter_reset_tb"
vvp -n "$out/spike_counter_reset_tb" > "$out/spike_counter_reset_tb.log"
grep '^FAIL' "$out/spike_counter_tb.log" || true

# Print the figures, failing when one is missing
status=0
for entry in spike_counter_tb:failures spike_counter_tb:checks spike_counter_reset_tb:reset_unknowns; do
  log="$out/${entry%%:*}.log"
  name="${entry#*:}"
  line="$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1 || true)"
  if [[ -z "$line" ]]; then
    echo "missing figure $name in $log" >&2
    status=1
  else
    echo "$line"
  fi
done
exit $status

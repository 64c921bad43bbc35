#!/bin/sh
# Runs every block bench once at each crossed corner and keeps each run's printed figures and
# ngspice log in build/crossed/BENCH.CORNER.log. Benches run three at a time, and one bench's corners run in
# turn, because signoff keeps one run folder a bench. A failed run is listed at the end and
# the script then exits non-zero.
set -u
cd "$(dirname "$0")/../.."
config=benches/crossed/crossed.toml
out=build/crossed
rm -rf "$out"
mkdir -p "$out"

corners=$(sed -n 's/^name = "\(.*_[0-9].*\)"/\1/p' "$config" | tr '\n' ' ')
benches=${BENCHES:-"pads vtc ta tdc conversion clk_buffer clk_delay clock_chain pingpong"}
jobs=${JOBS:-3}

echo $benches | tr ' ' '\n' | xargs -P "$jobs" -I BENCH sh -c '
  for corner in '"$corners"'; do
    log='"$out"'/BENCH.$corner.log
    if signoff sim '"$config"' BENCH --corner "$corner" > "$log" 2>&1; then
      cat build/signoff/hebtime_rx_crossed.sim.BENCH/spec/BENCH/$corner/run.log >> "$log"
      echo "ran BENCH at $corner"
    else
      echo "FAILED BENCH at $corner" > "$log.failed"
      echo "FAILED BENCH at $corner (see $log)"
    fi
  done'

if ls "$out"/*.failed >/dev/null 2>&1; then
  cat "$out"/*.failed
  exit 1
fi

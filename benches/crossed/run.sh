#!/bin/sh
# Runs block benches once at each crossed corner, JOBS runs at a time, and keeps each run's
# decks and logs in build/crossed/BENCH/CORNER and what signoff printed in
# build/crossed/BENCH.CORNER.log. A bench's corners go through signoff one by one so that
# each has its own folder. A failed run is listed at the end and the script then exits non-zero.
set -u
cd "$(dirname "$0")/../.."
config=benches/crossed/crossed.toml
out=build/crossed
mkdir -p "$out"

all=$(sed -n 's/^name = "\(.*_[0-9].*\)"/\1/p' "$config" | tr '\n' ' ')
corners=$(echo "${CORNERS:-$all}" | tr ',' ' ')
benches=${BENCHES:-"pads vtc ta tdc clk_buffer clk_delay clock_chain pingpong conversion"}
jobs=${JOBS:-2}

for bench in $benches; do
  # ta holds about 2.9 GB a run, so its corners run one at a time
  width=$jobs
  [ "$bench" = ta ] && width=1

  for corner in $corners; do
    echo "$bench $corner"
  done | xargs -P "$width" -n 2 sh -c '
    log='"$out"'/$0.$1.log
    rm -f "$log.failed"
    if signoff sim '"$config"' "$0" --corner "$1" --out '"$out"'/$0/$1 > "$log" 2>&1; then
      echo "ran $0 at $1"
    else
      echo "FAILED $0 at $1 (see $log)" | tee "$log.failed"
    fi'
done

if ls "$out"/*.failed >/dev/null 2>&1; then
  cat "$out"/*.failed
  exit 1
fi

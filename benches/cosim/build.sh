#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/cosim}

ngspice=$(command -v ngspice) || { echo "build.sh: ngspice not found" >&2; exit 1; }
command -v verilator >/dev/null || { echo "build.sh: verilator not found" >&2; exit 1; }
scripts=$(dirname "$ngspice")/../share/ngspice/scripts
[ -f "$scripts/vlnggen" ] || { echo "build.sh: no vlnggen under $scripts" >&2; exit 1; }

mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/lane_cosim_obj_dir" "$out/shim" "$out/lane_cosim.so"

# PATCHED SHIM
# Two faults of the stock verilator_shim.cpp are patched in a copy, which is
# placed ahead of the installed one on vlnggen's sourcepath:
# - bit masks are (1 << n) in int, so bits 31 and up of the 60-bit input and
#   63-bit output vectors are corrupted. The copy uses 64-bit masks.
# - the VerilatedContext is held by a unique_ptr that frees it when setup
#   returns, and a --timing model then crashes on its first step. The copy
#   keeps the context for the life of the process.
mkdir -p "$out/shim"
shim=$scripts/src/verilator_shim.cpp
grep -q '(1 << ' "$shim" && grep -q 'unique_ptr<VerilatedContext> contextp' "$shim" ||
  { echo "build.sh: $shim has changed, check the patch" >&2; exit 1; }
sed -e 's/(1 << /(1ULL << /g' \
    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp{new VerilatedContext};/' \
    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
    "$shim" > "$out/shim/verilator_shim.cpp"
cp "$scripts/src/verilator_main.cpp" "$out/shim/"
ln -s "$(cd "$scripts/src/ngspice" && pwd)" "$out/shim/ngspice"
printf 'set sourcepath = ( %s %s )\n' "$out/shim" "$(cd "$scripts" && pwd)" > "$out/.spiceinit"

# VERILATOR ARGUMENTS
# vlnggen names the library after the first .v file, hence the link.
ln -sf "$root/benches/cosim/lane_cosim.sv" "$out/lane_cosim.v"
{
  echo "--top-module lane_cosim"
  echo "--timescale 1ns/1ps"
  for source in "$root"/rtl/*.sv; do echo "$source"; done
} > "$out/lane_cosim.f"

cd "$out"
"$ngspice" -b "$scripts/vlnggen" -- --timing lane_cosim.v -f "$out/lane_cosim.f" > vlnggen.log 2>&1 || true
if [ ! -f lane_cosim.so ]; then
  cat vlnggen.log >&2
  echo "build.sh: vlnggen made no lane_cosim.so" >&2
  exit 1
fi
echo "$out/lane_cosim.so"

#!/bin/sh
# usage: tests/rtl/cosim_smoke.sh [build folder]
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-build/cosim}

mkdir -p "$build"
cd "$build"
printf 'set num_threads=1\n' > .spiceinit

iverilog -g2012 -P integrator_cosim.PRESET=40 -o integrator_cosim.vvp \
  "$root/rtl/integrator_cosim.sv" "$root/rtl/integrator.sv"
ngspice -b "$root/tests/cases/cosim_smoke.sp" > cosim_smoke.log 2>&1

grep -E '^(code_reset|code_after|code_mean|expected_mean) =' cosim_smoke.log
if ! grep -qx 'cosim_smoke pass' cosim_smoke.log; then
  echo "cosim_smoke fail, see $build/cosim_smoke.log"
  exit 1
fi
echo "cosim_smoke pass"

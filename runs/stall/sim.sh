#!/bin/sh
# The solver-stall repro (outside CI): runs/stall/trip_stress.sp at ff_hot for
# six AMP patterns, two at a time, with `signoff sim` into OUTDIR, and prints
# one line a pattern: "stall at T s" when ngspice stopped with "timestep too
# small", "ok" when the run went through, "no result" otherwise (a crash or a
# missing log is never an ok). Usage: sh runs/stall/sim.sh OUTDIR
o=${1:?usage: sim.sh OUTDIR}
mkdir -p "$o"
for p in "0.03 503u" "0.05 509u" "0.04 517u" "0.03 487u" "0.06 521u" "0.045 513u"; do echo "$p"; done |
xargs -P 2 -L 1 sh -c '
  a=$0; per=$1; d="'"$o"'/a${a}_p${per}"
  signoff sim runs/stall/stall.toml trip_stress --corner ff_hot --at amp=$a --at per=$per --out "$d" > "$d.out" 2>&1
  log=$(ls "$d"/spec/trip_stress/*/run.log 2>/dev/null | head -1)
  if [ -z "$log" ]; then echo "amp=$a per=$per: no result (no run log)"
  elif grep -q "Timestep too small" "$log"; then echo "amp=$a per=$per: stall at $(grep -o "time = [0-9.e-]*" "$log" | head -1 | cut -d" " -f3) s"
  elif grep -q "^stress_done = 1" "$log"; then echo "amp=$a per=$per: ok"
  else echo "amp=$a per=$per: no result (see $log)"; fi'

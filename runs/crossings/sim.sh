#!/bin/sh
# One crossing run: sim.sh BENCH CORNER OUTDIR. Runs the bench of
# runs/crossings/crossings.toml at that corner with `signoff sim` into
# OUTDIR/BENCH.CORNER/, keeps what it printed in OUTDIR/BENCH.CORNER.out and
# its exit code in OUTDIR/BENCH.CORNER.rc (read by runs/crossings/report.py).
# The noise row is defined at 70 C, so noise runs at 70 C at each crossing's
# process, supply and passives, as in signoff/pondwake.toml.
b=$1; c=$2; o=$3
at=""
[ "$b" = noise ] && at="--at temp=70"
rm -f "$o/$b.$c.rc"
signoff sim runs/crossings/crossings.toml "$b" --corner "$c" $at --out "$o/$b.$c" > "$o/$b.$c.out" 2>&1
rc=$?
echo "$rc" > "$o/$b.$c.rc"
echo "$b $c: exit $rc"

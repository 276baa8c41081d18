#!/bin/sh
# One run of make ber: sim.sh BENCH CORNER OUTDIR. Runs the bench of
# signoff/pondwake.toml at that corner with `signoff sim` into
# OUTDIR/BENCH.CORNER/, keeps what it printed in OUTDIR/BENCH.CORNER.out and
# its exit code in OUTDIR/BENCH.CORNER.rc (read by runs/ber/collect.py).
# noise runs as its row asks, at 70 C at the corner's process and supply (the
# noise bench's figure): the BER at tt and ss_cold takes that noise with the
# signal at the corner's own temperature (not run at 27 and 0 C).
b=$1; c=$2; o=$3
rm -f "$o/$b.$c.rc"
signoff sim signoff/pondwake.toml "$b" --corner "$c" --out "$o/$b.$c" > "$o/$b.$c.out" 2>&1
rc=$?
echo "$rc" > "$o/$b.$c.rc"
echo "$b $c: exit $rc"

"""trim (command bench), first form: the untrimmed trip points of one mismatch
sample and the step of every trim segment, measured on transistors.

Run by signoff once per sample (the lock's 30 fixed seeds at tt, 27 C, 1.2 V;
$SIGNOFF_HEADER holds the mismatch models and the seed). One test-mode deck
(benches/testmode.py: TEST = 1, the tester reads VREF at ATB0 through 10 Gohm
and forces TRIG from ATB1 through 1 kohm in slow up and down sweeps) at the
nominal code 8/8 gives hi8 = trip_up - VREF and lo8 = VREF - trip_dn; after
the sweeps the same deck steps both codes through 0, 1, 2, 4 and 8 and reads
VH - VREF and VREF - VL at each, so the step of segment k (1, 2, 4, 8 LSB) is
the difference against code 0.

Prints untrimmed_hi_mv and untrimmed_lo_mv (hi8, lo8: the locked rows take
their sigma over the samples), each segment's step (seg_h0_mv ... seg_l3_mv),
and the code range that this sample's trip points can reach: with the codes'
own segments, hi(c) = hi8 + (VH-VREF)(c) - (VH-VREF)(8), for c = 0 and 15;
in_range is 1 when 20 mV lies inside [hi(0) + 1 LSB, hi(15) - 1 LSB] and
likewise for lo (R22), else 0. A line "TABLE ..." holds the sample's figures
for the trim procedure and the model.

A failed simulation exits non-zero; no figure is made up.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import testmode  # noqa: E402

sys.path.insert(0, testmode.ROOT)
from pondwake import measure as m  # noqa: E402

TARGET_MV = 20.0
STEPS = [(0, 0), (1, 1), (2, 2), (4, 4), (8, 8)]


def main():
    os.chdir(os.environ["SIGNOFF_DIR"])
    seed = os.environ.get("SIGNOFF_SEED", "?")
    print(f"trim: sample {seed}, corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    try:
        hi8, lo8, tpor, st = testmode.run(f"trim_s{seed}", 8, 8, steps=STEPS)
    except RuntimeError as e:
        sys.exit(f"trim: {e}")
    dh = {c[0]: v[0] for c, v in zip(STEPS, st)}
    dl = {c[1]: v[1] for c, v in zip(STEPS, st)}
    h0, h15, sh = m.code_reach(hi8, 8, dh)
    l0, l15, sl = m.code_reach(lo8, 8, dl)
    lsb_h, lsb_l = sh[0], sl[0]
    ok = (h0 + lsb_h <= TARGET_MV <= h15 - lsb_h) and (l0 + lsb_l <= TARGET_MV <= l15 - lsb_l)
    print(f"t_por_ms = {1e3 * tpor:.3f}")
    print(f"untrimmed_hi_mv = {hi8:.3f}")
    print(f"untrimmed_lo_mv = {lo8:.3f}")
    for k in range(4):
        print(f"seg_h{k}_mv = {sh[k]:.4f}")
        print(f"seg_l{k}_mv = {sl[k]:.4f}")
    print(f"hi_code0_mv = {h0:.3f}")
    print(f"hi_code15_mv = {h15:.3f}")
    print(f"lo_code0_mv = {l0:.3f}")
    print(f"lo_code15_mv = {l15:.3f}")
    print(f"in_range = {1 if ok else 0}")
    print("TABLE seed={} hi8={:.3f} lo8={:.3f} dh={} dl={}".format(
        seed, hi8, lo8, ",".join(f"{dh[c]:.4f}" for c in (0, 1, 2, 4, 8)),
        ",".join(f"{dl[c]:.4f}" for c in (0, 1, 2, 4, 8))))


if __name__ == "__main__":
    main()

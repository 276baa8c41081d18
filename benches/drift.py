"""drift (command bench): trip-point drift from 0 to 70 C, codes trimmed at 27 C.

At the corner's process and supply, with the macro in test mode (TEST = 1) as
at wafer probe (benches/testmode.py: the tester reads VREF at ATB0 and forces
TRIG through ATB1 in slow up and down sweeps; hi = trip_up - VREF,
lo = VREF - trip_dn).
1. At 27 C: the codes are searched from the nominal 8 (each side alone: TH
   sets hi, TL sets lo), by the measured step per code, until the best code
   (closest to 20 mV) is bracketed by measured neighbours.
2. With those codes, hi and lo at 0 C and 70 C, each counted from where TRIG
   rests in run mode at that temperature (a run-mode power-up of 250 ms,
   testmode.rest): the thresholds that the receiver sees are
   hi - (TRIG_rest - VREF) and lo + (TRIG_rest - VREF). Prints
   hi_mv = |hi_eff(70) - hi_eff(0)| and lo_mv likewise, with the trimmed
   figures at 27 C and the rest levels beside them.
Each simulation includes $SIGNOFF_HEADER (its .temp replaced),
$SIGNOFF_NETLIST (every block, the drawn bias and ladder extracted); runs in $SIGNOFF_DIR; a
failed simulation or an unfound trip point exits non-zero.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import testmode  # noqa: E402

TARGET_MV = 20.0


def measure(th, tl, temp, n=[0]):
    n[0] += 1
    name = f"drift_{n[0]:02d}_th{th}_tl{tl}_{temp}C"
    try:
        hi, lo, _, _ = testmode.run(name, th, tl, temp)
    except RuntimeError as e:
        sys.exit(f"drift: {e}")
    print(f"  TH={th:2d} TL={tl:2d} {temp:3d} C: hi {hi:6.2f} mV, lo {lo:6.2f} mV")
    return hi, lo


def search(side, first, ask):
    """Best code for one side: ask(code) -> trip (mV). Returns (code, trip)."""
    seen = {first: ask(first)}
    code = first
    for _ in range(6):
        # step per code from the two nearest measured codes, else 1.5 mV
        ks = sorted(seen)
        step = 1.5
        if len(ks) >= 2:
            step = (seen[ks[-1]] - seen[ks[0]]) / (ks[-1] - ks[0])
            if step <= 0:
                sys.exit(f"drift: {side} does not rise with its code")
        best = min(seen, key=lambda c: (abs(seen[c] - TARGET_MV), c))
        want = min(15, max(0, best + round((TARGET_MV - seen[best]) / step)))
        nbrs = [c for c in (best - 1, best + 1) if 0 <= c <= 15]
        todo = [c for c in [want] + nbrs if c not in seen]
        if not todo:
            return best, seen[best]
        code = todo[0]
        seen[code] = ask(code)
    best = min(seen, key=lambda c: (abs(seen[c] - TARGET_MV), c))
    return best, seen[best]


def main():
    os.chdir(os.environ["SIGNOFF_DIR"])
    print("drift: code search at 27 C, corner", os.environ.get("SIGNOFF_CORNER", "?"))
    cache = {}

    def run(th, tl, temp):
        k = (th, tl, temp)
        if k not in cache:
            cache[k] = measure(th, tl, temp)
        return cache[k]

    th, hi27 = search("hi", 8, lambda c: run(c, 8, 27)[0])
    tl, lo27 = search("lo", 8, lambda c: run(th, c, 27)[1])
    hi27, lo27 = run(th, tl, 27)
    hi0, lo0 = run(th, tl, 0)
    hi70, lo70 = run(th, tl, 70)
    try:
        r0 = testmode.rest("drift_rest_0C", 0)
        r70 = testmode.rest("drift_rest_70C", 70)
    except RuntimeError as e:
        sys.exit(f"drift: {e}")
    print(f"trig_rest_0c_mv = {r0:.3f}")
    print(f"trig_rest_70c_mv = {r70:.3f}")
    hi0, lo0, hi70, lo70 = hi0 - r0, lo0 + r0, hi70 - r70, lo70 + r70
    print(f"code_th = {th}")
    print(f"code_tl = {tl}")
    print(f"hi27_mv = {hi27:.3f}")
    print(f"lo27_mv = {lo27:.3f}")
    print(f"hi_mv = {abs(hi70 - hi0):.3f}")
    print(f"lo_mv = {abs(lo70 - lo0):.3f}")


if __name__ == "__main__":
    main()

"""drift (command bench): trip-point drift from 0 to 70 C, codes trimmed at 27 C.

At the corner's process and supply, with the macro in test mode (TEST = 1) as
at wafer probe (benches/testmode.py: the tester reads VREF at ATB0 and forces
TRIG through ATB1 in slow up and down sweeps; hi = trip_up - VREF,
lo = VREF - trip_dn).
1. At 27 C: the codes are searched from the nominal 8/8 by the measured step
   per code (pondwake/search.py), until each side's best code (closest to
   20 mV) has its measured neighbours. TH moves VH alone and TL VL alone (one
   current through the ladder), so each run at (TH, TL) measures both sides:
   the two searches share their runs.
2. With those codes, hi and lo at 0 C and 70 C, each counted from where TRIG
   rests in run mode at that temperature (a run-mode power-up of 250 ms,
   testmode.rest): the thresholds that the receiver sees are
   hi - (TRIG_rest - VREF) and lo + (TRIG_rest - VREF). Prints
   hi_mv = |hi_eff(70) - hi_eff(0)| and lo_mv likewise, with the trimmed
   figures at 27 C and the rest levels beside them. These runs (and the
   trimmed pair at 27 C, unless the search ran it) are independent and run
   side by side, one ngspice thread each.
Each simulation includes $SIGNOFF_HEADER (its .temp replaced) and
$SIGNOFF_NETLIST (every block, the drawn ones extracted: the ladder); runs in
$SIGNOFF_DIR; a failed simulation or an unfound trip point exits non-zero.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import testmode  # noqa: E402

sys.path.insert(0, testmode.ROOT)
from pondwake.search import SearchError, best_code, next_code  # noqa: E402

MAX_SEARCH_RUNS = 7


def measure(th, tl, temp, k):
    name = f"drift_{k:02d}_th{th}_tl{tl}_{temp}C"
    hi, lo, _, _ = testmode.run(name, th, tl, temp)
    print(f"  TH={th:2d} TL={tl:2d} {temp:3d} C: hi {hi:6.2f} mV, lo {lo:6.2f} mV", flush=True)
    return hi, lo


def search():
    """Codes (th, tl) at 27 C. Returns (th, tl, {(th, tl): (hi, lo)} of the runs made)."""
    seen_h, seen_l, runs = {}, {}, {}
    th, tl = 8, 8
    for k in range(1, MAX_SEARCH_RUNS + 1):
        hi, lo = runs[th, tl] = measure(th, tl, 27, k)
        seen_h[th], seen_l[tl] = hi, lo
        nh, nl = next_code(seen_h), next_code(seen_l)
        if nh is None and nl is None:
            return best_code(seen_h), best_code(seen_l), runs
        th = nh if nh is not None else best_code(seen_h)
        tl = nl if nl is not None else best_code(seen_l)
    raise SearchError(f"no code pair settled in {MAX_SEARCH_RUNS} runs")


def main():
    os.chdir(os.environ["SIGNOFF_DIR"])
    print("drift: code search at 27 C, corner", os.environ.get("SIGNOFF_CORNER", "?"), flush=True)
    try:
        th, tl, runs = search()
        k = len(runs)
        with ThreadPoolExecutor(max_workers=5) as ex:
            # the trimmed pair at 27 C: measured again only if the search never ran it
            f27 = ex.submit(lambda: runs[th, tl]) if (th, tl) in runs else ex.submit(measure, th, tl, 27, k + 1)
            f0 = ex.submit(measure, th, tl, 0, k + 2)
            f70 = ex.submit(measure, th, tl, 70, k + 3)
            fr0 = ex.submit(testmode.rest, "drift_rest_0C", 0)
            fr70 = ex.submit(testmode.rest, "drift_rest_70C", 70)
            (hi27, lo27), (hi0, lo0), (hi70, lo70) = f27.result(), f0.result(), f70.result()
            r0, r70 = fr0.result(), fr70.result()
    except (RuntimeError, SearchError) as e:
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

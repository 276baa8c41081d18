"""The trim procedure on transistors (make trim; command bench trim_procedure
of runs/trim/trim.toml, run by signoff once per mismatch sample: the lock's
30 fixed seeds at tt, 27 C, 1.2 V).

The tester is ngspice: at each code pair (TH, TL) that the procedure
(pondwake/trim.py) visits, one test-mode deck of the trim bench
(benches/trim.py: bias, ladder extracted, trig and testmux from
$SIGNOFF_NETLIST, the sample's mismatch from $SIGNOFF_HEADER, .op start of
the test-mode state at TRIG = VREF - 40 mV, then TRIG forced from ATB1
relative to the ATB0 reading of VREF: up to +40 mV in 20 ms, down to
-40 mV in 20 ms) with the codes on the pins and no code steps. The deck
writes time, ATB1, ATB0 and DOUT (wrdata, read by pondwake.trim.read_sweeps);
the procedure takes its trip points from those sweeps itself (one DOUT edge
a sweep). The deck's own measures of the same edges (ngspice meas) must
agree within MEAS_AGREE_MV, a check of the waveform's reading.

Prints one VISIT line per run, the chosen codes (code_th, code_tl), the trip
points at them (hi_mv, lo_mv), the residues, lands (1 within 17-23 mV on both
sides), and a line "TRIM ..." for runs/trim/report.py. A failed simulation or
a reading the procedure cannot use prints "TRIM_FAILED reason" and exits
non-zero; no figure is made up.
"""
import importlib.util
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from pondwake import measure as m  # noqa: E402
from pondwake import trim as tp  # noqa: E402

_spec = importlib.util.spec_from_file_location("trim_bench", os.path.join(ROOT, "benches", "trim.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

MEAS_AGREE_MV = 0.01


def main():
    os.chdir(os.environ["SIGNOFF_DIR"])
    seed = os.environ.get("SIGNOFF_SEED", "?")
    vdd = bench.VDD()
    print(f"trim procedure: sample {seed}, corner {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    t0 = time.time()
    visits = []

    def tester(th, tl):
        k = len(visits) + 1
        t1 = time.time()
        hi_meas, lo_meas, _, path = bench.run(f"p{seed}_{k:02d}_th{th}_tl{tl}", th=th, tl=tl, steps=(),
                                             wave=True, log=lambda s: print(s, flush=True))
        sw = tp.read_sweeps(path, bench.sweep_windows(), vdd)
        hi, lo = tp.trip_points(sw)
        print(f"VISIT {k} TH={th} TL={tl} hi={hi:.4f} lo={lo:.4f} meas_hi={hi_meas:.4f} meas_lo={lo_meas:.4f}"
              f" s={time.time() - t1:.0f}", flush=True)
        if abs(hi - hi_meas) > MEAS_AGREE_MV or abs(lo - lo_meas) > MEAS_AGREE_MV:
            raise tp.TrimError(f"run {k}: the sweeps read hi {hi:.4f}, lo {lo:.4f} mV, ngspice's measures "
                               f"{hi_meas:.4f}, {lo_meas:.4f} mV")
        visits.append((th, tl))
        return sw

    try:
        r = tp.trim(tester)
    except (RuntimeError, m.MeasureError, OSError, subprocess.TimeoutExpired) as e:
        print(f"TRIM_FAILED seed={seed} runs={len(visits)} s={time.time() - t0:.0f} reason={e}")
        sys.exit(f"trim procedure: {e}")
    print(f"code_th = {r.th}")
    print(f"code_tl = {r.tl}")
    print(f"hi_mv = {r.hi_mv:.3f}")
    print(f"lo_mv = {r.lo_mv:.3f}")
    print(f"residue_hi_mv = {r.residue_hi_mv:.3f}")
    print(f"residue_lo_mv = {r.residue_lo_mv:.3f}")
    print(f"lands = {1 if r.lands else 0}")
    print(f"runs = {len(r.runs)}")
    print(f"TRIM seed={seed} th={r.th} tl={r.tl} hi={r.hi_mv:.3f} lo={r.lo_mv:.3f} lands={int(r.lands)} "
          f"runs={len(r.runs)} confirmed={int(r.confirmed)} s={time.time() - t0:.0f} "
          f"visits={';'.join(f'{a},{b},{h:.3f},{l:.3f}' for a, b, h, l in r.runs)}")


if __name__ == "__main__":
    main()

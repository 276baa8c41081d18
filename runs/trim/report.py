"""Write runs/trim.md from the run folders of make trim (runs/trim/probe.py).

Usage: python3 runs/trim/report.py OUT runs/trim.md [SAMPLES]

Reads OUT/spec/trim_procedure/tt_sample_N/command.log for N = 1..SAMPLES
(30): its "TRIM ..." line (codes, trip points, every run) or its
"TRIM_FAILED ..." line, and its VISIT lines (the procedure's trip points
against ngspice's measures of the same edges). A sample with no folder, no
log or neither line is listed as failed. Exits 1 when a sample failed or did
not land within 17-23 mV on both sides, after writing the record.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from pondwake import trim as tp  # noqa: E402

LO, HI = tp.TARGET_MV - tp.LIMIT_MV, tp.TARGET_MV + tp.LIMIT_MV


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def read_sample(folder, seed):
    """{"seed", "ok", ...} of one sample's command.log."""
    path = os.path.join(folder, "command.log")
    try:
        with open(path) as f:
            text = f.read()
    except OSError:
        return {"seed": seed, "ok": False, "reason": "no run log (the sample did not run)"}
    out = {"seed": seed, "retries": len(re.findall(r"^\s+\S+_try\d+: method", text, re.M))}
    diffs = [max(abs(float(a) - float(c)), abs(float(b) - float(d))) for a, b, c, d in
             re.findall(r"^VISIT \d+ .* hi=(\S+) lo=(\S+) meas_hi=(\S+) meas_lo=(\S+)", text, re.M)]
    out["meas_diff"] = max(diffs) if diffs else None
    ok = re.findall(r"^TRIM seed=(\S+) th=(\d+) tl=(\d+) hi=(\S+) lo=(\S+) lands=(\d) runs=(\d+) "
                    r"confirmed=(\d) s=(\d+) visits=(\S+)$", text, re.M)
    bad = re.findall(r"^TRIM_FAILED seed=\S+ runs=(\d+) s=(\d+) reason=(.*)$", text, re.M)
    if len(ok) == 1 and not bad:
        s, th, tl, hi, lo, lands, runs, conf, secs, visits = ok[0]
        hi, lo = float(hi), float(lo)
        vis = [v.split(",") for v in visits.split(";")]
        out.update(ok=True, th=int(th), tl=int(tl), hi=hi, lo=lo, runs=int(runs), confirmed=int(conf),
                   s=int(secs), visits=[(int(a), int(b), float(h), float(l)) for a, b, h, l in vis])
        out["lands"] = LO <= hi <= HI and LO <= lo <= HI
        if out["lands"] != bool(int(lands)):
            out.update(ok=False, reason=f"lands={lands} printed against hi {hi}, lo {lo}")
        return out
    if len(bad) == 1 and not ok:
        runs, secs, reason = bad[0]
        return dict(out, ok=False, reason=f"failed after {runs} run(s), {secs} s: {reason.strip()}")
    last = [ln for ln in text.splitlines() if ln.strip()][-1:] or ["(empty log)"]
    return dict(out, ok=False, reason=f"no result line; the log ends: {last[0].strip()}")


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: report.py OUT runs/trim.md [SAMPLES]")
    out, md = sys.argv[1], sys.argv[2]
    n = int(sys.argv[3]) if len(sys.argv) == 4 else 30
    base = os.path.join(out, "spec", "trim_procedure")
    rows = [read_sample(os.path.join(base, f"tt_sample_{k}"), k) for k in range(1, n + 1)]
    good = [r for r in rows if r["ok"]]
    landed = [r for r in good if r["lands"]]
    L = ["# Trim procedure on transistors (make trim)", "",
         "Written by `make trim` (runs/trim/report.py, from the run folders of",
         f"`signoff sim runs/trim/trim.toml trim_procedure --corner tt --samples {n} -j 3`",
         f"in {out}); not edited by hand. Tree: {commit()}.", "",
         "The trim procedure (pondwake/trim.py) with ngspice as the tester",
         "(runs/trim/probe.py): one test-mode deck of the trim bench (benches/trim.py)",
         "per code pair it visits, forced up and down sweeps of TRIG through the test",
         "mux at 4 mV/ms, trip points taken from the sweeps' waveforms. Transistors:",
         "the drawn ladder extracted, bias, trig and testmux schematics with their",
         "estimated wire loads; tt, 27 C, 1.2 V; the lock's mismatch seeds 1-30 (the",
         "trim bench's draws: its sample's trip points at 8/8 are the first run here).",
         f"Lands: hi and lo (mV from VREF at the chosen codes) both within {LO:g}-{HI:g} mV.",
         "Runs: every run (TH/TL: hi, lo in mV), in the order made; c: the chosen pair",
         "was run once more after the search to confirm it. s: wall-clock seconds",
         "(three samples at a time on the shared machine).", "",
         "| seed | TH | TL | hi | lo | residue hi | residue lo | lands | runs | c | s |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r["ok"]:
            runs = "; ".join(f"{a}/{b}: {h:.3f}, {l:.3f}" for a, b, h, l in r["visits"])
            L.append(f"| {r['seed']} | {r['th']} | {r['tl']} | {r['hi']:.3f} | {r['lo']:.3f} | "
                     f"{r['hi'] - tp.TARGET_MV:+.3f} | {r['lo'] - tp.TARGET_MV:+.3f} | "
                     f"{'yes' if r['lands'] else 'NO'} | {runs} | {'c' if r['confirmed'] else ''} | {r['s']} |")
        else:
            L.append(f"| {r['seed']} | | | | | | | FAILED | {r['reason']} | | |")
    L += ["", "Summary:", "",
          f"- samples landed: {len(landed)} of {n}; not landed: {len(good) - len(landed)}; "
          f"failed: {n - len(good)}"]
    if good:
        his, los = [r["hi"] for r in good], [r["lo"] for r in good]
        res = max(max(abs(r["hi"] - tp.TARGET_MV), abs(r["lo"] - tp.TARGET_MV)) for r in good)
        nr = [r["runs"] for r in good]
        L += [f"- hi after trim: {min(his):.3f} to {max(his):.3f} mV; lo: {min(los):.3f} to {max(los):.3f} mV; "
              f"largest residue {res:.3f} mV",
              f"- runs a sample: {min(nr)} to {max(nr)}, {sum(nr)} in all "
              f"({sum(r['confirmed'] for r in good)} confirming runs); wall clock "
              f"{min(r['s'] for r in good)} to {max(r['s'] for r in good)} s a sample"]
    md_diff = [r["meas_diff"] for r in rows if r.get("meas_diff") is not None]
    if md_diff:
        L.append(f"- the procedure's trip points against ngspice's measures of the same edges: "
                 f"within {max(md_diff):.4f} mV")
    L.append(f"- runs retried with another integration method (benches/trim.py METHODS): "
             f"{sum(r.get('retries', 0) for r in rows)}")
    for r in rows:
        if not r["ok"]:
            L.append(f"- sample {r['seed']} failed: {r['reason']}")
    with open(md, "w") as f:
        f.write("\n".join(L) + "\n")
    sys.exit(0 if len(landed) == n else 1)


if __name__ == "__main__":
    main()

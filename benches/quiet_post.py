"""Post part of the quiet bench: DOUT edges and highest level after the
supply has settled, over run A (10 ms ramp) and run B (trigger started in the
wrong state). Reads quiet_a.txt, quiet_b.txt and each run's own parameters
(quiet_params_a.txt: tramp, tend_a; quiet_params_b.txt: tend_b, vdd; the two
runs go side by side, so neither appends to the other's file) from
$SIGNOFF_DIR (or the folder given as the first argument). benches/quiet.py
calls post() after both runs; run alone, this prints the same lines. Any
unreadable input raises: no figure, a fail."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pondwake import measure as m  # noqa: E402

RUNS = ("a", "b")
# what post() needs from the runs' parameter files
NEEDED = ("tramp", "vdd")


def read_params(d):
    """The runs' parameters in one dict: quiet_params_a.txt, then
    quiet_params_b.txt. A name in both files, or a needed one in neither,
    raises."""
    p = {}
    for run in RUNS:
        path = os.path.join(d, f"quiet_params_{run}.txt")
        q = m.read_params(path)
        both = sorted(set(p) & set(q))
        if both:
            raise m.MeasureError(f"{path}: {', '.join(both)} given by both runs")
        p.update(q)
    missing = [k for k in NEEDED if k not in p]
    if missing:
        raise m.MeasureError(f"no run wrote {', '.join(missing)} in {d}")
    return p


def combine(runs):
    """Total edges and highest DOUT level of the runs' [(edges, DOUT max), ...]."""
    if not runs:
        raise ValueError("no run to combine")
    return sum(n for n, _ in runs), max(hi for _, hi in runs)


def post(d):
    """The lines to print: each run's edges and DOUT max, then toggles and
    dout_max_mv over both."""
    p = read_params(d)
    vdd = p["vdd"]
    lines, runs = [], []
    for run, t_from in (("a", 1.05 * p["tramp"]), ("b", 0.0)):
        t, v = m.read_table(os.path.join(d, f"quiet_{run}.txt"), 2)
        n, hi = m.quiet_output(t, v, vdd, t_from)
        lines.append(f"run {run}: {n} edges, DOUT max {1e3 * hi:.1f} mV")
        runs.append((n, hi))
    total, vmax = combine(runs)
    return lines + [f"toggles = {total}", f"dout_max_mv = {1e3 * vmax:.2f}"]


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    print("\n".join(post(d)))


if __name__ == "__main__":
    main()

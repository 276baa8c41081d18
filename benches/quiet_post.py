"""Post script of the quiet bench: DOUT edges and highest level after the
supply has settled, over run A (10 ms ramp) and run B (trigger started in the
wrong state). Reads quiet_a.txt, quiet_b.txt and quiet_params.txt from
$SIGNOFF_DIR (or the folder given as the first argument); any unreadable
input raises: no figure, a fail."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pondwake import measure as m  # noqa: E402


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    p = m.read_params(os.path.join(d, "quiet_params.txt"))
    vdd = p["vdd"]
    total, vmax = 0, -1.0
    for run, t_from in (("a", 1.05 * p["tramp"]), ("b", 0.0)):
        t, v = m.read_table(os.path.join(d, f"quiet_{run}.txt"), 2)
        n, hi = m.quiet_output(t, v, vdd, t_from)
        print(f"run {run}: {n} edges, DOUT max {1e3 * hi:.1f} mV")
        total += n
        vmax = max(vmax, hi)
    print(f"toggles = {total}")
    print(f"dout_max_mv = {1e3 * vmax:.2f}")


if __name__ == "__main__":
    main()

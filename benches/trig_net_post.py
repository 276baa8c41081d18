"""Post script of the trig_net bench (R3): fails when the .op fell back to
ngspice's transient op, then prints the rows' figures from what the deck
wrote in $SIGNOFF_DIR (or the folder given as argv[1]):
- tau_ratio: the larger of tau_pos / tau_neg and its inverse at +-150 and
  +-300 mV (the decay times the deck printed in run.log);
- trig_drift_mv: the largest magnitude of TRIG's mean shift over the
  frame's repetitions at either amplitude (shifts.txt), with
  trig_shift_mv and trig_shift_300_mv, the signed largest at each."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pondwake import measure as m  # noqa: E402


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise m.MeasureError(f"run.log: {len(found)} lines '{name} = ...', not one")
    try:
        return float(found[0])
    except ValueError as e:
        raise m.MeasureError(f"run.log: {name}: {e}") from e


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    log = os.path.join(d, "run.log")
    print(f"operating points converged: {m.op_converged(log)}")
    with open(log) as f:
        text = f.read()
    t = {n: printed(text, n) for n in ("tau_pos_ms", "tau_neg_ms", "tau_pos_300_ms", "tau_neg_300_ms")}
    ratio = m.worst_ratio([(t["tau_pos_ms"], t["tau_neg_ms"]), (t["tau_pos_300_ms"], t["tau_neg_300_ms"])])
    s1, s3 = m.read_shift_table(os.path.join(d, "shifts.txt"))
    x1, x3 = m.largest_excursion(s1), m.largest_excursion(s3)
    print(f"tau_ratio = {ratio:.4f}")
    print(f"trig_shift_mv = {x1:.3f}")
    print(f"trig_shift_300_mv = {x3:.3f}")
    print(f"trig_drift_mv = {max(abs(x1), abs(x3)):.3f}")


if __name__ == "__main__":
    main()

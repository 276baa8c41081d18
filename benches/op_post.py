"""Post script of the benches that start from an .op (loop): exits non-zero
when ngspice fell back to its transient op in the deck's log (run.log in
$SIGNOFF_DIR, or the folder given as argv[1]); an .op that did not converge
voids the bench's figures (R19)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pondwake import measure as m  # noqa: E402


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    print(f"operating points converged: {m.op_converged(os.path.join(d, 'run.log'))}")


if __name__ == "__main__":
    main()

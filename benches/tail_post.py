"""Post script of the tail bench: rising DOUT edges after the long burst ended.
Reads tail_dout.txt and tail_params.txt from $SIGNOFF_DIR (or argv[1])."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pondwake import measure as m  # noqa: E402


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    p = m.read_params(os.path.join(d, "tail_params.txt"))
    t, v = m.read_table(os.path.join(d, "tail_dout.txt"), 2)
    if t[-1] < p["t_from"] + 10e-3:
        raise m.MeasureError("waveform ends before 10 ms of silence")
    print(f"tail_toggles = {m.rising_edges_after(t, v, p['vdd'], p['t_from'])}")


if __name__ == "__main__":
    main()

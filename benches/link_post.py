"""Post script of the link bench: decode DOUT (pondwake.measure) and print
bit_errors, swing_pct, the DOUT lag behind the envelope's mid-bit edges and
the timing margin of a quarter-bit-sampling receiver (edge_margin_us).
Reads link_dout.txt and link_params.txt from $SIGNOFF_DIR (or the folder
given as the first argument). Any unreadable input raises: no figure, a fail."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pondwake import measure as m  # noqa: E402

PREAMBLE, PAYLOAD = "10", "100110"


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    p = m.read_params(os.path.join(d, "link_params.txt"))
    t, v = m.read_table(os.path.join(d, "link_dout.txt"), 2)
    t0, tb, vdd = p["t0"], p["tb"], p["vdd"]
    dec = m.decode_manchester(t, v, vdd, tb, t0, PREAMBLE, PAYLOAD, t_end=t[-1])
    print(f"sent    {PREAMBLE} {PAYLOAD}")
    print(f"decoded {dec.bits[:len(PREAMBLE)]} {dec.bits[len(PREAMBLE):]}")
    print(f"stray edges {dec.stray_edges}, early {dec.early_edges}, late {dec.late_edges}")
    print(f"bit_errors = {dec.errors}")
    if "?" in dec.bits:
        print("swing: not measured, bits missing")
    else:
        print(f"swing_pct = {m.swing_pct(t, v, vdd, tb, dec.mid_edges, dec.bits):.2f}")
        lags = m.mid_lags(dec.mid_edges, t0, tb)
        print(f"lag_us = {1e6 * max(lags):.1f}")
        print(f"lag_min_us = {1e6 * min(lags):.1f}")
        # timing margin of a receiver sampling a quarter bit from the mid edges
        print(f"edge_margin_us = {1e6 * m.edge_margin(t, v, vdd, tb, dec.mid_edges):.1f}")


if __name__ == "__main__":
    main()

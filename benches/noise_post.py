"""Post script of the noise bench: each block's share of the noise power at
TRIG, from noise_spectra.raw in $SIGNOFF_DIR (or argv[1])."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pondwake import measure as m  # noqa: E402


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    names, data = m.read_ascii_raw(os.path.join(d, "noise_spectra.raw"))
    shares, rms = m.noise_shares(names, data)
    print(f"sum of device spectra: {1e3 * rms:.3f} mV rms")
    for b, s in sorted(shares.items(), key=lambda x: -x[1]):
        print(f"share_{b}_pct = {100 * s:.1f}")


if __name__ == "__main__":
    main()

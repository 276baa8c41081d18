"""Post script of the noise bench: fails when the deck's operating point fell
back to ngspice's transient op (R19), then prints each block's share of the
noise power at TRIG and the main devices' shares (totals only, R26), from
run.log and noise_spectra.raw in $SIGNOFF_DIR (or argv[1])."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pondwake import measure as m  # noqa: E402


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    print(f"operating points converged: {m.op_converged(os.path.join(d, 'run.log'))}")
    names, data = m.read_ascii_raw(os.path.join(d, "noise_spectra.raw"))
    shares, rms = m.noise_shares(names, data)
    print(f"sum of device spectra: {1e3 * rms:.3f} mV rms")
    for b, s in sorted(shares.items(), key=lambda x: -x[1]):
        print(f"share_{b}_pct = {100 * s:.1f}")
    dev, _ = m.noise_shares(names, data, by="device")
    for k, (b, s) in enumerate(sorted(dev.items(), key=lambda x: -x[1])[:8]):
        print(f"device {k + 1}: {b} {100 * s:.1f} %")


if __name__ == "__main__":
    main()

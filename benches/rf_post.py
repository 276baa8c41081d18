"""Post script of the rf bench: fails when the .op fell back to ngspice's
transient op, then prints the figures of RFIN at 868 MHz from the raw ones
that benches/rf.sp printed in run.log ($SIGNOFF_DIR, or the folder given as
argv[1]), with pondwake/rf.py:
- rin_par_kohm, cin_par_ff (Z_in as R || C) and rin_ser_ohm, cin_ser_ff (as
  R in series with C);
- match_gain: |v(RFIN)| per volt of the source's EMF through the bench's
  fixed L-match (simulated), and match_gain_db, 20 log10 of |v(RFIN)| over
  EMF / 2 (the voltage the source puts on a matched 50 ohm load); s11_db;
- dbm_10mv: the source's available power for 10 mV peak at RFIN;
- the same gain computed from Z_in and the match's printed sizes: the run
  fails when it differs from the simulated one by more than 0.1 % (the
  current probe's sign, the match's elements);
- own_l_nh, own_c_ff: the match this corner's Z_in alone would take;
- rfscale_gain and rfscale_rfin_mv: the gain of benches/rfscale.inc's
  untuned match (its .param values) on this Z_in, and the amplitude its
  868 MHz source (a868) puts on RFIN."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pondwake import measure as m  # noqa: E402
from pondwake import rf  # noqa: E402

F0 = 868e6
RS = 50.0


def main():
    d = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    log = os.path.join(d, "run.log")
    print(f"operating points converged: {m.op_converged(log)}")
    with open(log) as f:
        text = f.read()
    p = {n: rf.printed(text, n) for n in (
        "zin_re_ohm", "zin_im_ohm", "vrfin_re", "vrfin_im", "vsrcm_re", "vsrcm_im",
        "match_l_nh", "match_c_ff", "match_q")}
    z = complex(p["zin_re_ohm"], p["zin_im_ohm"])
    v = complex(p["vrfin_re"], p["vrfin_im"])
    vin = complex(p["vsrcm_re"], p["vsrcm_im"])
    forms = rf.impedance_forms(z, F0)
    l, c, q = 1e-9 * p["match_l_nh"], 1e-15 * p["match_c_ff"], p["match_q"]
    v_calc, _, _ = rf.network(z, F0, l, c, q=q, rs=RS)
    if abs(v_calc - v) > 1e-3 * abs(v):
        raise rf.RfError(f"v(RFIN) simulated {v:.5g}, from Z_in and the match {v_calc:.5g}: they differ")
    own_l, own_c, own_gain = rf.lmatch(z, F0, q=q, rs=RS)
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    with open(os.path.join(root, "benches", "rfscale.inc")) as f:
        fx = rf.deck_params(f.read(), ["lmatch", "cmatch", "a868"])
    v_fx, _, _ = rf.network(z, F0, fx["lmatch"], fx["cmatch"], q=20.0, rs=RS)
    print(f"rin_par_kohm = {forms['r_par'] / 1e3:.4g}")
    print(f"cin_par_ff = {forms['c_par'] * 1e15:.4g}")
    print(f"rin_ser_ohm = {forms['r_ser']:.4g}")
    print(f"cin_ser_ff = {forms['c_ser'] * 1e15:.4g}")
    print(f"match_gain = {abs(v):.4g}")
    print(f"match_gain_db = {rf.db20(2 * abs(v)):.3f}")
    print(f"s11_db = {rf.s11_db(vin):.2f}")
    print(f"dbm_10mv = {rf.source_dbm(10e-3, v, rs=RS):.2f}")
    print(f"own_l_nh = {own_l * 1e9:.4g}")
    print(f"own_c_ff = {own_c * 1e15:.4g}")
    print(f"own_gain = {own_gain:.4g}")
    print(f"rfscale_gain = {abs(v_fx):.4g}")
    print(f"rfscale_rfin_mv = {1e3 * fx['a868'] * abs(v_fx):.4g}")


if __name__ == "__main__":
    main()

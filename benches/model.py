"""model (command bench): the model's detector step at TRIG against the
transistors' at the same corner (model_step), with the model's parameters.

One ngspice deck at the corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST: det, ota,
trig and the ladder, the drawn ladder extracted), run in $SIGNOFF_DIR:
- The circuit: det_pole.sp's (det_core with its servo, the OTA's bias,
  amplifier and feedback network, trig_in with the comparator's input gate,
  the ladder for VREF; the macro's wire loads on DET, AMP and TRIG), fed by
  ideal sources at the bias block's own corner currents
  (benches/bias_corner.inc: every .op with the bias block fell back to the
  transient op at ss_cold). Run mode, reset released. RFIN is driven through
  50 ohm by a 2 MHz tone of TONE_V peak, on at T0 for T_ON, then off for
  T_OFF (an integer number of carrier periods, so it starts and stops at 0 V).
  Beside the chain, a copy of det_core (M1, its gate mirror; its load off) on
  its own I_B source, DET held at the chain's DET level by a source, its
  RFIN on the same tone through its own 50 ohm and a series source for a .dc.
- .op from benches/nodeset_loop.inc (the run fails on ngspice's "Transient op
  started" fallback or a state that is not the working one); the held DET of
  the copy is set to the chain's DET and the .op is run again.
- Block simulations for the model's parameters (pondwake/model.py):
  I_DET, M1's current, from the .op; eta = g_ms U_T / I_DET and the curvature
  U_T^2 I''/I of M1 from a .dc of the copy's source (-6..6 mV); the chain's
  .ac (1 A into DET: v(DET), v(AMP), v(TRIG), 1 mHz - 1 MHz), from which
  model.fit_chain takes R_DET, G, k and the corners (with no bound on its
  fit: fit_err_db is printed, and the step comparison judges the form).
- The transistors' step: the same run's transient (trap, 25 ns largest
  step: at least 20 points a carrier period; 1.5 ms on, 1 ms off; ~4.5
  minutes at tt) with the tone at RFIN: TRIG's peak above
  its level at the on edge (on) and its level at the off edge less the lowest
  level after it (off), as the step bench measures them. The tone's amplitude
  at RFIN is read in the run (v_rf_mv); the copy's rectified current on that
  tone is the law's check (rect_ratio: measured / I v^2 / (4 U_T^2)).
Then the model at v_rf on the same burst (model.model_steps), and
step_err_pct = the larger of |model - transistors| / transistors x 100 for
the on and off steps. law_err_pct is the same with the weak-inversion law
(c_mi = 1), printed for the record. The parameter set is written to
model_params.json in $SIGNOFF_DIR (make ber collects it).

Exits non-zero when the simulation fails, the .op fell back, a figure is
missing, or the model cannot use the parameters.
"""
import json
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from pondwake import measure as m  # noqa: E402
from pondwake import model  # noqa: E402

TONE_V = 10e-3     # peak at the 2 MHz source (RFIN reads ~the same: 1/g_ms ~ Mohm)
FC = 2e6
T0 = 50e-6         # the tone's start: the chain sits at its .op before it
T_ON = 1.5e-3      # 3000 periods: the on pulse peaks ~0.2 ms after the edge
T_OFF = 1.0e-3     # the off pulse likewise
TMAX = 25e-9
# windows of the copy's rectified current: 20 us before the tone, periods
# 8 to 24 after it starts; RFIN's amplitude over periods 40 to 56
W_PRE = (T0 - 25e-6, T0 - 5e-6)
W_RECT = (T0 + 8 / FC, T0 + 24 / FC)
W_AMP = (T0 + 40 / FC, T0 + 56 / FC)
DC_SPAN = 6e-3

DECK = """* model bench: the chain and a copy of M1, corner {corner}
{header}
.include {netlist}
.include {root}/benches/bias_corner.inc
.include {root}/benches/nodeset_loop.inc
{copy_nodeset}
.option itl1=500 method=trap
Vdd VDD 0 {{vdd}}
* run mode, reset released
Vporb PORB 0 {{vdd}}
Vpre PRESET 0 0
* the bias block's output currents at the corner
Iidet VDD IDET {{ib}}
Iiota VDD IOTA {{ib}}
Iitrig VDD ITRIG {{ib}}
Iilad VDD VH {{ilad}}
XL VDD 0 VH VREF VL VDD 0 0 0 VDD 0 0 0 ladder
* the tone: {tone} V peak at {fc} Hz from t0 = {t0} s for {ton} s (whole periods)
Brf RFS 0 V = {tone} * u(time - {t0}) * u({toff} - time) * sin({w} * (time - {t0}))
* the chain's M1 current is i(Vim); RFIN through 50 ohm
Vim RFS RFSI dc 0
Rs RFSI RFIN 50
XDc VDD 0 RFIN IDET PORB PRESET DETC PG det_core
Vsv DETC DETS dc 0
XDs VDD 0 DETS PG IDET PRESET PORB det_servo
XOb VDD 0 IOTA VBN ota_bias
XOa VDD 0 IOTA INNA VBN AMP ota_amp
Vot INNF INNA dc 0
XOf VDD 0 DETC INNF AMP VBN PRESET PORB ota_fb
XT VDD 0 AMP TRIG VREF ITRIG trig_in
CTG TRIG 0 10f
CW_DET DETC 0 3f
CW_AMP AMP 0 3f
CW_TRIG TRIG 0 2f
* the .ac's probe: 1 A AC into DET, DC 0
Iinj 0 DETC dc 0 ac 1
* the copy of M1 and its gate mirror: load off (PG at VDD), DET held by Vhc
* at the chain's DET level (set after the first .op), the same tone through
* its own 50 ohm and Vsc (the .dc's source), its own I_B
Iidc VDD IDETC {{ib}}
XRc VDD 0 RFINC IDETC PORB PRESET DETH VDD det_core
Vhc DETH 0 dc {{vdd - 0.5}}
Vsc RFS RFSC dc 0
Rsc RFSC RFINC 50
.control
set num_threads=1
save v(detc) v(amp) v(trig) v(vref) v(rfin) v(rfinc) v(deth) i(vim) i(vhc)
op
let vdet = v(detc)
alter vhc dc = vdet
op
let ib = @iidet[dc]
let trv = 1000 * (v(trig) - v(vref))
let idet = -i(vim)
let icopy = i(vhc)
echo "OP ib = $&ib"
echo "OP det_v = $&v(detc)"
echo "OP amp_v = $&v(amp)"
echo "OP trig_vref_mv = $&trv"
echo "OP i_det = $&idet"
echo "OP i_copy = $&icopy"
echo "OP copy_det_v = $&v(deth)"
dc vsc -{span} {span} 1m
wrdata dc.txt v(rfinc) i(vhc)
ac dec 40 1m 1meg
wrdata ac.txt v(detc) v(amp) v(trig)
tran 5n {tend} 0 {tmax}
meas tran ipre avg i(vhc) from={pre0} to={pre1}
meas tran irect avg i(vhc) from={r0} to={r1}
meas tran vcmax max v(rfinc) from={r0} to={r1}
meas tran vcmin min v(rfinc) from={r0} to={r1}
meas tran vrmax max v(rfin) from={a0} to={a1}
meas tran vrmin min v(rfin) from={a0} to={a1}
meas tran trig0 find v(trig) at={t0}
meas tran trigon max v(trig) from={t0} to={toff}
meas tran tpkon max_at v(trig) from={t0} to={toff}
meas tran trig1 find v(trig) at={toff}
meas tran trigoff min v(trig) from={toff} to={tend}
meas tran tpkoff min_at v(trig) from={toff} to={tend}
meas tran ampon max v(amp) from={t0} to={toff}
meas tran amp0 find v(amp) at={t0}
let vcopy = (vcmax - vcmin) / 2
let vrf = (vrmax - vrmin) / 2
let son = trigon - trig0
let soff = trig1 - trigoff
let tpon = tpkon - {t0}
let tpoff = tpkoff - {toff}
let aon = ampon - amp0
echo "TR i_copy_pre = $&ipre"
echo "TR i_copy_rect = $&irect"
echo "TR v_copy = $&vcopy"
echo "TR v_rf = $&vrf"
echo "TR on = $&son"
echo "TR off = $&soff"
echo "TR t_on_peak = $&tpon"
echo "TR t_off_peak = $&tpoff"
echo "TR amp_on = $&aon"
.endc
.end
"""


def copy_nodeset():
    """.nodeset lines for the copy of det_core (XRc): its gate mirror's nodes
    at the chain's levels (benches/nodeset_loop.inc), its IDET node likewise."""
    with open(os.path.join(ROOT, "benches", "nodeset_loop.inc")) as f:
        text = f.read()
    pairs = dict(re.findall(r"v\(([^)]+)\)=(\{[^}]*\}|\S+)", text))
    out = []
    for node in ("vg", "s1", "s2", "s3", "s4"):
        key = f"xdc.{node}"
        if key not in pairs:
            raise m.MeasureError(f"nodeset_loop.inc has no v({key})")
        out.append(f".nodeset v(xrc.{node})={pairs[key]}")
    if "idet" not in pairs:
        raise m.MeasureError("nodeset_loop.inc has no v(idet)")
    out.append(f".nodeset v(idetc)={pairs['idet']}")
    return "\n".join(out)


def make_deck(corner):
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        header = f.read()
    t_end = T0 + T_ON + T_OFF
    return DECK.format(corner=corner, header=header, netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       copy_nodeset=copy_nodeset(), tone=f"{TONE_V:g}", fc=f"{FC:g}", w=f"{2 * math.pi * FC:.12g}",
                       t0=f"{T0:g}", ton=f"{T_ON:g}", toff=f"{T0 + T_ON:.9g}", tend=f"{t_end:.9g}",
                       tmax=f"{TMAX:g}", span=f"{DC_SPAN * 1e3:g}m",
                       pre0=f"{W_PRE[0]:.9g}", pre1=f"{W_PRE[1]:.9g}", r0=f"{W_RECT[0]:.9g}",
                       r1=f"{W_RECT[1]:.9g}", a0=f"{W_AMP[0]:.9g}", a1=f"{W_AMP[1]:.9g}")


def printed(text, tag):
    """{name: value} of the deck's 'TAG name = value' lines; a line whose value
    is not a number raises."""
    out = {}
    for name, val in re.findall(rf"^{tag} (\w+) = (\S+)\s*$", text, re.M):
        try:
            out[name] = float(val)
        except ValueError as e:
            raise m.MeasureError(f"{tag} {name} = {val}: not a number") from e
        if not math.isfinite(out[name]):
            raise m.MeasureError(f"{tag} {name} = {val}: not finite")
    return out


def need(d, names, what):
    miss = [n for n in names if n not in d]
    if miss:
        raise m.MeasureError(f"the deck printed no {what} {', '.join(miss)}")
    return [d[n] for n in names]


def check_state(op, vdd):
    """The working state: DET inside M1's and the load's saturation range, AMP
    inside the OTA's output range, TRIG at VREF."""
    det, amp, trv = need(op, ["det_v", "amp_v", "trig_vref_mv"], ".op figure")
    if not (0.25 < det < vdd - 0.2):
        raise m.MeasureError(f"DET at {det:.3f} V: not the working state")
    if not (0.15 < amp < vdd - 0.15):
        raise m.MeasureError(f"AMP at {amp:.3f} V: not the working state")
    if abs(trv) > 5.0:
        raise m.MeasureError(f"TRIG {trv:.2f} mV from VREF: not the working state")


def simulate(corner):
    """Write and run the deck in the current folder; returns ngspice's output
    (also in model.log). Raises MeasureError when ngspice fails."""
    with open("model.sp", "w") as f:
        f.write(make_deck(corner))
    r = subprocess.run(["ngspice", "-b", "model.sp"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, timeout=1800)
    with open("model.log", "w") as f:
        f.write(r.stdout)
    if r.returncode != 0:
        raise m.MeasureError(f"ngspice exited with {r.returncode} (model.log)")
    errs = [ln for ln in r.stdout.splitlines() if ln.lstrip().lower().startswith("error")]
    if errs:
        raise m.MeasureError(f"ngspice: {errs[0].strip()} (model.log)")
    return r.stdout


def analyse(text, corner, temp, vdd):
    """The model's parameters and figures from a finished run in the current
    folder (model.log's text, dc.txt, ac.txt). Returns (record, [(name, value)])."""
    n_op = m.op_converged("model.log")
    op = printed(text, "OP")
    tr = printed(text, "TR")
    check_state(op, vdd)
    ib, i_det, i_copy = need(op, ["ib", "i_det", "i_copy"], ".op figure")
    (v_rf, on_tr, off_tr, tpk_on, tpk_off, amp_on, ipre, irect,
     v_copy) = need(tr, ["v_rf", "on", "off", "t_on_peak", "t_off_peak", "amp_on", "i_copy_pre",
                         "i_copy_rect", "v_copy"], "transient figure")
    if on_tr <= 0 or off_tr <= 0:
        raise m.MeasureError(f"the transistors' steps {on_tr}, {off_tr} V are not positive")
    # the copy's hold source delivers M1's current (its load is off): i(Vhc)
    # is minus M1's current
    # wrdata: each vector as (scale, value), a complex one as (scale, re, im)
    dc = m.read_table("dc.txt", 4)
    vs, ic = dc[1], -dc[3]
    ac = m.read_table("ac.txt", 9)
    f = ac[0]
    z, amp, trig = (ac[1] + 1j * ac[2]), (ac[4] + 1j * ac[5]), (ac[7] + 1j * ac[8])
    ut = model.thermal_voltage(temp)
    gms_i, curv = model.eta_from_dc(vs, ic)
    eta = gms_i * ut
    c_dc = curv * ut * ut
    # no bound on the fit here: where the chain leaves the model's form, the
    # step comparison is what judges it (fit_err_db is printed beside)
    fit = model.fit_chain(f, z, amp, trig, tol_db=None)
    rec = {"corner": corner, "temp_c": temp, "vdd": vdd, "i_det": i_det, "eta": eta}
    rec.update({k: fit[k] for k in ("r_det", "g", "k", "f_servo", "f_lo", "f_trig", "f_p1", "f_p2")})
    p = model.ChainParams.from_dict(rec)
    on_m, off_m, tpm_on, tpm_off, di = model.model_steps(p, v_rf, T_ON, T_OFF)
    on_l, off_l, _, _, _ = model.model_steps(p, v_rf, T_ON, T_OFF, c_mi=1.0)
    # the law's check on the copy: its current's rise on the tone against
    # I v^2 / (4 U_T^2) at its own current and RFIN amplitude
    rect_ratio = (ipre - irect) / model.rectified_current(-ipre, v_copy, temp)

    def err(a, b):
        return abs(a - b) / b * 100.0
    e_on, e_off = err(on_m, on_tr), err(off_m, off_tr)
    rec.update({"ib": ib, "c_mi": p.c_mi, "c_dc": c_dc, "rect_ratio": rect_ratio, "f_det": fit["f_det"],
                "g_peak": fit["g_peak"], "fit_err_db": fit["fit_err_db"], "fit_err_deg": fit["fit_err_deg"],
                "v_rf": v_rf, "di": di, "model_on": on_m, "model_off": off_m, "tr_on": on_tr, "tr_off": off_tr,
                "tr_amp_on": amp_on, "step_err_pct": max(e_on, e_off), "operating_points": n_op})
    figs = [
        ("ib_na", ib * 1e9), ("i_det_na", i_det * 1e9), ("i_copy_na", -i_copy * 1e9),
        ("eta", eta), ("ic", model.inversion_coefficient(eta)), ("c_mi", p.c_mi), ("c_dc", c_dc),
        ("rect_ratio", rect_ratio),
        ("r_det_mohm", p.r_det / 1e6), ("f_det_khz", fit["f_det"] / 1e3), ("f_servo_hz", p.f_servo),
        ("g", p.g), ("g_peak", fit["g_peak"]), ("f_lo_hz", p.f_lo), ("f_p1_khz", p.f_p1 / 1e3),
        ("f_p2_khz", p.f_p2 / 1e3), ("k", p.k), ("f_trig_hz", p.f_trig),
        ("fit_err_db", fit["fit_err_db"]), ("fit_err_deg", fit["fit_err_deg"]),
        ("v_rf_mv", v_rf * 1e3), ("di_pa", di * 1e12),
        ("model_on_mv", on_m * 1e3), ("model_off_mv", off_m * 1e3),
        ("model_t_on_us", tpm_on * 1e6), ("model_t_off_us", tpm_off * 1e6),
        ("tr_on_mv", on_tr * 1e3), ("tr_off_mv", off_tr * 1e3),
        ("tr_t_on_us", tpk_on * 1e6), ("tr_t_off_us", tpk_off * 1e6), ("tr_amp_on_mv", amp_on * 1e3),
        ("err_on_pct", e_on), ("err_off_pct", e_off),
        ("law_on_mv", on_l * 1e3), ("law_off_mv", off_l * 1e3),
        ("law_err_pct", max(err(on_l, on_tr), err(off_l, off_tr))),
        ("step_err_pct", max(e_on, e_off)),
    ]
    return rec, figs


def main():
    """As a command bench: simulate in $SIGNOFF_DIR and print the figures.
    With --analyse DIR: read a finished run in DIR again (its corner from
    model_params.json or the environment) and print the figures."""
    if sys.argv[1:2] == ["--analyse"]:
        os.chdir(sys.argv[2])
    else:
        os.chdir(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"model: corner {corner}, {temp:g} C, {vdd:g} V; tone {TONE_V * 1e3:g} mV at {FC / 1e6:g} MHz",
          flush=True)
    try:
        if sys.argv[1:2] == ["--analyse"]:
            with open("model.log") as f:
                text = f.read()
        else:
            text = simulate(corner)
        rec, figs = analyse(text, corner, temp, vdd)
    except (m.MeasureError, model.ModelError, subprocess.TimeoutExpired, OSError) as e:
        sys.exit(f"model: {e}")
    with open("model_params.json", "w") as fh:
        json.dump(rec, fh, indent=1, sort_keys=True)
    for name, v in figs:
        print(f"{name} = {v:.6g}")


if __name__ == "__main__":
    main()

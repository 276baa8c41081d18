"""trim (command bench): the untrimmed trip points of one mismatch sample and
the step of every trim segment, measured on transistors in test mode.

Run by signoff once per sample (the lock's 30 fixed seeds at tt, 27 C, 1.2 V;
$SIGNOFF_HEADER holds the mismatch models and the seed). One deck per sample,
the macro in test mode as at wafer probe: TEST = 1, the tester reads VREF at
ATB0 through its 10 Gohm input and forces TRIG from ATB1 through a 1 kohm
source, relative to that reading, in slow sweeps (4 mV/ms, as the drift
bench's). At the nominal code 8/8: hi8 = trip_up - VREF on the up sweep,
lo8 = VREF - trip_dn on the down sweep. After the sweeps the deck steps both
codes through 0, 1, 2, 4 and 8 and reads VH - VREF and VREF - VL at each, so
the step of segment k (1, 2, 4, 8 LSB) is the difference against code 0
(each code held 5 ms, so that VREF has settled).

The deck (DECK below) is short enough for every sample in CI:
- Blocks: bias, ladder, trig and testmux ($SIGNOFF_NETLIST: the bench's
  cells, the drawn ones extracted: the ladder), wired as in
  cells/pondwake.spice with its wire loads between blocks. det and ota are left out: in test mode TRIG is forced
  through the mux (S1, S2) from a 1 kohm source, and the trip points and the
  ladder's steps depend on neither block (no carrier; DET and AMP reach TRIG
  only through Cc). Cc's other side, AMP, is held at the OTA output's rest
  level by a source: any fixed level is right for a sweep, because Cc passes
  no DC, and a source is what a quiet OTA output is to TRIG (its output moves
  only with noise, not simulated here). IDET and IOTA, the bias's copies for
  det and ota, are held at their levels in the macro so that the bias works
  at its own operating point (the copies' drains and gate currents as there).
- Start: the .op of the test-mode state from benches/nodeset_trim.inc (reset
  released, TRIG 40 mV below VREF, where only the comparator state S = 0 is
  consistent), not a 160 ms power-up. The run fails, with no figure, when
  ngspice falls back to its transient op ("Transient op started"), or when
  the .op has PORB low, PRESET high, DOUT high or VH - VREF under 5 mV (a
  bias that did not start). The trip points are judged by the sweeps, which
  set the comparator's state themselves: -40 -> +40 mV (trip up), +40 ->
  -40 mV (trip down), then back to 0 for the code steps.
- Solver: KLU. With the drawn bias and ladder extracted (thousands of
  coupling capacitors) ngspice's default sparse solver took ~50 ms a
  factorisation here, 20x KLU's (one sample 12 minutes against 42 s).
- Comparison with the power-up form (whole macro, 160 ms power-up, sweeps
  0 -> +40 -> -40 -> 0 mV; benches/testmode.py as the drift bench runs it):
  runs/trim_check.md. `python3 benches/trim.py --powerup` runs this bench's
  circuit from a power-up instead of the .op, for such checks.

Prints untrimmed_hi_mv and untrimmed_lo_mv (hi8, lo8: the locked rows take
their sigma over the samples), each segment's step (seg_h0_mv ... seg_l3_mv),
the trip points that the codes can reach (hi_code0_mv ... lo_code15_mv) and
in_range (R22: 1 when 20 mV lies inside [trip(0) + 1 LSB, trip(15) - 1 LSB]
on both sides, else 0; pondwake.measure.trim_reach), and the trimmed trip
points of the locked rows trim_hi and trim_lo (hi_mv, lo_mv, with the codes
code_th, code_tl): the trim procedure (pondwake/trim.py, the same search and
selection as at the tester) run on the model of this sample's ladder,
trip(code) = the trip point at 8 + the measured segment steps of the code's
bits less those of 8 (model_tester). A line "TABLE ..." holds the sample's
figures. The procedure on transistors over the samples, with forced sweeps
at every code it visits, is `make trim` (runs/trim.md).

A failed simulation exits non-zero; no figure is made up.
"""
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from pondwake import measure as m  # noqa: E402
from pondwake import trim as tp  # noqa: E402

STEPS = [(0, 0), (1, 1), (2, 2), (4, 4), (8, 8)]
NOMINAL = 8
SWEEP_MV = 40.0
RATE_MV_MS = 4.0
# each code step is held 5 ms: VREF settles on its 7.5 pF through R_L and
# the base diode (~30 Mohm at tt, tau ~0.45 ms); 1 ms holds read the L side's
# segments 10 % low and the H side's 2 % low (nominal tt: 5 and 10 ms agree
# within 3 uV; failures.md)
STEP_HOLD = 5e-3
# integration methods in order (the first that yields every figure is kept):
# backward Euler passes the bias core gate G where trap stops (failures.md)
METHODS = (("method=gear maxord=1", "10u"), ("method=trap", "10u"),
           ("method=gear maxord=1", "2u"), ("method=trap", "2u"))
# levels held in test mode: AMP (OTA output at rest), IDET, IOTA (the bias's
# copies into det and ota), from the whole macro's test-mode power-up at tt
# 27 C (runs/trim_check.md); AMP's level does not enter the sweeps (Cc)
AMP_V, IDET_V, IOTA_V = 0.4965, 0.3448, 0.4998
# the power-up form: release of the power-on reset well before T_PU (~75 ms
# at tt), sweeps from T_PU as in benches/testmode.py
T_PU = 160e-3

TOP = """* the macro in test mode without det and ota (see benches/trim.py)
.subckt pondwake_trim VDD VSS AMP IDET IOTA DOUT TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0 TEST ATB0 ATB1
Xbias VDD VSS IDET IOTA ITRIG VH PORB PRESET bias
Xladder VDD VSS VH VREF VL TH3 TH2 TH1 TH0 TL3 TL2 TL1 TL0 ladder
Xtrig VDD VSS AMP TRIG VREF VH VL ITRIG PORB PRESET DOUT trig
Xtestmux VDD VSS TEST PRESET VREF TRIG ATB0 ATB1 testmux
* estimated wire loads between blocks, as in cells/pondwake.spice
CW_IDET IDET VSS 5f
CW_IOTA IOTA VSS 5f
CW_ITRIG ITRIG VSS 5f
CW_PORB PORB VSS 5f
CW_PRESET PRESET VSS 5f
CW_VH VH VSS 3f
CW_VREF VREF VSS 5f
CW_VL VL VSS 3f
CW_AMP AMP VSS 3f
CW_TRIG TRIG VSS 2f
.ends pondwake_trim
"""

DECK = """* trim: test-mode sweeps and code steps, {title}
{header}
.include {netlist}
{top}
{start}
.option klu {method}
{pinsrc}
XDUT VDD 0 AMP IDET IOTA DOUT PTH3 PTH2 PTH1 PTH0 PTL3 PTL2 PTL1 PTL0 TEST ATB0 ATB1 pondwake_trim
CL DOUT 0 200f
Vamp AMP 0 {amp}
Videt IDET 0 {idet}
Viota IOTA 0 {iota}
* the tester: 10 Gohm read-out at ATB0, a forcing source at ATB1 relative to it
Rt ATB0 0 10G
Vramp RAMP 0 PWL({ramp})
Bforce ATB1F 0 V = v(ATB0) + v(RAMP)
Rforce ATB1F ATB1 1k
.control
set num_threads=1
save v(dout) v(atb0) v(atb1) v(xdut.porb) v(xdut.preset) v(xdut.vh) v(xdut.vref) v(xdut.vl)
tran {tstep} {tend} {uic}
meas tran s_porb find v(xdut.porb) at={tcheck}
meas tran s_pre find v(xdut.preset) at={tcheck}
meas tran s_dout find v(dout) at={tcheck}
meas tran s_vh find v(xdut.vh) at={tcheck}
meas tran s_vr find v(xdut.vref) at={tcheck}
let s_d = 1000 * (s_vh - s_vr)
echo "STATE porb = $&s_porb preset = $&s_pre dout = $&s_dout vh_vref = $&s_d"
meas tran tup when v(dout)=0.6 rise=1 from={tu}
meas tran tdn when v(dout)=0.6 fall=1 from={td}
meas tran vup find v(atb1) at=tup
meas tran rup find v(atb0) at=tup
meas tran vdn find v(atb1) at=tdn
meas tran rdn find v(atb0) at=tdn
let hi = 1000 * (vup - rup)
let lo = 1000 * (rdn - vdn)
echo "RESULT hi = $&hi lo = $&lo"
{stepmeas}{wave}
.endc
.end
"""

START_OP = """* start: the .op of the test-mode state (reset released, S = 0)
.include {root}/benches/nodeset_trim.inc
Vdd VDD 0 {{vdd}}
Vtest TEST 0 {{vdd}}"""

START_PU = """* start: a power-up (VDD 0 -> vdd in 10 us, uic); the power-on reset
* releases at ~75 ms at tt, the sweeps start at {t0:g} s
Vdd VDD 0 PWL(0 0 10u {{vdd}})
Vtest TEST 0 PWL(0 0 10u {{vdd}})"""


def bits(code):
    """The four pins of a code, TH3/TL3 first."""
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} is outside 0..15")
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]


def schedule(powerup):
    """Times of the run: (ramp PWL text, from-time of the up trip, from-time
    of the down trip, start of the code steps, time of the state check)."""
    sw = SWEEP_MV / 1e3
    half = SWEEP_MV / RATE_MV_MS * 1e-3  # 0 -> 40 mV: 10 ms
    if powerup:
        # as benches/testmode.py: 0 -> +40 -> -40 -> 0 mV from T_PU
        t0 = T_PU
        pts = [(0, 0), (t0, 0), (t0 + half, sw), (t0 + 3 * half, -sw), (t0 + 4 * half, 0)]
        tu, td, tcheck = t0, t0 + half, t0 - 1e-3
    else:
        # from the .op at -40 mV: -40 -> +40 -> -40 mV, then back to 0 in 1 ms
        pts = [(0, -sw), (2 * half, sw), (4 * half, -sw), (4 * half + 1e-3, 0)]
        tu, td, tcheck = 0.0, 2 * half, 1e-6
    tsteps = pts[-1][0] + 0.5e-3
    ramp = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    return ramp, tu, td, tsteps, tcheck


def pin_sources(th, tl, steps, tsteps, powerup=False):
    """PWL sources of the eight code pins: (th, tl) until tsteps, then each
    (th, tl) of steps for STEP_HOLD; from a power-up they rise with VDD."""
    seq = [(th, tl)] + list(steps)
    out = []
    for side, k in (("TH", 0), ("TL", 1)):
        per_state = [bits(s[k]) for s in seq]
        for b in range(4):
            pts = [f"0 0 10u {{vdd*{per_state[0][b]}}}" if powerup else f"0 {{vdd*{per_state[0][b]}}}"]
            for j in range(1, len(seq)):
                t = tsteps + (j - 1) * STEP_HOLD
                pts.append(f"{t:.6g} {{vdd*{per_state[j - 1][b]}}} {t + 1e-6:.6g} {{vdd*{per_state[j][b]}}}")
            out.append(f"V{side}{3 - b} P{side}{3 - b} 0 PWL({' '.join(pts)})")
    return "\n".join(out)


def step_measures(n, tsteps):
    """Control lines that print VH - VREF and VREF - VL at the end of each code step."""
    out = []
    for j in range(n):
        t = tsteps + (j + 1) * STEP_HOLD - 10e-6
        out += [f"meas tran sh{j} find v(xdut.vh) at={t:.6g}",
                f"meas tran sr{j} find v(xdut.vref) at={t:.6g}",
                f"meas tran sl{j} find v(xdut.vl) at={t:.6g}",
                f"let dh{j} = 1000 * (sh{j} - sr{j})",
                f"let dl{j} = 1000 * (sr{j} - sl{j})",
                f'echo "STEP {j} vh_vref = $&dh{j} vref_vl = $&dl{j}"']
    return "\n".join(out)


def held(v, powerup):
    """A held level: DC, or from a power-up rising with VDD (10 us)."""
    return f"PWL(0 0 10u {v:g})" if powerup else f"{v:g}"


WAVE = """
set wr_singlescale
set wr_vecnames
wrdata {path} v(atb1) v(atb0) v(dout)"""


def sweep_windows():
    """(start, end) times of the up and the down sweep in the .op form."""
    half = SWEEP_MV / RATE_MV_MS * 1e-3
    return (0.0, 2 * half), (2 * half, 4 * half)


def deck(title, method, tstep, powerup=False, th=NOMINAL, tl=NOMINAL, steps=STEPS, wave=None):
    """The deck's text; wave: a file that the deck writes time, ATB1, ATB0
    and DOUT into (ngspice wrdata), for the trim procedure's own reading."""
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        header = f.read()
    ramp, tu, td, tsteps, tcheck = schedule(powerup)
    tend = tsteps + len(steps) * STEP_HOLD
    start = (START_PU.format(t0=T_PU) if powerup else START_OP.format(root=ROOT))
    return DECK.format(title=title, header=header, netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       top=TOP, start=start, method=method, pinsrc=pin_sources(th, tl, steps, tsteps, powerup),
                       amp=held(AMP_V, powerup), idet=held(IDET_V, powerup), iota=held(IOTA_V, powerup), ramp=ramp, tstep=tstep, tend=f"{tend:.6g}",
                       uic="uic" if powerup else "", tcheck=f"{tcheck:.6g}", tu=f"{tu:.6g}", td=f"{td:.6g}",
                       stepmeas=step_measures(len(steps), tsteps),
                       wave=WAVE.format(path=wave) if wave else "")


def run(name, powerup=False, log=print, th=NOMINAL, tl=NOMINAL, steps=STEPS, wave=False):
    """Simulate the sample at codes (th, tl), then the code steps.
    Returns (hi, lo, {code: (vh_vref, vref_vl)}), and with wave the file of
    the sweeps' waveforms as a fourth item. Raises RuntimeError
    (m.MeasureError) when no method gives every figure, or when the .op fell
    back to the transient op or is not the test-mode working state."""
    for k, (method, tstep) in enumerate(METHODS):
        nm = name if k == 0 else f"{name}_try{k + 1}"
        wpath = nm + ".sweep.txt" if wave else None
        with open(nm + ".sp", "w") as f:
            f.write(deck(nm, method, tstep, powerup, th, tl, steps, wpath))
        t0 = time.time()
        # one stream, so that the .op's notes stand where they happened
        r = subprocess.run(["ngspice", "-b", nm + ".sp"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=1800)
        with open(nm + ".log", "w") as f:
            f.write(r.stdout)
        log(f"  {nm}: {method}, {tstep} steps, {time.time() - t0:.0f} s")
        if not powerup:
            # a fallback to the transient op voids the run whatever it printed
            m.op_converged(nm + ".log")
        try:
            res = m.parse_trim_log(r.stdout, len(steps))
        except m.MeasureError as e:
            log(f"  {nm}: no result ({e}; see {nm}.log)")
            continue
        if r.returncode != 0:
            log(f"  {nm}: ngspice exited with {r.returncode} (see {nm}.log)")
            continue
        if not powerup:
            m.check_trim_state(res["state"], VDD())
        out = res["hi"], res["lo"], {c: v for c, v in zip(steps, res["steps"])}
        return out + (wpath,) if wave else out
    raise RuntimeError(f"{name}: every integration method failed or found no trip point")


def VDD():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def main():
    powerup = "--powerup" in sys.argv[1:]
    os.chdir(os.environ["SIGNOFF_DIR"])
    seed = os.environ.get("SIGNOFF_SEED", "?")
    form = "power-up" if powerup else "operating point"
    print(f"trim: sample {seed}, corner {os.environ.get('SIGNOFF_CORNER', '?')}, from the {form}")
    t0 = time.time()
    try:
        hi8, lo8, st = run(f"trim_s{seed}" + ("_pu" if powerup else ""), powerup)
        dh = {c[0]: v[0] for c, v in st.items()}
        dl = {c[1]: v[1] for c, v in st.items()}
        r = m.trim_reach(hi8, lo8, NOMINAL, dh, dl)
        # the trim procedure on the model of this sample's ladder
        t = tp.trim(tp.model_tester(hi8, lo8, NOMINAL, dh, dl))
    except (RuntimeError, m.MeasureError, OSError, subprocess.TimeoutExpired) as e:
        sys.exit(f"trim: {e}")
    print(f"untrimmed_hi_mv = {hi8:.3f}")
    print(f"untrimmed_lo_mv = {lo8:.3f}")
    for k in range(4):
        print(f"seg_h{k}_mv = {r['seg_h'][k]:.4f}")
        print(f"seg_l{k}_mv = {r['seg_l'][k]:.4f}")
    print(f"hi_code0_mv = {r['hi0']:.3f}")
    print(f"hi_code15_mv = {r['hi15']:.3f}")
    print(f"lo_code0_mv = {r['lo0']:.3f}")
    print(f"lo_code15_mv = {r['lo15']:.3f}")
    print(f"in_range = {r['in_range']}")
    print(f"code_th = {t.th}")
    print(f"code_tl = {t.tl}")
    print(f"hi_mv = {t.hi_mv:.3f}")
    print(f"lo_mv = {t.lo_mv:.3f}")
    print(f"model_trim_runs = {len(t.runs)}")
    print(f"simulated in {time.time() - t0:.0f} s")
    print("TABLE seed={} hi8={:.3f} lo8={:.3f} dh={} dl={} th={} tl={} hi={:.3f} lo={:.3f}".format(
        seed, hi8, lo8, ",".join(f"{dh[c]:.4f}" for c in (0, 1, 2, 4, 8)),
        ",".join(f"{dl[c]:.4f}" for c in (0, 1, 2, 4, 8)), t.th, t.tl, t.hi_mv, t.lo_mv))


if __name__ == "__main__":
    main()

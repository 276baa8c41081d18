"""The model of pondwake's analog chain: RFIN -> det -> DET -> ota -> AMP -> Cc -> TRIG.

The equations, in the order the signal meets them:

1. Rectification (det: M1, a source-driven common-gate NMOS, bulk at VSS).
   In weak inversion, with the gate held at RF ground and the bulk at VSS,
   M1's current is I = I_s exp((V_P - V_S) / U_T), where the pinch-off
   voltage V_P = (V_G - V_T0) / n carries the gate's control. The subthreshold
   slope factor n enters only there, through V_G: the source acts on the
   channel charge at the source end directly, with 1 / U_T. A tone
   v cos(wt) on the source therefore gives <exp(-v cos(wt) / U_T)> =
   I0(v / U_T) = 1 + v^2 / (4 U_T^2) + ..., the law

       dI = I_DET v^2 / (4 U_T^2)                (no n: weak inversion)

   (3.7 % of I_DET at 10 mV and 27 C, cells/det.spice's figure). Gate drive
   would give v^2 / (4 n^2 U_T^2); a bulk tied to the source would put n in
   the source's term too; neither is this cell. M1 is not deep in weak
   inversion: cells/det.spice quotes dI/I = 3.37 % at tt against the law's
   3.7 % (a 20 kHz design run). The EKV form I = I_spec F(x),
   F(x) = ln^2(1 + e^(x/2)), x = (V_P - V_S) / U_T, gives the same expansion
   with F''/F in place of 1:

       dI = c_mi I_DET v^2 / (4 U_T^2),   c_mi = F''(x) / F(x) <= 1,

   and the inversion level x is read from M1's own source transconductance
   efficiency eta = g_ms U_T / I_DET = F'(x) / F(x) (1 in weak inversion),
   which the model bench takes from a .dc of a copy of M1 at the corner.
   rectified_current() is the law; c_mi = 1 is the weak-inversion law itself.

2. DET (det_core's drain): the rectified current drawn from DET moves it by
   -dI Z_DET, Z_DET = R_DET in band (ro of M1 and the degenerated PMOS load),
   high-passed by the servo below f_servo and rolled off by C_DET above.
3. The band-pass stage (cells/ota.spice): AMP = -G DET in band, with
   G ~ Cin / Cf (2.87 by the caps), a low corner f_lo from the feedback
   pseudo-resistor and Cf, and an upper roll-off from the OTA loop. DET's
   pole and the OTA loop interact (Cin loads DET only as long as the loop
   holds INN), so the model gives the stage's upper roll-off as two poles
   f_p1, f_p2 of the whole transfer from DET's current to TRIG, which then
   hold the DET pole too.
4. Coupling into TRIG: TRIG = k AMP, k = Cc / (Cc + C_TRIG), high-passed by
   the restore to VREF below f_trig.

So the model's transfer from the rectified current to TRIG is

   H(s) = R_DET G k HP(s, f_servo) HP(s, f_lo) HP(s, f_trig) LP(s, f_p1) LP(s, f_p2),

positive (DET falls, the stage inverts), HP = s / (s + w), LP = w / (s + w).
Its parameters come from the model bench's block simulations at a corner
(benches/model.py: .op, .dc of the copy of M1, and .ac of the chain); the
model's detector step at TRIG is H's response to a rectified-current step.

5. Decision and BER. TRIG rests at VREF; a carrier-on edge must carry it above
   VH (VH - VREF = V_H, ~20 mV after trim), a carrier-off edge below VL
   (VREF - VL = V_L). Thresholds carry the trim residue (at most half an LSB)
   or, untrimmed, the trip-point mismatch; the noise at TRIG (the noise
   bench's rms, Gaussian) makes an edge miss its trip with probability
   Q((A - V) / sigma). A Manchester bit is taken right when the trip that sets
   the comparator's state before its mid-bit edge and the trip at that edge
   both happen: BER = 1 - (1 - p_up)(1 - p_dn), with spurious trips from noise
   alone (Rice's rate of crossings) added when the noise band is given.
   The decoder's timing (the trigger's delay, edge lags) is not modelled.

Every function raises ModelError on input that it cannot use (missing,
non-finite, out of range): a garbled parameter set is never evaluated.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, fields

import numpy as np
from scipy import optimize, signal, special

K_B = 1.380649e-23   # J/K
Q_E = 1.602176634e-19  # C
T0_K = 273.15


class ModelError(ValueError):
    """A parameter set or an argument the model cannot use."""


def _num(name, x, lo=None, hi=None, positive=False):
    try:
        v = float(x)
    except (TypeError, ValueError) as e:
        raise ModelError(f"{name}: {x!r} is not a number") from e
    if not math.isfinite(v):
        raise ModelError(f"{name}: {v} is not finite")
    if positive and v <= 0:
        raise ModelError(f"{name}: {v} must be positive")
    if lo is not None and v < lo:
        raise ModelError(f"{name}: {v} below {lo}")
    if hi is not None and v > hi:
        raise ModelError(f"{name}: {v} above {hi}")
    return v


def thermal_voltage(temp_c):
    """U_T = kT/q (V) at temp_c (degrees C)."""
    t = _num("temp_c", temp_c, lo=-60.0, hi=200.0)
    return K_B * (t + T0_K) / Q_E


# --- 1. rectification ------------------------------------------------------------

def _ekv_u(eta):
    """u = e^(x/2) of the EKV F(x) = ln^2(1 + u) whose F'/F equals eta."""
    eta = _num("eta", eta)
    if not 0.0 < eta <= 1.0 + 1e-9:
        raise ModelError(f"eta = g_ms U_T / I = {eta} lies outside (0, 1]")
    if eta >= 1.0 - 1e-12:
        return 0.0

    def g(lu):  # F'/F = u / ((1 + u) ln(1 + u)), falling from 1 as u grows
        u = math.exp(lu)
        return u / ((1.0 + u) * math.log1p(u)) - eta
    return math.exp(optimize.brentq(g, math.log(1e-12), math.log(1e6), xtol=1e-14))


def inversion_coefficient(eta):
    """EKV inversion coefficient IC = F(x) = ln^2(1 + u) at the efficiency eta."""
    return math.log1p(_ekv_u(eta)) ** 2


def moderate_inversion_factor(eta):
    """c_mi = F''/F of the EKV law at the efficiency eta = g_ms U_T / I (1 in weak
    inversion): the factor by which the rectified current falls short of
    I v^2 / (4 U_T^2). F'' = u (u + L) / (2 (1 + u)^2), F = L^2, L = ln(1 + u)."""
    u = _ekv_u(eta)
    if u == 0.0:
        return 1.0
    lg = math.log1p(u)
    return u * (u + lg) / (2.0 * (1.0 + u) ** 2) / lg ** 2


def rectified_current(i_det, v_rf, temp_c, c_mi=1.0):
    """dI = c_mi I_DET v^2 / (4 U_T^2) (A): M1's rectified current for a tone of
    amplitude v_rf (V, peak at RFIN) at temp_c, I_DET its bias (A); c_mi = 1 is
    the weak-inversion law (see the module's text for where n enters)."""
    i = _num("i_det", i_det, positive=True)
    v = _num("v_rf", v_rf, lo=0.0)
    c = _num("c_mi", c_mi, lo=0.0, hi=1.0 + 1e-9)
    ut = thermal_voltage(temp_c)
    return c * i * v * v / (4.0 * ut * ut)


def input_for_current(i_det, di, temp_c, c_mi=1.0):
    """The RFIN amplitude (V) whose rectified current is di (the law inverted)."""
    d = _num("di", di, lo=0.0)
    unit = rectified_current(i_det, 1.0, temp_c, c_mi)
    if unit <= 0:
        raise ModelError("the law gives no current")
    return math.sqrt(d / unit)


# --- 2-4. the chain ------------------------------------------------------------------

@dataclass(frozen=True)
class ChainParams:
    """One corner's parameter set (SI units: A, ohm, Hz, degrees C)."""
    corner: str
    temp_c: float
    i_det: float      # M1's current at the working point
    eta: float        # g_ms U_T / I_DET of M1 (copy at the working point)
    r_det: float      # DET's in-band transimpedance, peak of |Z_DET|
    g: float          # the stage's in-band gain |AMP / DET| (model's form)
    k: float          # Cc / (Cc + C_TRIG), in band
    f_servo: float    # DET's high-pass (servo)
    f_lo: float       # the stage's low corner (pseudo-resistor and Cf)
    f_trig: float     # TRIG's high-pass (restore to VREF)
    f_p1: float       # upper poles of DET's current to TRIG (DET pole, OTA loop)
    f_p2: float

    RANGES = {  # loose physical bounds: a value outside is a garbled set
        "temp_c": (-60.0, 200.0), "i_det": (1e-12, 1e-6), "eta": (1e-3, 1.0 + 1e-6),
        "r_det": (1e5, 1e12), "g": (0.05, 100.0), "k": (0.01, 1.0 + 1e-6),
        "f_servo": (1e-4, 1e4), "f_lo": (1e-2, 1e5), "f_trig": (1e-4, 1e4),
        "f_p1": (10.0, 1e8), "f_p2": (10.0, 1e8),
    }

    @classmethod
    def from_dict(cls, d):
        """A parameter set from a mapping; raises ModelError on a missing,
        non-numeric, non-finite or out-of-range entry."""
        if not isinstance(d, dict):
            raise ModelError(f"a parameter set must be a mapping, not {type(d).__name__}")
        vals = {}
        for fl in fields(cls):
            if fl.name not in d:
                raise ModelError(f"parameter {fl.name} is missing")
            if fl.name == "corner":
                if not isinstance(d["corner"], str) or not d["corner"]:
                    raise ModelError("corner must be a non-empty name")
                vals["corner"] = d["corner"]
                continue
            lo, hi = cls.RANGES[fl.name]
            vals[fl.name] = _num(fl.name, d[fl.name], lo=lo, hi=hi)
        return cls(**vals)

    def as_dict(self):
        return {fl.name: getattr(self, fl.name) for fl in fields(self)}

    @property
    def c_mi(self):
        return moderate_inversion_factor(self.eta)

    @property
    def gain(self):
        """In-band transimpedance from the rectified current to TRIG (ohm)."""
        return self.r_det * self.g * self.k


def chain_zpk(p):
    """(zeros, poles, gain) in rad/s of H(s) = TRIG / dI (ohm)."""
    hps = [p.f_servo, p.f_lo, p.f_trig]
    lps = [p.f_p1, p.f_p2]
    w = lambda f: 2.0 * math.pi * f  # noqa: E731
    zeros = np.zeros(len(hps))
    poles = np.array([-w(f) for f in hps + lps])
    gain = p.gain * w(p.f_p1) * w(p.f_p2)
    return zeros, poles, gain


def chain_response(p, f):
    """H(j 2 pi f) (ohm, complex) at the frequencies f (Hz)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    h = p.gain * np.ones_like(s)
    for fc in (p.f_servo, p.f_lo, p.f_trig):
        h = h * (s / (s + 2 * math.pi * fc))
    for fc in (p.f_p1, p.f_p2):
        h = h * (2 * math.pi * fc / (s + 2 * math.pi * fc))
    return h


def pulse_response(p, t_on, t_off, dt=0.5e-6):
    """TRIG's response (V per A of rectified current) to a burst: dI on at
    t = 0 for t_on, then off for t_off. Returns (t, y) on a grid of dt."""
    t_on = _num("t_on", t_on, positive=True)
    t_off = _num("t_off", t_off, lo=0.0)
    n = int(round((t_on + t_off) / dt)) + 1
    if n < 10 or n > 2_000_001:
        raise ModelError(f"{n} time points: choose other t_on, t_off or dt")
    t = np.linspace(0.0, t_on + t_off, n)
    # lsim interpolates the input linearly between samples: the sample at
    # t_on is still on, so the off edge starts there
    u = np.where(t <= t_on + 0.5 * (t[1] - t[0]), 1.0, 0.0)
    _, y, _ = signal.lsim(signal.ZerosPolesGain(*chain_zpk(p)), u, t)
    return t, y


def steps(t, y, t_on):
    """The step bench's two figures of a burst response: the on step (peak
    above the level at the on edge, t = 0) and the off step (the level at
    the off edge t_on less the lowest level after it). Returns
    (on, off, t_peak_on, t_peak_off), t_peak_off counted from the off edge."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 4 or not np.all(np.isfinite(y)):
        raise ModelError("a burst response needs equal 1-D finite arrays")
    if np.any(np.diff(t) <= 0):
        raise ModelError("time is not increasing")
    i1 = int(np.searchsorted(t, t_on))
    if not 1 < i1 < t.size - 1:
        raise ModelError(f"the off edge {t_on} is outside the response")
    y0 = y[0]
    i_on = int(np.argmax(y[:i1]))
    y1 = float(np.interp(t_on, t, y))
    i_off = i1 + int(np.argmin(y[i1:]))
    return float(y[i_on] - y0), float(y1 - y[i_off]), float(t[i_on] - t[0]), float(t[i_off] - t_on)


def model_steps(p, v_rf, t_on, t_off, c_mi=None):
    """The model's detector steps at TRIG (V) for a tone v_rf (V peak at RFIN)
    on for t_on and off for t_off: (on, off, t_peak_on, t_peak_off, dI).
    c_mi: the law's factor, by default the parameter set's own
    (moderate_inversion_factor(eta)); 1.0 gives the weak-inversion law."""
    c = p.c_mi if c_mi is None else c_mi
    di = rectified_current(p.i_det, v_rf, p.temp_c, c)
    t, y = pulse_response(p, t_on, t_off)
    on, off, tp_on, tp_off = steps(t, y, t_on)
    return on * di, off * di, tp_on, tp_off, di


def input_for_step(p, step, t_on=1.5e-3, t_off=1.0e-3, which="min"):
    """The RFIN amplitude (V) whose model step at TRIG equals step (V): the
    threshold crossing of the input level. which: 'on', 'off' or 'min' (the
    smaller of the two, as the step row takes it)."""
    a = _num("step", step, lo=0.0)
    t, y = pulse_response(p, t_on, t_off)
    on, off, _, _ = steps(t, y, t_on)
    unit = {"on": on, "off": off, "min": min(on, off)}.get(which)
    if unit is None:
        raise ModelError(f"which = {which!r}: 'on', 'off' or 'min'")
    if unit <= 0:
        raise ModelError("the chain gives no step")
    return input_for_current(p.i_det, a / unit, p.temp_c, p.c_mi)


def noise_band_rms_hz(p, f_lo=1.0, f_hi=1e6, n=4000):
    """rms frequency sqrt(int f^2 |H|^2 / int |H|^2) (Hz) of white current noise
    at DET seen at TRIG through the model's H: the band of Rice's crossing rate."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), n)
    h2 = np.abs(chain_response(p, f)) ** 2
    m0 = np.trapezoid(h2, f)
    m2 = np.trapezoid(f * f * h2, f)
    if not (m0 > 0 and m2 > 0):
        raise ModelError("the chain passes no noise")
    return math.sqrt(m2 / m0)


# --- parameter extraction from the chain's .ac --------------------------------------

FIT_BAND = (50.0, 5e3)    # Hz: the band of the step's content (peak ~0.2 ms, rise ~0.1 ms)
FIT_TOL_DB = 1.0          # the model's form must match the transfer within this


def _corner_3db(f, mag, side):
    """Frequency where mag falls 3 dB below its peak, on side 'lo' or 'hi' of
    the peak (log-linear interpolation); raises when it is not reached."""
    i = int(np.argmax(mag))
    ref = mag[i] / math.sqrt(2.0)
    idx = range(i, -1, -1) if side == "lo" else range(i, len(f))
    prev = i
    for j in idx:
        if mag[j] < ref:
            a, b = prev, j
            la, lb = math.log(f[a]), math.log(f[b])
            ma, mb = math.log(mag[a]), math.log(mag[b])
            return math.exp(la + (math.log(ref) - ma) * (lb - la) / (mb - ma))
        prev = j
    raise ModelError(f"the {side} -3 dB corner lies outside the analysed band")


def fit_chain(f, z_det, v_amp, v_trig, band=FIT_BAND, tol_db=FIT_TOL_DB):
    """The chain's parameters from an .ac with 1 A injected into DET (the
    model bench's): z_det = v(DET), v_amp = v(AMP), v_trig = v(TRIG) (complex,
    per A) at the frequencies f (Hz, increasing). Returns a dict with r_det,
    f_servo, k, f_trig, g, f_lo, f_p1, f_p2 and, for the record, f_det (DET's
    own upper -3 dB corner), g_peak (the peak of |AMP / DET|) and the fit's
    largest deviation fit_err_db, fit_err_deg over band. Raises ModelError when
    the data are garbled or, unless tol_db is None, when the fit misses the
    transfer by more than tol_db."""
    f = np.asarray(f, dtype=float)
    zs = [np.asarray(x, dtype=complex) for x in (z_det, v_amp, v_trig)]
    if f.ndim != 1 or f.size < 20 or any(z.shape != f.shape for z in zs):
        raise ModelError("the .ac data need equal 1-D arrays of at least 20 points")
    if not (np.all(np.isfinite(f)) and all(np.all(np.isfinite(z)) for z in zs)):
        raise ModelError("the .ac data hold a non-finite value")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("the frequencies must be positive and increasing")
    z, amp, trig = zs
    if np.any(np.abs(z) == 0) or np.any(np.abs(amp) == 0):
        raise ModelError("DET or AMP has a zero response")
    lo, hi = band
    if not (f[0] < lo / 10 and f[-1] > hi * 3):
        raise ModelError(f"the .ac data must reach below {lo / 10} Hz and above {hi * 3} Hz")
    mz = np.abs(z)
    r_det = float(mz.max())
    f_servo = _corner_3db(f, mz, "lo")
    f_det = _corner_3db(f, mz, "hi")
    kk = trig / amp
    mk = np.abs(kk)
    k = float(mk.max())
    f_trig = _corner_3db(f, mk, "lo")
    g_peak = float(np.abs(amp / z).max())
    # the stage as seen from DET's current: what H leaves once R_DET, k and
    # the two outer high-passes are divided out
    s = 2j * math.pi * f
    outer = r_det * k * (s / (s + 2 * math.pi * f_servo)) * (s / (s + 2 * math.pi * f_trig))
    stage = -trig / outer
    m = (f >= lo) & (f <= hi)
    fm, sm = f[m], stage[m]
    if fm.size < 8:
        raise ModelError("too few .ac points inside the fit band")

    def form(q, ff):
        g, fl, f1, f2 = np.exp(q)
        ss = 2j * math.pi * ff
        return g * ss / (ss + 2 * math.pi * fl) * (2 * math.pi * f1) / (ss + 2 * math.pi * f1) \
            * (2 * math.pi * f2) / (ss + 2 * math.pi * f2)

    def res(q):
        r = np.log(form(q, fm) / sm)
        return np.concatenate([r.real, r.imag])

    q0 = np.log([max(g_peak, 0.1), max(lo * 3, 1.0), hi / 4, hi * 2])
    sol = optimize.least_squares(res, q0)
    r = res(sol.x)
    n = fm.size
    err_db = float(np.abs(r[:n]).max() * 20 / math.log(10))
    err_deg = float(np.abs(r[n:]).max() * 180 / math.pi)
    g, f_lo, f1, f2 = (float(x) for x in np.exp(sol.x))
    if not sol.success:
        raise ModelError(f"the fit of the chain's transfer did not converge: {sol.message}")
    if tol_db is not None and err_db > tol_db:
        raise ModelError(f"the model's form misses the chain's transfer by {err_db:.2f} dB "
                         f"(limit {tol_db} dB) over {lo:g}-{hi:g} Hz")
    f1, f2 = sorted((f1, f2))
    return {"r_det": r_det, "f_servo": f_servo, "k": k, "f_trig": f_trig, "g": g,
            "f_lo": f_lo, "f_p1": f1, "f_p2": f2, "f_det": f_det, "g_peak": g_peak,
            "fit_err_db": err_db, "fit_err_deg": err_deg}


def eta_from_dc(vs, i):
    """M1's g_ms U_T / I and its curvature U_T^2 I'' / I at V_S = 0, from a .dc
    of its source voltage vs (V, around 0) against its current i (A), by a
    parabola through ln I: ln I = a + b V_S + c V_S^2, g_ms / I = -b,
    I'' / I = b^2 + 2c. Returns (-b, b^2 + 2c) in 1/V and 1/V^2; multiply by
    U_T and U_T^2."""
    vs = np.asarray(vs, dtype=float)
    i = np.asarray(i, dtype=float)
    if vs.ndim != 1 or vs.shape != i.shape or vs.size < 5:
        raise ModelError("the .dc data need equal 1-D arrays of at least 5 points")
    if not (np.all(np.isfinite(vs)) and np.all(np.isfinite(i))) or np.any(i <= 0):
        raise ModelError("the .dc currents must be finite and positive")
    if not (vs.min() < 0 < vs.max()):
        raise ModelError("the .dc sweep must straddle V_S = 0")
    c, b, _ = np.polyfit(vs, np.log(i), 2)
    return float(-b), float(b * b + 2 * c)


# --- 5. decision and BER ---------------------------------------------------------------

def q_func(x):
    """Gaussian tail Q(x) = P(N(0, 1) > x)."""
    return float(0.5 * special.erfc(_num("x", x) / math.sqrt(2.0)))


def ber(a_on, a_off, v_h, v_l, sigma, f_rms=None, tb=None):
    """Bit error probability of the threshold decisions. a_on, a_off: the
    steps at TRIG on the carrier's on and off edges (V); v_h = VH - VREF and
    v_l = VREF - VL (V, positive); sigma: the noise at TRIG (V rms). An edge
    misses its trip with p = Q((a - v) / sigma); BER = 1 - (1 - p_up)(1 - p_dn).
    With f_rms (Hz, the noise's rms frequency) and tb (s, the bit time) the
    noise's own crossings of each threshold during a bit (Rice:
    f_rms exp(-v^2 / (2 sigma^2)) per s) add spurious trips."""
    a1 = _num("a_on", a_on, lo=0.0)
    a2 = _num("a_off", a_off, lo=0.0)
    vh = _num("v_h", v_h, positive=True)
    vl = _num("v_l", v_l, positive=True)
    sg = _num("sigma", sigma, positive=True)
    p_up = q_func((a1 - vh) / sg)
    p_dn = q_func((a2 - vl) / sg)
    keep = (1.0 - p_up) * (1.0 - p_dn)
    if (f_rms is None) != (tb is None):
        raise ModelError("give both f_rms and tb, or neither")
    if f_rms is not None:
        fr = _num("f_rms", f_rms, positive=True)
        t = _num("tb", tb, positive=True)
        for v in (vh, vl):
            keep *= math.exp(-fr * t * math.exp(-v * v / (2 * sg * sg)))
    return 1.0 - keep


def manchester_response(p, bits, tb=500e-6, silence=1e-3, tail=2e-3, dt=1e-6):
    """TRIG's response (V per A of rectified current) to a Manchester frame
    after silence: bit '1' is carrier on then off, '0' off then on (the
    convention of pondwake.measure), silence s of it first, tail s after.
    Returns (t, y, edges), edges a list of (time, +1 on | -1 off)."""
    if not bits or any(b not in "01" for b in bits):
        raise ModelError("bits must be a non-empty string of 0 and 1")
    tb = _num("tb", tb, positive=True)
    half = []
    for b in bits:
        half += [1, 0] if b == "1" else [0, 1]
    n = int(round((silence + len(half) * tb / 2 + tail) / dt)) + 1
    t = np.arange(n) * dt
    u = np.zeros(n)
    edges = []
    prev = 0
    for j, lv in enumerate(half):
        t_a = silence + j * tb / 2
        if lv != prev:
            edges.append((t_a, +1 if lv else -1))
        prev = lv
        if lv:
            u[(t >= t_a - dt / 2) & (t < t_a + tb / 2 - dt / 2)] = 1.0
    if prev:
        edges.append((silence + len(half) * tb / 2, -1))
    _, y, _ = signal.lsim(signal.ZerosPolesGain(*chain_zpk(p)), u, t)
    return t, y, edges


def edge_amplitudes(t, y, edges, t_end=None):
    """For each envelope edge, TRIG's furthest excursion from rest (y = 0) in
    the edge's direction before the next edge (or t_end): what must pass the
    threshold (VH - VREF upward, VREF - VL downward). Returns two lists
    (on edges, off edges), each value in the edge's own direction."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or not np.all(np.isfinite(y)) or not edges:
        raise ModelError("edge amplitudes need a finite response and its edges")
    ons, offs = [], []
    ends = [e[0] for e in edges[1:]] + [t[-1] if t_end is None else t_end]
    for (ta, d), tb_ in zip(edges, ends):
        if d not in (1, -1) or not t[0] <= ta < tb_ <= t[-1]:
            raise ModelError(f"edge at {ta} s: outside the response or out of order")
        w = (t >= ta) & (t <= tb_)
        if d > 0:
            ons.append(float(y[w].max()))
        else:
            offs.append(float(-y[w].min()))
    return ons, offs


# The L-match's voltage gain at 868 MHz: RFIN's peak over the 50 ohm source's
# open-circuit (EMF) peak. 9.278 is the rf bench's figure at tt for the
# product's fixed match (159 nH shunt of Q 20, 198 fF series, designed at tt;
# rf_match_gain, signoff sim at b3493af, schematic det/ota/trig_in, ladder
# extracted; 9.29 ss_cold, 9.089 ff_hot). The step bench's 868 MHz fixture
# (benches/rfscale.inc) uses an untuned match (0.23 V/V) only to set its
# source; it measures RFIN rather than assuming the gain.
LMATCH_GAIN = 9.278
R_SOURCE = 50.0


def dbm_at_source(v_rfin, gain=LMATCH_GAIN):
    """Available power (dBm) of the 50 ohm source that puts v_rfin (V peak) on
    RFIN through the L-match: EMF = v_rfin / gain, P = EMF^2 / (8 R)."""
    v = _num("v_rfin", v_rfin, positive=True)
    g = _num("gain", gain, positive=True)
    emf = v / g
    return 10.0 * math.log10(emf * emf / (8.0 * R_SOURCE) / 1e-3)


def read_trip_table(path):
    """The trim bench's per-sample table (runs/trim_mismatch.md): returns
    {column: [values]} for hi8, lo8 (the untrimmed trip points, mV) and
    seg_h0, seg_l0 (one LSB of each side, mV). Raises ModelError on a missing
    file, a missing column or a cell that is not a number."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise ModelError(f"cannot read {path}: {e}") from e
    head = None
    rows = []
    for ln in lines:
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if head is None and "seed" in cells:
            head = cells
            continue
        if head is not None and not ln.startswith("|"):
            break  # the table ends at its first line that is not a row
        if head is not None and not set(ln) <= set("|-: "):
            if len(cells) != len(head):
                raise ModelError(f"{path}: a row of {len(cells)} cells under {len(head)} columns")
            rows.append(cells)
    want = ("hi8", "lo8", "seg_h0", "seg_l0")
    if head is None or any(w not in head for w in want):
        raise ModelError(f"{path}: no table with columns {', '.join(want)}")
    if len(rows) < 2:
        raise ModelError(f"{path}: {len(rows)} samples")
    return {w: [_num(f"{path} {w}", r[head.index(w)]) for r in rows] for w in want}


# --- parameter files ------------------------------------------------------------------

def load_params(path):
    """{corner: (ChainParams, record)} from a JSON file {"corners": {name: {...}}}
    (runs/model_params.json, written by `make ber`): each entry holds the
    ChainParams fields and the run's other figures. Raises ModelError on a
    missing file, bad JSON or a garbled set."""
    try:
        with open(path) as fh:
            data = json.load(fh)
    except OSError as e:
        raise ModelError(f"cannot read {path}: {e}") from e
    except json.JSONDecodeError as e:
        raise ModelError(f"{path}: not JSON: {e}") from e
    corners = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(corners, dict) or not corners:
        raise ModelError(f"{path}: no 'corners' mapping")
    out = {}
    for name, rec in corners.items():
        if not isinstance(rec, dict):
            raise ModelError(f"{path}: corner {name} is not a mapping")
        p = ChainParams.from_dict(rec)
        if p.corner != name:
            raise ModelError(f"{path}: corner {name} holds the set of {p.corner}")
        out[name] = (p, rec)
    return out

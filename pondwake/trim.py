"""Trim procedure of pondwake's trigger thresholds (wafer probe, test mode).

The macro in test mode (TEST = 1): the tester reads VREF at ATB0 and forces
TRIG from ATB1, relative to that reading, in an up sweep (DOUT rises at the
upward trip point) and a down sweep (DOUT falls at the downward one). The
threshold codes are TH[3:0] (VH side) and TL[3:0] (VL side), 0..15 each,
nominal 8; a side's trip point rises with its own code, about 1.33 mV an LSB
at tt (each segment k adds ~2^k LSB), and does not move with the other
side's code: TH's segments lie between VH and VREF, TL's between VREF and
VL, with one current through both.

The tester is a callable tester(th, tl) that applies the codes, forces both
sweeps and returns either the sweep data (Sweeps: time, forced level at
ATB1, VREF reading at ATB0 and DOUT for each sweep) or the two crossing
levels already taken (Crossings: hi and lo in mV from VREF). From sweep data
the procedure finds the trip points itself: the one rising DOUT edge of the
up sweep and the one falling edge of the down sweep, each taken at DOUT's
mid level, hi = force - VREF and lo = VREF - force at that instant.

The search (trim): both sides at once, each run measures hi at TH and lo at
TL. From the nominal 8/8 each side goes to the code that its measured step
predicts for the target (the nominal LSB until two codes are measured),
then visits the best code's two neighbours; it stops when every side's best
code has both its neighbours (inside 0..15) measured. On a ladder whose
trip point rises with the code this is the best of all 16 codes. A side that
is done repeats its best code in the other side's runs; repeated readings of
one code must agree within AGREE_MV and are averaged. When the chosen pair
(TH, TL) was not itself a run, one more run confirms it, and it must agree
with the readings it was chosen from. Reported: codes, the trip points at
them, the residue (trip - target) and whether both land within the limit.

Selection (select_code): the code whose trip point is closest to the
target; distances equal to within TIE_MV go to the lower code. It is a
function of the {code: trip point} readings alone, so the order in which
codes were visited never changes the pick. The trim bench (benches/trim.py)
applies the same procedure to a model of the ladder (model_tester).

Garbled readings raise TrimError (a MeasureError): no DOUT edge, more than
one edge, an edge the wrong way (a swapped sweep or DOUT), a non-finite or
unsorted sample, a trip point at or below VREF, a sweep that does not move
the way it is named, a side whose trip point does not rise with the code by
MIN_STEP_MV..MAX_STEP_MV a code (R8's bounds on a ladder step), repeated
readings that disagree, and a code outside 0..15.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from pondwake.measure import MeasureError, code_reach, edges

TARGET_MV = 20.0        # specification section 4.3: trip points at 20 mV from VREF
LIMIT_MV = 3.0          # within 3 mV (rows trim_hi, trim_lo: 17-23 mV)
NOMINAL = 8             # the nominal code of both sides
LSB_MV = 1.33           # the nominal step a code at tt, used until a side has two codes
MIN_STEP_MV = 0.3       # least rise of a trip point per code (R8: ladder_step_min)
MAX_STEP_MV = 3.0       # largest rise per code (R8: ladder_step_max)
AGREE_MV = 0.1          # repeated readings of one code, and the confirming run
TIE_MV = 1e-6           # distances to the target equal within this are a tie
MAX_RUNS = 8            # runs before the search gives up


class TrimError(MeasureError):
    """A reading the procedure cannot use, or a search that does not settle."""


@dataclass(frozen=True)
class Sweep:
    """One forced sweep: time (s), level forced at ATB1 (V), VREF read at ATB0 (V), DOUT (V)."""
    t: np.ndarray
    force: np.ndarray
    vref: np.ndarray
    dout: np.ndarray


@dataclass(frozen=True)
class Sweeps:
    """The up and the down sweep at one pair of codes, and the supply (V) that sets DOUT's levels."""
    up: Sweep
    down: Sweep
    vdd: float


@dataclass(frozen=True)
class Crossings:
    """The two trip points already taken: hi = trip_up - VREF, lo = VREF - trip_dn (mV)."""
    hi_mv: float
    lo_mv: float


@dataclass
class Result:
    th: int
    tl: int
    hi_mv: float                 # trip points at the chosen pair (mV from VREF)
    lo_mv: float
    target_mv: float
    limit_mv: float
    runs: list = field(default_factory=list)      # (th, tl, hi, lo) in the order run
    seen_hi: dict = field(default_factory=dict)   # code: mean hi of its readings
    seen_lo: dict = field(default_factory=dict)
    confirmed: bool = False      # True when a run after the search confirmed the pair

    @property
    def residue_hi_mv(self):
        return self.hi_mv - self.target_mv

    @property
    def residue_lo_mv(self):
        return self.lo_mv - self.target_mv

    @property
    def lands(self):
        return abs(self.residue_hi_mv) <= self.limit_mv and abs(self.residue_lo_mv) <= self.limit_mv


def check_code(code):
    """The code as an int; raises TrimError outside 0..15 or for a non-integer."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= int(code) <= 15:
        raise TrimError(f"code {code!r} is outside 0..15")
    return int(code)


def _finite(v, what):
    if isinstance(v, (str, bytes, bool)):
        raise TrimError(f"{what}: {v!r} is not a number")
    try:
        v = float(v)
    except (TypeError, ValueError) as e:
        raise TrimError(f"{what}: {v!r} is not a number") from e
    if not math.isfinite(v):
        raise TrimError(f"{what}: not finite")
    return v


def _sweep_trip(sw, vdd, rising, what):
    """Trip point (mV, force - VREF at DOUT's edge) of one sweep; see trip_points."""
    try:
        t = np.asarray(sw.t, dtype=float)
        x = np.asarray(sw.force, dtype=float) - np.asarray(sw.vref, dtype=float)
        d = np.asarray(sw.dout, dtype=float)
    except (AttributeError, TypeError, ValueError) as e:
        raise TrimError(f"{what} sweep: {e}") from e
    if not (t.shape == x.shape == d.shape and t.ndim == 1):
        raise TrimError(f"{what} sweep: time, force, VREF and DOUT must be 1-D arrays of equal length")
    if not np.all(np.isfinite(x)):
        raise TrimError(f"{what} sweep: non-finite forced level or VREF reading")
    if t.size < 4:
        raise TrimError(f"{what} sweep: only {t.size} samples")
    if (x[-1] > x[0]) != rising:
        raise TrimError(f"{what} sweep: the forced level moves {'down' if rising else 'up'}")
    try:
        ed = edges(t, d, 0.25 * vdd, 0.75 * vdd)
    except MeasureError as e:
        raise TrimError(f"{what} sweep: {e}") from e
    want = +1 if rising else -1
    if len(ed) != 1:
        raise TrimError(f"{what} sweep: {len(ed)} DOUT edges, one needed")
    te, sense = ed[0]
    if sense != want:
        raise TrimError(f"{what} sweep: DOUT {'falls' if sense < 0 else 'rises'} (swapped edge)")
    return 1e3 * float(np.interp(te, t, x))


def trip_points(reading):
    """(hi, lo) in mV from a tester's reading (Sweeps or Crossings).

    Sweeps: the up sweep must raise the forced level and DOUT exactly once
    (low to high), the down sweep lower both (high to low); DOUT's edges are
    taken with hysteresis between a quarter and three quarters of vdd, at
    its mid level. Raises TrimError on anything else, and on a trip point
    at or below VREF (hi <= 0 or lo <= 0: no working trigger, or an edge of
    the other sweep)."""
    if isinstance(reading, Crossings):
        hi = _finite(reading.hi_mv, "hi")
        lo = _finite(reading.lo_mv, "lo")
    elif isinstance(reading, Sweeps):
        vdd = _finite(reading.vdd, "vdd")
        if vdd <= 0:
            raise TrimError(f"vdd {vdd} V")
        hi = _sweep_trip(reading.up, vdd, True, "up")
        lo = -_sweep_trip(reading.down, vdd, False, "down")
    else:
        raise TrimError(f"a reading must be Sweeps or Crossings, not {type(reading).__name__}")
    if hi <= 0 or lo <= 0:
        raise TrimError(f"trip point at or below VREF: hi {hi:.3f} mV, lo {lo:.3f} mV")
    return hi, lo


def check_side(seen, side="", min_step=MIN_STEP_MV, max_step=MAX_STEP_MV):
    """Raise TrimError unless the side's readings {code: trip mV} rise with
    the code by min_step..max_step a code between neighbouring measured codes."""
    ks = sorted(check_code(c) for c in seen)
    for c in ks:
        _finite(seen[c], f"{side} trip at code {c}")
    for a, b in zip(ks, ks[1:]):
        rise = (seen[b] - seen[a]) / (b - a)
        if not min_step <= rise <= max_step:
            raise TrimError(f"{side}: trip point moves {rise:+.3f} mV a code from code {a} to {b} "
                            f"({min_step}..{max_step} expected)")


def select_code(seen, target=TARGET_MV):
    """The code closest to target among {code: trip mV}; equal distances
    (within TIE_MV) go to the lower code, whatever the order of the dict."""
    if not seen:
        raise TrimError("no code measured")
    items = [(check_code(c), _finite(v, f"trip at code {c}")) for c, v in seen.items()]
    return min(items, key=lambda cv: (round(abs(cv[1] - target) / TIE_MV), cv[0]))[0]


def next_code(seen, target=TARGET_MV, lsb=LSB_MV):
    """The next code to measure on one side, or None once its best code has
    both neighbours (inside 0..15) measured. The step a code is the mean
    over the measured span (lsb until two codes are measured)."""
    seen = {check_code(c): _finite(v, f"trip at code {c}") for c, v in seen.items()}
    ks = sorted(seen)
    step = lsb if len(ks) < 2 else (seen[ks[-1]] - seen[ks[0]]) / (ks[-1] - ks[0])
    if not step > 0:
        raise TrimError(f"step {step} mV a code: the trip point does not rise with the code")
    best = select_code(seen, target)
    want = min(15, max(0, best + math.floor((target - seen[best]) / step + 0.5)))
    todo = [c for c in (want, best - 1, best + 1) if 0 <= c <= 15 and c not in seen]
    return todo[0] if todo else None


def _mean_of(readings, side, agree_mv):
    out = {}
    for c, vs in readings.items():
        if max(vs) - min(vs) > agree_mv:
            raise TrimError(f"{side}: readings at code {c} disagree: "
                            + ", ".join(f"{v:.3f}" for v in vs) + f" mV (within {agree_mv} mV needed)")
        out[c] = sum(vs) / len(vs)
    return out


def trim(tester, target=TARGET_MV, limit=LIMIT_MV, start=(NOMINAL, NOMINAL), lsb=LSB_MV,
         max_runs=MAX_RUNS, agree_mv=AGREE_MV, log=None):
    """Search both sides' codes with tester(th, tl) and return a Result.

    Raises TrimError on a garbled reading (trip_points, check_side), on
    repeated readings that disagree, when the search does not settle in
    max_runs runs, or when the confirming run disagrees with the search."""
    th, tl = check_code(start[0]), check_code(start[1])
    rd_h, rd_l, runs = {}, {}, []

    def measure(a, b):
        hi, lo = trip_points(tester(a, b))
        runs.append((a, b, hi, lo))
        if log:
            log(f"TH={a:2d} TL={b:2d}: hi {hi:.3f} mV, lo {lo:.3f} mV")
        return hi, lo

    for _ in range(max_runs):
        hi, lo = measure(th, tl)
        rd_h.setdefault(th, []).append(hi)
        rd_l.setdefault(tl, []).append(lo)
        sh, sl = _mean_of(rd_h, "hi", agree_mv), _mean_of(rd_l, "lo", agree_mv)
        check_side(sh, "hi")
        check_side(sl, "lo")
        nh, nl = next_code(sh, target, lsb), next_code(sl, target, lsb)
        if nh is None and nl is None:
            break
        th = nh if nh is not None else select_code(sh, target)
        tl = nl if nl is not None else select_code(sl, target)
    else:
        raise TrimError(f"the search did not settle in {max_runs} runs")
    bh, bl = select_code(sh, target), select_code(sl, target)
    at = [(h, l) for a, b, h, l in runs if (a, b) == (bh, bl)]
    confirmed = not at
    if confirmed:
        at = [measure(bh, bl)[0:2]]
        h, l = at[0]
        if abs(h - sh[bh]) > agree_mv or abs(l - sl[bl]) > agree_mv:
            raise TrimError(f"the pair TH={bh} TL={bl} reads hi {h:.3f}, lo {l:.3f} mV against "
                            f"{sh[bh]:.3f}, {sl[bl]:.3f} mV in the search (within {agree_mv} mV needed)")
    hi = sum(h for h, _ in at) / len(at)
    lo = sum(l for _, l in at) / len(at)
    return Result(bh, bl, hi, lo, target, limit, runs, sh, sl, confirmed)


def model_tester(hi, lo, code, dh, dl):
    """A tester from a model of the ladder: the trip points hi and lo (mV)
    measured at `code` on both sides, and the ladder's differences dh
    (VH - VREF) and dl (VREF - VL) in mV at codes 0, 1, 2, 4 and 8, whose
    segments add: trip(c) = trip(0) + the steps of c's bits
    (pondwake.measure.code_reach). Returns tester(th, tl) -> Crossings.
    Raises TrimError as code_reach on missing or non-rising segments."""
    try:
        h0, _, segh = code_reach(hi, code, dh)
        l0, _, segl = code_reach(lo, code, dl)
    except MeasureError as e:
        raise TrimError(str(e)) from e

    def at(t0, seg, c):
        c = check_code(c)
        return t0 + sum(s for k, s in enumerate(seg) if (c >> k) & 1)

    return lambda th, tl: Crossings(at(h0, segh, th), at(l0, segl, tl))


def read_sweeps(path, windows, vdd):
    """Sweeps from a simulated tester's record: an ngspice wrdata file with
    one scale column and a header of vector names, columns time, v(atb1)
    (forced), v(atb0) (VREF read) and v(dout); windows = ((start, end) of the
    up sweep, (start, end) of the down sweep) in s. A row that repeats the
    previous time point (ngspice can write a breakpoint twice) is dropped,
    the first kept. Raises TrimError on a missing file, other columns, a
    garbled row or an empty window."""
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = np.loadtxt(f, ndmin=2)
    except (OSError, ValueError) as e:
        raise TrimError(f"cannot read {path}: {e}") from e
    if [h.lower() for h in head] != ["time", "v(atb1)", "v(atb0)", "v(dout)"] or rows.shape[1] != 4:
        raise TrimError(f"{path}: columns {head}, time v(atb1) v(atb0) v(dout) expected")
    rows = rows[np.r_[True, np.diff(rows[:, 0]) > 0]]
    out = []
    for a, b in windows:
        w = rows[(rows[:, 0] >= a) & (rows[:, 0] <= b)]
        if len(w) < 4:
            raise TrimError(f"{path}: {len(w)} samples from {a:g} to {b:g} s")
        out.append(Sweep(w[:, 0], w[:, 1], w[:, 2], w[:, 3]))
    return Sweeps(out[0], out[1], vdd)

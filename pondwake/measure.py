"""Measurements on bench waveforms: Manchester decoding of DOUT, output swing,
edge counting.

Conventions of the project:
- DOUT follows the envelope: high while the carrier is on (after the trigger's
  delay), low while it is off.
- Manchester bit '1' is carrier ON in the first half-bit and OFF in the second
  (a falling DOUT edge at mid-bit); bit '0' is OFF then ON (a rising edge at
  mid-bit).
- The decoder recovers its timing from DOUT's own edges: it anchors on the first
  mid-bit edge of the preamble and re-anchors on every mid-bit edge it finds, so
  the trigger's lag cancels and only the difference between rising and falling
  lags eats into the +-Tb/4 window.

Every function raises MeasureError on input it cannot judge (empty, non-finite,
unsorted, too short): an undecidable waveform is never a pass.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np


class MeasureError(ValueError):
    """The waveform or the arguments cannot be measured."""


def _clean(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if t.size < 4:
        raise MeasureError(f"only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def edges(t, v, lo, hi):
    """Edges of a logic waveform with hysteresis between lo and hi.

    Returns a list of (time, +1 rising | -1 falling); the time is the linear
    crossing of the mid level (lo+hi)/2 on the sample pair where the
    hysteresis band is left. The state starts from the first sample.
    """
    t, v = _clean(t, v)
    if not lo < hi:
        raise MeasureError("edge thresholds must satisfy lo < hi")
    mid = 0.5 * (lo + hi)
    state = 1 if v[0] >= mid else 0
    out = []
    last_mid_cross = t[0]
    for i in range(1, t.size):
        a, b = v[i - 1], v[i]
        if (a - mid) * (b - mid) <= 0 and a != b:
            last_mid_cross = t[i - 1] + (mid - a) * (t[i] - t[i - 1]) / (b - a)
        if state == 0 and b >= hi:
            state = 1
            out.append((float(last_mid_cross), +1))
        elif state == 1 and b <= lo:
            state = 0
            out.append((float(last_mid_cross), -1))
    return out


def manchester_levels(bits):
    """Half-bit envelope levels (1 = carrier on) of a bit string."""
    lv = []
    for b in bits:
        if b not in "01":
            raise MeasureError(f"bit {b!r} is not 0 or 1")
        lv += [1, 0] if b == "1" else [0, 1]
    return lv


@dataclass
class Decoded:
    bits: str                 # decoded frame, '?' where a bit was missing
    errors: int               # payload bits wrong or missing, plus stray edges
    stray_edges: int          # edges in the frame that are neither mid-bit nor boundary
    early_edges: int          # edges before the carrier started
    late_edges: int           # edges after the frame ended
    mid_edges: list = field(default_factory=list)  # times of the mid-bit edges found


def decode_manchester(t, v, vdd, tb, t_start, preamble, payload, t_end=None):
    """Decode DOUT into bits, timing recovered from its own edges.

    t_start: time the carrier frame starts (edges before it count as early).
    preamble: bits sent first (known to the receiver), payload: bits judged.
    The first payload-or-preamble bit's mid-bit edge is searched for within
    [t_start, t_start + tb]; later mid-bit edges within +-tb/4 of the expected
    time. Returns a Decoded whose errors counts payload bits that are wrong or
    missing, plus every stray edge inside the frame, plus early edges, plus
    edges after the frame (t_end, default frame end + 2 tb) when t_end is given.
    """
    if vdd <= 0 or tb <= 0:
        raise MeasureError("vdd and tb must be positive")
    frame = preamble + payload
    if not payload or any(b not in "01" for b in frame):
        raise MeasureError("frame bits must be a non-empty string of 0 and 1")
    t, v = _clean(t, v)
    if t[-1] < t_start + len(frame) * tb:
        raise MeasureError("waveform ends before the frame does")
    ed = edges(t, v, 0.3 * vdd, 0.7 * vdd)
    early = [e for e in ed if e[0] < t_start]
    frame_end_guess = t_start + (len(frame) + 0.5) * tb
    # first mid-bit edge: direction set by the first bit
    want = -1 if frame[0] == "1" else +1
    cand = [e for e in ed if t_start <= e[0] <= t_start + tb and e[1] == want]
    bits = []
    used = set()
    mids = []
    if not cand:
        bits = ["?"] * len(frame)
        anchor_end = None
    else:
        # the first edge of that direction after the frame starts
        tm, d = cand[0]
        used.add(tm)
        mids.append(tm)
        bits.append("1" if d < 0 else "0")
        anchor = tm
        for k in range(1, len(frame)):
            exp = anchor + tb
            near = [e for e in ed if abs(e[0] - exp) <= tb / 4 and e[0] not in used]
            if not near:
                bits.append("?")
                anchor = exp
                continue
            e = min(near, key=lambda x: abs(x[0] - exp))
            used.add(e[0])
            mids.append(e[0])
            bits.append("1" if e[1] < 0 else "0")
            anchor = e[0]
        anchor_end = anchor + tb / 2
        frame_end_guess = anchor_end
    # boundary edges: between two mid-bit edges of the same direction there must be
    # exactly one edge of the opposite direction (its timing within that interval
    # is free: the bits come from the mid-bit edges); anything else inside the
    # frame is stray
    # (the opening edge of a first bit '1', like the boundary edges, carries no
    # bit: its window is from the frame's start to the first mid-bit edge;
    # edges before the frame's start are early)
    stray = 0
    late = []
    taken = set()
    for e in ed:
        if e[0] < t_start or e[0] in used:
            continue
        if e[0] > frame_end_guess + tb / 4:
            late.append(e)
            continue
        ok = False
        for i in range(len(mids) - 1):
            if mids[i] < e[0] < mids[i + 1]:
                bdir = +1 if bits[i] == "1" else -1  # after a falling mid (bit 1), a rise
                nxt_needs = bits[i + 1] == bits[i]
                if nxt_needs and e[1] == bdir and i not in taken:
                    ok = True
                    taken.add(i)
                break
        else:
            # before the first mid edge: the carrier-on edge of a first bit '1'
            if mids and e[0] < mids[0] and frame[0] == "1" and e[1] == +1 and -1 not in taken:
                ok = True
                taken.add(-1)
            # after the last mid edge: the closing edge of a trailing '0'
            if mids and e[0] > mids[-1] and frame[-1] == "0" and e[1] == -1 and -2 not in taken:
                ok = True
                taken.add(-2)
        if not ok:
            stray += 1
    np_ = len(preamble)
    wrong = sum(1 for a, b in zip(bits[np_:], payload) if a != b)
    late_n = len(late) if t_end is not None else 0
    return Decoded(bits="".join(bits), errors=wrong + stray + len(early) + late_n,
                   stray_edges=stray, early_edges=len(early), late_edges=len(late),
                   mid_edges=mids)


def swing_pct(t, v, vdd, tb, mids, bits):
    """Output high level less low level as % of vdd (the levels, not timing).

    Each half-bit of DOUT is sampled at its own centre: midway between the
    mid-bit edge and DOUT's neighbouring edge (or half a bit away if that edge
    is further); the high level is the lowest sample of the half-bits that
    should be high, the low level the highest sample of those that should be
    low (the worst of each).
    """
    t, v = _clean(t, v)
    if len(mids) != len(bits) or not mids:
        raise MeasureError("need one decoded bit per mid-bit edge")
    if vdd <= 0 or tb <= 0:
        raise MeasureError("vdd and tb must be positive")
    ed = [e[0] for e in edges(t, v, 0.3 * vdd, 0.7 * vdd)]
    hi, lo = [], []
    for tm, b in zip(mids, bits):
        if b not in "01":
            raise MeasureError("swing needs a frame decoded without missing bits")
        before = [x for x in ed if tm - tb / 2 <= x < tm]
        after = [x for x in ed if tm < x <= tm + tb / 2]
        tp = before[-1] if before else tm - tb / 2
        tn = after[0] if after else tm + tb / 2
        first = float(np.interp(0.5 * (tp + tm), t, v))
        second = float(np.interp(0.5 * (tm + tn), t, v))
        if b == "1":
            hi.append(first)
            lo.append(second)
        else:
            lo.append(first)
            hi.append(second)
    return 100.0 * (min(hi) - max(lo)) / vdd


def edge_margin(t, v, vdd, tb, mids):
    """Timing margin of DOUT for a receiver that samples each half-bit a
    quarter bit from the mid-bit edges: the least time by which every edge
    other than the mid-bit edges precedes the next sample point (negative:
    an edge came after the sample). Returns seconds."""
    t, v = _clean(t, v)
    if len(mids) < 2:
        raise MeasureError("need at least two mid-bit edges")
    ed = [e[0] for e in edges(t, v, 0.3 * vdd, 0.7 * vdd)]
    worst = None
    for a, b in zip(mids[:-1], mids[1:]):
        for x in ed:
            if a < x < b:
                m_ = (b - tb / 4) - x
                worst = m_ if worst is None else min(worst, m_)
    if worst is None:
        raise MeasureError("no boundary edge between the mid-bit edges")
    return worst


def rising_edges_after(t, v, vdd, t_from):
    """Count rising DOUT edges after t_from (hysteresis 30/70 % of vdd)."""
    return sum(1 for e in edges(t, v, 0.3 * vdd, 0.7 * vdd) if e[1] > 0 and e[0] >= t_from)


def read_table(path, ncols):
    """Read a whitespace table written by ngspice wrdata (time, value pairs).

    Returns the columns as float arrays; raises MeasureError on a missing file,
    a line that does not parse or the wrong column count.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not lines:
        raise MeasureError(f"{path} is empty")
    rows = []
    for n, ln in enumerate(lines, 1):
        parts = ln.split()
        if len(parts) != ncols:
            raise MeasureError(f"{path}:{n}: {len(parts)} columns, expected {ncols}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as e:
            raise MeasureError(f"{path}:{n}: not a number: {ln.strip()}") from e
    a = np.array(rows)
    return [a[:, i] for i in range(ncols)]


def read_params(path):
    """Read 'name = value' lines that a deck echoed to a file."""
    out = {}
    try:
        with open(path) as f:
            for n, ln in enumerate(f, 1):
                if not ln.strip():
                    continue
                if "=" not in ln:
                    raise MeasureError(f"{path}:{n}: no '=' in {ln.strip()!r}")
                k, val = (s.strip() for s in ln.split("=", 1))
                try:
                    x = float(val)
                except ValueError as e:
                    raise MeasureError(f"{path}:{n}: {k} is not a number") from e
                if not math.isfinite(x):
                    raise MeasureError(f"{path}:{n}: {k} is not finite")
                out[k] = x
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    return out


def mid_lags(mids, t_start, tb):
    """Lag of each mid-bit edge behind the envelope's mid-bit edge.

    The k-th mid-bit edge of the envelope lies at t_start + (k + 0.5) tb; mids
    are the decoder's mid-bit edge times, one per bit from the first. Returns
    the list of lags (s); raises on an empty list, a non-finite time or a lag
    beyond half a bit either way (an edge matched to the wrong bit).
    """
    if tb <= 0:
        raise MeasureError("tb must be positive")
    if not mids:
        raise MeasureError("no mid-bit edges")
    out = []
    for k, tm in enumerate(mids):
        if not math.isfinite(tm):
            raise MeasureError("non-finite edge time")
        lag = tm - (t_start + (k + 0.5) * tb)
        if abs(lag) >= tb / 2:
            raise MeasureError(f"mid-bit edge {k} lies {lag:.3g} s from its envelope edge")
        out.append(lag)
    return out


def quiet_output(t, v, vdd, t_from):
    """Edges and highest level of DOUT from t_from on (no carrier).

    Edges use the 30/70 % hysteresis of edges(); the state starts from the
    first sample at or after t_from. Returns (edge count, highest level).
    Raises when fewer than 4 samples lie after t_from.
    """
    t, v = _clean(t, v)
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    sel = t >= t_from
    if np.count_nonzero(sel) < 4:
        raise MeasureError("waveform ends before the quiet window starts")
    ts, vs = t[sel], v[sel]
    return len(edges(ts, vs, 0.3 * vdd, 0.7 * vdd)), float(np.max(vs))


def read_ascii_raw(path):
    """Read an ngspice ascii raw file of real vectors.

    Returns (names, data) with data shaped (points, variables). Raises on a
    missing file, a missing header line, complex data or a wrong count.
    """
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    head = {}
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        if ":" in lines[i]:
            k, val = lines[i].split(":", 1)
            head[k.strip()] = val.strip()
        i += 1
    try:
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
    except (KeyError, ValueError) as e:
        raise MeasureError(f"{path}: no variable or point count") from e
    if "complex" in head.get("Flags", ""):
        raise MeasureError(f"{path}: complex data")
    if i + nvar + 1 >= len(lines) + 1:
        raise MeasureError(f"{path}: truncated variable list")
    names = []
    for ln in lines[i + 1:i + 1 + nvar]:
        parts = ln.split()
        if len(parts) < 2:
            raise MeasureError(f"{path}: bad variable line {ln!r}")
        names.append(parts[1])
    j = i + 1 + nvar
    if j >= len(lines) or not lines[j].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section")
    toks = " ".join(lines[j + 1:]).split()
    if len(toks) != npts * (nvar + 1):
        raise MeasureError(f"{path}: {len(toks)} numbers, expected {npts * (nvar + 1)}")
    try:
        a = np.array([float(x) for x in toks]).reshape(npts, nvar + 1)
    except ValueError as e:
        raise MeasureError(f"{path}: a value is not a number") from e
    return names, a[:, 1:]


def noise_totals(names):
    """Indices of the per-device total spectra among ngspice's noise vectors.

    ngspice writes, for each device, its total 'onoise_<dev>' and beside it
    its components 'onoise_<dev>_<part>' (flicker, channel, gate, body, end,
    thermal, ...), which are already inside the total. A name is a component
    when another name of the list followed by '_' begins it; the rest are the
    totals (R26: adding both counted each device twice).
    """
    onoise = [n for n in names if n.startswith("onoise_") and n not in ("onoise_spectrum", "onoise_total")]
    known = set(onoise)
    out = []
    for k, n in enumerate(names):
        if n not in known:
            continue
        if any(n[i] == "_" and n[:i] in known for i in range(len("onoise_") + 1, len(n))):
            continue
        out.append(k)
    return out


def noise_shares(names, data, top="xdut", by="block"):
    """Share of the integrated output noise power of each block (by="block")
    or of each device (by="device": its instance path below '<top>.').

    names/data as from read_ascii_raw of ngspice's noise1 plot: 'frequency'
    and per-device 'onoise_<device>' spectral densities (V/sqrt(Hz)), with
    their components beside them (only the totals are added, noise_totals).
    A device's block is the instance name after '<top>.' (x prefix dropped).
    Returns ({block: share}, total rms V). The shares sum to 1.
    """
    if "frequency" not in names:
        raise MeasureError("no frequency vector")
    f = data[:, names.index("frequency")]
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must increase over at least two points")
    power = {}
    for k in noise_totals(names):
        dev = names[k][len("onoise_"):]
        parts = dev.split(".")
        blk = noise_block(dev, top)
        if by == "device":
            blk = ".".join(parts[parts.index(top) + 1:-1]) if top in parts else dev
        elif by != "block":
            raise MeasureError(f"unknown grouping {by!r}")
        psd = data[:, k] ** 2
        if not np.all(np.isfinite(psd)):
            raise MeasureError(f"non-finite spectrum of {dev}")
        power[blk] = power.get(blk, 0.0) + float(np.trapezoid(psd, f) if hasattr(np, "trapezoid") else np.trapz(psd, f))
    tot = sum(power.values())
    if not power or tot <= 0:
        raise MeasureError("no device noise found")
    return {b: p / tot for b, p in power.items()}, math.sqrt(tot)


def noise_block(dev, top):
    """The block of a noise device's instance path: the instance name after
    '<top>.' with its x prefix dropped ('xdut.xdet.xm1' -> 'det' for top
    'xdut'); 'bench' for a device outside top."""
    parts = dev.split(".")
    try:
        blk = parts[parts.index(top) + 1]
    except (ValueError, IndexError):
        blk = "bench"
    return blk[1:] if blk.startswith("x") else blk


def op_converged(path):
    """Check an ngspice log for operating points that did not converge.

    When gmin and source stepping fail, ngspice falls back to a transient
    'operating point' (it prints 'Transient op started') whose end state need
    not satisfy KCL. Returns the number of operating points the log shows
    started by ngspice ('Doing analysis at TEMP' lines); raises MeasureError
    on a missing or empty log, a log with no analysis at all, or any fallback.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    n = text.count("Doing analysis at TEMP")
    if n == 0:
        raise MeasureError(f"{path}: no analysis in the log")
    bad = text.count("Transient op started")
    if bad:
        raise MeasureError(f"{path}: {bad} operating point(s) fell back to ngspice's transient op")
    return n


def code_reach(trip, code, d):
    """Trip points a side can reach with its codes, from one measured trip.

    trip: the trip point (mV from VREF) measured at `code`; d: the ladder's
    difference on that side (VH - VREF or VREF - VL, mV) measured at codes 0,
    1, 2, 4 and 8, whose segments add. Returns (trip at code 0, trip at code
    15, [segment steps of bits 0..3]). Raises on a missing code, a
    non-finite value or a segment that does not rise with its bit.
    """
    try:
        vals = [float(d[c]) for c in (0, 1, 2, 4, 8)] + [float(trip)]
    except (KeyError, TypeError, ValueError) as e:
        raise MeasureError(f"ladder differences at codes 0, 1, 2, 4, 8 needed: {e}") from e
    if not all(math.isfinite(v) for v in vals):
        raise MeasureError("non-finite trip or ladder difference")
    if not 0 <= code <= 15 or int(code) != code:
        raise MeasureError(f"code {code} is outside 0..15")
    seg = [d[1] - d[0], d[2] - d[0], d[4] - d[0], d[8] - d[0]]
    if any(s <= 0 for s in seg):
        raise MeasureError(f"a segment does not rise with its bit: {seg}")
    at_code = d[0] + sum(s for k, s in enumerate(seg) if (code >> k) & 1)
    t0 = trip - at_code + d[0]
    return t0, t0 + sum(seg), seg


def _number(text, what):
    try:
        v = float(text)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"{what}: {text!r} is not a number") from e
    if not math.isfinite(v):
        raise MeasureError(f"{what}: non-finite")
    return v


def parse_trim_log(text, nsteps):
    """The figures that a trim deck printed (benches/trim.py).

    Reads the lines "STATE porb = P preset = R dout = D vh_vref = V" (the
    first), "RESULT hi = H lo = L" and "STEP j vh_vref = A vref_vl = B" for
    j = 0..nsteps-1. Returns {"state": {porb, preset, dout, vh_vref}, "hi",
    "lo", "steps": [(A, B), ...]}. Raises MeasureError on a missing, repeated
    or garbled line (ngspice leaves a failed measure empty)."""
    st = re.findall(r"^STATE porb = (\S*) preset = (\S*) dout = (\S*) vh_vref = (\S*)\s*$", text, re.M)
    res = re.findall(r"^RESULT hi = (\S*) lo = (\S*)\s*$", text, re.M)
    if len(st) != 1 or len(res) != 1:
        raise MeasureError(f"{len(st)} STATE and {len(res)} RESULT lines, one of each needed")
    state = {k: _number(v, f"state {k}") for k, v in zip(("porb", "preset", "dout", "vh_vref"), st[0])}
    hi = _number(res[0][0], "hi")
    lo = _number(res[0][1], "lo")
    steps = re.findall(r"^STEP (\d+) vh_vref = (\S*) vref_vl = (\S*)\s*$", text, re.M)
    if [int(s[0]) for s in steps] != list(range(nsteps)):
        raise MeasureError(f"code steps {[s[0] for s in steps]} printed, 0..{nsteps - 1} needed")
    pairs = [(_number(a, f"step {j} vh_vref"), _number(b, f"step {j} vref_vl")) for j, a, b in steps]
    return {"state": state, "hi": hi, "lo": lo, "steps": pairs}


def check_trim_state(state, vdd, min_vh_vref=5.0):
    """Whether an .op is the test-mode working state: reset released (PORB
    above 0.9 vdd, PRESET below 0.1 vdd), comparator state S = 0 (DOUT below
    0.1 vdd) and a working bias (VH - VREF at least min_vh_vref mV). Raises
    MeasureError naming what is wrong; returns None."""
    bad = []
    if not state["porb"] > 0.9 * vdd:
        bad.append(f"PORB {state['porb']:.3f} V")
    if not state["preset"] < 0.1 * vdd:
        bad.append(f"PRESET {state['preset']:.3f} V")
    if not state["dout"] < 0.1 * vdd:
        bad.append(f"DOUT {state['dout']:.3f} V")
    if not state["vh_vref"] >= min_vh_vref:
        bad.append(f"VH - VREF {state['vh_vref']:.2f} mV")
    if bad:
        raise MeasureError("not the test-mode working state: " + ", ".join(bad))


def trim_reach(hi, lo, code, dh, dl, target=20.0):
    """The codes' reach of one sample (R22).

    hi, lo: trip points (mV from VREF) measured at `code` on both sides;
    dh, dl: VH - VREF and VREF - VL (mV) at codes 0, 1, 2, 4 and 8. Returns
    {"hi0", "hi15", "lo0", "lo15", "seg_h", "seg_l", "in_range"}: in_range is
    1 when target lies inside [trip(0) + 1 LSB, trip(15) - 1 LSB] on both
    sides (the LSB is that side's segment 0), else 0. Raises as code_reach."""
    h0, h15, sh = code_reach(hi, code, dh)
    l0, l15, sl = code_reach(lo, code, dl)
    ok = (h0 + sh[0] <= target <= h15 - sh[0]) and (l0 + sl[0] <= target <= l15 - sl[0])
    return {"hi0": h0, "hi15": h15, "lo0": l0, "lo15": l15, "seg_h": sh, "seg_l": sl, "in_range": 1 if ok else 0}


def worst_ratio(pairs):
    """The larger of a / b and b / a over pairs (a, b) of positive times.

    trig_net's decay times after a positive and a negative step: R3 asks that
    they agree, whichever is the longer. Raises MeasureError on an empty list
    or a time that is missing, not finite or not positive."""
    if not pairs:
        raise MeasureError("no pair of times")
    worst = None
    for a, b in pairs:
        for v in (a, b):
            if v is None or not math.isfinite(v) or v <= 0:
                raise MeasureError(f"time {v!r} is not a positive number")
        r = max(a / b, b / a)
        worst = r if worst is None else max(worst, r)
    return worst


def largest_excursion(values):
    """The value of largest magnitude, with its sign (the first of equal ones).

    trig_net's shift of TRIG's mean per pattern repetition. Raises
    MeasureError on an empty list or a value that is not finite."""
    vals = list(values)
    if not vals:
        raise MeasureError("no values")
    for v in vals:
        if v is None or not math.isfinite(v):
            raise MeasureError(f"value {v!r} is not a finite number")
    best = vals[0]
    for v in vals[1:]:
        if abs(v) > abs(best):
            best = v
    return best


def read_shift_table(path, ncols=3):
    """Read trig_net's table of mean shifts, one row a pattern repetition
    (ngspice wrdata of two vectors: a scale column and the shift at +-150 mV,
    a scale column and the shift at +-300 mV; the deck writes them from a
    plot with no scale, so the scale columns repeat a vector). Returns the
    two shift columns. Raises MeasureError on a missing file, no rows or a
    garbled row."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not lines:
        raise MeasureError(f"{path}: no rows")
    a, b = [], []
    for k, p in enumerate(lines):
        if len(p) != 4:
            raise MeasureError(f"{path}: row {k + 1} has {len(p)} fields, not 4")
        try:
            a.append(float(p[1]))
            b.append(float(p[3]))
        except ValueError as e:
            raise MeasureError(f"{path}: row {k + 1}: {e}") from e
    return a, b

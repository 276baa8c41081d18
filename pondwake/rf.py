"""RFIN at 868 MHz: impedance forms, the off-core L-match and the source level.

The match is the one of benches/rf.sp: from a source of resistance rs, a
series capacitor c, then a shunt inductor l at RFIN, whose loss is a parallel
resistor q * 2 pi f0 * l (the inductor's Q at f0, fixed with frequency, as in
benches/rfscale.inc). The shunt inductor is also RFIN's DC return.

Conventions: impedances are complex ohms, the series form R + jX; a gain is
v(RFIN) per volt of the source's EMF (open-circuit voltage), so a matched
load sees EMF / 2; a source level is the source's available power,
EMF_pk^2 / (8 rs), in dBm.

Every function raises RfError on input it cannot judge (non-finite, a
resistance or frequency not positive, a load that is not capacitive where
one is needed, a match that does not exist): a garbled figure is never
turned into a number.
"""

from __future__ import annotations

import math
import re


class RfError(ValueError):
    """The figures or the arguments cannot be used."""


def _finite(x, what):
    try:
        v = complex(x)
    except (TypeError, ValueError) as e:
        raise RfError(f"{what}: {x!r} is not a number") from e
    if not (math.isfinite(v.real) and math.isfinite(v.imag)):
        raise RfError(f"{what}: not finite")
    return v


def _positive(x, what):
    v = _finite(x, what)
    if v.imag != 0 or not v.real > 0:
        raise RfError(f"{what}: {x!r} must be a positive real number")
    return v.real


def impedance_forms(z, f):
    """Series and parallel forms of a capacitive impedance z at frequency f.

    Returns {"r_ser": ohm, "c_ser": F, "r_par": ohm, "c_par": F}: z equals
    r_ser in series with c_ser, and r_par in parallel with c_par, at f.
    Raises RfError unless Re z > 0 and Im z < 0."""
    z = _finite(z, "impedance")
    f = _positive(f, "frequency")
    if not z.real > 0:
        raise RfError(f"impedance {z}: its real part is not positive")
    if not z.imag < 0:
        raise RfError(f"impedance {z}: not capacitive")
    w = 2 * math.pi * f
    y = 1 / z
    return {
        "r_ser": z.real,
        "c_ser": -1 / (w * z.imag),
        "r_par": 1 / y.real,
        "c_par": y.imag / w,
    }


def network(z_load, f, l, c, q=20.0, rs=50.0, f0=None):
    """The L-match network driven from an EMF of 1 V behind rs, at f.

    Returns (v_load, v_in, z_in): the load's voltage and the match's input
    voltage per volt of EMF, and the impedance the source sees. The
    inductor's parallel loss is q * 2 pi f0 * l (f0 = f unless given)."""
    z_load = _finite(z_load, "load impedance")
    f = _positive(f, "frequency")
    l = _positive(l, "inductance")
    c = _positive(c, "capacitance")
    q = _positive(q, "inductor Q")
    rs = _positive(rs, "source resistance")
    f0 = f if f0 is None else _positive(f0, "f0")
    if z_load == 0:
        raise RfError("load impedance is zero")
    w = 2 * math.pi * f
    y_node = 1 / z_load + 1 / (1j * w * l) + 1 / (q * 2 * math.pi * f0 * l)
    z_node = 1 / y_node
    z_in = 1 / (1j * w * c) + z_node
    i = 1 / (rs + z_in)
    return i * z_node, i * z_in, z_in


def lmatch(z_load, f, q=20.0, rs=50.0):
    """Series C (source side) and shunt L (load side) that match z_load to rs
    at f, with the inductor's parallel loss q * 2 pi f * l.

    With y = 1 / z_load = g + jb and x = 1 / (2 pi f l), the node's admittance
    G + jB = (g + x/q) + j(b - x) must satisfy G^2 + B^2 = G / rs (real part
    rs seen through the series C) with B < 0 (an inductive node, cancelled by
    the series C: 1 / (2 pi f c) = -B rs / G). Of the quadratic's roots that
    qualify, the one with the smaller G (the larger gain) is taken.
    Returns (l, c, gain): gain = |v(load)| per volt of EMF at the match,
    1 / (2 sqrt(G rs)). Raises RfError when no such match exists (a load
    whose parallel resistance, with the inductor's loss, is below rs)."""
    z_load = _finite(z_load, "load impedance")
    f = _positive(f, "frequency")
    q = _positive(q, "inductor Q")
    rs = _positive(rs, "source resistance")
    if z_load == 0:
        raise RfError("load impedance is zero")
    y = 1 / z_load
    g, b = y.real, y.imag
    if g < 0:
        raise RfError(f"load impedance {z_load}: negative resistance")
    a2 = 1 / q**2 + 1
    a1 = 2 * g / q - 2 * b - 1 / (q * rs)
    a0 = g * g + b * b - g / rs
    disc = a1 * a1 - 4 * a2 * a0
    if disc < 0:
        raise RfError(f"no L-match from {rs} ohm to {z_load} ohm with Q {q}")
    roots = [(-a1 + s * math.sqrt(disc)) / (2 * a2) for s in (1, -1)]
    ok = []
    for x in roots:
        G, B = g + x / q, b - x
        if x > 0 and B < 0 and G > 0:
            ok.append((G, x, B))
    if not ok:
        raise RfError(f"no series-C / shunt-L match from {rs} ohm to {z_load} ohm with Q {q}")
    G, x, B = min(ok)
    w = 2 * math.pi * f
    l = 1 / (w * x)
    c = G / (w * rs * -B)
    return l, c, 1 / (2 * math.sqrt(G * rs))


def source_dbm(v_peak, gain, rs=50.0):
    """Available power (dBm) of a source of resistance rs that puts v_peak
    (V) on a load whose voltage is `gain` per volt of EMF."""
    v_peak = _positive(v_peak, "load amplitude")
    gain = _positive(abs(_finite(gain, "gain")), "gain")
    rs = _positive(rs, "source resistance")
    emf = v_peak / gain
    return 10 * math.log10(emf * emf / (8 * rs) / 1e-3)


def db20(x):
    """20 log10 of a positive magnitude."""
    return 20 * math.log10(_positive(x, "magnitude"))


def s11_db(v_in):
    """Return loss of the match's input (dB, negative) from its voltage per
    volt of EMF behind the source resistance: S11 = 2 v_in - 1."""
    v_in = _finite(v_in, "input voltage")
    g = abs(2 * v_in - 1)
    if g == 0:
        return -math.inf
    return 20 * math.log10(g)


def printed(text, name):
    """The number a deck printed once as 'name = number' in text (a log).
    Raises RfError on no such line, more than one, or a value that is not a
    finite number (ngspice prints an empty value for a missing variable)."""
    found = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.M)
    if len(found) != 1:
        raise RfError(f"{len(found)} lines '{name} = ...', not one")
    try:
        v = float(found[0])
    except ValueError as e:
        raise RfError(f"{name}: {found[0]!r} is not a number") from e
    if not math.isfinite(v):
        raise RfError(f"{name}: not finite")
    return v


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
       "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number with its scale suffix: '0.6u' -> 6e-7, '40m' -> 0.04,
    '8f' -> 8e-15, '2meg' -> 2e6; letters after a scale letter (a unit:
    '10pF') are ignored as SPICE does. Stricter than SPICE: letters that do
    not start with a scale ('5V') raise RfError, as does anything else."""
    m_ = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*", str(text))
    if not m_:
        raise RfError(f"{text!r} is not a SPICE number")
    x = float(m_.group(1))
    suf = m_.group(2).lower()
    if suf.startswith("meg"):
        return x * 1e6
    if suf and suf[0] in _SI:
        return x * _SI[suf[0]]
    if suf:
        raise RfError(f"{text!r}: unknown scale {suf!r}")
    return x


def deck_params(text, names):
    """Values of plain-number .param assignments in a deck's text: {name:
    value} for each of names, which must each be assigned exactly once
    (case-insensitive). Raises RfError otherwise."""
    found = {}
    for ln in text.splitlines():
        if not ln.lower().startswith(".param"):
            continue
        for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", ln[len(".param"):]):
            k = k.lower()
            if k in found:
                raise RfError(f".param {k} assigned twice")
            found[k] = v
    out = {}
    for n in names:
        if n.lower() not in found:
            raise RfError(f"no .param {n}")
        out[n] = spice_number(found[n.lower()])
    return out


def main(argv=None):
    """python3 -m pondwake.rf ZRE ZIM: the match for Z_in = ZRE + j ZIM at 868
    MHz from 50 ohm with Q 20 (how benches/rf.sp's sizes were found)."""
    import sys

    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        raise SystemExit("usage: python3 -m pondwake.rf ZRE_OHM ZIM_OHM")
    z = complex(float(args[0]), float(args[1]))
    l, c, gain = lmatch(z, 868e6)
    forms = impedance_forms(z, 868e6)
    print(f"Z_in = {z.real:.4g} {z.imag:+.6g}j ohm: {forms['r_par'] / 1e3:.4g} kohm || {forms['c_par'] * 1e15:.4g} fF")
    print(f"L = {l * 1e9:.4g} nH, C = {c * 1e15:.4g} fF, gain {gain:.4g} V/V of EMF at the match")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

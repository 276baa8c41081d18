"""The macro in test mode, as at wafer probe: shared by the drift and trim
command benches.

Two decks a run. The power-up: the whole macro from a real power-up (VDD
0 -> vdd in 10 us, uic), TEST = 1, the threshold codes on their pins, the
tester reading VREF at ATB0 through its 10 Gohm input and holding ATB1 at that
reading through a 1 kohm source, to TS = 158 ms (the power-on reset releases
within ~110 ms at every corner; the deck prints its release time, and a
release later than TS fails the run); every node's voltage there becomes the
.ic of the sweep deck (frame.ic_text: XDUT's nodes and the nets at its pins).
The sweep: the same macro at VDD = vdd, whose operating point holds each node
at that state (.ic without uic), then the tester forcing TRIG from ATB1,
relative to the ATB0 reading, in slow up and down sweeps (4 mV/ms): 0 -> +40
mV (10 ms), -> -40 mV (20 ms), -> 0 (10 ms), from T1 = 160 ms of the
power-up's time on (2 ms into the sweep deck). The upward trip point is where
DOUT rises on the up sweep, the downward one where it falls on the down
sweep: hi = trip_up - VREF, lo = VREF - trip_dn. The threshold codes are
driven by PWL sources (CMOS levels, 1 us edges), so a deck can step through
codes after the sweeps ("code steps"): each step holds 1 ms and the deck
prints VH - VREF and VREF - VL at its end.

Each simulation includes $SIGNOFF_HEADER (its .temp replaced when a
temperature is given) and $SIGNOFF_NETLIST (the command bench's cells: every
block of the macro, the drawn ones extracted), and runs in the current folder.
A simulation that fails, or that finds no trip point, is tried with the next
integration method and time step (METHODS: backward Euler first, which passes
the power-up's release where trap stops at the bias core gate; 2 us steps
last, which passed a DOUT edge at tt, 70 C where every method stopped at 10
us; failures.md): the power-up with the backward-Euler ones, the sweep with
each, from the one power-up state (a try of the sweep no longer runs the
160 ms power-up again). When every try fails the caller is told (no figure is
ever made up). The run-mode rest (rest()) is one 250 ms power-up deck, tried
likewise. Solver: KLU (with the extracted core the default sparse solver's
factorisation was ~20x slower in the trim bench's deck).
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame  # noqa: E402  (the power-up state: last_point, ic_text)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
METHODS = (("method=gear maxord=1", "10u"), ("method=trap", "10u"),
           ("method=gear maxord=1", "2u"), ("method=trap", "2u"))
T1, T2, T3, T4 = 160e-3, 170e-3, 190e-3, 200e-3
STEP_HOLD = 1e-3
# the power-up's state, 2 ms before the sweeps start
TS = 158e-3

POWERUP_DECK = """* test-mode power-up: {title}
{header}
.include {netlist}
.include {root}/cells/pondwake.spice
.option klu {method} reltol=1e-4
Vdd VDD 0 PWL(0 0 10u {{vdd}})
Vtest TEST 0 PWL(0 0 10u {{vdd}})
{pinsrc}
XDUT VDD 0 RFIN DOUT PTH3 PTH2 PTH1 PTH0 PTL3 PTL2 PTL1 PTL0 TEST ATB0 ATB1 pondwake
CL DOUT 0 200f
Rs RFIN 0 50
* the tester: 10 Gohm read-out at ATB0, ATB1 held at its reading
Rt ATB0 0 10G
Bforce ATB1F 0 V = v(ATB0)
Rforce ATB1F ATB1 1k
.control
set num_threads=1
save all
tran {tstep} {ts} uic
meas tran tpor when v(xdut.porb)=0.6 rise=1
echo "POWERUP tpor = $&tpor"
set filetype=binary
write {raw}
.endc
.end
"""

SWEEP_DECK = """* test-mode sweep: {title}
{header}
.include {netlist}
.include {root}/cells/pondwake.spice
* every node at the power-up's state (written from {raw})
.include {ic}
.option klu {method} reltol=1e-4
Vdd VDD 0 {{vdd}}
Vtest TEST 0 {{vdd}}
{pinsrc}
XDUT VDD 0 RFIN DOUT PTH3 PTH2 PTH1 PTH0 PTL3 PTL2 PTL1 PTL0 TEST ATB0 ATB1 pondwake
CL DOUT 0 200f
Rs RFIN 0 50
* the tester: 10 Gohm read-out at ATB0, a forcing source at ATB1 relative to it
Rt ATB0 0 10G
Vramp RAMP 0 PWL(0 0 {t1} 0 {t2} 0.04 {t3} -0.04 {t4} 0)
Bforce ATB1F 0 V = v(ATB0) + v(RAMP)
Rforce ATB1F ATB1 1k
.control
set num_threads=1
save v(dout) v(atb0) v(atb1) v(xdut.vh) v(xdut.vref) v(xdut.vl)
tran {tstep} {tend}
meas tran tup when v(dout)=0.6 rise=1 from={t1}
meas tran tdn when v(dout)=0.6 fall=1 from={t2}
meas tran vup find v(atb1) at=tup
meas tran rup find v(atb0) at=tup
meas tran vdn find v(atb1) at=tdn
meas tran rdn find v(atb0) at=tdn
let hi = 1000 * (vup - rup)
let lo = 1000 * (rdn - vdn)
echo "RESULT hi = $&hi lo = $&lo"
{stepmeas}
.endc
.end
"""


REST_DECK = """* run-mode rest of TRIG: {title}
{header}
.include {netlist}
.include {root}/cells/pondwake.spice
.option klu {method} reltol=1e-4
Vdd VDD 0 PWL(0 0 10u {{vdd}})
XDUT VDD 0 RFIN DOUT VDD 0 0 0 VDD 0 0 0 0 ATB0 ATB1 pondwake
CL DOUT 0 200f
CA0 ATB0 0 5f
CA1 ATB1 0 5f
Rs RFIN 0 50
.control
set num_threads=1
save v(xdut.trig) v(xdut.vref) v(xdut.porb)
tran {tstep} {tend} uic
meas tran tpor when v(xdut.porb)=0.6 rise=1
let vtr = v(xdut.trig) - v(xdut.vref)
meas tran trest avg vtr from={tavg} to={tend}
let tr = 1000 * trest
echo "REST trig_vref = $&tr tpor = $&tpor"
.endc
.end
"""
REST_END = 250e-3


def header(temp=None):
    """$SIGNOFF_HEADER's text, with its .temp replaced when temp is given."""
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        lines = f.read().splitlines()
    if temp is None:
        return "\n".join(lines)
    return "\n".join([ln for ln in lines if not ln.lower().startswith(".temp")] + [f".temp {temp}"])


def bits(code):
    """The four pins of a code, TH3/TL3 first."""
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} is outside 0..15")
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]


def pin_sources(th, tl, steps=(), t0=0.0):
    """PWL sources of the eight code pins: (th, tl) during the sweeps, then
    each (th, tl) of steps for STEP_HOLD after T4. Times are the power-up's
    less t0: with t0 = 0 the pins rise with VDD (the power-up deck), with
    t0 > 0 they start at their levels (the sweep deck, from the state at t0)."""
    seq = [(th, tl)] + list(steps)
    out = []
    for side, k in (("TH", 0), ("TL", 1)):
        per_state = [bits(s[k]) for s in seq]
        for b in range(4):
            pts = [f"0 0 10u {{vdd*{per_state[0][b]}}}" if t0 == 0 else f"0 {{vdd*{per_state[0][b]}}}"]
            for j in range(1, len(seq)):
                t = T4 + (j - 1) * STEP_HOLD - t0
                pts.append(f"{t:.6g} {{vdd*{per_state[j - 1][b]}}} {t + 1e-6:.6g} {{vdd*{per_state[j][b]}}}")
            out.append(f"V{side}{3 - b} P{side}{3 - b} 0 PWL({' '.join(pts)})")
    return "\n".join(out)


def step_measures(n, t0=0.0):
    """Control lines that print VH - VREF and VREF - VL at the end of each
    code step (times the power-up's less t0)."""
    out = []
    for j in range(n):
        t = T4 + (j + 1) * STEP_HOLD - 10e-6 - t0
        out += [f"meas tran sh{j} find v(xdut.vh) at={t:.6g}",
                f"meas tran sr{j} find v(xdut.vref) at={t:.6g}",
                f"meas tran sl{j} find v(xdut.vl) at={t:.6g}",
                f"let dh{j} = 1000 * (sh{j} - sr{j})",
                f"let dl{j} = 1000 * (sr{j} - sl{j})",
                f'echo "STEP {j} vh_vref = $&dh{j} vref_vl = $&dl{j}"']
    return "\n".join(out)


def powerup_deck(name, th, tl, temp, method, tstep, raw):
    return POWERUP_DECK.format(title=f"{name} TH={th} TL={tl}", header=header(temp),
                               netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, method=method,
                               tstep=tstep, pinsrc=pin_sources(th, tl), ts=f"{TS:.6g}", raw=raw)


def sweep_deck(name, th, tl, temp, method, tstep, steps, ic, raw):
    tend = T4 + len(steps) * STEP_HOLD - TS
    return SWEEP_DECK.format(title=f"{name} TH={th} TL={tl}", header=header(temp),
                             netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, method=method,
                             tstep=tstep, pinsrc=pin_sources(th, tl, steps, t0=TS), ic=ic, raw=raw,
                             t1=f"{T1 - TS:.6g}", t2=f"{T2 - TS:.6g}", t3=f"{T3 - TS:.6g}",
                             t4=f"{T4 - TS:.6g}", tend=f"{tend:.6g}",
                             stepmeas=step_measures(len(steps), t0=TS))


def ngspice(nm, deck):
    with open(nm + ".sp", "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", nm + ".sp"], capture_output=True, text=True, timeout=1800)
    with open(nm + ".log", "w") as f:
        f.write(r.stdout + r.stderr)
    return r


def powerup(name, th, tl, temp, log):
    """The test-mode power-up to TS with the backward-Euler methods; writes
    NAME_pu.ic and returns the release time (s)."""
    for k, (method, tstep) in enumerate(m for m in METHODS if "gear" in m[0]):
        nm = f"{name}_pu" if k == 0 else f"{name}_pu_try{k + 1}"
        raw = nm + ".raw"
        r = ngspice(nm, powerup_deck(name, th, tl, temp, method, tstep, raw))
        m = re.search(r"POWERUP tpor = (\S+)", r.stdout)
        if r.returncode == 0 and m and frame.FALLBACK not in r.stdout and os.path.exists(raw):
            try:
                tpor = float(m.group(1))
                with open(raw, "rb") as f:
                    t_state, state = frame.last_point(f.read())
                ic, _ = frame.ic_text(state)
            except ValueError as e:
                raise RuntimeError(f"{nm}: the power-up gave no state: {e}") from None
            os.remove(raw)  # the whole power-up's waveforms; the .ic keeps what is used
            if not tpor < TS or abs(t_state - TS) > 1e-9:
                raise RuntimeError(f"{nm}: power-on reset released at {tpor * 1e3:.1f} ms, "
                                   f"state at {t_state * 1e3:.3f} ms: not released before {TS * 1e3:.0f} ms")
            with open(f"{name}_pu.ic", "w") as f:
                f.write(f"* written by benches/testmode.py from {raw}: the macro's nodes at "
                        f"{TS * 1e3:.0f} ms\n" + ic)
            return tpor
        log(f"  {nm}: no power-up state with {method}, {tstep} steps (see {nm}.log)")
    raise RuntimeError(f"{name}: every backward-Euler power-up failed")


def run(name, th, tl, temp=None, steps=(), log=print):
    """Simulate one test-mode run: its power-up once, then the sweeps from
    its state. Returns (hi, lo, tpor, [(vh_vref, vref_vl) per step]).

    Raises RuntimeError when the power-up or every integration method of the
    sweep fails."""
    tpor = powerup(name, th, tl, temp, log)
    for k, (method, tstep) in enumerate(METHODS):
        nm = name if k == 0 else f"{name}_try{k + 1}"
        r = ngspice(nm, sweep_deck(name, th, tl, temp, method, tstep, steps, f"{name}_pu.ic",
                                   f"{name}_pu.raw"))
        if frame.FALLBACK in r.stdout:
            raise RuntimeError(f"{nm}: the sweep's operating point fell back to the transient op")
        m = re.search(r"RESULT hi = (\S+) lo = (\S+)$", r.stdout, re.M)
        st = re.findall(r"STEP (\d+) vh_vref = (\S+) vref_vl = (\S+)", r.stdout)
        if r.returncode == 0 and m and len(st) == len(steps):
            try:
                hi, lo = (float(x) for x in m.groups())
            except ValueError:
                hi = lo = float("nan")
            if hi == hi and lo == lo:
                return hi, lo, tpor, [(float(a), float(b)) for _, a, b in st]
        log(f"  {nm}: no result with {method}, {tstep} steps (see {nm}.log)")
    raise RuntimeError(f"{name}: every integration method failed or found no trip point")


def rest(name, temp=None, log=print):
    """TRIG - VREF (mV) at rest in run mode (TEST = 0, nominal codes, no
    carrier), averaged over the last 10 ms of a 250 ms power-up transient
    (>= 5 time constants of TRIG's restore). Raises RuntimeError when every
    integration method fails."""
    for k, (method, tstep) in enumerate(METHODS):
        deck = REST_DECK.format(title=name, header=header(temp), netlist=os.environ["SIGNOFF_NETLIST"],
                                root=ROOT, method=method, tstep=tstep,
                                tend=f"{REST_END:.6g}", tavg=f"{REST_END - 10e-3:.6g}")
        nm = name if k == 0 else f"{name}_try{k + 1}"
        with open(nm + ".sp", "w") as f:
            f.write(deck)
        r = subprocess.run(["ngspice", "-b", nm + ".sp"], capture_output=True, text=True, timeout=1800)
        with open(nm + ".log", "w") as f:
            f.write(r.stdout + r.stderr)
        m = re.search(r"REST trig_vref = (\S+) tpor = (\S+)", r.stdout)
        if r.returncode == 0 and m:
            return float(m.group(1))
        log(f"  {nm}: no result with {method}, {tstep} steps (see {nm}.log)")
    raise RuntimeError(f"{name}: every integration method failed")

"""drift (command bench): trip-point drift from 0 to 70 C, codes trimmed at 27 C.

At the corner's process and supply, with the macro in test mode (TEST = 1) as
at wafer probe: the tester reads VREF at ATB0 (10 Gohm input) and forces TRIG
through ATB1, relative to that reading, in slow up and down sweeps (4 mV/ms).
The upward trip point is where DOUT rises on the up sweep, the downward one
where it falls on the down sweep; hi = trip_up - VREF, lo = VREF - trip_dn.
1. At 27 C: the codes are searched from the nominal 8 (each side alone: TH
   sets hi, TL sets lo), by the measured step per code, until the best code
   (closest to 20 mV) is bracketed by measured neighbours.
2. With those codes, hi and lo at 0 C and 70 C; prints hi_mv = |hi(70) -
   hi(0)| and lo_mv likewise, and the trimmed figures at 27 C beside them.
Each simulation includes $SIGNOFF_HEADER (its .temp replaced),
$SIGNOFF_NETLIST (the trigger) and the other cells; runs in $SIGNOFF_DIR; a failed simulation or an unfound trip point exits non-zero.
"""
import os
import re
import subprocess
import sys

TARGET_MV = 20.0
METHODS = ("method=trap", "method=gear", "method=gear maxord=1")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# $SIGNOFF_NETLIST holds the bench's cell (trig); the other leaf blocks come
# from the project's cells, as the decks of the other benches get them
OTHERS = "\n".join(f".include {ROOT}/cells/{c}.spice"
                    for c in ("bias", "ladder", "det", "ota", "testmux"))

DECK = """* drift sweep: TH={th} TL={tl} at {temp} C
{header}
.include {netlist}
{others}
.include {root}/cells/pondwake.spice
.option method=trap reltol=1e-4
Vdd VDD 0 PWL(0 0 10u {{vdd}})
Vtest TEST 0 PWL(0 0 10u {{vdd}})
XDUT VDD 0 RFIN DOUT {pins} TEST ATB0 ATB1 pondwake
CL DOUT 0 200f
Rs RFIN 0 50
* the tester: 10 Gohm read-out at ATB0, a forcing source at ATB1 relative to it
Rt ATB0 0 10G
Vramp RAMP 0 PWL(0 0 {t1} 0 {t2} 0.04 {t3} -0.04 {t4} 0)
Bforce ATB1F 0 V = v(ATB0) + v(RAMP)
Rforce ATB1F ATB1 1k
.control
set num_threads=1
save v(dout) v(atb0) v(atb1) v(xdut.porb) v(vdd)
tran 10u {t4} uic
meas tran tpor when v(xdut.porb)=0.6 rise=1
meas tran tup when v(dout)=0.6 rise=1 from={t1}
meas tran tdn when v(dout)=0.6 fall=1 from={t2}
meas tran vup find v(atb1) at=tup
meas tran rup find v(atb0) at=tup
meas tran vdn find v(atb1) at=tdn
meas tran rdn find v(atb0) at=tdn
let hi = 1000 * (vup - rup)
let lo = 1000 * (rdn - vdn)
echo "RESULT hi = $&hi lo = $&lo tpor = $&tpor"
.endc
.end
"""


def header_at(temp):
    with open(os.environ["SIGNOFF_HEADER"]) as f:
        lines = [ln for ln in f.read().splitlines() if not ln.lower().startswith(".temp")]
    return "\n".join(lines + [f".temp {temp}"])


def pins(th, tl):
    bits = [(th >> k) & 1 for k in (3, 2, 1, 0)] + [(tl >> k) & 1 for k in (3, 2, 1, 0)]
    return " ".join("VDD" if b else "0" for b in bits)


def measure(th, tl, temp, n=[0]):
    n[0] += 1
    # PORB releases within ~10 ms at every corner (checked: tpor is printed);
    # sweep after 15 ms: 0 -> +40 mV (10 ms), -> -40 mV (20 ms), -> 0 (10 ms)
    t1, t2, t3, t4 = 15e-3, 25e-3, 45e-3, 55e-3
    deck = DECK.format(th=th, tl=tl, temp=temp, header=header_at(temp),
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, others=OTHERS,
                       pins=pins(th, tl), t1=t1, t2=t2, t3=t3, t4=t4)
    name = f"drift_{n[0]:02d}_th{th}_tl{tl}_{temp}C"
    # integration methods tried in turn: the solver sometimes stalls at the
    # bias core on an output edge ("timestep too small"), and a stall in one
    # method has not recurred in another at the same point
    for k, method in enumerate(METHODS):
        nm = name if k == 0 else f"{name}_{method.split()[0].split('=')[1]}{k}"
        with open(nm + ".sp", "w") as f:
            f.write(deck.replace(".option method=trap reltol=1e-4", f".option {method} reltol=1e-4"))
        r = subprocess.run(["ngspice", "-b", nm + ".sp"], capture_output=True, text=True,
                           timeout=1200)
        with open(nm + ".log", "w") as f:
            f.write(r.stdout + r.stderr)
        m = re.search(r"RESULT hi = (\S+) lo = (\S+) tpor = (\S+)", r.stdout)
        if r.returncode == 0 and m:
            break
        print(f"  {nm}: no result with {method} (see {nm}.log)")
    else:
        sys.exit(f"drift: simulation {name} failed or found no trip point with every method")
    hi, lo, tpor = (float(x) for x in m.groups())
    if tpor >= t1 - 2e-3:
        sys.exit(f"drift: {name}: power-on reset released at {tpor * 1e3:.1f} ms, too late")
    print(f"  TH={th:2d} TL={tl:2d} {temp:3d} C: hi {hi:6.2f} mV, lo {lo:6.2f} mV")
    return hi, lo


def search(side, first, ask):
    """Best code for one side: ask(code) -> trip (mV). Returns (code, trip)."""
    seen = {first: ask(first)}
    code = first
    for _ in range(6):
        # step per code from the two nearest measured codes, else 1.5 mV
        ks = sorted(seen)
        step = 1.5
        if len(ks) >= 2:
            step = (seen[ks[-1]] - seen[ks[0]]) / (ks[-1] - ks[0])
            if step <= 0:
                sys.exit(f"drift: {side} does not rise with its code")
        best = min(seen, key=lambda c: (abs(seen[c] - TARGET_MV), c))
        want = min(15, max(0, best + round((TARGET_MV - seen[best]) / step)))
        nbrs = [c for c in (best - 1, best + 1) if 0 <= c <= 15]
        todo = [c for c in [want] + nbrs if c not in seen]
        if not todo:
            return best, seen[best]
        code = todo[0]
        seen[code] = ask(code)
    best = min(seen, key=lambda c: (abs(seen[c] - TARGET_MV), c))
    return best, seen[best]


def main():
    os.chdir(os.environ["SIGNOFF_DIR"])
    print("drift: code search at 27 C, corner", os.environ.get("SIGNOFF_CORNER", "?"))
    cache = {}

    def run(th, tl, temp):
        k = (th, tl, temp)
        if k not in cache:
            cache[k] = measure(th, tl, temp)
        return cache[k]

    th, hi27 = search("hi", 8, lambda c: run(c, 8, 27)[0])
    tl, lo27 = search("lo", 8, lambda c: run(th, c, 27)[1])
    hi27, lo27 = run(th, tl, 27)
    hi0, lo0 = run(th, tl, 0)
    hi70, lo70 = run(th, tl, 70)
    print(f"code_th = {th}")
    print(f"code_tl = {tl}")
    print(f"hi27_mv = {hi27:.3f}")
    print(f"lo27_mv = {lo27:.3f}")
    print(f"hi_mv = {abs(hi70 - hi0):.3f}")
    print(f"lo_mv = {abs(lo70 - lo0):.3f}")


if __name__ == "__main__":
    main()

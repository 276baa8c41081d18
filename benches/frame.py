"""frame (command bench runner): the receiver's carrier-frame decks (link,
step, tail) as command benches. Each frame goes on from the state of a real
power-up, and a frame that ngspice stops with its solver stall is run again
with shorter steps.

Usage (signoff runs it once for each corner and parameter set):
    python3 benches/frame.py link|step|tail

1. The fixture (benches/rfscale.sp, in the run folder): the rfscale fixture
   at 868 MHz and at the frame's carrier. It prints the fixture's figures and
   the carrier amplitude (frame_amp_v, frame_rfv_v).
2. The power-up (benches/powerup.sp), shared: the whole macro powered up
   from 0 V in backward Euler, stopped 1.5 ms after the power-on reset's
   release. It prints the release time (t_por_ms) and writes every node's
   waveform (powerup_state.raw). This file turns the macro's nodes at the
   last point (XDUT and the nets at its pins, VDD excepted, which its source
   holds) into powerup.ic, one .ic line a node, and deletes the raw file
   (~0.3 GB). Nothing in the power-up depends on the frame (no carrier, no
   rf_mv): its result depends only on its deck, the corner's header and the
   netlist. So it runs once for each distinct set of those within a sign-off
   run, in a folder beside the bench folders (_powerup/KEY, KEY a hash of
   the three texts less their comment lines and the header's frame
   parameters, see powerup_key), under a file lock: the first frame bench
   that needs it runs it, the others at the same corner wait for it and
   take its .ic (their run folders get copies of powerup.ic and
   powerup.log). A failed power-up is recorded there and fails each frame
   that needs it. Before, every frame bench and corner ran the same
   power-up again (12 in a sign-off run, 6 to 14 minutes each; 3 now).
3. The frame (benches/NAME.sp): the same macro at VDD = vdd, whose operating
   point holds every node at its powered-up voltage (.ic without uic: the
   devices' own internal nodes are solved at that state), then the carrier
   frame in trap. A frame whose operating point falls back to ngspice's
   transient op stops the bench.

Why the retries: the kit's PSP 103 and r3_cmc Verilog-A models have no
voltage limiting, and ngspice restarts an OSDI device from its last Newton
iterate after a rejected step, so one iterate that lands on NaN at a
regenerative event (the trigger's Schmitt trigger flipping in ~1 ns inside a
step of up to 1 us) stops the whole frame with "timestep too small"
(doc/failures.md, solver-stall-nan). Where the stall comes depends on the
exact step sequence, not on the circuit's state: the same frame with other
maximum steps runs through (make stall; runs/stall.md). A deck bench is
voided by the first stall; here the frame is run again with its maximum step
scaled by 0.8, then 0.6, and the first attempt that runs through gives the
figures. Every attempt's deck and log stay in the run folder (NAME_tryN.sp,
.log) and its outcome is printed; an attempt that stopped gives no figure,
and when all three stop the bench exits non-zero.

The decks are plain ngspice decks as signoff would run them:
$SIGNOFF_HEADER (models, corner, options, vdd) and $SIGNOFF_NETLIST (the
cells, the drawn ones extracted) before the deck's include of the top wiring
cells/pondwake.spice, the bench's parameters (rf_mv from SIGNOFF_RF_MV, and
for the frame frame_amp, frame_rfv and carrier_hz) as .param lines, $ROOT as
the project's root, $CARRIER_HZ in the fixture deck as the frame's carrier.
Only the frame's tran line (the deck's last, written with its maximum step)
changes between attempts. After the frame, the bench's post script
(benches/NAME_post.py, where there is one) reads the files the deck wrote in
the run folder, as a deck bench's post would.
"""
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import struct
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

POWERUP = "benches/powerup.sp"
FIXTURE = "benches/rfscale.sp"
# the shared power-ups' folder, beside the bench folders of the sign-off run
SHARED = "_powerup"
# carrier_hz: the frame's carrier, at which the fixture measures the
# rectified current too (tail: 200 kHz, see benches/tail.sp)
BENCHES = {
    "link": {"deck": "benches/link.sp", "post": "benches/link_post.py", "params": ["rf_mv"],
             "carrier_hz": 2e6},
    "step": {"deck": "benches/step.sp", "post": None, "params": ["rf_mv"], "carrier_hz": 2e6},
    "tail": {"deck": "benches/tail.sp", "post": "benches/tail_post.py", "params": ["rf_mv"],
             "carrier_hz": 200e3},
}
# the frame's maximum step is scaled by these factors, one attempt each
SCALES = (1.0, 0.8, 0.6)
STALL = "Timestep too small"
FALLBACK = "Transient op started"
# the frame goes on from its operating point: no uic
FRAME_TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+0\s+)(\S+)\s*$")
CELL_INCLUDE = re.compile(r"^\.include\s+\$ROOT/cells/pondwake\.spice\s*$")
SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# the macro's nodes that the frame's .ic holds: XDUT's own and the nets at its
# pins that no ideal source drives (VDD and the code pins are sources' nodes)
PIN_NETS = ("dout", "rfin", "atb0", "atb1")
# what the fixture and the power-up decks must print
FIXTURE_FIGURES = ("frame_amp_v", "frame_rfv_v")
POWERUP_FIGURES = ("t_por_ms",)
# the release must come within the power-up's 250 ms run
POR_MAX_MS = 250.0
# the power-up's state lies at most one 10 us step (and the release's
# interpolation) past 1.5 ms after the release
STATE_SLACK_MS = 0.02


def parse_step(text):
    """A SPICE time like '1u' or '2.5e-7' in seconds; anything else raises."""
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a time: {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


def frame_line(lines):
    """Index of the frame's tran line: the last tran of the deck, which must
    be written 'tran TSTEP TSTOP 0 TMAX' (no uic: the frame starts from its
    operating point)."""
    idx = [i for i, ln in enumerate(lines) if ln.strip().startswith("tran ")]
    if not idx:
        raise ValueError("the deck has no tran line")
    i = idx[-1]
    if not FRAME_TRAN.match(lines[i].strip()):
        raise ValueError(f"the frame's tran line is not 'tran TSTEP TSTOP 0 TMAX': {lines[i].strip()!r}")
    return i


def place(lines, header, netlist, params):
    """Header, parameters and netlist before the deck's one include of the top
    wiring (in place)."""
    cell = [i for i, ln in enumerate(lines) if CELL_INCLUDE.match(ln.strip())]
    if len(cell) != 1:
        raise ValueError("the deck must include $ROOT/cells/pondwake.spice once")
    head = ([f".include {header}"] + [f".param {k}={v}" for k, v in params.items()]
            + [f".include {netlist}", lines[cell[0]].strip()])
    lines[cell[0]:cell[0] + 1] = head


def build(deck_text, header, netlist, params, scale, root=ROOT):
    """The frame attempt's deck text: header, parameters and netlist before
    the deck's include of the top wiring, $ROOT resolved, the frame's maximum
    step scaled."""
    lines = deck_text.splitlines()
    if not lines:
        raise ValueError("empty deck")
    i = frame_line(lines)
    m = FRAME_TRAN.match(lines[i].strip())
    tmax = parse_step(m.group(2)) * scale
    lines[i] = f"{m.group(1)}{tmax:.4g}"
    place(lines, header, netlist, params)
    return "\n".join(lines).replace("$ROOT", root) + "\n", tmax


def build_fixture(deck_text, header, netlist, params, carrier_hz, root=ROOT):
    """The fixture deck's text: as build() places header, parameters and
    netlist, $ROOT resolved and $CARRIER_HZ written as the frame's carrier."""
    lines = deck_text.splitlines()
    if not lines:
        raise ValueError("empty deck")
    if not any("$CARRIER_HZ" in ln for ln in lines):
        raise ValueError("the fixture deck does not take $CARRIER_HZ")
    if not carrier_hz > 0:
        raise ValueError(f"not a carrier: {carrier_hz!r}")
    place(lines, header, netlist, params)
    text = "\n".join(lines).replace("$ROOT", root).replace("$CARRIER_HZ", f"{carrier_hz:.6g}")
    return text + "\n"


def build_powerup(deck_text, header, netlist, root=ROOT):
    """The power-up deck's text: header and netlist placed as build() places
    them, with no frame parameter, $ROOT resolved. A deck that takes a
    carrier or rf_mv raises: its state is shared by frames that differ in
    those."""
    lines = deck_text.splitlines()
    if not lines:
        raise ValueError("empty deck")
    text = "\n".join(ln for ln in lines if not ln.lstrip().startswith("*"))
    if "$CARRIER_HZ" in text or re.search(r"\brf_mv\b", text):
        raise ValueError("the power-up deck takes a frame's carrier or rf_mv")
    place(lines, header, netlist, {})
    return "\n".join(lines).replace("$ROOT", root) + "\n"


def powerup_key(deck_text, header_text, netlist_text, frame_params):
    """The hash that names a shared power-up: of the power-up deck, the
    header and the netlist, each less its comment lines (signoff's first
    lines name the bench and its parameters), and the header less its .param
    lines of the frame's own parameters (frame_params, such as rf_mv), which
    the power-up deck does not use (build_powerup refuses one that does)."""
    drop = re.compile(r"^\s*\.param\s+(" + "|".join(map(re.escape, frame_params)) + r")\s*=",
                      re.I) if frame_params else None
    h = hashlib.sha256()
    for part, text in (("deck", deck_text), ("header", header_text), ("netlist", netlist_text)):
        keep = [ln.rstrip() for ln in text.splitlines()
                if ln.strip() and not ln.lstrip().startswith("*")
                and not (part == "header" and drop and drop.match(ln))]
        h.update(f"--- {part} {len(keep)}\n".encode())
        h.update("\n".join(keep).encode())
    return h.hexdigest()


def read_figures(log, names):
    """The 'name = number' lines the deck printed, for each of names; a
    missing, repeated or unreadable one raises."""
    out = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(hits) != 1:
            raise ValueError(f"the power-up printed {name} {len(hits)} times")
        try:
            out[name] = float(hits[0])
        except ValueError:
            raise ValueError(f"the power-up's {name} is not a number: {hits[0]!r}") from None
        if out[name] != out[name]:
            raise ValueError(f"the power-up's {name} is not a number: {hits[0]!r}")
    return out


def last_point(raw):
    """The time and the node voltages at the last point of a raw file written
    by ngspice's 'write' (binary or ascii, real): (t, {name: volts}) for every
    variable of type voltage. A file that is not such a raw file, or is cut
    short, raises."""
    if isinstance(raw, str):
        raw = raw.encode()
    cut = [(raw.find(k), k) for k in (b"Binary:\n", b"Values:\n")]
    cut = [(i, k) for i, k in cut if i >= 0]
    if not cut:
        raise ValueError("not a raw file: no Binary: or Values: section")
    i, key = min(cut)
    try:
        head = raw[:i].decode().splitlines()
        nvar = int(next(ln for ln in head if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in head if ln.startswith("No. Points:")).split(":")[1])
        flags = next(ln for ln in head if ln.startswith("Flags:")).split(":")[1].split()
        iv = head.index("Variables:")
    except (StopIteration, ValueError, IndexError, UnicodeDecodeError):
        raise ValueError("not a raw file: its header is unreadable") from None
    if "real" not in flags:
        raise ValueError(f"the raw file is not real: {flags}")
    names = []
    for ln in head[iv + 1:]:
        f = ln.split()
        if len(f) < 3 or f[0] != str(len(names)):
            raise ValueError(f"unreadable variable line: {ln!r}")
        names.append((f[1], f[2]))
    if len(names) != nvar:
        raise ValueError(f"the raw file names {len(names)} variables, not {nvar}")
    if npts < 1 or names[0][0] != "time":
        raise ValueError("the raw file holds no transient point")
    body = raw[i + len(key):]
    if key == b"Binary:\n":
        if len(body) != 8 * npts * nvar:
            raise ValueError(f"the raw file is cut short: {len(body)} bytes for {npts} points of {nvar}")
        last = list(struct.unpack(f"<{nvar}d", body[-8 * nvar:]))
    else:
        nums = body.decode().split()
        if len(nums) != npts * (nvar + 1):
            raise ValueError(f"the raw file is cut short: {len(nums)} numbers for {npts} points of {nvar}")
        if nums[-(nvar + 1)] != str(npts - 1):
            raise ValueError("the raw file's last point is not numbered as its last")
        try:
            last = [float(x) for x in nums[-nvar:]]
        except ValueError:
            raise ValueError("the raw file's last point holds a word that is not a number") from None
    out = {}
    for (name, kind), x in zip(names, last):
        if kind == "voltage":
            if not math.isfinite(x):
                raise ValueError(f"{name} is not a number at the last point")
            out[name] = x
    if not math.isfinite(last[0]):
        raise ValueError("the last point's time is not a number")
    return last[0], out


def macro_node(name):
    """The node of v(NODE) when it is one of the macro's (XDUT's own or a net
    at its pins that no ideal source drives), else None."""
    m = re.fullmatch(r"v\(([^()\s]+)\)", name.lower())
    if not m:
        return None
    node = m.group(1)
    if node.startswith("xdut.") or node in PIN_NETS:
        return node
    return None


def ic_text(state):
    """The .ic lines of the macro's nodes in state ({v(NODE): volts}); a state
    without the macro's nodes raises."""
    rows = [(macro_node(k), v) for k, v in state.items()]
    rows = sorted((n, v) for n, v in rows if n)
    if not rows or not any(n.startswith("xdut.") for n, _ in rows):
        raise ValueError("the power-up state holds none of the macro's nodes")
    missing = [p for p in PIN_NETS if p not in {n for n, _ in rows}]
    if missing:
        raise ValueError(f"the power-up state lacks the pin nets {missing}")
    return "".join(f".ic v({n})={v:.12g}\n" for n, v in rows), len(rows)


def stalled_at(log):
    """Time at which ngspice stopped with its stall, or None."""
    if STALL not in log:
        return None
    m = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", log)
    return float(m.group(1)) if m else float("nan")


def run_ngspice(outdir, nm):
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", nm + ".sp"], cwd=outdir, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(outdir, nm + ".log"), "w") as f:
        f.write(r.stdout)
    return r, (time.time() - t0) / 60


class PowerupError(RuntimeError):
    """The power-up (shared or not) gave no state."""


def fixture(b, header, netlist, params, outdir):
    """Runs the fixture deck in the run folder; returns its figures."""
    with open(os.path.join(ROOT, FIXTURE)) as f:
        text = build_fixture(f.read(), header, netlist, params, b["carrier_hz"])
    with open(os.path.join(outdir, "rfscale.sp"), "w") as f:
        f.write(text)
    r, mins = run_ngspice(outdir, "rfscale")
    if r.returncode != 0 or stalled_at(r.stdout) is not None:
        print(r.stdout)
        sys.exit(f"frame.py: the fixture stopped (ngspice exit {r.returncode}); log rfscale.log")
    try:
        figs = read_figures(r.stdout, FIXTURE_FIGURES)
    except ValueError as e:
        print(r.stdout)
        sys.exit(f"frame.py: the fixture gave no carrier amplitude: {e}")
    for ln in r.stdout.splitlines():
        if re.match(r"^(rf_\w+|rfscale|amp2m_mv|frame_\w+)\s*=", ln):
            print(ln)
    print(f"fixture: {mins:.1f} min")
    return figs


def run_powerup(folder, header, netlist):
    """Runs the power-up deck in folder; writes powerup.ic there and returns
    ({t_por_ms, t_state_ms, nodes, minutes}, the log). Raises PowerupError."""
    with open(os.path.join(ROOT, POWERUP)) as f:
        text = build_powerup(f.read(), header, netlist)
    with open(os.path.join(folder, "powerup.sp"), "w") as f:
        f.write(text)
    r, mins = run_ngspice(folder, "powerup")
    if r.returncode != 0 or stalled_at(r.stdout) is not None:
        raise PowerupError(f"the power-up stopped (ngspice exit {r.returncode}); log powerup.log")
    raw = os.path.join(folder, "powerup_state.raw")
    try:
        figs = read_figures(r.stdout, POWERUP_FIGURES)
        if not 0 < figs["t_por_ms"] < POR_MAX_MS:
            raise ValueError(f"the reset's release at {figs['t_por_ms']} ms is outside the power-up")
        with open(raw, "rb") as f:
            t_state, state = last_point(f.read())
        # the state must be the first step 1.5 ms after the release (10 us steps)
        lead_ms = 1000 * t_state - figs["t_por_ms"]
        if not 1.5 - 0.001 <= lead_ms <= 1.5 + STATE_SLACK_MS:
            raise ValueError(f"the state is {lead_ms:.4g} ms after the release, not 1.5 ms")
        ic, n = ic_text(state)
    except (OSError, ValueError) as e:
        raise PowerupError(f"the power-up gave no state: {e}; log powerup.log") from None
    finally:
        # the whole power-up's waveforms (~0.3 GB): powerup.ic keeps what is used
        if os.path.exists(raw):
            os.remove(raw)
    with open(os.path.join(folder, "powerup.ic"), "w") as f:
        f.write("* written by benches/frame.py from powerup_state.raw: the macro's nodes\n"
                "* 1.5 ms after the power-on reset's release\n" + ic)
    return {"t_por_ms": figs["t_por_ms"], "t_state_ms": 1000 * t_state, "nodes": n,
            "minutes": round(mins, 2)}, r.stdout


def shared_powerup(header, netlist, frame_params, outdir, shared_root, run=run_powerup):
    """The power-up for this header and netlist, run once under a lock in
    shared_root/KEY (KEY from powerup_key) and copied into outdir
    (powerup.ic, powerup.log). Returns (figures, folder, ran here). A power-up
    that failed is recorded there (failed.txt) and raises for every frame
    that needs it; so does one that left no record."""
    with open(os.path.join(ROOT, POWERUP)) as f:
        deck = f.read()
    with open(header) as f:
        htext = f.read()
    with open(netlist) as f:
        ntext = f.read()
    key = powerup_key(deck, htext, ntext, frame_params)[:16]
    os.makedirs(shared_root, exist_ok=True)
    folder = os.path.join(shared_root, key)
    done, failed = os.path.join(folder, "powerup.json"), os.path.join(folder, "failed.txt")
    ran = False
    with open(os.path.join(shared_root, key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if os.path.exists(failed):
                with open(failed) as f:
                    raise PowerupError(f"the shared power-up {folder} failed: {f.read().strip()}")
            if not os.path.exists(done):
                os.makedirs(folder, exist_ok=True)
                shutil.copyfile(header, os.path.join(folder, "header.spice"))
                shutil.copyfile(netlist, os.path.join(folder, "cells.spice"))
                try:
                    figs, _ = run(folder, os.path.join(folder, "header.spice"),
                                  os.path.join(folder, "cells.spice"))
                except PowerupError as e:
                    with open(failed, "w") as f:
                        f.write(f"{e} (run for {outdir})\n")
                    raise
                figs["run_for"] = outdir
                with open(done + ".tmp", "w") as f:
                    json.dump(figs, f, indent=1)
                os.replace(done + ".tmp", done)
                ran = True
            with open(done) as f:
                figs = json.load(f)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    for nm in ("powerup.ic", "powerup.log"):
        src = os.path.join(folder, nm)
        if not os.path.exists(src):
            raise PowerupError(f"the shared power-up {folder} has no {nm}")
        shutil.copyfile(src, os.path.join(outdir, nm))
    return figs, folder, ran


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: frame.py {'|'.join(BENCHES)}")
    name = sys.argv[1]
    b = BENCHES[name]
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        outdir = os.environ["SIGNOFF_DIR"]
        params = {k: os.environ[f"SIGNOFF_{k.upper()}"] for k in b["params"]}
    except KeyError as e:
        sys.exit(f"frame.py: {e.args[0]} is not set (run it through signoff)")
    figs = fixture(b, header, netlist, params, outdir)
    shared_root = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(outdir))), SHARED)
    try:
        pu, folder, ran = shared_powerup(header, netlist, b["params"], outdir, shared_root)
    except PowerupError as e:
        sys.exit(f"frame.py: {e}")
    print(f"t_por_ms = {pu['t_por_ms']:.6g}")
    print(f"power-up: release at {pu['t_por_ms']:.4g} ms, state at {pu['t_state_ms']:.4g} ms, "
          f"{pu['nodes']} nodes held, {pu['minutes']:.1f} min; "
          + (f"run here in {folder}" if ran else f"shared: run in {folder} for {pu['run_for']}"))
    fparams = dict(params, frame_amp=f"{figs['frame_amp_v']:.9g}", frame_rfv=f"{figs['frame_rfv_v']:.9g}",
                   carrier_hz=f"{b['carrier_hz']:.6g}")
    with open(os.path.join(ROOT, b["deck"])) as f:
        deck_text = f.read()
    for k, scale in enumerate(SCALES, 1):
        text, tmax = build(deck_text, header, netlist, fparams, scale)
        nm = f"{name}_try{k}"
        with open(os.path.join(outdir, nm + ".sp"), "w") as f:
            f.write(text)
        r, mins = run_ngspice(outdir, nm)
        if FALLBACK in r.stdout:
            print(r.stdout)
            sys.exit(f"frame.py: the frame's operating point fell back to the transient op ({nm}.log)")
        ts = stalled_at(r.stdout)
        if ts is not None:
            print(f"frame attempt {k}: maximum step {tmax:.3g} s, stopped at {ts:.6g} s (solver stall), "
                  f"{mins:.1f} min; log {nm}.log")
            continue
        if r.returncode != 0:
            print(r.stdout)
            sys.exit(f"frame.py: ngspice exited with {r.returncode} on {nm}.sp")
        print(f"frame attempt {k}: maximum step {tmax:.3g} s, ran through, {mins:.1f} min")
        sys.stdout.write(r.stdout)
        sys.stdout.flush()
        if b["post"]:
            p = subprocess.run([sys.executable, os.path.join(ROOT, b["post"]), outdir],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            sys.stdout.write(p.stdout)
            if p.returncode != 0:
                sys.exit(f"frame.py: {b['post']} exited with {p.returncode}")
        return
    sys.exit(f"frame.py: all {len(SCALES)} attempts of the {name} frame stopped with the solver stall")


if __name__ == "__main__":
    main()

"""frame (command bench runner): the receiver's carrier-frame decks (link,
step, tail) as command benches, so that a frame that ngspice stops with its
solver stall is run again with shorter steps.

Usage (signoff runs it once for each corner and parameter set):
    python3 benches/frame.py link|step|tail

Why: the kit's PSP 103 and r3_cmc Verilog-A models have no voltage limiting,
and ngspice restarts an OSDI device from its last Newton iterate after a
rejected step, so one iterate that lands on NaN at a regenerative event (the
trigger's Schmitt trigger flipping in ~1 ns inside a step of up to 1 us)
stops the whole frame with "timestep too small" (doc/failures.md,
solver-stall-nan). Where the stall comes depends on the exact step sequence,
not on the circuit's state: the same frame with other maximum steps runs
through (make stall; runs/stall.md). A deck bench is voided by the first
stall; here the frame is run again with its maximum step scaled by 0.8, then
0.6, and the first attempt that runs through gives the figures. Every
attempt's deck and log stay in the run folder (NAME_tryN.sp, .log) and its
outcome is printed; an attempt that stopped gives no figure, and when all
three stop the bench exits non-zero.

The deck is the bench's plain ngspice deck (benches/NAME.sp) as signoff would
run it: $SIGNOFF_HEADER (models, corner, options, vdd) and $SIGNOFF_NETLIST
(the cells, the drawn ones extracted) before the deck's include of the top
wiring cells/pondwake.spice, the bench's parameters (rf_mv) from SIGNOFF_RF_MV, $ROOT
as the project's root. Only the frame's tran line (the deck's last, written
with its maximum step) changes between attempts; the power-up before it is in
backward Euler and does not stall. After the frame, the bench's post script
(benches/NAME_post.py, where there is one) reads the files the deck wrote in
the run folder, as a deck bench's post would.
"""
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

BENCHES = {
    "link": {"deck": "benches/link.sp", "post": "benches/link_post.py", "params": ["rf_mv"]},
    "step": {"deck": "benches/step.sp", "post": None, "params": ["rf_mv"]},
    "tail": {"deck": "benches/tail.sp", "post": "benches/tail_post.py", "params": ["rf_mv"]},
}
# the frame's maximum step is scaled by these factors, one attempt each
SCALES = (1.0, 0.8, 0.6)
STALL = "Timestep too small"
FRAME_TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+0\s+)(\S+)(\s+uic\s*)$")
CELL_INCLUDE = re.compile(r"^\.include\s+\$ROOT/cells/pondwake\.spice\s*$")
SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_step(text):
    """A SPICE time like '1u' or '2.5e-7' in seconds; anything else raises."""
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a time: {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


def frame_line(lines):
    """Index of the frame's tran line: the last tran of the deck, which must
    be written 'tran TSTEP TSTOP 0 TMAX uic'."""
    idx = [i for i, ln in enumerate(lines) if ln.strip().startswith("tran ")]
    if not idx:
        raise ValueError("the deck has no tran line")
    i = idx[-1]
    if not FRAME_TRAN.match(lines[i].strip()):
        raise ValueError(f"the frame's tran line is not 'tran TSTEP TSTOP 0 TMAX uic': {lines[i].strip()!r}")
    return i


def build(deck_text, header, netlist, params, scale, root=ROOT):
    """The attempt's deck text: header, parameters and netlist before the
    deck's include of the top wiring, $ROOT resolved, the frame's
    maximum step scaled."""
    lines = deck_text.splitlines()
    if not lines:
        raise ValueError("empty deck")
    cell = [i for i, ln in enumerate(lines) if CELL_INCLUDE.match(ln.strip())]
    if len(cell) != 1:
        raise ValueError("the deck must include $ROOT/cells/pondwake.spice once")
    i = frame_line(lines)
    m = FRAME_TRAN.match(lines[i].strip())
    tmax = parse_step(m.group(2)) * scale
    lines[i] = f"{m.group(1)}{tmax:.4g}{m.group(3).rstrip()}"
    head = ([f".include {header}"] + [f".param {k}={v}" for k, v in params.items()]
            + [f".include {netlist}", lines[cell[0]].strip()])
    lines[cell[0]:cell[0] + 1] = head
    text = "\n".join(lines).replace("$ROOT", root) + "\n"
    return text, tmax


def stalled_at(log):
    """Time at which ngspice stopped with its stall, or None."""
    if STALL not in log:
        return None
    m = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", log)
    return float(m.group(1)) if m else float("nan")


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
    with open(os.path.join(ROOT, b["deck"])) as f:
        deck_text = f.read()
    for k, scale in enumerate(SCALES, 1):
        text, tmax = build(deck_text, header, netlist, params, scale)
        nm = f"{name}_try{k}"
        with open(os.path.join(outdir, nm + ".sp"), "w") as f:
            f.write(text)
        t0 = time.time()
        r = subprocess.run(["ngspice", "-b", nm + ".sp"], cwd=outdir, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        with open(os.path.join(outdir, nm + ".log"), "w") as f:
            f.write(r.stdout)
        mins = (time.time() - t0) / 60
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

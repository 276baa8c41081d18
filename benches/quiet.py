"""quiet (command bench): no carrier, the output stays low (quiet_toggles,
quiet_low; R6, R7). Runs the two whole-macro power-ups of benches/quiet.sp
side by side, one ngspice process each, then the post part
(benches/quiet_post.py).

Usage (signoff runs it once for each corner):
    python3 benches/quiet.py

benches/quiet.sp stays the one deck of both runs: run A (VDD ramps in 10 ms)
and run B (VDD ramps in 10 us, the trigger's state node started at vdd), each
'tran 10u 450m uic' in backward Euler, about 8-10 minutes each. Run as one
plain deck it runs A, then B; here each run gets its own deck, quiet_a.sp and
quiet_b.sp: the deck's text with the .control block's part of the other run
left out (a run's part begins at its line '* run A:' or '* run B:' and ends
at the next run's line or at .endc; what comes before the first, such as
'set num_threads=1', stays in both), and $SIGNOFF_HEADER (models, corner,
options, vdd) and $SIGNOFF_NETLIST (every block, the drawn ones extracted)
before the deck's include of the top wiring cells/pondwake.spice, as
frame.place does for the carrier frames, $ROOT as the project's root. So each
run has the same options, sources, .ic, saves, measures and echo lines as in
the deck, and 'quit 1' on a late release.

The two decks run at the same time in $SIGNOFF_DIR, 'ngspice -b quiet_X.sp'
with its log quiet_X.log (one thread each: the deck's num_threads=1). Each
run writes its own files (quiet_a.txt and quiet_params_a.txt; quiet_b.txt and
quiet_params_b.txt), so they cannot race. A run that exits non-zero, stops
with the solver stall, does not print its figures (t_por_X_ms,
trig_peak_X_mv, once each) or does not write its files fails the bench: exit
non-zero with a message naming its log. When both ran through, each run's
log is printed (its figures and measures), then the post part's lines
(toggles, dout_max_mv).
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frame  # noqa: E402  (place, run_ngspice, read_figures, stalled_at)
import quiet_post  # noqa: E402

ROOT = frame.ROOT
DECK = "benches/quiet.sp"
# each run: its figures on the log and the files it writes for the post part
RUNS = {
    "a": {"figures": ("t_por_a_ms", "trig_peak_a_mv"), "files": ("quiet_a.txt", "quiet_params_a.txt")},
    "b": {"figures": ("t_por_b_ms", "trig_peak_b_mv"), "files": ("quiet_b.txt", "quiet_params_b.txt")},
}
MARK = re.compile(r"^\*\s*run ([AB]):")
TRAN = re.compile(r"^\.?tran\s", re.I)


class RunError(RuntimeError):
    """A run that failed: no figure."""


def split(deck_text):
    """(head, {run: lines}, tail) of the deck: head up to the first run's
    line inside .control, each run's part from its line to the next one or
    .endc, tail from .endc on. A deck without one .control, one .endc and one
    line for each run (A before B) inside them raises."""
    lines = deck_text.splitlines()
    low = [ln.strip().lower() for ln in lines]
    if low.count(".control") != 1 or low.count(".endc") != 1:
        raise ValueError("the deck must have one .control and one .endc")
    c, e = low.index(".control"), low.index(".endc")
    if not c < e:
        raise ValueError("the deck's .endc comes before its .control")
    marks = [(i, MARK.match(lines[i].strip()).group(1).lower())
             for i in range(c + 1, e) if MARK.match(lines[i].strip())]
    if [r for _, r in marks] != list(RUNS):
        raise ValueError(f"the .control block must hold one '* run A:' line, then one '* run B:', "
                         f"not {[r for _, r in marks]}")
    ends = [i for i, _ in marks[1:]] + [e]
    parts = {r: lines[i:j] for (i, r), j in zip(marks, ends)}
    return lines[:marks[0][0]], parts, lines[e:]


def build(deck_text, run, header, netlist, root=ROOT):
    """The deck text of one run: the deck less the other run's part of the
    .control block, header and netlist before the include of the top wiring,
    $ROOT resolved. Each run's part must hold its one tran line, and the
    rest of the deck none."""
    head, parts, tail = split(deck_text)
    if run not in parts:
        raise ValueError(f"no run {run!r}")
    for r, part in parts.items():
        n = sum(bool(TRAN.match(ln.strip())) for ln in part)
        if n != 1:
            raise ValueError(f"run {r.upper()}'s part holds {n} tran lines, not 1")
    if any(TRAN.match(ln.strip()) for ln in head + tail):
        raise ValueError("a tran line stands outside the runs' parts")
    lines = head + parts[run] + tail
    frame.place(lines, header, netlist, {})
    return "\n".join(lines).replace("$ROOT", root) + "\n"


def figures(log, run, name):
    """The run's figures from its log text; a missing, repeated or unreadable
    one raises, naming the log."""
    try:
        return frame.read_figures(log, RUNS[run]["figures"])
    except ValueError as e:
        raise RunError(f"run {run.upper()}: {e}; log {name}.log") from None


def simulate(run, deck_text, header, netlist, outdir):
    """Writes and runs quiet_RUN.sp in outdir. Returns (log text, figures,
    minutes); a failed run raises RunError naming its log."""
    name = f"quiet_{run}"
    for f in RUNS[run]["files"]:
        if os.path.exists(os.path.join(outdir, f)):
            os.remove(os.path.join(outdir, f))
    with open(os.path.join(outdir, name + ".sp"), "w") as f:
        f.write(build(deck_text, run, header, netlist))
    r, mins = frame.run_ngspice(outdir, name)
    if frame.stalled_at(r.stdout) is not None:
        raise RunError(f"run {run.upper()} stopped with the solver stall at {frame.stalled_at(r.stdout):.6g} s; "
                       f"log {name}.log")
    if r.returncode != 0:
        raise RunError(f"run {run.upper()}: ngspice exited with {r.returncode}; log {name}.log")
    figs = figures(r.stdout, run, name)
    missing = [f for f in RUNS[run]["files"] if not os.path.isfile(os.path.join(outdir, f))]
    if missing:
        raise RunError(f"run {run.upper()} did not write {', '.join(missing)}; log {name}.log")
    return r.stdout, figs, mins


def tail(outdir, name, n=20):
    """The last n lines of a run's log, or a line saying there is none."""
    try:
        with open(os.path.join(outdir, name + ".log")) as f:
            return "".join(f.readlines()[-n:])
    except OSError:
        return f"({name}.log was not written)\n"


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        outdir = os.environ["SIGNOFF_DIR"]
    except KeyError as e:
        sys.exit(f"quiet.py: {e.args[0]} is not set (run it through signoff)")
    with open(os.path.join(ROOT, DECK)) as f:
        deck_text = f.read()
    print("quiet: runs A and B side by side, corner", os.environ.get("SIGNOFF_CORNER", "?"), flush=True)
    with ThreadPoolExecutor(max_workers=len(RUNS)) as ex:
        futures = {run: ex.submit(simulate, run, deck_text, header, netlist, outdir) for run in RUNS}
    failed = []
    for run, fut in futures.items():
        try:
            log, figs, mins = fut.result()
        except (RunError, OSError, ValueError) as e:
            failed.append(str(e))
            print(f"failed: {e}; the end of its log:")
            sys.stdout.write(tail(outdir, f"quiet_{run}"))
            continue
        print(f"run {run.upper()}: ran through, {mins:.1f} min; log quiet_{run}.log:")
        sys.stdout.write(log)
    sys.stdout.flush()
    if failed:
        sys.exit("quiet.py: " + "; ".join(failed))
    try:
        lines = quiet_post.post(outdir)
    except ValueError as e:
        sys.exit(f"quiet.py: the post part failed: {e}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

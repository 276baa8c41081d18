"""Writes runs/crossings.md from the run folders of `make crossings`.

    python3 runs/crossings/report.py OUTDIR runs/crossings.md

OUTDIR holds, for each bench and crossed corner, what runs/crossings/sim.sh
left: BENCH.CORNER/ (signoff's run folder), BENCH.CORNER.out (what signoff sim
printed) and BENCH.CORNER.rc (its exit code). For each run this script
checks that it ran (exit 0), that the deck carries the corner (the MOS
section, the res and cap corner files, .temp and vdd, read from run.sp
against runs/crossings/crossings.toml), that no operating point fell back to
ngspice's transient op, and reads the figures its bench printed
("name = number" in run.log and post.log). Each row of ROWS is then judged
at each corner. A run that failed or a figure that is missing gives "no
value" with its reason, never a pass. The record is written in any case;
the exit code is 1 when any run failed or any row has no value or missed,
2 when the record cannot be written (a missing OUTDIR or configuration).
"""
import math
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(HERE, "crossings.toml")

# The benches in the order of the record, with the temperature a row asks
# for (None: the corner's own).
BENCHES = ["startup", "bias_idet", "ladder_vh", "loop", "noise", "idle", "dip"]
BENCH_TEMP = {"noise": 70.0}

# (row, figure, min, max, unit, source, note). min/max None: no bound.
# A row whose bounds are both None is printed only. AS_PRINTED: figures whose
# sign is taken as printed (DOUT's highest level, a few uV either side of 0).
ROWS = [
    ("startup", "startup.ibias_ratio", 0.95, 1.05, "ratio", "pondwake.limits.toml", ""),
    ("bias_idet", "bias_idet.idet_na", 0.5, 2.5, "nA", "core.toml", ""),
    ("ladder_vh_vref", "ladder_vh.vh_vref_mv", 13.0, 30.0, "mV", "core.toml",
     "a fixed 2 nA into VH: the bounds span the signed-off resistor corners, "
     "the bias's I_LAD tracks rhigh"),
    ("ota_pm", "loop.ota_pm_deg", 45.0, None, "deg", "pondwake.limits.toml", ""),
    ("servo_pm", "loop.servo_pm_deg", 45.0, None, "deg", "pondwake.limits.toml", ""),
    ("noise", "noise.vn_mv", None, 3.0, "mV rms", "pondwake.limits.toml", "at 70 C"),
    ("idd", "idle.idd_na", None, None, "nA", "pondwake.limits.toml",
     "printed only: the limit (<= 50) binds at tt alone"),
    ("trig_rest_mv", "idle.trig_rest_mv", None, 2.0, "mV", "pondwake.toml", ""),
    ("dip_refire", "dip.preset_refired", 1.0, None, "flag", "pondwake.toml", ""),
    ("dip_dout_low", "dip.dout_max_mv", None, 60.0, "mV", "pondwake.toml", ""),
]

AS_PRINTED = {"dip.dout_max_mv"}

# Figures printed beside the rows in the list of runs (no limit): what the
# bench says about the state it judged.
CONTEXT = {
    "startup": ["leg_vsg_mv"],
    "bias_idet": ["iota_na", "itrig_na", "ilad_na"],
    "ladder_vh": ["vref_vl_mv", "vref_mv"],
    "loop": ["servo_fc_hz", "ota_fc_hz", "det_v", "amp_v"],
    "noise": ["trig_offset_mv", "det_v", "amp_v", "idd_op_na"],
    "idle": ["trig_rest_signed_mv", "dout_max_mv", "t_por_ms"],
    "dip": ["t_por_ms", "t_rerelease_ms", "preset_max_v"],
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    """A run that gives no figures, with the reason."""


def parse_figures(text):
    """Figures printed as "name = number", one a line. Returns {name: float}.

    A name printed twice with different values is an error (which one the
    bench meant is unknown); a value that is not a finite number is an error
    for that name, kept as the reason."""
    figs = {}
    for line in text.splitlines():
        mo = FIGURE_LINE.match(line)
        if not mo:
            continue
        name, raw = mo.groups()
        try:
            v = float(raw)
        except ValueError:
            continue
        if not math.isfinite(v):
            figs[name] = RunError(f"{name} printed as {raw}")
            continue
        if name in figs and not isinstance(figs[name], RunError) and figs[name] != v:
            figs[name] = RunError(f"{name} printed twice ({figs[name]:g} and {v:g})")
            continue
        figs[name] = v
    return figs


def check_deck(deck, corner, temp):
    """Checks that the deck's header carries the corner. corner is a
    [[corner]] table; temp the temperature the run asks (the corner's when
    None). Returns the words of what was seen; raises RunError otherwise."""
    want_temp = corner["temp"] if temp is None else temp
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    seen = {"mos": None, "res": None, "cap": None, "temp": None, "vdd": None}
    for line in deck.splitlines():
        s = line.strip()
        mo = re.match(r"\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", s)
        if mo:
            seen["mos"] = mo.group(1)
        mo = re.match(r"\.lib\s+\S*cornerRES\.lib\s+res_(\w+)", s)
        if mo:
            seen["res"] = mo.group(1)
        mo = re.match(r"\.lib\s+\S*cornerCAP\.lib\s+cap_(\w+)", s)
        if mo:
            seen["cap"] = mo.group(1)
        mo = re.match(r"\.temp\s+(\S+)", s)
        if mo and seen["temp"] is None:
            seen["temp"] = float(mo.group(1))
        mo = re.match(r"\.param\s+vdd\s*=\s*(\S+)", s)
        if mo and seen["vdd"] is None:
            seen["vdd"] = float(mo.group(1))
    want = {"mos": corner["process"], "res": res, "cap": cap,
            "temp": float(want_temp), "vdd": float(corner["vdd"])}
    bad = [f"{k} {seen[k]} (want {want[k]})" for k in want if seen[k] != want[k]]
    if bad:
        raise RunError("the deck does not carry the corner: " + ", ".join(bad))
    return (f"mos_{seen['mos']}, res_{seen['res']}, cap_{seen['cap']}, "
            f".temp {seen['temp']:g}, vdd {seen['vdd']:g} V")


def read_run(out, bench, corner_name, corner, temp):
    """One run: returns (figures, deck words). Raises RunError with the
    reason when it did not run, failed or is not at its corner."""
    tag = f"{bench}.{corner_name}"
    rc_path = os.path.join(out, tag + ".rc")
    try:
        with open(rc_path) as f:
            rc_text = f.read().strip()
    except OSError:
        raise RunError("did not run (no exit code recorded)")
    try:
        rc = int(rc_text)
    except ValueError:
        raise RunError(f"exit code unreadable ({rc_text!r})")
    if rc != 0:
        raise RunError(f"signoff sim exited {rc}: {last_words(os.path.join(out, tag + '.out'))}")
    # signoff names a run at a set temperature CORNER_temp_70.0
    sub = corner_name if temp is None else f"{corner_name}_temp_{float(temp)}"
    run_dir = os.path.join(out, tag, "spec", bench, sub)
    if not os.path.isdir(run_dir):
        raise RunError(f"no run folder {os.path.relpath(run_dir, out)}")
    try:
        with open(os.path.join(run_dir, "run.sp")) as f:
            deck = f.read()
        with open(os.path.join(run_dir, "run.log")) as f:
            log = f.read()
    except OSError as e:
        raise RunError(f"cannot read the run: {e}")
    words = check_deck(deck, corner, temp)
    if "Transient op started" in log:
        raise RunError("an operating point fell back to ngspice's transient op")
    if "Doing analysis at TEMP" not in log:
        raise RunError("no analysis in the log")
    text = log
    post = os.path.join(run_dir, "post.log")
    if os.path.exists(post):
        with open(post) as f:
            text += "\n" + f.read()
    return parse_figures(text), words


def last_words(path):
    """The last non-empty line of what signoff sim printed, for a reason."""
    try:
        with open(path) as f:
            lines = [ln.strip() for ln in f if ln.strip()]
    except OSError:
        return "no output kept"
    return lines[-1][:200] if lines else "no output"


def judge(value, lo, hi, as_printed=False):
    """'met', 'missed' or 'printed' (no bound) for a finite value. As in
    signoff, a value that meets a lone max only by being negative is not
    met ('negative'), unless the row's figure is taken as printed."""
    if lo is None and hi is None:
        return "printed"
    if lo is None and value < 0 and not as_printed:
        return "negative"
    if lo is not None and value < lo:
        return "missed"
    if hi is not None and value > hi:
        return "missed"
    return "met"


def limit_text(lo, hi):
    if lo is None and hi is None:
        return "reported"
    if lo is None:
        return f"<= {hi:g}"
    if hi is None:
        return f">= {lo:g}"
    return f"{lo:g}-{hi:g}"


def fmt(v):
    return f"{v:.4g}"


def corner_words(c):
    return (f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} C, res {c.get('res', 'typ')}, "
            f"cap {c.get('cap', 'typ')}, hbt {c.get('hbt', 'typ')}")


def build(out, config=CONFIG):
    """Returns (markdown text, ok)."""
    with open(config, "rb") as f:
        cfg = tomllib.load(f)
    corners = cfg["corner"]
    names = [c["name"] for c in corners]
    runs = {}
    for b in BENCHES:
        for c in corners:
            try:
                figs, words = read_run(out, b, c["name"], c, BENCH_TEMP.get(b))
                runs[(b, c["name"])] = (figs, words, None)
            except RunError as e:
                runs[(b, c["name"])] = (None, None, str(e))
    ok = True
    lines = [
        "# The crossings",
        "",
        "Generated by `runs/crossings/report.py` (`make crossings`) from the runs of",
        "`runs/crossings/crossings.toml` with `signoff sim`; do not edit by hand.",
        "Figures are from the **schematic** of every block with its estimated wire",
        "loads (the drawn core is not simulated extracted here), on the benches of",
        "`signoff/pondwake.toml` and `signoff/core.toml` unchanged. Outside CI.",
        "",
        "Corners (each run's deck was read back: the MOS section, the res and cap",
        "corner files, `.temp` and vdd must be the corner's, else the run gives no",
        "value):",
        "",
    ]
    for c in corners:
        lines.append(f"- `{c['name']}`: {corner_words(c)}")
    lines += ["", "| row | limit | unit | " + " | ".join(names) + " | bench | from |",
              "|---|---|---|" + "---|" * len(names) + "---|---|"]
    notes = []
    unmet = []
    for row, figure, lo, hi, unit, src, note in ROWS:
        bench, fig = figure.split(".")
        cells = []
        for n in names:
            figs, _, err = runs[(bench, n)]
            if err is not None:
                cells.append("no value (run failed)")
                unmet.append(f"- {row} at {n}: no value, the run failed ({err})")
                ok = False
                continue
            v = figs.get(fig)
            if v is None or isinstance(v, RunError):
                why = str(v) if isinstance(v, RunError) else f"{fig} not printed"
                cells.append(f"no value ({why})")
                unmet.append(f"- {row} at {n}: no value ({why})")
                ok = False
                continue
            verdict = judge(v, lo, hi, figure in AS_PRINTED)
            if verdict == "negative":
                ok = False
                cells.append(f"no value ({fmt(v)}: negative against a lone max)")
                unmet.append(f"- {row} at {n}: {fmt(v)} {unit}, negative against a lone max")
            elif verdict == "missed":
                ok = False
                cells.append(f"**{fmt(v)} missed**")
                unmet.append(f"- {row} at {n}: {fmt(v)} {unit} against {limit_text(lo, hi)}: missed")
            elif verdict == "printed":
                cells.append(f"({fmt(v)})")
            else:
                cells.append(fmt(v))
        lines.append(f"| {row} | {limit_text(lo, hi)} | {unit} | " + " | ".join(cells)
                     + f" | {bench} | {src} |")
        if note:
            notes.append(f"- {row}: {note}.")
    lines += ["", "Figures in brackets are printed only; **missed** is outside the row's",
              "limit. Row notes:", ""] + notes
    lines += ["", "## Not met", ""]
    lines += unmet if unmet else ["Every row met at every crossing, and every run ran."]
    lines += ["", "The causes found for what is not met are in `doc/failures.md`."]
    lines += ["", "## Runs", "",
              "Each run is `signoff sim runs/crossings/crossings.toml BENCH --corner CORNER`"
              " (noise with `--at temp=70`), its folder BENCH.CORNER under the output folder.",
              ""]
    for b in BENCHES:
        for n in names:
            figs, words, err = runs[(b, n)]
            tag = f"{b}.{n}"
            if err is not None:
                lines.append(f"- `{tag}`: FAILED: {err}")
            else:
                ctx = []
                for k in CONTEXT.get(b, []):
                    v = figs.get(k)
                    ctx.append(f"{k} {fmt(v)}" if isinstance(v, float) else f"{k} not printed")
                lines.append(f"- `{tag}`: ran; deck {words}" + ("; " + ", ".join(ctx) if ctx else ""))
    return "\n".join(lines) + "\n", ok


def main(argv):
    if len(argv) != 3:
        print("usage: report.py OUTDIR RECORD.md", file=sys.stderr)
        return 2
    out, dest = argv[1], argv[2]
    if not os.path.isdir(out):
        print(f"report.py: no output folder {out}", file=sys.stderr)
        return 2
    text, ok = build(out)
    tmp = dest + ".new"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, dest)
    print(f"wrote {dest}: " + ("every run ran and every row met" if ok
                               else "a run failed or a row has no value or missed (see the record)"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))

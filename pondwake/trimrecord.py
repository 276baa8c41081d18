"""Reader of the trim procedure's record on transistors (runs/trim.md, written
by runs/trim/report.py from the run folders of make trim), for the
datasheet's plot of the trip points before and after trim (doc/plots.py).

The record holds a line "Tree: <commit>.", one Markdown table with a row a
mismatch sample (columns seed, TH, TL, hi, lo, lands, runs and c are needed;
residue hi and residue lo, where present, are checked) and a summary line
"- samples landed: L of N; not landed: M; failed: F". A sample's runs cell
lists every run of the procedure in the order made, "TH/TL: hi, lo; ...";
the first run is at the nominal codes 8/8, so its trip points are the
sample's untrimmed ones. A sample that failed has "FAILED" under lands and
its reason under runs.

read_record raises TrimRecordError on a missing file, no table, a missing
or repeated column, a row with the wrong count of cells, a value that is
not a number or a code outside 0..15, a first run not at 8/8, a lands flag
or residue that disagrees with the row's trip points, a confirmed pair that
is not the last run, a chosen pair that was never run, seeds that are not
1..N in order, or a summary that does not count the rows: a plot is never
drawn from a garbled record.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

from pondwake import trim as tp

NEEDED = ("seed", "TH", "TL", "hi", "lo", "lands", "runs", "c")
RESIDUE_MV = 0.0015     # the record prints 3 decimals: residue and trip point agree within this
LO_MV, HI_MV = tp.TARGET_MV - tp.LIMIT_MV, tp.TARGET_MV + tp.LIMIT_MV

_RUN = re.compile(r"^\s*(\d+)/(\d+):\s*(\S+),\s*(\S+)\s*$")
_SUMMARY = re.compile(r"^- samples landed: (\d+) of (\d+); not landed: (\d+); failed: (\d+)\s*$", re.M)
_TREE = re.compile(r"^.*\bTree: (\S+?)\.?\s*$", re.M)


class TrimRecordError(ValueError):
    """The record cannot be read as written by runs/trim/report.py."""


@dataclass(frozen=True)
class Sample:
    """One mismatch sample. Trip points in mV from VREF (hi = trip_up - VREF,
    lo = VREF - trip_dn). failed: the reason, or None; a failed sample has
    no codes, trip points or runs."""
    seed: int
    th: int | None
    tl: int | None
    hi_mv: float | None
    lo_mv: float | None
    lands: bool
    confirmed: bool
    runs: tuple = ()            # ((th, tl, hi, lo), ...) in the order run
    failed: str | None = None

    @property
    def untrimmed(self):
        """(hi, lo) of the first run, at the nominal codes 8/8."""
        if self.failed is not None:
            raise TrimRecordError(f"sample {self.seed} failed: {self.failed}")
        return self.runs[0][2], self.runs[0][3]


@dataclass(frozen=True)
class Record:
    tree: str                   # the commit the record names
    samples: tuple              # Sample, seeds 1..N in order


def _num(s, what):
    try:
        v = float(s)
    except ValueError as e:
        raise TrimRecordError(f"{what}: {s!r} is not a number") from e
    if not math.isfinite(v):
        raise TrimRecordError(f"{what}: {s!r} is not finite")
    return v


def _int(s, what):
    if not re.fullmatch(r"\d+", s):
        raise TrimRecordError(f"{what}: {s!r} is not a whole number")
    return int(s)


def _code(s, what):
    c = _int(s, what)
    if not 0 <= c <= 15:
        raise TrimRecordError(f"{what}: code {c} is outside 0..15")
    return c


def _cells(line):
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")):
        raise TrimRecordError(f"not a table row: {line!r}")
    return [c.strip() for c in s[1:-1].split("|")]


def _runs(text, what):
    out = []
    for k, part in enumerate(text.split(";"), 1):
        m = _RUN.match(part)
        if not m:
            raise TrimRecordError(f"{what}, run {k}: {part.strip()!r} is not 'TH/TL: hi, lo'")
        out.append((_code(m[1], f"{what}, run {k} TH"), _code(m[2], f"{what}, run {k} TL"),
                    _num(m[3], f"{what}, run {k} hi"), _num(m[4], f"{what}, run {k} lo")))
    return tuple(out)


def _sample(row, col, what):
    g = {k: row[i] for k, i in col.items()}
    seed = _int(g["seed"], f"{what} seed")
    what = f"{what} (seed {seed})"
    if g["lands"] == "FAILED":
        if any(g[k] for k in ("TH", "TL", "hi", "lo", "c")) or not g["runs"]:
            raise TrimRecordError(f"{what}: a failed row holds its reason under runs and nothing else")
        return Sample(seed, None, None, None, None, False, False, (), g["runs"])
    if g["lands"] not in ("yes", "NO"):
        raise TrimRecordError(f"{what}: lands {g['lands']!r} (yes, NO or FAILED)")
    if g["c"] not in ("", "c"):
        raise TrimRecordError(f"{what}: c {g['c']!r} ('c' or empty)")
    th, tl = _code(g["TH"], f"{what} TH"), _code(g["TL"], f"{what} TL")
    hi, lo = _num(g["hi"], f"{what} hi"), _num(g["lo"], f"{what} lo")
    lands = g["lands"] == "yes"
    if lands != (LO_MV <= hi <= HI_MV and LO_MV <= lo <= HI_MV):
        raise TrimRecordError(f"{what}: lands {g['lands']} against hi {hi}, lo {lo} mV "
                              f"({LO_MV:g}-{HI_MV:g} mV)")
    for side, v in (("hi", hi), ("lo", lo)):
        k = f"residue {side}"
        if k in g and abs(_num(g[k], f"{what} {k}") - (v - tp.TARGET_MV)) > RESIDUE_MV:
            raise TrimRecordError(f"{what}: {k} {g[k]} against {side} {v} mV")
    runs = _runs(g["runs"], what)
    if runs[0][:2] != (tp.NOMINAL, tp.NOMINAL):
        raise TrimRecordError(f"{what}: the first run is at {runs[0][0]}/{runs[0][1]}, "
                              f"not at the nominal {tp.NOMINAL}/{tp.NOMINAL}")
    confirmed = g["c"] == "c"
    if confirmed:
        last = runs[-1]
        if last[:2] != (th, tl) or abs(last[2] - hi) > RESIDUE_MV or abs(last[3] - lo) > RESIDUE_MV:
            raise TrimRecordError(f"{what}: confirmed, but the last run {last} is not the chosen "
                                  f"pair {th}/{tl} at {hi}, {lo} mV")
    elif (th, tl) not in [r[:2] for r in runs]:
        raise TrimRecordError(f"{what}: the chosen pair {th}/{tl} was never run")
    return Sample(seed, th, tl, hi, lo, lands, confirmed, runs)


def parse_record(text, name="record"):
    """A Record from the record's text; see the module's docstring."""
    lines = text.splitlines()
    tree = _TREE.findall(text)
    if len(tree) != 1:
        raise TrimRecordError(f"{name}: {len(tree)} 'Tree: <commit>.' lines, one needed")
    heads = [i for i, ln in enumerate(lines) if ln.strip().startswith("| seed |")]
    if len(heads) != 1:
        raise TrimRecordError(f"{name}: {len(heads)} tables with a 'seed' column, one needed")
    h = heads[0]
    head = _cells(lines[h])
    for k in NEEDED:
        if head.count(k) != 1:
            raise TrimRecordError(f"{name}: column {k!r} appears {head.count(k)} times, once needed")
    if len(set(head)) != len(head):
        raise TrimRecordError(f"{name}: a column is repeated: {head}")
    col = {k: head.index(k) for k in head}
    if h + 1 >= len(lines) or not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[h + 1].strip()) \
            or len(_cells(lines[h + 1])) != len(head):
        raise TrimRecordError(f"{name}: no separator line under the table's header")
    samples = []
    for n in range(h + 2, len(lines)):
        ln = lines[n]
        if not ln.strip().startswith("|"):
            break
        row = _cells(ln)
        if len(row) != len(head):
            raise TrimRecordError(f"{name}: line {n + 1} has {len(row)} cells, {len(head)} columns")
        samples.append(_sample(row, col, f"{name}: line {n + 1}"))
    if not samples:
        raise TrimRecordError(f"{name}: the table has no rows")
    seeds = [s.seed for s in samples]
    if seeds != list(range(1, len(samples) + 1)):
        raise TrimRecordError(f"{name}: seeds {seeds}, 1..{len(samples)} in order expected")
    summ = _SUMMARY.findall(text)
    if len(summ) != 1:
        raise TrimRecordError(f"{name}: {len(summ)} summary lines '- samples landed: L of N; ...', one needed")
    landed, total, missed, failed = (int(x) for x in summ[0])
    mine = (sum(s.lands for s in samples), len(samples),
            sum(not s.lands and s.failed is None for s in samples), sum(s.failed is not None for s in samples))
    if (landed, total, missed, failed) != mine:
        raise TrimRecordError(f"{name}: the summary counts {landed} landed of {total}, {missed} not landed, "
                              f"{failed} failed; the table {mine[0]} of {mine[1]}, {mine[2]}, {mine[3]}")
    return Record(tree[0], tuple(samples))


def read_record(path):
    """A Record from the file at path (runs/trim.md); raises TrimRecordError."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise TrimRecordError(f"cannot read {path}: {e}") from e
    return parse_record(text, str(path))

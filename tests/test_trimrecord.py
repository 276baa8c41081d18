"""Tests of pondwake.trimrecord (the reader of runs/trim.md) and of the
datasheet's trim plot (doc/plots.py): known answers from the short case
tests/cases/trim_record_short.md, a record written by runs/trim/report.py
itself, and garbled or missing records, which must raise."""
import os
import subprocess
import sys

import pytest

from pondwake import trimrecord as tr

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SHORT = os.path.join(ROOT, "tests", "cases", "trim_record_short.md")


def short_text():
    with open(SHORT) as f:
        return f.read()


def test_short_case_known_answer():
    rec = tr.read_record(SHORT)
    assert rec.tree == "0123abc"
    assert [s.seed for s in rec.samples] == [1, 2, 3]
    s1, s2, s3 = rec.samples
    # hi and lo differ in every sample: a swapped column would show
    assert (s1.th, s1.tl, s1.hi_mv, s1.lo_mv) == (9, 7, 19.530, 20.070)
    assert s1.untrimmed == (18.200, 21.400)
    assert s1.lands and not s1.confirmed and len(s1.runs) == 3
    assert (s2.th, s2.tl, s2.hi_mv, s2.lo_mv) == (7, 10, 19.772, 19.948)
    assert s2.untrimmed == (21.100, 17.300)
    assert s2.confirmed and s2.runs[-1] == (7, 10, 19.772, 19.948)
    assert s2.runs[3] == (8, 11, 21.105, 21.280)
    assert (s3.th, s3.tl, s3.hi_mv, s3.lo_mv) == (15, 8, 16.400, 20.310)
    assert s3.untrimmed == (9.000, 20.300) and not s3.lands
    assert all(s.failed is None for s in rec.samples)


def test_committed_record_reads():
    # runs/trim.md, the plot's input, as make trim wrote it: the lock's 30 samples
    rec = tr.read_record(os.path.join(ROOT, "runs", "trim.md"))
    assert [s.seed for s in rec.samples] == list(range(1, 31))


def test_failed_row_is_read_with_its_reason():
    t = short_text().replace(
        "| 3 | 15 | 8 | 16.400 | 20.310 | -3.600 | +0.310 | NO | 8/8: 9.000, 20.300; 15/8: 16.400, 20.310; "
        "14/7: 15.080, 18.990; 15/9: 16.402, 21.610 |  | 300 |",
        "| 3 | | | | | | | FAILED | failed after 1 run(s), 40 s: no DOUT edge | | |")
    t = t.replace("not landed: 1; failed: 0", "not landed: 0; failed: 1")
    rec = tr.parse_record(t)
    s3 = rec.samples[2]
    assert s3.failed.endswith("no DOUT edge") and not s3.lands and s3.hi_mv is None
    with pytest.raises(tr.TrimRecordError):
        s3.untrimmed


def test_missing_record_fails(tmp_path):
    with pytest.raises(tr.TrimRecordError):
        tr.read_record(tmp_path / "none.md")


ROW2 = ("| 2 | 7 | 10 | 19.772 | 19.948 | -0.228 | -0.052 | yes | 8/8: 21.100, 17.300; 7/9: 19.770, 18.620; "
        "6/10: 18.440, 19.950; 8/11: 21.105, 21.280; 7/10: 19.772, 19.948 | c | 200 |")


def garble(kind):
    t = short_text()
    head = "| seed | TH | TL | hi | lo | residue hi | residue lo | lands | runs | c | s |"
    edits = {
        "empty": lambda t: "",
        "no table": lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("|")),
        "no lo column": lambda t: t.replace(head, head.replace("| lo |", "| low |")),
        "no runs column": lambda t: t.replace(head, head.replace("| runs |", "| visits |")),
        "repeated column": lambda t: t.replace(head, head.replace("| s |", "| hi |")),
        "no separator": lambda t: t.replace("|---|---|---|---|---|---|---|---|---|---|---|\n", ""),
        "short row": lambda t: t.replace(ROW2, ROW2.replace(" -0.228 |", "")),
        "hi not a number": lambda t: t.replace(ROW2, ROW2.replace("| 19.772 |", "| 19.7x2 |")),
        "hi not finite": lambda t: t.replace(ROW2, ROW2.replace("| 19.772 |", "| nan |")),
        "code 16": lambda t: t.replace(ROW2, ROW2.replace("| 7 | 10 |", "| 16 | 10 |")),
        "first run not 8/8": lambda t: t.replace(ROW2, ROW2.replace("8/8: 21.100", "8/7: 21.100")),
        "garbled run": lambda t: t.replace(ROW2, ROW2.replace("7/9: 19.770, 18.620", "7/9 19.770 18.620")),
        "lands wrong": lambda t: t.replace(ROW2, ROW2.replace("| yes |", "| NO |")),
        "lands unknown": lambda t: t.replace(ROW2, ROW2.replace("| yes |", "| maybe |")),
        "residue sign": lambda t: t.replace(ROW2, ROW2.replace("| -0.228 |", "| +0.228 |")),
        "hi and lo swapped": lambda t: t.replace(ROW2, ROW2.replace("| 19.772 | 19.948 |", "| 19.948 | 19.772 |")),
        "confirmed not last": lambda t: t.replace(ROW2, ROW2.replace("; 7/10: 19.772, 19.948 | c |",
                                                                     " | c |")),
        "chosen never run": lambda t: t.replace(ROW2, ROW2.replace("| c | 200 |", "|  | 200 |")
                                                .replace("; 7/10: 19.772, 19.948", "")),
        "seed repeated": lambda t: t.replace(ROW2, ROW2.replace("| 2 | 7 |", "| 1 | 7 |")),
        "row lost": lambda t: t.replace(ROW2 + "\n", ""),
        "summary miscounts": lambda t: t.replace("landed: 2 of 3", "landed: 3 of 3"),
        "no summary": lambda t: t.replace("- samples landed", "- landed"),
        "no tree": lambda t: t.replace("Tree: 0123abc.", ""),
    }
    out = edits[kind](t)
    assert out != t or kind == "empty"
    return out


@pytest.mark.parametrize("kind", ["empty", "no table", "no lo column", "no runs column", "repeated column",
                                  "no separator", "short row", "hi not a number", "hi not finite", "code 16",
                                  "first run not 8/8", "garbled run", "lands wrong", "lands unknown",
                                  "residue sign", "hi and lo swapped", "confirmed not last",
                                  "chosen never run", "seed repeated", "row lost", "summary miscounts",
                                  "no summary", "no tree"])
def test_garbled_record_fails(kind):
    with pytest.raises(tr.TrimRecordError):
        tr.parse_record(garble(kind))


def test_record_written_by_the_generator_reads(tmp_path):
    # two samples' logs as probe.py prints them; runs/trim/report.py writes
    # the record; the reader gets the same codes and trip points back
    base = tmp_path / "out" / "spec" / "trim_procedure"
    logs = {1: "TRIM seed=1 th=9 tl=7 hi=19.530 lo=20.070 lands=1 runs=3 confirmed=0 s=100 "
               "visits=8,8,18.200,21.400;9,7,19.530,20.070;10,6,20.860,18.740",
            2: "TRIM seed=2 th=7 tl=10 hi=19.772 lo=19.948 lands=1 runs=5 confirmed=1 s=200 "
               "visits=8,8,21.100,17.300;7,9,19.770,18.620;6,10,18.440,19.950;8,11,21.105,21.280;"
               "7,10,19.772,19.948"}
    for k, line in logs.items():
        d = base / f"tt_sample_{k}"
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"trim procedure: sample {k}, corner tt\n{line}\n")
    md = tmp_path / "trim.md"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "runs", "trim", "report.py"), str(tmp_path / "out"),
                        str(md), "2"], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    rec = tr.read_record(md)
    assert [(s.th, s.tl, s.hi_mv, s.lo_mv, s.confirmed) for s in rec.samples] == \
        [(9, 7, 19.530, 20.070, False), (7, 10, 19.772, 19.948, True)]
    assert rec.samples[1].untrimmed == (21.100, 17.300)


def plots():
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import plots as p
    return p


def test_trim_plot_is_small_and_says_what_made_it(tmp_path):
    out = tmp_path / "t.png"
    size = plots().trim_plot(SHORT, str(out))
    raw = out.read_bytes()
    assert raw[:8] == b"\x89PNG\r\n\x1a\n" and size == len(raw) < 60_000
    assert b"Generated by doc/plots.py from tests/cases/trim_record_short.md (tree 0123abc)" in raw


def test_trim_plot_fails_on_a_failed_sample_or_no_record(tmp_path):
    t = short_text().replace(
        "| 3 | 15 | 8 | 16.400 | 20.310 | -3.600 | +0.310 | NO | 8/8: 9.000, 20.300; 15/8: 16.400, 20.310; "
        "14/7: 15.080, 18.990; 15/9: 16.402, 21.610 |  | 300 |",
        "| 3 | | | | | | | FAILED | no result line | | |").replace("not landed: 1; failed: 0",
                                                                  "not landed: 0; failed: 1")
    rec = tmp_path / "r.md"
    rec.write_text(t)
    with pytest.raises(tr.TrimRecordError):
        plots().trim_plot(str(rec), str(tmp_path / "t.png"))
    assert not (tmp_path / "t.png").exists()
    with pytest.raises(tr.TrimRecordError):
        plots().trim_plot(str(tmp_path / "none.md"), str(tmp_path / "t.png"))

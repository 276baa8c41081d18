"""benches/quiet.py and benches/quiet_post.py: the quiet bench's two run
decks from benches/quiet.sp, the figures read from a run's log, and the post
part's reading and combination of the two runs."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import quiet  # noqa: E402
import quiet_post  # noqa: E402

HEADER = "/run/header.spice"
NETLIST = "/run/cells.spice"


@pytest.fixture(scope="module")
def deck_text():
    with open(os.path.join(quiet.ROOT, quiet.DECK)) as f:
        return f.read()


def lines_of(text):
    return [ln.strip() for ln in text.splitlines()]


@pytest.mark.parametrize("run, tramp, wrong", [("a", "10e-3", "0"), ("b", "10e-6", "1")])
def test_run_deck(deck_text, run, tramp, wrong):
    lines = lines_of(quiet.build(deck_text, run, HEADER, NETLIST, root="/proj"))
    assert lines.count(f".include {HEADER}") == 1
    assert lines.count(f".include {NETLIST}") == 1
    assert lines.count(".include /proj/cells/pondwake.spice") == 1
    # header, netlist, then the top wiring, in that order
    i = lines.index(f".include {HEADER}")
    assert lines[i + 1:i + 3] == [f".include {NETLIST}", ".include /proj/cells/pondwake.spice"]
    assert not any("$ROOT" in ln for ln in lines)
    assert [ln for ln in lines if ln.startswith("tran ")] == ["tran 10u 450m uic"]
    alter = [ln for ln in lines if ln.startswith("alterparam")]
    assert alter == [f"alterparam tramp={tramp}", f"alterparam wrong={wrong}"]
    assert lines.index("set num_threads=1") < lines.index(f"alterparam tramp={tramp}")
    # the run's own figures, files and late-release stop; none of the other's
    other = "b" if run == "a" else "a"
    assert sum(f'echo "t_por_{run}_ms = ' in ln for ln in lines) == 1
    assert sum(f'echo "trig_peak_{run}_mv = ' in ln for ln in lines) == 1
    assert f"wrdata quiet_{run}.txt v(dout)" in lines
    assert sum(f"quiet_params_{run}.txt" in ln for ln in lines if not ln.startswith("*")) == 2
    assert not any(f"_{other}_" in ln or f"quiet_{other}.txt" in ln or f"params_{other}" in ln
                   for ln in lines if not ln.startswith("*"))
    assert lines.count("quit 1") == 1
    assert lines[-2:] == [".endc", ".end"]


def test_run_decks_share_the_rest(deck_text):
    """Both decks are the deck's text less the other run's part: together
    they hold every line of the deck (its one include of the top wiring
    replaced)."""
    a = lines_of(quiet.build(deck_text, "a", HEADER, NETLIST, root="/proj"))
    b = lines_of(quiet.build(deck_text, "b", HEADER, NETLIST, root="/proj"))
    head = a[:a.index("* run A: 10 ms ramp")]
    assert head == b[:b.index("* run B: 10 us ramp, trigger state high")]
    deck = lines_of(deck_text.replace("$ROOT", "/proj"))
    i = deck.index(".include /proj/cells/pondwake.spice")
    deck[i:i + 1] = [f".include {HEADER}", f".include {NETLIST}", deck[i]]
    part_a = a[len(head):-2]
    part_b = b[len(head):-2]
    assert head + part_a + part_b + a[-2:] == deck


# the runs' lines in the .control block (the deck's header comment names them too)
MARK_A = "\n* run A: 10 ms ramp\n"
MARK_B = "\n* run B: 10 us ramp, trigger state high\n"


def test_split_refuses_a_deck_without_both_runs(deck_text):
    assert deck_text.count(MARK_A) == 1 and deck_text.count(MARK_B) == 1
    with pytest.raises(ValueError, match="run A"):
        quiet.split(deck_text.replace(MARK_B, "\n* then B:\n"))
    with pytest.raises(ValueError, match="run A"):
        quiet.split(deck_text.replace(MARK_A, "\n* then A:\n"))
    with pytest.raises(ValueError, match="run A"):
        quiet.split(deck_text.replace(MARK_B, MARK_B + "* run B: again\n"))
    with pytest.raises(ValueError, match="one .control"):
        quiet.split(deck_text.replace(".endc", ""))
    # B before A
    a0, b0 = deck_text.index(MARK_A) + 1, deck_text.index(MARK_B) + 1
    e0 = deck_text.index(".endc")
    swapped = deck_text[:a0] + deck_text[b0:e0] + deck_text[a0:b0] + deck_text[e0:]
    with pytest.raises(ValueError, match="run A"):
        quiet.split(swapped)


def test_build_refuses_a_part_without_one_tran(deck_text):
    i = deck_text.index(MARK_B) + 1
    two = deck_text[:i] + "tran 10u 1m uic\n" + deck_text[i:]
    with pytest.raises(ValueError, match="run A's part holds 2 tran lines"):
        quiet.build(two, "b", HEADER, NETLIST)
    assert deck_text.count("\ntran 10u 450m uic\n") == 2
    none = deck_text.replace("\ntran 10u 450m uic\n", "\n", 1)
    with pytest.raises(ValueError, match="run A's part holds 0 tran lines"):
        quiet.build(none, "b", HEADER, NETLIST)
    j = deck_text.index("\n.control\n") + 1
    outside = deck_text[:j] + ".tran 10u 1m\n" + deck_text[j:]
    with pytest.raises(ValueError, match="outside"):
        quiet.build(outside, "a", HEADER, NETLIST)
    with pytest.raises(ValueError, match="once"):
        quiet.build(deck_text.replace(".include $ROOT/cells/pondwake.spice", ""), "a", HEADER, NETLIST)


LOG_A = """Circuit: * quiet
No. of Data Rows : 47344
tpa                 =  8.222814e-02
t_por_a_ms = 82.2281
trmax_a             =  1.117018e-03 at=  1.151185e-01
trmin_a             =  -1.438489e-03 at=  8.369854e-02
trig_peak_a_mv = 1.43849
"""


def test_figures_known_answer():
    assert quiet.figures(LOG_A, "a", "quiet_a") == {"t_por_a_ms": 82.2281, "trig_peak_a_mv": 1.43849}


@pytest.mark.parametrize("log, what", [
    (LOG_A.replace("trig_peak_a_mv = 1.43849\n", ""), "trig_peak_a_mv 0 times"),
    (LOG_A + "trig_peak_a_mv = 1.5\n", "trig_peak_a_mv 2 times"),
    (LOG_A.replace("t_por_a_ms = 82.2281", "t_por_a_ms = 82.2x81"), "not a number"),
    (LOG_A.replace("t_por_a_ms = 82.2281", "t_por_a_ms = nan"), "not a number"),
    # run B's figures are not run A's
    (LOG_A.replace("_a_", "_b_"), "t_por_a_ms 0 times"),
])
def test_figures_refuse(log, what):
    with pytest.raises(quiet.RunError, match=what) as e:
        quiet.figures(log, "a", "quiet_a")
    assert "quiet_a.log" in str(e.value)


@pytest.mark.parametrize("runs", [[(2, 0.01), (1, 0.3)], [(1, 0.3), (2, 0.01)]])
def test_combine_both_orders(runs):
    assert quiet_post.combine(runs) == (3, 0.3)


def test_combine_refuses_no_run():
    with pytest.raises(ValueError):
        quiet_post.combine([])


def write_run(d, run, t, v, params):
    np.savetxt(os.path.join(d, f"quiet_{run}.txt"), np.column_stack([t, v]))
    with open(os.path.join(d, f"quiet_params_{run}.txt"), "w") as f:
        f.write("".join(f"{k} = {x}\n" for k, x in params.items()))


def pulses(t, starts, width=1e-3, level=1.2):
    v = np.zeros_like(t)
    for s in starts:
        v[(t >= s) & (t < s + width)] = level
    return v


@pytest.mark.parametrize("more_in", ["a", "b"])
def test_post_over_both_runs(tmp_path, more_in):
    """Edges summed and the highest level over both runs, whichever run has
    the more edges and the higher level. Run A's window starts at
    1.05 tramp: a pulse during its ramp counts neither way; run B's at 0."""
    t = np.linspace(0, 50e-3, 5001)
    two = pulses(t, [20e-3, 30e-3], level=1.1)   # 4 edges, 1.1 V
    one = pulses(t, [25e-3], level=1.0)          # 2 edges, 1.0 V
    ramp = pulses(t, [5e-3], level=1.2)          # inside run A's ramp (10 ms)
    va, vb = (two, one) if more_in == "a" else (one, two)
    write_run(tmp_path, "a", t, np.maximum(va, ramp), {"tramp": 10e-3, "tend_a": 450e-3})
    write_run(tmp_path, "b", t, vb, {"tend_b": 450e-3, "vdd": 1.2})
    lines = quiet_post.post(str(tmp_path))
    n = {"a": 4, "b": 2} if more_in == "a" else {"a": 2, "b": 4}
    assert lines == [f"run a: {n['a']} edges, DOUT max {1100 if more_in == 'a' else 1000:.1f} mV",
                     f"run b: {n['b']} edges, DOUT max {1000 if more_in == 'a' else 1100:.1f} mV",
                     "toggles = 6", "dout_max_mv = 1100.00"]


def test_post_low_output(tmp_path):
    """DOUT staying low: no edge, the higher of two small levels from either run."""
    t = np.linspace(0, 50e-3, 5001)
    for hi_a, hi_b in ((0.05e-3, 0.2e-3), (0.2e-3, 0.05e-3)):
        write_run(tmp_path, "a", t, pulses(t, [20e-3], level=hi_a), {"tramp": 10e-3, "tend_a": 450e-3})
        write_run(tmp_path, "b", t, pulses(t, [20e-3, 40e-3], level=hi_b), {"tend_b": 450e-3, "vdd": 1.2})
        assert quiet_post.post(str(tmp_path))[-2:] == ["toggles = 0", "dout_max_mv = 0.20"]


def test_post_params_per_run(tmp_path):
    t = np.linspace(0, 50e-3, 501)
    write_run(tmp_path, "a", t, np.zeros_like(t), {"tramp": 10e-3, "tend_a": 450e-3})
    write_run(tmp_path, "b", t, np.zeros_like(t), {"tend_b": 450e-3, "vdd": 1.2})
    assert quiet_post.read_params(str(tmp_path)) == {"tramp": 10e-3, "tend_a": 450e-3, "tend_b": 450e-3, "vdd": 1.2}
    # a name both runs give
    write_run(tmp_path, "b", t, np.zeros_like(t), {"tend_b": 450e-3, "vdd": 1.2, "tramp": 10e-6})
    with pytest.raises(ValueError, match="both runs"):
        quiet_post.post(str(tmp_path))
    # vdd missing
    write_run(tmp_path, "b", t, np.zeros_like(t), {"tend_b": 450e-3})
    with pytest.raises(ValueError, match="vdd"):
        quiet_post.post(str(tmp_path))
    # run B's parameters missing
    os.remove(os.path.join(tmp_path, "quiet_params_b.txt"))
    with pytest.raises(ValueError, match="quiet_params_b.txt"):
        quiet_post.post(str(tmp_path))

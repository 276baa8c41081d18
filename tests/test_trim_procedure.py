"""Tests of the trim procedure (pondwake/trim.py): known ladders, a ladder
with a DNL step, ties in both visiting orders, garbled readings and swapped
edges, from crossing levels and from sweep data."""
import math

import numpy as np
import pytest

from pondwake import trim as tp


def ladder(base, lsb=1.5, seg=None):
    """trip(c) = base + the steps of c's bits; seg = [step of bit 0..3] (mV),
    binary (lsb * 2^k) unless given."""
    seg = seg or [lsb * 2 ** k for k in range(4)]

    def trip(c):
        c = tp.check_code(c)
        return base + sum(s for k, s in enumerate(seg) if (c >> k) & 1)
    return trip


def crossing_tester(fh, fl, calls=None):
    def tester(th, tl):
        if calls is not None:
            calls.append((th, tl))
        return tp.Crossings(fh(th), fl(tl))
    return tester


# --- sweep data: the macro seen from the tester ------------------------------------

VDD = 1.2


def sweep(trip_mv, rising, n=2001, span_mv=40.0, vref0=0.4951, vref_drift_mv=2.0, width_mv=0.05, invert=False):
    """One forced sweep over +-span_mv around a VREF reading that drifts by
    vref_drift_mv over the sweep; DOUT switches (logistic, width_mv wide) where
    force - VREF crosses trip_mv (mV, signed): up for a rising sweep."""
    t = np.linspace(0.0, 20e-3, n)
    x = np.linspace(-span_mv, span_mv, n) * 1e-3
    if not rising:
        x = x[::-1]
    vref = vref0 + vref_drift_mv * 1e-3 * t / t[-1]
    # high above the trip point: rises on the up sweep, falls on the down one
    d = VDD * 0.5 * (1.0 + np.tanh(0.5 * (x - trip_mv * 1e-3) / (width_mv * 1e-3)))
    if invert:
        d = VDD - d
    return tp.Sweep(t, vref + x, vref, d)


def sweeps(hi, lo, **kw):
    return tp.Sweeps(sweep(hi, True, **kw), sweep(-lo, False, **kw), VDD)


def sweep_tester(fh, fl):
    return lambda th, tl: sweeps(fh(th), fl(tl))


# --- trip points from sweep data ---------------------------------------------------

def test_trip_points_from_sweeps_known_answer():
    # the VREF reading drifts 2 mV over each sweep: hi and lo are counted from
    # the reading at the edge's instant (a reading at the start would be ~1 mV off)
    hi, lo = tp.trip_points(sweeps(21.37, 17.05))
    assert hi == pytest.approx(21.37, abs=2e-3)
    assert lo == pytest.approx(17.05, abs=2e-3)


def test_trip_points_unequal_sides_not_swapped():
    hi, lo = tp.trip_points(sweeps(12.0, 25.0))
    assert (hi, lo) == pytest.approx((12.0, 25.0), abs=2e-3)


def test_trip_points_from_crossings():
    assert tp.trip_points(tp.Crossings(19.5, 20.25)) == (19.5, 20.25)


def _with(sw, **kw):
    return tp.Sweep(**{**sw.__dict__, **kw})


@pytest.mark.parametrize("make", [
    # no edge: DOUT stays low on the up sweep
    lambda: tp.Sweeps(_with(sweep(21.0, True), dout=np.zeros(2001)), sweep(-18.0, False), VDD),
    # no edge: the trip point lies beyond the sweep
    lambda: sweeps(45.0, 18.0),
    # two edges: DOUT rises and falls back on the up sweep
    lambda: tp.Sweeps(_with(sweep(21.0, True), dout=np.where(np.arange(2001) > 1200, 0.0,
                                                             sweep(21.0, True).dout)),
                      sweep(-18.0, False), VDD),
    # a swapped edge: DOUT inverted (falls on the up sweep, rises on the down one)
    lambda: tp.Sweeps(sweep(21.0, True, invert=True), sweep(-18.0, False), VDD),
    lambda: tp.Sweeps(sweep(21.0, True), sweep(-18.0, False, invert=True), VDD),
    # the sweeps swapped: the up slot holds the down sweep
    lambda: tp.Sweeps(sweep(-18.0, False), sweep(21.0, True), VDD),
    # a NaN sample, time not increasing, unequal lengths, too short
    lambda: tp.Sweeps(_with(sweep(21.0, True), dout=np.r_[sweep(21.0, True).dout[:-1], np.nan]),
                      sweep(-18.0, False), VDD),
    lambda: tp.Sweeps(_with(sweep(21.0, True), vref=np.r_[np.nan, sweep(21.0, True).vref[1:]]),
                      sweep(-18.0, False), VDD),
    lambda: tp.Sweeps(_with(sweep(21.0, True), t=sweep(21.0, True).t[::-1]), sweep(-18.0, False), VDD),
    lambda: tp.Sweeps(_with(sweep(21.0, True), dout=sweep(21.0, True).dout[:-1]), sweep(-18.0, False), VDD),
    lambda: sweeps(21.0, 18.0, n=3),
    # a trip point at or below VREF (an edge of the other side of VREF)
    lambda: sweeps(-2.0, 18.0),
    lambda: sweeps(21.0, -1.0),
    # a bad supply figure, a reading of neither kind
    lambda: tp.Sweeps(sweep(21.0, True), sweep(-18.0, False), math.nan),
    lambda: None,
    lambda: (21.0, 18.0),
    # crossings: not finite, not a number, at or below VREF
    lambda: tp.Crossings(math.nan, 18.0),
    lambda: tp.Crossings(21.0, math.inf),
    lambda: tp.Crossings("x", 18.0),
    lambda: tp.Crossings(-21.0, 18.0),
    lambda: tp.Crossings(21.0, 0.0),
])
def test_garbled_readings_raise(make):
    with pytest.raises(tp.TrimError):
        tp.trip_points(make())


def test_trim_error_is_a_measure_error():
    from pondwake.measure import MeasureError
    assert issubclass(tp.TrimError, MeasureError)


# --- selection ----------------------------------------------------------------------

def test_select_code_nearest():
    assert tp.select_code({4: 17.9, 5: 19.4, 6: 20.55}) == 6
    assert tp.select_code({6: 20.55, 5: 19.4, 4: 17.9}) == 6
    assert tp.select_code({5: 19.35, 6: 20.7}) == 5
    assert tp.select_code({6: 20.7, 5: 19.35}) == 5


def test_select_code_ties_go_to_the_lower_code_in_both_orders():
    assert tp.select_code({5: 19.25, 6: 20.75}) == 5
    assert tp.select_code({6: 20.75, 5: 19.25}) == 5
    # equal distances only to rounding (19.1 and 20.9 are not exact in binary)
    assert tp.select_code({9: 19.1, 10: 20.9}) == 9
    assert tp.select_code({10: 20.9, 9: 19.1}) == 9


@pytest.mark.parametrize("bad", [{}, {16: 20.0}, {-1: 20.0}, {7.0: 20.0}, {7: math.nan}, {7: None}])
def test_select_code_garbled(bad):
    with pytest.raises(tp.TrimError):
        tp.select_code(bad)


# --- the search on known ladders ----------------------------------------------------

def test_ideal_binary_ladder_with_offsets_by_hand():
    # hi(c) = 9 + 1.5 c + 3.2 = 12.2 + 1.5 c: 20 mV at c = 5.2 -> code 5, 19.7 mV
    # lo(c) = 9 + 1.5 c - 2.9 =  6.1 + 1.5 c: 20 mV at c = 9.27 -> code 9, 19.6 mV
    r = tp.trim(crossing_tester(ladder(12.2), ladder(6.1)))
    assert (r.th, r.tl) == (5, 9)
    assert r.hi_mv == pytest.approx(19.7)
    assert r.lo_mv == pytest.approx(19.6)
    assert r.residue_hi_mv == pytest.approx(-0.3)
    assert r.residue_lo_mv == pytest.approx(-0.4)
    assert r.lands
    # the search visited the best codes' neighbours on both sides
    assert {4, 5, 6} <= set(r.seen_hi) and {8, 9, 10} <= set(r.seen_lo)
    assert len(r.runs) <= 6


def test_offsets_of_both_signs_move_the_codes_apart():
    # the same ladder, offsets swapped between the sides: the codes swap
    r = tp.trim(crossing_tester(ladder(6.1), ladder(12.2)))
    assert (r.th, r.tl) == (9, 5)
    assert (r.residue_hi_mv, r.residue_lo_mv) == pytest.approx((-0.4, -0.3))


def test_lsb_half_or_double_moves_the_code():
    # base 9 mV: with a 1.5 mV LSB 20 mV is at c = 7.33 (code 7, 19.5 mV);
    # with 3 mV at 3.67 (code 4, 21.0); with 0.75 mV at 14.67 (code 15, 20.25)
    for lsb, code, trip in ((1.5, 7, 19.5), (3.0, 4, 21.0), (0.75, 15, 20.25)):
        r = tp.trim(crossing_tester(ladder(9.0, lsb), ladder(9.0, lsb)))
        assert (r.th, r.tl, r.hi_mv, r.lo_mv) == (code, code, pytest.approx(trip), pytest.approx(trip))


def test_the_same_answer_from_sweep_data():
    r = tp.trim(sweep_tester(ladder(12.2), ladder(6.1)))
    assert (r.th, r.tl) == (5, 9)
    assert (r.hi_mv, r.lo_mv) == pytest.approx((19.7, 19.6), abs=2e-3)


def test_ladder_with_a_dnl_step_by_hand():
    # 1.33 mV LSB, the MSB segment 1.0 mV long (7 -> 8 steps 2.33 mV):
    # trip(6) = 17.87, trip(7) = 19.20, trip(8) = 21.53 -> code 7 (-0.80 mV)
    seg = [1.33, 2.66, 5.32, 10.64 + 1.0]
    f = ladder(9.89, seg=seg)
    assert (f(7), f(8)) == pytest.approx((19.2, 21.53))
    r = tp.trim(crossing_tester(f, ladder(9.0)))
    assert r.th == 7
    assert r.hi_mv == pytest.approx(19.2)
    assert r.residue_hi_mv == pytest.approx(-0.8)
    # the same step on the other side of the target: base 0.7 mV lower,
    # trip(7) = 18.50, trip(8) = 20.83 -> code 8 (+0.83 mV)
    r = tp.trim(crossing_tester(ladder(9.19, seg=seg), ladder(9.0)))
    assert (r.th, r.hi_mv) == (8, pytest.approx(20.83))


def test_search_finds_the_best_of_all_codes_on_monotonic_ladders():
    rng = np.random.default_rng(7)
    for _ in range(200):
        lsb = rng.uniform(1.1, 1.6)
        seg_h = list(lsb * 2.0 ** np.arange(4) * (1 + rng.normal(0, 0.03, 4)))
        seg_l = list(lsb * 2.0 ** np.arange(4) * (1 + rng.normal(0, 0.03, 4)))
        fh, fl = ladder(rng.uniform(0, 18), seg=seg_h), ladder(rng.uniform(0, 18), seg=seg_l)
        r = tp.trim(crossing_tester(fh, fl))
        assert r.th == tp.select_code({c: fh(c) for c in range(16)})
        assert r.tl == tp.select_code({c: fl(c) for c in range(16)})
        assert len(r.runs) <= tp.MAX_RUNS


def test_ties_in_the_search_do_not_depend_on_the_visiting_order():
    # hi(5) = 19.25, hi(6) = 20.75: a tie at 0.75 mV, the lower code wins.
    # From 8/8 the search visits 8, 5, 6, 4; from 2/2 it visits 2, 6, 5, 4.
    for start in ((8, 8), (2, 2), (15, 0)):
        r = tp.trim(crossing_tester(ladder(11.75), ladder(11.75)), start=start)
        assert (r.th, r.tl) == (5, 5)
        assert (r.residue_hi_mv, r.residue_lo_mv) == (-0.75, -0.75)
    orders = []
    for start in ((8, 8), (2, 2)):
        calls = []
        tp.trim(crossing_tester(ladder(11.75), ladder(11.75), calls), start=start)
        orders.append([th for th, _ in calls])
    assert orders[0].index(5) < orders[0].index(6) and orders[1].index(6) < orders[1].index(5)


def test_unreachable_target_is_reported_not_raised():
    # trip(c) = 0.5 + 1.0 c: at most 15.5 mV, 4.5 mV short
    r = tp.trim(crossing_tester(ladder(0.5, 1.0), ladder(9.0)))
    assert r.th == 15
    assert r.residue_hi_mv == pytest.approx(-4.5)
    assert not r.lands
    # and above: trip(0) = 24 mV
    r = tp.trim(crossing_tester(ladder(9.0), ladder(24.0)))
    assert (r.tl, r.lo_mv, r.lands) == (0, 24.0, False)


def test_lands_window_edges():
    # 17.0 and 23.0 mV land, 0.01 mV beyond does not
    r = tp.Result(7, 7, 23.0, 17.0, 20.0, 3.0)
    assert r.lands
    assert not tp.Result(7, 7, 23.01, 17.0, 20.0, 3.0).lands
    assert not tp.Result(7, 7, 20.0, 16.99, 20.0, 3.0).lands


def test_no_confirming_run_when_the_search_ran_the_pair():
    calls = []
    r = tp.trim(crossing_tester(ladder(12.2), ladder(6.1), calls))
    assert not r.confirmed
    assert calls.count((5, 9)) == 1 and len(calls) == len(r.runs)


# --- garbled searches ---------------------------------------------------------------

@pytest.mark.parametrize("fh", [
    lambda c: 20.0,                                    # a stuck code: nothing moves
    lambda c: 30.0 - 1.33 * c,                         # falls with the code (bits reversed in sign)
    ladder(15.0, seg=[1.33, 2.66, 5.32, 5.0]),         # MSB shorter than the rest: 7 -> 8 falls
    ladder(10.56, seg=[1.33, 2.66, 5.32, 10.64 - 1.2]),  # 7 -> 8 rises 0.13 mV: under R8's 0.3
    ladder(3.0, seg=[4.0, 8.0, 16.0, 32.0]),           # 4 mV a code: over R8's 3 mV
])
def test_a_trip_point_that_does_not_move_right_raises(fh):
    with pytest.raises(tp.TrimError):
        tp.trim(crossing_tester(fh, ladder(9.0)))


def test_codes_out_of_range_raise():
    for start in ((16, 8), (8, -1), (8.0, 8), (True, 8)):
        with pytest.raises(tp.TrimError):
            tp.trim(crossing_tester(ladder(9.0), ladder(9.0)), start=start)
    with pytest.raises(tp.TrimError):
        tp.model_tester(19.0, 19.0, 8, D, D)(16, 8)
    with pytest.raises(tp.TrimError):
        tp.check_side({3: 15.0, 17: 30.0})


def test_garbled_reading_inside_the_search_raises():
    def tester(th, tl):
        if th != 8:
            return tp.Crossings(math.nan, 18.0)
        return tp.Crossings(23.0, 18.0)
    with pytest.raises(tp.TrimError):
        tp.trim(tester)
    # a swapped edge in the third run's sweep data
    n = []

    def tester2(th, tl):
        n.append(1)
        s = sweeps(12.2 + 1.5 * th, 6.1 + 1.5 * tl)
        return s if len(n) < 3 else tp.Sweeps(s.up, _with(s.down, dout=VDD - s.down.dout), VDD)
    with pytest.raises(tp.TrimError, match="swapped"):
        tp.trim(tester2)


def test_repeated_readings_that_disagree_raise():
    # the lo side settles at once; its reading drifts 0.3 mV a run
    n = []

    def tester(th, tl):
        n.append(1)
        return tp.Crossings(12.2 + 1.5 * th, 6.1 + 1.5 * tl + 0.3 * len(n))
    with pytest.raises(tp.TrimError, match="disagree"):
        tp.trim(tester)


def test_coupled_sides_raise():
    # hi moves 0.1 mV with each step of TL: the sides are not independent.
    # The hi side settles first (8, then 7 and 9) and repeats code 8 while
    # TL moves from 8 to 3: its readings at code 8 differ by 0.5 mV
    calls = []

    def tester(th, tl):
        calls.append((th, tl))
        return tp.Crossings(8.0 + 1.5 * th + 0.1 * tl, 17.0 + 1.5 * tl)
    with pytest.raises(tp.TrimError, match="disagree"):
        tp.trim(tester)
    assert calls == [(8, 8), (7, 1), (9, 2), (8, 3)]
    # uncoupled, the same ladders trim to 8/2
    r = tp.trim(lambda th, tl: tp.Crossings(8.0 + 1.5 * th, 17.0 + 1.5 * tl))
    assert (r.th, r.tl) == (8, 2)


def test_coupled_sides_fail_the_confirming_run():
    # hi(c) = 1.5 c -> code 13 (19.5 mV), lo(c) = 3.5 + 1.5 c -> code 11
    # (20.0 mV): the search never runs 13/11 together, so a run confirms it
    calls = []
    r = tp.trim(crossing_tester(ladder(0.0), ladder(3.5), calls))
    assert (r.th, r.tl, r.hi_mv, r.lo_mv) == (13, 11, 19.5, 20.0) and r.confirmed
    assert calls == [(8, 8), (14, 11), (13, 10), (12, 12), (13, 11)]

    # hi reads 0.5 mV higher at that pair than with TL at 10
    def tester(th, tl):
        return tp.Crossings(1.5 * th + (0.5 if (th, tl) == (13, 11) else 0.0), 3.5 + 1.5 * tl)
    with pytest.raises(tp.TrimError, match="pair"):
        tp.trim(tester)


def test_a_search_that_does_not_settle_raises():
    with pytest.raises(tp.TrimError, match="settle"):
        tp.trim(crossing_tester(ladder(12.2), ladder(6.1)), max_runs=2)


# --- the model of the trim bench ----------------------------------------------------

# a ladder of 1.5 mV an LSB, 9 mV at code 0 (21 mV at code 8), both sides
D = {0: 9.0, 1: 10.5, 2: 12.0, 4: 15.0, 8: 21.0}


def test_model_tester_known_answer():
    # measured at code 8: hi 24 (trip(0) = 12), lo 19 (trip(0) = 7)
    t = tp.model_tester(24.0, 19.0, 8, D, D)
    assert t(5, 9) == tp.Crossings(12.0 + 1.5 + 6.0, 7.0 + 1.5 + 12.0)
    r = tp.trim(t)
    # hi: 19.5 at 5, 21.0 at 6 -> 5; lo: 19.0 at 8, 20.5 at 9 -> 9
    assert (r.th, r.tl) == (5, 9)
    assert (r.hi_mv, r.lo_mv) == pytest.approx((19.5, 20.5))


def test_model_tester_garbled():
    with pytest.raises(tp.TrimError):
        tp.model_tester(24.0, 19.0, 8, D, {0: 9.0, 1: 10.5, 2: 12.0, 8: 21.0})
    with pytest.raises(tp.TrimError):
        tp.model_tester(24.0, 19.0, 8, {0: 9.0, 1: 7.5, 2: 12.0, 4: 15.0, 8: 21.0}, D)
    with pytest.raises(tp.TrimError):
        tp.model_tester(math.nan, 19.0, 8, D, D)


# --- reading a simulated tester's record (ngspice wrdata) ---------------------------

def write_record(path, rows, head="time v(atb1) v(atb0) v(dout)"):
    with open(path, "w") as f:
        f.write(" " + head + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.10e}" for x in r) + "\n")


def record_rows(hi=21.37, lo=17.05, n=2001):
    up, dn = sweep(hi, True, n=n), sweep(-lo, False, n=n)
    # the down sweep follows the up sweep in time; its first point repeats
    # the up sweep's last time point (a breakpoint written twice)
    t = np.r_[up.t, dn.t + up.t[-1]]
    return np.c_[t, np.r_[up.force, dn.force], np.r_[up.vref, dn.vref], np.r_[up.dout, dn.dout]]


def test_read_sweeps_known_answer(tmp_path):
    p = tmp_path / "rec.txt"
    write_record(p, record_rows())
    sw = tp.read_sweeps(str(p), ((0.0, 20e-3), (20e-3, 40e-3)), VDD)
    # the repeated time point dropped (the first kept); the windows share it
    assert sw.up.t.size == 2001 and sw.down.t.size == 2001
    assert np.all(np.diff(sw.down.t) > 0) and sw.down.t[0] == sw.up.t[-1]
    assert sw.down.dout[0] == sw.up.dout[-1]
    assert sw.vdd == VDD
    hi, lo = tp.trip_points(sw)
    assert (hi, lo) == pytest.approx((21.37, 17.05), abs=2e-3)


def test_read_sweeps_garbled(tmp_path):
    win = ((0.0, 20e-3), (20e-3, 40e-3))
    p = tmp_path / "rec.txt"
    with pytest.raises(tp.TrimError):
        tp.read_sweeps(str(tmp_path / "missing.txt"), win, VDD)
    write_record(p, record_rows(), head="time v(atb0) v(atb1) v(dout)")   # columns swapped
    with pytest.raises(tp.TrimError):
        tp.read_sweeps(str(p), win, VDD)
    write_record(p, record_rows()[:, :3], head="time v(atb1) v(atb0)")
    with pytest.raises(tp.TrimError):
        tp.read_sweeps(str(p), win, VDD)
    write_record(p, record_rows())
    with open(p, "a") as f:
        f.write("4.1e-02 0.5 0.5\n")                                          # a short row
    with pytest.raises(tp.TrimError):
        tp.read_sweeps(str(p), win, VDD)
    write_record(p, record_rows())
    with pytest.raises(tp.TrimError):                                        # an empty window
        tp.read_sweeps(str(p), ((0.0, 20e-3), (50e-3, 60e-3)), VDD)
    # the windows swapped: the up slot gets the down sweep
    with pytest.raises(tp.TrimError):
        tp.trip_points(tp.read_sweeps(str(p), win[::-1], VDD))


def test_next_code_refuses_a_reading_given_as_text():
    # a tester's reading is a number: text, even numeric text, is garbled
    with pytest.raises(tp.TrimError):
        tp.next_code({8: "21.0"})
    with pytest.raises(tp.TrimError):
        tp.select_code({8: "21.0", 9: 22.3})

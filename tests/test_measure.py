"""Tests of pondwake.measure on synthetic DOUT waveforms with known answers."""
import numpy as np
import pytest

from pondwake import measure as m

VDD = 1.2
TB = 500e-6          # 2 kbit/s
T0 = 1e-3            # carrier frame starts here
PRE, PAY = "10", "100110"


def dout(bits, lag_r=80e-6, lag_f=110e-6, t_end=8e-3, dt=1e-6, glitch=None, low=0.0, high=VDD):
    """Envelope of a Manchester frame, delayed by unequal rise and fall lags."""
    lv = m.manchester_levels(bits)
    t = np.arange(0, t_end, dt)
    env = np.zeros_like(t)
    for k, l in enumerate(lv):
        env[(t >= T0 + k * TB / 2) & (t < T0 + (k + 1) * TB / 2)] = l
    # apply lags: output level at t is env at t - lag (edge-dependent)
    out = np.zeros_like(t)
    state = 0
    for i, ti in enumerate(t):
        on = np.interp(ti - lag_r, t, env) > 0.5
        off = np.interp(ti - lag_f, t, env) < 0.5
        if state == 0 and on and not off:
            state = 1
        elif state == 1 and off:
            state = 0
        out[i] = state
    if glitch is not None:
        out[(t >= glitch) & (t < glitch + 20e-6)] = 1 - out[(t >= glitch) & (t < glitch + 20e-6)]
    return t, low + (high - low) * out


def test_decodes_pattern_with_unequal_lags():
    t, v = dout(PRE + PAY)
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.bits == PRE + PAY
    assert d.errors == 0 and d.stray_edges == 0


@pytest.mark.parametrize("lags", [(60e-6, 140e-6), (140e-6, 60e-6)])
def test_unequal_lags_both_orders(lags):
    t, v = dout(PRE + PAY, lag_r=lags[0], lag_f=lags[1])
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.errors == 0


def test_inverted_output_is_all_wrong():
    # a swapped sign (DOUT low while the carrier is on) must not pass
    t, v = dout(PRE + PAY)
    d = m.decode_manchester(t, VDD - v, VDD, TB, T0, PRE, PAY)
    assert d.errors >= 3


def test_wrong_bit_is_counted():
    t, v = dout(PRE + "100111")
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.errors == 1


def test_half_rate_pattern_fails():
    # a factor of 2 in the bit period: decoding at 2 kbit/s a 1 kbit/s frame fails
    global TB
    t, v = dout(PRE + PAY)
    d = m.decode_manchester(t, v, VDD, TB / 2, T0, PRE, PAY)
    assert d.errors > 0


def test_glitch_and_early_edges_count():
    t, v = dout(PRE + PAY, glitch=T0 + 3.6 * TB)
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.errors >= 1
    t, v = dout(PRE + PAY, glitch=0.3e-3)
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.early_edges == 2 and d.errors >= 2


def test_no_output_is_all_missing():
    t = np.arange(0, 8e-3, 1e-6)
    d = m.decode_manchester(t, np.zeros_like(t), VDD, TB, T0, PRE, PAY)
    assert d.errors == len(PAY) and "?" in d.bits


def test_swing_known_answer_and_worst_pick():
    t, v = dout(PRE + PAY, low=0.1, high=1.0)
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert m.swing_pct(t, v, VDD, TB, d.mid_edges, d.bits) == pytest.approx(75.0, abs=0.2)
    # one sagging high half-bit sets the worst high level, in either position
    for k in (2, 13):
        v2 = v.copy()
        tc = T0 + (k + 0.5) * TB / 2 + 90e-6
        v2[(t > tc - 30e-6) & (t < tc + 30e-6)] *= 1.0 if m.manchester_levels(PRE + PAY)[k] == 0 else 0.8
        s = m.swing_pct(t, v2, VDD, TB, d.mid_edges, d.bits)
        assert s == pytest.approx(60.0, abs=0.5) or s == pytest.approx(75.0, abs=0.2)
    v3 = v.copy()
    lo_k = [k for k, l in enumerate(m.manchester_levels(PRE + PAY)) if l == 0]
    for k in (lo_k[0], lo_k[-1]):
        v4 = v3.copy()
        tc = T0 + (k + 0.5) * TB / 2 + 95e-6
        v4[(t > tc - 40e-6) & (t < tc + 40e-6)] = 0.4
        assert m.swing_pct(t, v4, VDD, TB, d.mid_edges, d.bits) == pytest.approx(50.0, abs=0.5)


def test_rising_edges_after():
    t, v = dout(PRE + PAY)
    assert m.rising_edges_after(t, v, VDD, 0) == 6
    assert m.rising_edges_after(t, v, VDD, 7e-3) == 0


@pytest.mark.parametrize("bad", [
    ([], []),
    ([0, 1, 2, 3], [0, 0, 0]),
    ([0, 1, 1, 2], [0, 0, 0, 0]),
    ([0, 1, 2, 3], [0, float("nan"), 0, 0]),
])
def test_garbled_input_fails(bad):
    with pytest.raises(m.MeasureError):
        m.decode_manchester(bad[0], bad[1], VDD, TB, 0, PRE, PAY)


def test_short_waveform_fails():
    t, v = dout(PRE + PAY, t_end=3e-3)
    with pytest.raises(m.MeasureError):
        m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)


def test_read_table_and_params(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text("0 0\n1e-6 1.2\n")
    tt, vv = m.read_table(p, 2)
    assert tt[1] == 1e-6 and vv[1] == 1.2
    p.write_text("0 0\n1e-6 x\n")
    with pytest.raises(m.MeasureError):
        m.read_table(p, 2)
    p.write_text("0 0 0\n")
    with pytest.raises(m.MeasureError):
        m.read_table(p, 2)
    with pytest.raises(m.MeasureError):
        m.read_table(tmp_path / "missing.txt", 2)
    q = tmp_path / "p.txt"
    q.write_text("vdd = 1.2\nscale = 0.98\n")
    assert m.read_params(q) == {"vdd": 1.2, "scale": 0.98}
    q.write_text("vdd 1.2\n")
    with pytest.raises(m.MeasureError):
        m.read_params(q)


def test_mid_lags_known_answer():
    # edges 40 us and 60 us behind the envelope's mid-bit edges at 250 and 750 us
    lags = m.mid_lags([290e-6, 810e-6], 0.0, 500e-6)
    assert lags == pytest.approx([40e-6, 60e-6])
    # a bit period off by a factor of 2 puts the second edge half a bit away
    with pytest.raises(m.MeasureError):
        m.mid_lags([290e-6, 810e-6], 0.0, 250e-6)


def test_mid_lags_garbled():
    with pytest.raises(m.MeasureError):
        m.mid_lags([], 0.0, 500e-6)
    with pytest.raises(m.MeasureError):
        m.mid_lags([float("nan")], 0.0, 500e-6)


def test_quiet_output_known_answer():
    t = np.linspace(0, 10e-3, 1001)
    v = np.zeros_like(t)
    v[(t > 4e-3) & (t < 5e-3)] = 1.2          # one glitch high: two edges
    v[t < 1e-3] = 0.8                         # power-up level before the window
    n, hi = m.quiet_output(t, v, 1.2, 2e-3)
    assert n == 2 and hi == pytest.approx(1.2)
    # from t = 0 the 0.8 V start falls at 1 ms: one edge more
    n0, hi0 = m.quiet_output(t, v, 1.2, 0.0)
    assert n0 == 3 and hi0 == pytest.approx(1.2)
    # stuck high: no edge, but the level shows it
    n1, hi1 = m.quiet_output(t, np.full_like(t, 1.2), 1.2, 2e-3)
    assert n1 == 0 and hi1 == pytest.approx(1.2)
    # a 40 mV ripple is no edge
    n2, hi2 = m.quiet_output(t, 0.02 + 0.02 * np.sin(t * 1e4), 1.2, 2e-3)
    assert n2 == 0 and hi2 == pytest.approx(0.04, abs=1e-3)


def test_quiet_output_garbled():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(m.MeasureError):
        m.quiet_output(t, np.zeros_like(t), 1.2, 0.99e-3)
    with pytest.raises(m.MeasureError):
        m.quiet_output(t, np.zeros(5), 1.2, 0.0)


CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_noise_shares_known_answer():
    names, data = m.read_ascii_raw(CASES / "noise_small_ascii.txt")
    shares, rms = m.noise_shares(names, data)
    # densities 4 and 3 uV/rtHz over 10 Hz: powers 16:9 of 25
    assert shares["det"] == pytest.approx(16 / 25)
    assert shares["ladder"] == pytest.approx(9 / 25)
    assert rms == pytest.approx(5e-6 * 10 ** 0.5)


def test_noise_raw_garbled(tmp_path):
    txt = (CASES / "noise_small_ascii.txt").read_text()
    p = tmp_path / "x.raw"
    p.write_text(txt.replace("No. Points: 3", "No. Points: 4"))
    with pytest.raises(m.MeasureError):
        m.read_ascii_raw(p)
    p.write_text(txt.replace("\t4e-6\n", "\tfoo\n", 1))
    with pytest.raises(m.MeasureError):
        m.read_ascii_raw(p)
    with pytest.raises(m.MeasureError):
        m.read_ascii_raw(tmp_path / "missing.raw")


def test_late_boundary_edge_is_no_bit_error_but_shows_in_margin():
    # equal lags: every edge a quarter bit ahead of the next sample point
    t, v = dout(PRE + PAY, lag_r=100e-6, lag_f=100e-6)
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.errors == 0
    assert m.edge_margin(t, v, VDD, TB, d.mid_edges) == pytest.approx(125e-6, abs=3e-6)
    # rising lag 100 us more than falling: boundary rises lose 100 us of it
    t2, v2 = dout(PRE + PAY, lag_r=180e-6, lag_f=80e-6)
    d2 = m.decode_manchester(t2, v2, VDD, TB, T0, PRE, PAY)
    assert d2.errors == 0
    assert m.edge_margin(t2, v2, VDD, TB, d2.mid_edges) == pytest.approx(25e-6, abs=3e-6)
    # one boundary edge (the rise at the start of bit 6, "1" after "1") 150 us
    # late: still every bit right and full levels, but the margin is negative
    tb_ = T0 + 6 * TB + 100e-6
    v3 = v.copy()
    v3[(t >= tb_ - 10e-6) & (t < tb_ + 150e-6)] = 0.0
    d3 = m.decode_manchester(t, v3, VDD, TB, T0, PRE, PAY)
    assert d3.bits == PRE + PAY and d3.errors == 0
    assert m.swing_pct(t, v3, VDD, TB, d3.mid_edges, d3.bits) == pytest.approx(100.0, abs=0.5)
    assert m.edge_margin(t, v3, VDD, TB, d3.mid_edges) == pytest.approx(-25e-6, abs=3e-6)


def test_two_edges_between_mids_count_as_stray():
    # a pulse inside a half-bit adds two edges where one boundary edge belongs
    t, v = dout(PRE + PAY)
    d0 = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d0.errors == 0
    tg = T0 + 4 * TB + 0.6 * TB / 2 + 100e-6
    t, v = dout(PRE + PAY, glitch=tg)
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.errors >= 1


def test_noise_shares_count_each_device_once():
    # the MOS's total (4 uV/rtHz) has its components beside it (flicker twice,
    # as ngspice writes it, and idid); adding them too would give it twice its
    # power: shares 32:9 and an rms sqrt(41/25) too high
    names, data = m.read_ascii_raw(CASES / "noise_components_ascii.txt")
    assert [names[k] for k in m.noise_totals(names)] == [
        "onoise_n.xdut.xdet.xcore.xm1_0.nsg13_lv_nmos", "onoise_n.xdut.xladder.xr1.nr1"]
    shares, rms = m.noise_shares(names, data)
    assert shares["det"] == pytest.approx(16 / 25)
    assert shares["ladder"] == pytest.approx(9 / 25)
    assert rms == pytest.approx(5e-6 * 10 ** 0.5)


def test_noise_totals_order_does_not_matter():
    # a component listed before its total is still a component
    names = ["frequency", "onoise_r.xdut.xc1.r1_thermal", "onoise_r.xdut.xc1.r1", "onoise_total"]
    assert m.noise_totals(names) == [2]


def test_op_converged(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Doing analysis at TEMP = 70.0\nNote: Starting dynamic gmin stepping\n"
                    "Doing analysis at TEMP = 70.0\n")
    assert m.op_converged(good) == 2
    bad = tmp_path / "bad.log"
    bad.write_text("Doing analysis at TEMP = 70.0\nWarning: source stepping failed\n"
                   "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(m.MeasureError, match="transient op"):
        m.op_converged(bad)
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(m.MeasureError):
        m.op_converged(empty)
    with pytest.raises(m.MeasureError):
        m.op_converged(tmp_path / "missing.log")


def test_noise_shares_by_device():
    names, data = m.read_ascii_raw(CASES / "noise_components_ascii.txt")
    shares, _ = m.noise_shares(names, data, by="device")
    assert shares == pytest.approx({"xdet.xcore.xm1_0": 16 / 25, "xladder.xr1": 9 / 25})
    with pytest.raises(m.MeasureError):
        m.noise_shares(names, data, by="colour")


def test_code_reach_known_answer():
    # ladder: 9 mV at code 0, 1.5 mV an LSB; comparator offset +3 mV:
    # trip at code 8 = 9 + 12 + 3 = 24 mV; code 0 -> 12 mV, code 15 -> 34.5 mV
    d = {0: 9.0, 1: 10.5, 2: 12.0, 4: 15.0, 8: 21.0}
    t0, t15, seg = m.code_reach(24.0, 8, d)
    assert t0 == pytest.approx(12.0)
    assert t15 == pytest.approx(34.5)
    assert seg == pytest.approx([1.5, 3.0, 6.0, 12.0])
    # the same sample measured at code 5 (bits 0 and 2): trip 9 + 7.5 + 3
    assert m.code_reach(19.5, 5, d)[:2] == pytest.approx((12.0, 34.5))


def test_code_reach_garbled():
    d = {0: 9.0, 1: 10.5, 2: 12.0, 4: 15.0, 8: 21.0}
    with pytest.raises(m.MeasureError):
        m.code_reach(24.0, 8, {0: 9.0, 1: 10.5, 2: 12.0, 8: 21.0})
    with pytest.raises(m.MeasureError):
        m.code_reach(float("nan"), 8, d)
    with pytest.raises(m.MeasureError):
        m.code_reach(24.0, 16, d)
    # segments swapped (bit 1 below bit 0's level): not a ladder
    with pytest.raises(m.MeasureError):
        m.code_reach(24.0, 8, {0: 9.0, 1: 10.5, 2: 8.0, 4: 15.0, 8: 21.0})



def from_edges(edges_us, t_end=8e-3, dt=0.1e-6):
    """DOUT from a list of edge times (us after T0, alternately rising and
    falling, the first rising)."""
    t = np.arange(0, t_end, dt)
    v = np.zeros_like(t)
    for k, te in enumerate(edges_us):
        v[t >= T0 + te * 1e-6] = VDD if k % 2 == 0 else 0.0
    return t, v


# DOUT's edges of a 10 mV frame (us after the carrier starts), typed in from
# link runs: at tt the first pulse's carrier-on edge comes 39 us after the
# carrier and its falling mid-bit edge 164 us after the envelope's (the later
# mid edges 69-107 us); at ss_cold the first falling mid edge 215 us late,
# the next 87 us
TT_EDGES = [38.6, 414.1, 819.1, 1348.1, 1852.1, 2107.1, 2357.1, 2832.1, 3144.1, 3332.1, 3857.1, 4104.1]
SS_EDGES = [49, 465, 837, 1379, 1880, 2133, 2382, 2858, 3171, 3351, 3886, 4129]


def test_early_opening_edge_before_a_late_first_mid_edge():
    # the opening edge carries no bit: it may come any time between the
    # frame's start and the first mid-bit edge (a window 3/4 bit before the
    # first mid edge counted this tt frame's opening edge, 375.5 us before
    # it, as stray)
    t, v = from_edges(TT_EDGES)
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.bits == PRE + PAY and d.errors == 0 and d.stray_edges == 0
    assert abs(d.mid_edges[0] - (T0 + 414.1e-6)) < 2e-6


def test_extra_pulse_before_the_first_mid_edge_is_stray():
    # a dip between the opening edge and the first mid-bit edge: its fall is
    # taken for the first mid edge and the frame falls apart
    e = sorted(TT_EDGES + [150.0, 170.0])
    t, v = from_edges(e)
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.errors >= 2


def test_first_mid_edge_too_late_for_the_next_is_an_error():
    # the ss_cold frame: the first two mid-bit edges 372 us apart (500 +-
    # 125 allowed): the preamble's second bit is missed and its three edges
    # count as stray, though the payload is right
    t, v = from_edges(SS_EDGES)
    d = m.decode_manchester(t, v, VDD, TB, T0, PRE, PAY)
    assert d.bits == "1?" + PAY
    assert d.stray_edges == 3 and d.errors == 3


def test_noise_block_names_the_instance_below_top():
    assert m.noise_block("xdut.xdet.xm1", "xdut") == "det"
    assert m.noise_block("xdut.xota.xamp.xm3", "xdut") == "ota"
    assert m.noise_block("rsrc", "xdut") == "bench"
    assert m.noise_block("xdut", "xdut") == "bench"

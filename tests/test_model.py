"""Tests of the chain's model (pondwake/model.py): the rectification law, a
stage gain, a threshold crossing, the BER at a known SNR, the parameter
extraction, and garbled or missing parameter sets, which must fail."""
import json
import math
import os

import numpy as np
import pytest

from pondwake import model as M

# a parameter set near the tt run's (order of magnitude only; the tests'
# answers are computed here, not taken from a run)
BASE = dict(corner="tt", temp_c=27.0, i_det=10e-9, eta=1.0, r_det=200e6, g=3.0, k=1.0,
            f_servo=0.2, f_lo=270.0, f_trig=2.4, f_p1=2000.0, f_p2=14000.0)


def params(**kw):
    d = dict(BASE)
    d.update(kw)
    return M.ChainParams.from_dict(d)


# --- the law -------------------------------------------------------------------

def test_thermal_voltage_known_answer():
    assert M.thermal_voltage(27.0) == pytest.approx(0.0258649, rel=1e-5)
    assert M.thermal_voltage(70.0) == pytest.approx(0.0295704, rel=1e-5)


def test_law_known_answer_27c():
    # 10 mV on 10 nA at 27 C: 10n * 1e-4 / (4 * 0.0258652^2) = 0.37368 nA (3.74 %)
    di = M.rectified_current(10e-9, 10e-3, 27.0)
    assert di == pytest.approx(0.37368e-9, rel=1e-4)
    # square law: double the amplitude, four times the current
    assert M.rectified_current(10e-9, 20e-3, 27.0) == pytest.approx(4 * di, rel=1e-12)
    # linear in the bias
    assert M.rectified_current(20e-9, 10e-3, 27.0) == pytest.approx(2 * di, rel=1e-12)


def test_law_known_answer_70c_and_0c():
    # 2.86 % at 70 C, 4.51 % at 0 C (U_T 29.57 and 23.54 mV)
    assert M.rectified_current(1.0, 10e-3, 70.0) == pytest.approx(0.028590, rel=1e-4)
    assert M.rectified_current(1.0, 10e-3, 0.0) == pytest.approx(0.045122, rel=1e-4)


def test_law_has_no_slope_factor():
    # the source-driven law: a factor n = 1.3 in it would read 0.0221, not 0.0374
    assert M.rectified_current(1.0, 10e-3, 27.0) == pytest.approx(0.03737, rel=1e-3)


def test_law_inverted():
    di = M.rectified_current(10e-9, 7e-3, 27.0, 0.9)
    assert M.input_for_current(10e-9, di, 27.0, 0.9) == pytest.approx(7e-3, rel=1e-12)


def test_moderate_inversion_factor():
    # weak inversion: the law itself
    assert M.moderate_inversion_factor(1.0) == 1.0
    # IC = 0.01: u = e^0.1 - 1 = 0.10517; F'/F and F''/F computed here
    u = math.expm1(0.1)
    lg = math.log1p(u)
    eta = u / ((1 + u) * lg)
    c = u * (u + lg) / (2 * (1 + u) ** 2) / lg ** 2
    assert M.inversion_coefficient(eta) == pytest.approx(0.01, rel=1e-6)
    assert M.moderate_inversion_factor(eta) == pytest.approx(c, rel=1e-9)
    assert 0.87 < c < 0.89
    # falls as the inversion level rises
    assert M.moderate_inversion_factor(0.9) < M.moderate_inversion_factor(0.95) < 1.0


@pytest.mark.parametrize("eta", [0.0, -0.5, 1.5, float("nan"), None, "x"])
def test_moderate_inversion_factor_bad_input_fails(eta):
    with pytest.raises(M.ModelError):
        M.moderate_inversion_factor(eta)


@pytest.mark.parametrize("args", [(0.0, 1e-2, 27), (-1e-9, 1e-2, 27), (1e-9, -1e-3, 27),
                                  (1e-9, float("inf"), 27), (1e-9, 1e-2, None), (1e-9, 1e-2, 500)])
def test_law_bad_input_fails(args):
    with pytest.raises(M.ModelError):
        M.rectified_current(*args)


def test_eta_from_dc_exponential():
    # I = I0 exp(-V_S / U_T): g_ms / I = 1 / U_T, I'' / I = 1 / U_T^2
    ut = M.thermal_voltage(27.0)
    vs = np.linspace(-6e-3, 6e-3, 13)
    gi, curv = M.eta_from_dc(vs, 1e-8 * np.exp(-vs / ut))
    assert gi * ut == pytest.approx(1.0, rel=1e-6)
    assert curv * ut * ut == pytest.approx(1.0, rel=1e-4)
    # a current that rises with V_S would give a negative eta: sign kept
    gi2, _ = M.eta_from_dc(vs, 1e-8 * np.exp(vs / ut))
    assert gi2 * ut == pytest.approx(-1.0, rel=1e-6)


@pytest.mark.parametrize("vs,i", [([0.0, 1e-3, 2e-3, 3e-3, 4e-3], [1, 1, 1, 1, 1]),
                                  ([-2e-3, -1e-3, 0, 1e-3], [1, 1, 1, 1]),
                                  ([-2e-3, -1e-3, 0, 1e-3, 2e-3], [1, 1, 0, 1, 1])])
def test_eta_from_dc_bad_input_fails(vs, i):
    with pytest.raises(M.ModelError):
        M.eta_from_dc(vs, i)


# --- the chain -----------------------------------------------------------------

def test_stage_gain_in_band():
    # corners far apart: the in-band transfer is R_DET G k, with the sign kept
    p = params(f_servo=0.01, f_lo=1.0, f_trig=0.01, f_p1=1e6, f_p2=1e6, g=2.9, k=0.9)
    h = M.chain_response(p, [1e3])[0]
    assert h.real == pytest.approx(200e6 * 2.9 * 0.9, rel=2e-3)
    assert abs(h.imag) < 0.01 * abs(h.real)
    # a rectified-current step of 1 nA: TRIG steps by R G k x 1 nA, upward
    t, y = M.pulse_response(p, 1e-3, 1e-3, dt=1e-6)
    on, off, tp, _ = M.steps(t, y, 1e-3)
    assert on * 1e-9 == pytest.approx(0.522, rel=0.01)
    assert off * 1e-9 == pytest.approx(0.522, rel=0.01)
    assert tp < 50e-6


def test_stage_gain_twice():
    # a factor 2 in G doubles the step, whichever the corners
    a = M.model_steps(params(g=2.0), 10e-3, 1.5e-3, 1e-3)
    b = M.model_steps(params(g=4.0), 10e-3, 1.5e-3, 1e-3)
    assert b[0] == pytest.approx(2 * a[0], rel=1e-9)
    assert b[1] == pytest.approx(2 * a[1], rel=1e-9)


def test_band_pass_step_known_answer():
    # one high-pass (f_lo) and one low-pass (f_p1) far from the others: the
    # step peaks at t* = ln(w1/w2) / (w1 - w2) with the peak value
    # G_tot w1/(w1-w2) (e^-w2 t* - e^-w1 t*)
    f_lo, f1 = 300.0, 3000.0
    p = params(f_servo=1e-3, f_trig=1e-3, f_lo=f_lo, f_p1=f1, f_p2=1e7, g=3.0, k=1.0)
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f_lo
    ts = math.log(w1 / w2) / (w1 - w2)
    peak = 200e6 * 3.0 * w1 / (w1 - w2) * (math.exp(-w2 * ts) - math.exp(-w1 * ts))
    t, y = M.pulse_response(p, 2e-3, 1e-3, dt=0.2e-6)
    on, off, tp, _ = M.steps(t, y, 2e-3)
    assert on == pytest.approx(peak, rel=2e-3)
    assert tp == pytest.approx(ts, abs=1e-6)


def test_steps_on_and_off_edges_not_swapped():
    # a synthetic response: +3 pulse after the on edge, -5 after the off edge
    t = np.linspace(0, 2, 2001)
    y = np.where(t < 1, 3 * np.exp(-((t - 0.3) / 0.05) ** 2), -5 * np.exp(-((t - 1.4) / 0.05) ** 2))
    on, off, tp_on, tp_off = M.steps(t, y, 1.0)
    assert on == pytest.approx(3.0, rel=1e-6) and off == pytest.approx(5.0, rel=1e-6)
    assert tp_on == pytest.approx(0.3, abs=1e-3) and tp_off == pytest.approx(0.4, abs=1e-3)
    on2, off2, _, _ = M.steps(t, -y[::-1] * 0 + np.where(t < 1, 5 * np.exp(-((t - 0.3) / 0.05) ** 2),
                                                         -3 * np.exp(-((t - 1.4) / 0.05) ** 2)), 1.0)
    assert (on2, off2) == (pytest.approx(5.0, rel=1e-6), pytest.approx(3.0, rel=1e-6))


@pytest.mark.parametrize("t,y,t_on", [([0, 1, 2, 3], [0, 1, 2], 1.5), ([0, 1, 1, 3], [0, 1, 2, 3], 1.5),
                                      ([0, 1, 2, 3, 4], [0, 1, float("nan"), 1, 0], 2.0),
                                      ([0, 1, 2, 3, 4], [0, 1, 2, 1, 0], 9.0)])
def test_steps_bad_input_fails(t, y, t_on):
    with pytest.raises(M.ModelError):
        M.steps(t, y, t_on)


def test_threshold_crossing():
    # the input level whose step equals 20 mV, and the law back from it
    p = params()
    v = M.input_for_step(p, 20e-3, which="min")
    on, off, _, _, _ = M.model_steps(p, v, 1.5e-3, 1e-3)
    assert min(on, off) == pytest.approx(20e-3, rel=1e-6)
    # square law: a step four times larger needs twice the amplitude
    assert M.input_for_step(p, 80e-3, which="min") == pytest.approx(2 * v, rel=1e-9)
    # the on edge alone: its own crossing, and it is not the off edge's
    v_on = M.input_for_step(p, 20e-3, which="on")
    on2, _, _, _, _ = M.model_steps(p, v_on, 1.5e-3, 1e-3)
    assert on2 == pytest.approx(20e-3, rel=1e-6)
    with pytest.raises(M.ModelError):
        M.input_for_step(p, 20e-3, which="max")


def test_moderate_inversion_lowers_the_step():
    a = M.model_steps(params(eta=1.0), 10e-3, 1.5e-3, 1e-3)
    eta = 0.96
    b = M.model_steps(params(eta=eta), 10e-3, 1.5e-3, 1e-3)
    assert b[0] == pytest.approx(a[0] * M.moderate_inversion_factor(eta), rel=1e-9)
    # and c_mi = 1 forces the weak-inversion law whatever eta says
    c = M.model_steps(params(eta=eta), 10e-3, 1.5e-3, 1e-3, c_mi=1.0)
    assert c[0] == pytest.approx(a[0], rel=1e-12)


# --- the extraction from an .ac --------------------------------------------------

def synthetic_ac(p, f, c_det=0.2e-12):
    """.ac data of a chain whose transfer is the model's form exactly: Z_DET
    = R_DET HP(f_servo) LP(f_p1), the stage G HP(f_lo) LP(f_p2), k HP(f_trig);
    the injected current into DET gives v(DET) = Z, v(AMP) = -G(...) Z,
    v(TRIG) = K v(AMP)."""
    s = 2j * np.pi * f
    hp = lambda fc: s / (s + 2 * np.pi * fc)  # noqa: E731
    lp = lambda fc: 2 * np.pi * fc / (s + 2 * np.pi * fc)  # noqa: E731
    z = p.r_det * hp(p.f_servo) * lp(p.f_p1)
    amp = -p.g * hp(p.f_lo) * lp(p.f_p2) * z
    trig = p.k * hp(p.f_trig) * amp
    return z, amp, trig


def test_fit_chain_recovers_parameters():
    p = params(g=2.9, k=0.95, f_lo=250.0, f_p1=2500.0, f_p2=9000.0, f_servo=0.3, f_trig=2.0)
    f = np.logspace(-1, 6, 281)
    r = M.fit_chain(f, *synthetic_ac(p, f))
    assert r["g"] == pytest.approx(2.9, rel=0.01)
    assert r["f_lo"] == pytest.approx(250.0, rel=0.02)
    assert (r["f_p1"], r["f_p2"]) == (pytest.approx(2500.0, rel=0.02), pytest.approx(9000.0, rel=0.03))
    assert r["k"] == pytest.approx(0.95, rel=1e-3)
    assert r["r_det"] == pytest.approx(200e6, rel=1e-3)
    assert r["f_servo"] == pytest.approx(0.3, rel=0.05)
    assert r["f_trig"] == pytest.approx(2.0, rel=0.05)
    assert r["fit_err_db"] < 0.3
    # the model from the recovered set steps as the true one
    q = M.ChainParams.from_dict({**p.as_dict(), **{k: r[k] for k in ("r_det", "g", "k", "f_servo", "f_lo",
                                                                      "f_trig", "f_p1", "f_p2")}})
    a = M.model_steps(p, 10e-3, 1.5e-3, 1e-3)
    b = M.model_steps(q, 10e-3, 1.5e-3, 1e-3)
    assert b[0] == pytest.approx(a[0], rel=0.02) and b[1] == pytest.approx(a[1], rel=0.02)


def test_fit_chain_rejects_a_transfer_of_another_form():
    # a resonant stage (Q = 3) is not the model's form: the fit must say so
    p = params()
    f = np.logspace(-1, 6, 281)
    z, amp, trig = synthetic_ac(p, f)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * 1500.0
    res = w0 ** 2 / (s ** 2 + s * w0 / 3 + w0 ** 2)
    with pytest.raises(M.ModelError):
        M.fit_chain(f, z, amp * res, trig * res)


def test_fit_chain_bad_input_fails():
    f = np.logspace(-1, 6, 281)
    z, amp, trig = synthetic_ac(params(), f)
    with pytest.raises(M.ModelError):
        M.fit_chain(f[:-1], z, amp, trig)
    bad = trig.copy()
    bad[50] = np.nan
    with pytest.raises(M.ModelError):
        M.fit_chain(f, z, amp, bad)
    with pytest.raises(M.ModelError):
        M.fit_chain(f[::-1], z, amp, trig)
    narrow = (f > 10) & (f < 1e4)
    with pytest.raises(M.ModelError):
        M.fit_chain(f[narrow], z[narrow], amp[narrow], trig[narrow])


# --- BER -------------------------------------------------------------------------

def test_q_func_known_answers():
    assert M.q_func(0.0) == pytest.approx(0.5)
    assert M.q_func(3.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert M.q_func(-3.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)


def test_ber_at_known_snr():
    # both edges 3 sigma above their thresholds: BER = 1 - (1 - Q(3))^2
    sg = 2e-3
    b = M.ber(26e-3, 26e-3, 20e-3, 20e-3, sg)
    q3 = 1.3499e-3
    assert b == pytest.approx(1 - (1 - q3) ** 2, rel=1e-3)
    # at the threshold itself: each edge a coin toss
    assert M.ber(20e-3, 20e-3, 20e-3, 20e-3, sg) == pytest.approx(0.75, rel=1e-9)


def test_ber_unequal_edges_both_orders():
    # a weak on edge and a strong off edge, then the other way round: the
    # same BER, set by the weak one (Q(1) = 0.158655)
    a = M.ber(22e-3, 40e-3, 20e-3, 20e-3, 2e-3)
    b = M.ber(40e-3, 22e-3, 20e-3, 20e-3, 2e-3)
    assert a == pytest.approx(b, rel=1e-12)
    assert a == pytest.approx(0.158655, rel=1e-4)
    # the thresholds belong to their own edges: a high VH against the strong
    # edge is not a high VH against the weak one
    c = M.ber(22e-3, 40e-3, 20e-3, 30e-3, 2e-3)
    d = M.ber(22e-3, 40e-3, 30e-3, 20e-3, 2e-3)
    assert c < 0.2 < d


def test_ber_spurious_trips():
    # Rice: 1 kHz rms band, 500 us bits, thresholds 2 sigma away:
    # each threshold is crossed 1000 x e^-2 = 135.3 times a second
    b = M.ber(1.0, 1.0, 4e-3, 4e-3, 2e-3, f_rms=1000.0, tb=500e-6)
    lam = 1000.0 * math.exp(-2.0) * 500e-6
    assert b == pytest.approx(1 - math.exp(-2 * lam), rel=1e-9)
    with pytest.raises(M.ModelError):
        M.ber(1.0, 1.0, 4e-3, 4e-3, 2e-3, f_rms=1000.0)


@pytest.mark.parametrize("args", [(0.1, 0.1, 0.02, 0.02, 0.0), (0.1, 0.1, -0.02, 0.02, 1e-3),
                                  (float("nan"), 0.1, 0.02, 0.02, 1e-3), (0.1, None, 0.02, 0.02, 1e-3)])
def test_ber_bad_input_fails(args):
    with pytest.raises(M.ModelError):
        M.ber(*args)


# --- parameter sets --------------------------------------------------------------

def test_params_round_trip():
    p = params()
    assert M.ChainParams.from_dict(p.as_dict()) == p
    assert p.gain == pytest.approx(200e6 * 3.0)


@pytest.mark.parametrize("drop", ["i_det", "eta", "r_det", "g", "k", "f_lo", "f_p2", "corner", "temp_c"])
def test_params_missing_entry_fails(drop):
    d = dict(BASE)
    del d[drop]
    with pytest.raises(M.ModelError, match=drop):
        M.ChainParams.from_dict(d)


@pytest.mark.parametrize("key,val", [("i_det", "ten nA"), ("i_det", float("nan")), ("r_det", -2e8),
                                     ("g", 0.0), ("k", 1.5), ("eta", 2.0), ("f_p1", None),
                                     ("i_det", 10.0), ("corner", 3), ("corner", "")])
def test_params_garbled_entry_fails(key, val):
    d = dict(BASE)
    d[key] = val
    with pytest.raises(M.ModelError):
        M.ChainParams.from_dict(d)


def test_load_params(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps({"corners": {"tt": {**BASE, "v_rf": 0.01}}}))
    out = M.load_params(str(path))
    assert out["tt"][0] == params() and out["tt"][1]["v_rf"] == 0.01


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"corners": {}}), json.dumps([1, 2]),
                                  json.dumps({"corners": {"tt": {**BASE, "g": "x"}}}),
                                  json.dumps({"corners": {"ss_cold": BASE}}),
                                  json.dumps({"corners": {"tt": {k: v for k, v in BASE.items() if k != "k"}}})])
def test_load_params_garbled_fails(tmp_path, text):
    path = tmp_path / "p.json"
    path.write_text(text)
    with pytest.raises(M.ModelError):
        M.load_params(str(path))


def test_load_params_missing_file_fails(tmp_path):
    with pytest.raises(M.ModelError):
        M.load_params(str(tmp_path / "none.json"))


# --- Manchester frames, edges, dBm, the trim table --------------------------------

def test_manchester_edges_and_directions():
    p = params()
    t, y, edges = M.manchester_response(p, "10", tb=500e-6, silence=1e-3, tail=1e-3)
    # '1' = on, off; '0' = off, on: on at 1.0 ms, off at 1.25 ms, (off),
    # on at 1.75 ms, off at the frame's end 2.0 ms
    assert [(round(a * 1e6), d) for a, d in edges] == [(1000, 1), (1250, -1), (1750, 1), (2000, -1)]
    ons, offs = M.edge_amplitudes(t, y, edges)
    assert len(ons) == 2 and len(offs) == 2
    assert all(a > 0 for a in ons + offs)
    # silence before the frame: nothing at TRIG
    assert abs(y[t < 0.999e-3]).max() == 0.0


def test_edge_amplitudes_known_answer_both_orders():
    t = np.linspace(0, 4, 4001)
    y = np.where(t < 1, 0.0, np.where(t < 2, 3.0, np.where(t < 3, -2.0, 0.5)))
    ons, offs = M.edge_amplitudes(t, y, [(1.0, 1), (2.0, -1), (3.0, 1)])
    assert ons == [3.0, 0.5] and offs == [2.0]
    ons, offs = M.edge_amplitudes(t, -y, [(1.0, -1), (2.0, 1), (3.0, -1)])
    assert offs == [3.0, 0.5] and ons == [2.0]
    with pytest.raises(M.ModelError):
        M.edge_amplitudes(t, y, [(2.0, 1), (1.0, -1)])
    with pytest.raises(M.ModelError):
        M.edge_amplitudes(t, y, [])


def test_dbm_known_answer():
    # 10 mV at RFIN through a gain of 0.23: EMF 43.48 mV, 4.726 uW, -23.255 dBm
    assert M.dbm_at_source(10e-3, 0.23) == pytest.approx(-23.255, abs=1e-3)
    # twice the voltage: +6.02 dB
    assert M.dbm_at_source(20e-3, 0.23) - M.dbm_at_source(10e-3, 0.23) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(M.ModelError):
        M.dbm_at_source(0.0)


TRIP_MD = """# a table

| seed | hi8 | lo8 | seg_h0 | seg_l0 | in |
|---|---|---|---|---|---|
| 1 | 20.5 | 18.3 | 1.40 | 1.36 | 1 |
| 2 | 19.5 | 19.0 | 1.38 | 1.35 | 1 |
"""


def test_read_trip_table(tmp_path):
    path = tmp_path / "t.md"
    path.write_text(TRIP_MD)
    d = M.read_trip_table(str(path))
    assert d["hi8"] == [20.5, 19.5] and d["seg_l0"] == [1.36, 1.35]


@pytest.mark.parametrize("text", [TRIP_MD.replace("19.0", "n/a"), TRIP_MD.replace("| 1.35 | 1 |", "| 1.35 |"),
                                  TRIP_MD.replace("seg_h0", "seg_hx"), "no table", ""])
def test_read_trip_table_garbled_fails(tmp_path, text):
    path = tmp_path / "t.md"
    path.write_text(text)
    with pytest.raises(M.ModelError):
        M.read_trip_table(str(path))


def test_read_trip_table_of_the_project():
    d = M.read_trip_table(os.path.join(os.path.dirname(__file__), "..", "runs", "trim_mismatch.md"))
    assert len(d["hi8"]) == 30


def test_fit_chain_without_bound_reports_the_miss():
    p = params()
    f = np.logspace(-1, 6, 281)
    z, amp, trig = synthetic_ac(p, f)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * 1500.0
    res = w0 ** 2 / (s ** 2 + s * w0 / 3 + w0 ** 2)
    r = M.fit_chain(f, z, amp * res, trig * res, tol_db=None)
    assert r["fit_err_db"] > M.FIT_TOL_DB


# --- the datasheet's step plot (doc/plots.py step_plot) ----------------------

def _plots():
    import importlib
    import sys as _sys
    here = os.path.dirname(os.path.abspath(__file__))
    _sys.path.insert(0, os.path.join(here, "..", "doc"))
    return importlib.import_module("plots")


def test_step_plot_is_small_and_says_what_made_it(tmp_path):
    rec = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "runs", "model_params.json")
    out = tmp_path / "s.png"
    size = _plots().step_plot(rec, str(out))
    raw = out.read_bytes()
    assert 0 < size < 60_000
    assert b"Generated by doc/plots.py from runs/model_params.json" in raw


def test_step_plot_fails_on_a_missing_corner_or_record(tmp_path):
    import json as _json
    rec = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "runs", "model_params.json")
    d = _json.load(open(rec))
    del d["corners"]["ss_cold"]
    bad = tmp_path / "p.json"
    bad.write_text(_json.dumps(d))
    with pytest.raises(M.ModelError):
        _plots().step_plot(str(bad), str(tmp_path / "s.png"))
    with pytest.raises(M.ModelError):
        _plots().step_plot(str(tmp_path / "none.json"), str(tmp_path / "s.png"))

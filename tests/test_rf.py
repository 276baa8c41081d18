"""Tests of pondwake.rf (RFIN's impedance forms, the L-match, the source
level) and of benches/rf_post.py on a recorded log, with known answers."""
import math
import os
import subprocess
import sys

import pytest

from pondwake import rf

F0 = 868e6
W0 = 2 * math.pi * F0
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASE = os.path.join(ROOT, "tests", "cases", "rf_run_tt.log")


def test_forms_known_parallel_load():
    # 1 Mohm || 20 fF at 868 MHz, written as a series impedance
    z = 1 / (1 / 1e6 + 1j * W0 * 20e-15)
    f = rf.impedance_forms(z, F0)
    assert f["r_par"] == pytest.approx(1e6, rel=1e-9)
    assert f["c_par"] == pytest.approx(20e-15, rel=1e-9)
    # the series form gives back the same impedance
    assert f["r_ser"] + 1 / (1j * W0 * f["c_ser"]) == pytest.approx(z, rel=1e-9)
    # X_C = 9.17 kohm >> R_ser: the series C is within 0.1 % of the parallel one
    assert f["c_ser"] == pytest.approx(20e-15, rel=1e-3)


def test_forms_of_the_tt_run():
    # Z_in at tt (rf bench): 63.1132 - j12664.6 ohm = 2.541 Mohm || 14.48 fF;
    # 1 / (w |X|) with w = 2 pi f: a missing 2 pi would read 91 fF
    f = rf.impedance_forms(63.1132 - 12664.6j, F0)
    assert f["r_par"] == pytest.approx(2.541e6, rel=1e-3)
    assert f["c_par"] == pytest.approx(14.48e-15, rel=1e-3)
    assert f["r_ser"] == pytest.approx(63.1132)


@pytest.mark.parametrize("z", [100 + 500j, -5 - 100j, 0j, complex("nan"), "garbled", None])
def test_forms_bad_input_fails(z):
    # inductive, negative resistance, zero, not a number
    with pytest.raises(rf.RfError):
        rf.impedance_forms(z, F0)


@pytest.mark.parametrize("f", [0, -868e6, float("inf")])
def test_forms_bad_frequency_fails(f):
    with pytest.raises(rf.RfError):
        rf.impedance_forms(1 - 100j, f)


def test_lmatch_known_answer_resistive_load():
    # 5 kohm from 50 ohm, lossless L: Q_m = sqrt(R / rs - 1) = sqrt(99),
    # X_L = R / Q_m = 502.5 ohm, X_C = rs Q_m = 497.5 ohm, gain sqrt(R/rs) / 2 = 5
    l, c, g = rf.lmatch(5000.0, F0, q=1e12, rs=50.0)
    qm = math.sqrt(99.0)
    assert W0 * l == pytest.approx(5000.0 / qm, rel=1e-6)
    assert 1 / (W0 * c) == pytest.approx(50.0 * qm, rel=1e-6)
    assert g == pytest.approx(5.0, rel=1e-6)


def test_lmatch_matches_the_tt_load_with_q20():
    z = 63.1132 - 12664.6j
    l, c, g = rf.lmatch(z, F0, q=20.0)
    # the bench's sizes: 158.6 nH, 198.1 fF, 9.27 V/V of EMF
    assert l == pytest.approx(158.6e-9, rel=1e-3)
    assert c == pytest.approx(198.1e-15, rel=1e-3)
    assert g == pytest.approx(9.268, rel=1e-3)
    v_load, v_in, z_in = rf.network(z, F0, l, c, q=20.0)
    assert z_in == pytest.approx(50.0, abs=1e-6)
    assert abs(v_load) == pytest.approx(g, rel=1e-9)
    assert abs(v_in) == pytest.approx(0.5, rel=1e-9)
    assert rf.s11_db(v_in) < -100


def test_lmatch_inductor_q_sets_the_gain():
    # a load with no conductance and no capacitance: G = 1 / (rs (q^2 + 1)),
    # gain sqrt(q^2 + 1) / 2 (10.01 at Q 20): the inductor's Q alone sets it
    for q in (10.0, 20.0):
        assert rf.lmatch(1e15 - 1j, F0, q=q)[2] == pytest.approx(math.sqrt(q * q + 1) / 2, rel=1e-6)
    # a lossier inductor gives less on the tt load, in both orders
    z = 63.1132 - 12664.6j
    g10 = rf.lmatch(z, F0, q=10.0)[2]
    g20 = rf.lmatch(z, F0, q=20.0)[2]
    assert g10 < g20 and not g20 < g10
    assert 9.0 < g20 < 10.0 and 4.5 < g10 < 5.0


@pytest.mark.parametrize("z,q", [(20.0, 20.0), (63 - 12664j, 0.0), (63 - 12664j, -20.0),
                                 (complex("nan"), 20.0), ("x", 20.0), (0j, 20.0)])
def test_lmatch_impossible_or_garbled_fails(z, q):
    # 20 ohm cannot be stepped up from 50 ohm by a shunt element at the load
    with pytest.raises(rf.RfError):
        rf.lmatch(z, F0, q=q)


def test_network_fixture_match_of_rfscale():
    # rfscale.inc's untuned 0.6 uH / 8 fF on the tt Z_in: 0.2375 V/V, so its
    # 40 mV source puts 9.5 mV on RFIN (the rf bench's rfscale_rfin_mv at tt)
    v, _, _ = rf.network(63.1132 - 12664.6j, F0, 0.6e-6, 8e-15, q=20.0)
    assert abs(v) == pytest.approx(0.2375, rel=1e-3)


def test_source_dbm_known_answers():
    # EMF 10 mV peak: (0.01)^2 / (8 * 50) W = 0.25 uW = -36.02 dBm
    assert rf.source_dbm(10e-3, 1.0) == pytest.approx(-36.0206, abs=1e-4)
    # twice the gain: half the EMF, 6.02 dB less
    assert rf.source_dbm(10e-3, 2.0) == pytest.approx(-42.0412, abs=1e-4)
    # a complex gain counts by its magnitude
    assert rf.source_dbm(10e-3, 2j) == pytest.approx(-42.0412, abs=1e-4)


@pytest.mark.parametrize("args", [(0.0, 1.0), (10e-3, 0.0), (-1e-3, 1.0), (10e-3, float("nan")), (None, 1.0)])
def test_source_dbm_bad_input_fails(args):
    with pytest.raises(rf.RfError):
        rf.source_dbm(*args)


def test_s11_known_answers_both_signs():
    # Z = 150 ohm: v_in = 0.75, Gamma = +0.5; Z = 50/3 ohm: v_in = 0.25, Gamma = -0.5
    assert rf.s11_db(0.75) == pytest.approx(20 * math.log10(0.5))
    assert rf.s11_db(0.25) == pytest.approx(20 * math.log10(0.5))
    assert rf.s11_db(0.5) == -math.inf
    with pytest.raises(rf.RfError):
        rf.s11_db(float("nan"))


def test_printed_reads_one_line():
    text = "x = 1\nzin_re_ohm = 63.1132\nzin_re_ohm_b = 2\n"
    assert rf.printed(text, "zin_re_ohm") == 63.1132


@pytest.mark.parametrize("text", ["", "zin_re_ohm = \n", "zin_re_ohm = 1\nzin_re_ohm = 2\n",
                                  "zin_re_ohm = nan\n", "zin_re_ohm = 1.2.3\n"])
def test_printed_missing_repeated_or_garbled_fails(text):
    # ngspice echoes an empty value for a variable it could not compute
    with pytest.raises(rf.RfError):
        rf.printed(text, "zin_re_ohm")


@pytest.mark.parametrize("s,v", [("0.6u", 0.6e-6), ("8f", 8e-15), ("40m", 40e-3), ("2meg", 2e6),
                                 ("2e6", 2e6), ("10pF", 10e-12), ("1.5k", 1.5e3), ("159n", 159e-9)])
def test_spice_number(s, v):
    assert rf.spice_number(s) == pytest.approx(v, rel=1e-12)


@pytest.mark.parametrize("s", ["", "abc", "5V", "1..2", "{lm}"])
def test_spice_number_garbled_fails(s):
    with pytest.raises(rf.RfError):
        rf.spice_number(s)


def test_deck_params_of_rfscale():
    with open(os.path.join(ROOT, "benches", "rfscale.inc")) as f:
        p = rf.deck_params(f.read(), ["lmatch", "cmatch", "a868"])
    assert p == {"lmatch": pytest.approx(0.6e-6), "cmatch": pytest.approx(8e-15), "a868": pytest.approx(0.04)}


@pytest.mark.parametrize("text", [".param a=1\n", ".param lm=1n\n.param lm=2n\n", ".param lm={x}\n"])
def test_deck_params_missing_repeated_or_expression_fails(text):
    with pytest.raises(rf.RfError):
        rf.deck_params(text, ["lm"])


def _post(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "rf_post.py"), str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)


def test_post_on_the_tt_log(tmp_path):
    with open(CASE) as f:
        r = _post(tmp_path, f.read())
    assert r.returncode == 0, r.stderr
    got = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)
    assert float(got["rin_par_kohm"]) == pytest.approx(2541, rel=1e-3)
    assert float(got["cin_par_ff"]) == pytest.approx(14.48, rel=1e-3)
    assert float(got["match_gain"]) == pytest.approx(9.278, rel=1e-3)
    assert float(got["dbm_10mv"]) == pytest.approx(-55.37, abs=0.01)
    assert float(got["s11_db"]) == pytest.approx(-33.42, abs=0.01)
    assert float(got["rfscale_rfin_mv"]) == pytest.approx(9.50, rel=1e-2)


def test_post_fails_on_a_fallback_op(tmp_path):
    with open(CASE) as f:
        text = f.read()
    r = _post(tmp_path, text.replace("No. of Data Rows : 1", "Transient op started\nNo. of Data Rows : 1", 1))
    assert r.returncode != 0


def test_post_fails_when_the_gain_disagrees_with_z_in(tmp_path):
    # the current probe's sign flipped: Z_in = -v / i, the simulated gain no
    # longer follows from Z_in and the match
    with open(CASE) as f:
        text = f.read()
    text = text.replace("zin_re_ohm = 63.1132", "zin_re_ohm = 70").replace("zin_im_ohm = -12664.6", "zin_im_ohm = -12000")
    r = _post(tmp_path, text)
    assert r.returncode != 0
    assert "differ" in r.stderr


@pytest.mark.parametrize("cut", ["vrfin_im = 9.25214\n", "zin_re_ohm = 63.1132\n"])
def test_post_fails_on_a_missing_figure(tmp_path, cut):
    with open(CASE) as f:
        text = f.read()
    assert cut in text
    r = _post(tmp_path, text.replace(cut, ""))
    assert r.returncode != 0

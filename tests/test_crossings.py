"""Tests of runs/crossings/report.py (the crossings record) on run folders
written here, with known answers."""
import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
_spec = importlib.util.spec_from_file_location(
    "crossings_report", os.path.join(ROOT, "runs", "crossings", "report.py"))
rep = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rep)

SS_TYP = {"name": "ss_cold_typ", "process": "ss", "vdd": 1.08, "temp": 0}
FF_WCS = {"name": "ff_hot_pwcs", "process": "ff", "vdd": 1.32, "temp": 70,
          "res": "wcs", "cap": "wcs", "hbt": "wcs"}

CONFIG = """kind = "models"
[[corner]]
name = "ss_cold_typ"
process = "ss"
vdd = 1.08
temp = 0
[[corner]]
name = "ff_hot_pwcs"
process = "ff"
vdd = 1.32
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""


def deck(process, res, cap, temp, vdd):
    k = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    return (f"* run at {process}\n.lib {k}/cornerMOSlv.lib mos_{process}\n"
            f".lib {k}/cornerMOShv.lib mos_{process}\n.lib {k}/cornerRES.lib res_{res}\n"
            f".lib {k}/cornerCAP.lib cap_{cap}\n.lib {k}/cornerHBT.lib hbt_{res}\n"
            f".temp {temp}\n.param vdd={vdd}\n.include cells.spice\nVdd vdd 0 {{vdd}}\n")


def corner_deck(c, temp=None):
    return deck(c["process"], c.get("res", "typ"), c.get("cap", "typ"),
                c["temp"] if temp is None else temp, c["vdd"])


def put_run(out, bench, c, log, rc=0, temp=None, post=None, the_deck=None):
    tag = f"{bench}.{c['name']}"
    sub = c["name"] if temp is None else f"{c['name']}_temp_{float(temp)}"
    d = os.path.join(out, tag, "spec", bench, sub)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(the_deck if the_deck is not None else corner_deck(c, temp))
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n" + log)
    if post is not None:
        with open(os.path.join(d, "post.log"), "w") as f:
            f.write(post)
    with open(os.path.join(out, tag + ".rc"), "w") as f:
        f.write(f"{rc}\n")
    with open(os.path.join(out, tag + ".out"), "w") as f:
        f.write("Error: simulation stopped, timestep too small\n" if rc else "ok\n")


GOOD = {
    "startup": "ibias_ratio = 1.0139\n",
    "bias_idet": "idet_na = 0.75\n",
    "ladder_vh": "vh_vref_mv = 23.7\n",
    "loop": "ota_pm_deg = 119\nservo_pm_deg = 101.1\n",
    "noise": "vn_mv = 2.32\n",
    "idle": "idd_na = 19.5\ntrig_rest_mv = 0.12\n",
    "dip": "preset_refired = 1\ndout_max_mv = 0.015\n",
}


def full_tree(tmp_path, change=None):
    out = str(tmp_path / "out")
    cfg = tmp_path / "c.toml"
    cfg.write_text(CONFIG)
    for b, log in GOOD.items():
        for c in (SS_TYP, FF_WCS):
            kw = {"temp": rep.BENCH_TEMP.get(b)}
            if change and (b, c["name"]) in change:
                log2, extra = change[(b, c["name"])]
                kw.update(extra)
                put_run(out, b, c, log2, **kw)
            else:
                put_run(out, b, c, log, **kw)
    return out, str(cfg)


# --- figures -------------------------------------------------------------------

def test_parse_figures_known_answer():
    f = rep.parse_figures("tk                  =  2.731500e+02\nibias_ratio = 1.01392\n"
                          "sum of device spectra: 2.3 mV rms\nshare_det_pct = 74.3\n")
    assert f == {"tk": 273.15, "ibias_ratio": 1.01392, "share_det_pct": 74.3}


def test_parse_figures_twice_differing_is_an_error_both_orders():
    for a, b in (("1.0", "2.0"), ("2.0", "1.0")):
        f = rep.parse_figures(f"x = {a}\nx = {b}\n")
        assert isinstance(f["x"], rep.RunError)


def test_parse_figures_nan_is_no_value():
    f = rep.parse_figures("vn_mv = nan\n")
    assert isinstance(f["vn_mv"], rep.RunError)


# --- judging -------------------------------------------------------------------

@pytest.mark.parametrize("v, lo, hi, want", [
    (1.0139, 0.95, 1.05, "met"), (1.06, 0.95, 1.05, "missed"), (0.94, 0.95, 1.05, "missed"),
    (44.9, 45, None, "missed"), (45.1, 45, None, "met"),
    (3.1, None, 3, "missed"), (2.9, None, 3, "met"), (-2.9, None, 3, "negative"),
    (71.2, None, None, "printed"),
])
def test_judge(v, lo, hi, want):
    assert rep.judge(v, lo, hi) == want


def test_judge_as_printed_negative():
    assert rep.judge(-0.004, None, 60, as_printed=True) == "met"


# --- the deck carries the corner ---------------------------------------------------

def test_check_deck_known_answer():
    w = rep.check_deck(corner_deck(FF_WCS), FF_WCS, None)
    assert w == "mos_ff, res_wcs, cap_wcs, .temp 70, vdd 1.32 V"
    assert "res_typ" in rep.check_deck(corner_deck(SS_TYP, 70.0), SS_TYP, 70.0)


@pytest.mark.parametrize("bad", [
    deck("ff", "typ", "typ", 0, 1.08),      # wrong process
    deck("ss", "wcs", "typ", 0, 1.08),      # res not typical
    deck("ss", "typ", "bcs", 0, 1.08),      # cap not typical
    deck("ss", "typ", "typ", 27, 1.08),     # temperature
    deck("ss", "typ", "typ", 0, 1.2),       # supply
    "* an empty deck\n",
])
def test_check_deck_refuses_another_corner(bad):
    with pytest.raises(rep.RunError):
        rep.check_deck(bad, SS_TYP, None)


def test_check_deck_row_temperature():
    # noise runs at 70 C: a deck at the corner's 0 C is not the row's
    with pytest.raises(rep.RunError):
        rep.check_deck(corner_deck(SS_TYP), SS_TYP, 70.0)


# --- runs ------------------------------------------------------------------------

def test_read_run_missing_and_failed(tmp_path):
    out = str(tmp_path)
    with pytest.raises(rep.RunError, match="did not run"):
        rep.read_run(out, "loop", "ss_cold_typ", SS_TYP, None)
    put_run(out, "loop", SS_TYP, "ota_pm_deg = 119\n", rc=1)
    with pytest.raises(rep.RunError, match="exited 1: Error: simulation stopped"):
        rep.read_run(out, "loop", "ss_cold_typ", SS_TYP, None)
    with open(os.path.join(out, "loop.ss_cold_typ.rc"), "w") as f:
        f.write("garbled")
    with pytest.raises(rep.RunError, match="unreadable"):
        rep.read_run(out, "loop", "ss_cold_typ", SS_TYP, None)


def test_read_run_transient_op_gives_no_figures(tmp_path):
    out = str(tmp_path)
    put_run(out, "loop", SS_TYP, "Transient op started\nota_pm_deg = 119\n")
    with pytest.raises(rep.RunError, match="transient op"):
        rep.read_run(out, "loop", "ss_cold_typ", SS_TYP, None)


def test_read_run_reads_post_log(tmp_path):
    out = str(tmp_path)
    put_run(out, "noise", SS_TYP, "vn_mv = 2.3189\n", temp=70.0, post="share_det_pct = 74.3\n")
    figs, words = rep.read_run(out, "noise", "ss_cold_typ", SS_TYP, 70.0)
    assert figs["vn_mv"] == 2.3189 and figs["share_det_pct"] == 74.3
    assert ".temp 70" in words


# --- the whole record --------------------------------------------------------------

def test_build_all_met(tmp_path):
    out, cfg = full_tree(tmp_path)
    text, ok = rep.build(out, cfg)
    assert ok
    assert text.startswith("# The crossings")
    assert "Generated by `runs/crossings/report.py`" in text and "**schematic**" in text
    assert "| startup | 0.95-1.05 | ratio | 1.014 | 1.014 | startup |" in text
    assert "| idd | reported | nA | (19.5) | (19.5) | idle |" in text
    assert "Every row met at every crossing, and every run ran." in text
    assert "- `dip.ff_hot_pwcs`: ran; deck mos_ff, res_wcs, cap_wcs, .temp 70, vdd 1.32 V;" in text
    assert "- `startup.ss_cold_typ`: ran; deck mos_ss, res_typ, cap_typ, .temp 0, vdd 1.08 V; leg_vsg_mv not printed" in text


def test_build_records_failures_and_misses(tmp_path):
    out, cfg = full_tree(tmp_path, change={
        ("loop", "ff_hot_pwcs"): ("ota_pm_deg = 44\nservo_pm_deg = 101\n", {}),
        ("idle", "ss_cold_typ"): ("idd_na = 19\ntrig_rest_mv = 0.1\n", {"rc": 1}),
        ("noise", "ss_cold_typ"): ("trig_offset_mv = 0.1\n", {}),
        ("startup", "ff_hot_pwcs"): ("ibias_ratio = 1.0584\nleg_vsg_mv = 1.143\n", {}),
    })
    text, ok = rep.build(out, cfg)
    assert not ok
    assert "| ota_pm | >= 45 | deg | 119 | **44 missed** |" in text
    assert "| trig_rest_mv | <= 2 | mV | no value (run failed) | 0.12 |" in text
    assert "no value (vn_mv not printed)" in text
    assert "- `idle.ss_cold_typ`: FAILED: signoff sim exited 1" in text
    assert "| startup | 0.95-1.05 | ratio | 1.014 | **1.058 missed** |" in text
    assert "vdd 1.32 V; leg_vsg_mv 1.143" in text
    assert "- startup at ff_hot_pwcs: 1.058 ratio against 0.95-1.05: missed" in text
    assert "- ota_pm at ff_hot_pwcs: 44 deg against >= 45: missed" in text
    assert "- noise at ss_cold_typ: no value (vn_mv not printed)" in text
    assert "- trig_rest_mv at ss_cold_typ: no value, the run failed (signoff sim exited 1" in text


def test_main_missing_folder_fails(tmp_path):
    assert rep.main(["report.py", str(tmp_path / "none"), str(tmp_path / "x.md")]) == 2
    assert not (tmp_path / "x.md").exists()

"""Tests of pondwake.spectra (the noise bench's spectra by block and their
table), runs/noise/extract.py and doc/plots.py, with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

from pondwake import measure as m
from pondwake import spectra as sp

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def small():
    return m.read_ascii_raw(os.path.join(CASES, "noise_small_ascii.txt"))


def test_blocks_of_the_small_case():
    # det 4 uV/rtHz, ladder 3 uV/rtHz: total sqrt(16 + 9) = 5 uV/rtHz
    names, data = small()
    f, total, blocks = sp.block_spectra(names, data)
    assert list(f) == [1.0, 5.0, 11.0]
    assert list(blocks) == ["det", "ladder"]
    assert blocks["det"] == pytest.approx([4e-6] * 3)
    assert blocks["ladder"] == pytest.approx([3e-6] * 3)
    assert total == pytest.approx([5e-6] * 3)


def test_blocks_in_order_of_power_both_orders():
    names, data = small()
    data = data.copy()
    k1 = names.index("onoise_m.xdut.xdet.xm1.nsg13_lv_nmos")
    k2 = names.index("onoise_r.xdut.xladder.xr1.rr")
    data[:, [k1, k2]] = data[:, [k2, k1]]
    _, _, blocks = sp.block_spectra(names, data)
    assert list(blocks) == ["ladder", "det"]
    assert blocks["ladder"] == pytest.approx([4e-6] * 3)


def test_components_are_not_added():
    # the MOS's total 4 uV/rtHz has components 2, 2 and 2.83 beside it; with
    # onoise_spectrum 5 uV/rtHz only the totals add up (4^2 + 3^2 = 5^2)
    names, data = m.read_ascii_raw(os.path.join(CASES, "noise_components_ascii.txt"))
    names = names + ["onoise_spectrum"]
    data = np.hstack([data, np.full((data.shape[0], 1), 5e-6)])
    _, _, blocks = sp.block_spectra(names, data)
    assert blocks["det"] == pytest.approx([4e-6] * 2)


def test_blocks_that_miss_the_total_fail():
    names, data = small()
    data = data.copy()
    data[:, names.index("onoise_spectrum")] = 6e-6
    with pytest.raises(sp.SpectraError):
        sp.block_spectra(names, data)


@pytest.mark.parametrize("change", ["nan", "neg", "nofreq", "falling"])
def test_garbled_spectra_fail(change):
    names, data = small()
    data = data.copy()
    names = list(names)
    if change == "nan":
        data[1, 2] = np.nan
    elif change == "neg":
        data[1, names.index("onoise_spectrum")] = -5e-6
    elif change == "nofreq":
        names[names.index("frequency")] = "freq"
    else:
        data[:, names.index("frequency")] = [11.0, 5.0, 1.0]
    with pytest.raises(sp.SpectraError):
        sp.block_spectra(names, data)


def test_integrated_rms_known_answer():
    # 1 uV/rtHz flat over 0..100 Hz: sqrt(1e-12 * 100) = 10 uV
    assert sp.integrated_rms([0.0, 50.0, 100.0], [1e-6] * 3) == pytest.approx(1e-5)


def test_table_round_trip(tmp_path):
    names, data = small()
    f, total, blocks = sp.block_spectra(names, data)
    p = tmp_path / "t.csv"
    sp.write_table(p, f, total, blocks, ["made by the test", "vn_mv = 0.0158"])
    comments, f2, t2, b2 = sp.read_table(p)
    assert comments == ["made by the test", "vn_mv = 0.0158"]
    assert f2 == pytest.approx(f) and t2 == pytest.approx(total)
    assert list(b2) == ["det", "ladder"] and b2["ladder"] == pytest.approx(blocks["ladder"])


@pytest.mark.parametrize("text", ["", "# only a comment\n", "f,total\n1,2\n5,3\n",
                                  "freq_hz,total,det\n1,2e-6,1e-6\n5,2e-6\n",
                                  "freq_hz,total,det\n1,2e-6,1e-6\n5,nan,1e-6\n",
                                  "freq_hz,total,det\n1,2e-6,1e-6\n5,-2e-6,1e-6\n",
                                  "freq_hz,total,det\n5,2e-6,1e-6\n1,2e-6,1e-6\n",
                                  "freq_hz,total,det\n1,2e-6,x\n5,2e-6,1e-6\n"])
def test_garbled_table_fails(tmp_path, text):
    p = tmp_path / "t.csv"
    p.write_text(text)
    with pytest.raises(sp.SpectraError):
        sp.read_table(p)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sp.SpectraError):
        sp.read_table(tmp_path / "none.csv")


def run_folder(tmp_path, vn="0.0158114", log_extra=""):
    # a noise run as signoff leaves it: OUTDIR/spec/noise/<run>/
    d = tmp_path / "out" / "spec" / "noise" / "tt_temp_70"
    d.mkdir(parents=True)
    (d / "run.log").write_text(f"Doing analysis at TEMP = 70.000000\n{log_extra}vn_mv = {vn}\n")
    (d / "run.sp").write_text("* run at tt, 1.2 V, 70 C\n")
    with open(os.path.join(CASES, "noise_small_ascii.txt")) as fh:
        (d / "noise_spectra.raw").write_text(fh.read())
    return tmp_path / "out"


def extract(out, csv):
    return subprocess.run([sys.executable, os.path.join(ROOT, "runs", "noise", "extract.py"), str(out), str(csv)],
                          capture_output=True, text=True, cwd=ROOT)


def test_extract_writes_the_table(tmp_path):
    # 5 uV/rtHz over 1..11 Hz: sqrt(25e-12 * 10) = 15.81 uV, as vn_mv says
    out = run_folder(tmp_path)
    r = extract(out, tmp_path / "n.csv")
    assert r.returncode == 0, r.stderr
    comments, f, total, blocks = sp.read_table(tmp_path / "n.csv")
    assert comments[0].startswith("Generated by runs/noise/extract.py")
    assert "vn_mv = 0.0158114 (the run's onoise_total, 1 Hz - 1 MHz)" in comments
    assert blocks["det"] == pytest.approx([4e-6] * 3)


@pytest.mark.parametrize("vn,extra", [("0.0316228", ""), ("", ""), ("0.0158114", "Transient op started\n")])
def test_extract_fails_on_a_wrong_total_or_a_fallback_op(tmp_path, vn, extra):
    # twice the printed rms, no printed figure, a fallback op: nothing written
    out = run_folder(tmp_path, vn=vn, log_extra=extra)
    r = extract(out, tmp_path / "n.csv")
    assert r.returncode != 0
    assert not (tmp_path / "n.csv").exists()


def test_extract_fails_without_one_run(tmp_path):
    (tmp_path / "out").mkdir()
    r = extract(tmp_path / "out", tmp_path / "n.csv")
    assert r.returncode != 0


def test_plot_is_small_and_says_what_made_it(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import plots

    names, data = small()
    f, total, blocks = sp.block_spectra(names, data)
    table = tmp_path / "n.csv"
    sp.write_table(table, f, total, blocks, ["vn_mv = 0.0158114"])
    out = tmp_path / "n.png"
    size = plots.noise_plot(str(table), str(out))
    raw = out.read_bytes()
    assert raw[:8] == b"\x89PNG\r\n\x1a\n" and size == len(raw) < 60_000
    assert b"Generated by doc/plots.py" in raw


def test_plot_fails_on_a_table_without_its_total(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "doc"))
    import plots

    names, data = small()
    f, total, blocks = sp.block_spectra(names, data)
    table = tmp_path / "n.csv"
    sp.write_table(table, f, total, blocks, ["no total here"])
    with pytest.raises(sp.SpectraError):
        plots.noise_plot(str(table), str(tmp_path / "n.png"))
    with pytest.raises(sp.SpectraError):
        plots.noise_plot(str(tmp_path / "none.csv"), str(tmp_path / "n.png"))

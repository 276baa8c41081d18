"""benches/frame.py: the carrier-frame runner's deck building, the power-up's
state and figures, and stall reading."""
import math
import os
import struct
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import frame  # noqa: E402

DECK = """* a frame
.include $ROOT/cells/pondwake.spice
.include powerup.ic
.control
tran 1u 5.01m 0 1u
.endc
.end
"""

FIXTURE = """* a fixture
.include $ROOT/cells/pondwake.spice
.include $ROOT/benches/rfscale.inc
.control
set fcarrier = $CARRIER_HZ
source $ROOT/benches/rfscale.ctl
.endc
.end
"""

POWERUP = """* a power-up: no carrier, no rf_mv
.include $ROOT/cells/pondwake.spice
.control
tran 10u 250m uic
.endc
.end
"""

HEADER = """* tt rf_mv=10.0
.lib /k/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param rf_mv=10.0
"""


# a two-point state in the form ngspice 45 writes an ascii raw file (typed in)
STATE = """Title: * powerup: a two-point state in the form ngspice 45 writes it (typed in)
Date: Thu Dec 24 22:10:31  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Transient Analysis
Flags: real
No. Variables: 8
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(dout)\tvoltage
\t3\tv(rfin)\tvoltage
\t4\tv(atb0)\tvoltage
\t5\tv(atb1)\tvoltage
\t6\tv(xdut.xbias.g)\tvoltage
\t7\tvdd#branch\tcurrent
Values:
 0\t7.815e-02
\t1.200000000000000e+00
\t1.0e-06
\t0.0
\t1.1e-01
\t1.2e-01
\t3.0e-01
\t-2.0e-08

 1\t7.817e-02
\t1.200000000000000e+00
\t2.0e-06
\t-1.0e-09
\t2.1e-01
\t2.2e-01
\t4.567890123456e-01
\t-3.0e-08

"""


def test_build_scales_only_the_frame_and_places_header_before_top():
    text, tmax = frame.build(DECK, "/h/header.spice", "/n/cells.spice",
                             {"rf_mv": "8", "frame_amp": "0.0101"}, 0.6, root="/r")
    lines = text.splitlines()
    assert tmax == pytest.approx(0.6e-6, rel=1e-9)
    assert "tran 1u 5.01m 0 6e-07" in lines
    i = lines.index(".include /h/header.spice")
    assert lines[i + 1] == ".param rf_mv=8"
    assert lines[i + 2] == ".param frame_amp=0.0101"
    assert lines[i + 3] == ".include /n/cells.spice"
    assert lines[i + 4] == ".include /r/cells/pondwake.spice"
    assert ".include powerup.ic" in lines
    assert "$ROOT" not in text


def test_build_scale_one_keeps_the_step():
    _, tmax = frame.build(DECK, "h", "n", {}, 1.0, root="/r")
    assert tmax == pytest.approx(1e-6)
    _, tmax = frame.build(DECK.replace("0 1u\n", "0 0.25u\n"), "h", "n", {}, 0.8, root="/r")
    assert tmax == pytest.approx(0.2e-6)


def test_build_refuses_a_frame_without_its_maximum_step_or_with_uic():
    with pytest.raises(ValueError):
        frame.build(DECK.replace("tran 1u 5.01m 0 1u", "tran 1u 5.01m"), "h", "n", {}, 1.0)
    # uic would skip the operating point that holds the power-up's state
    with pytest.raises(ValueError):
        frame.build(DECK.replace("tran 1u 5.01m 0 1u", "tran 1u 5.01m 0 1u uic"), "h", "n", {}, 1.0)


def test_build_refuses_a_deck_without_the_top_include_or_tran():
    with pytest.raises(ValueError):
        frame.build(DECK.replace(".include $ROOT/cells/pondwake.spice\n", ""), "h", "n", {}, 1.0)
    with pytest.raises(ValueError):
        frame.build("* t\n.include $ROOT/cells/pondwake.spice\n.end\n", "h", "n", {}, 1.0)
    with pytest.raises(ValueError):
        frame.build("", "h", "n", {}, 1.0)


def test_build_fixture_writes_the_carrier_and_the_header():
    text = frame.build_fixture(FIXTURE, "/h/header.spice", "/n/cells.spice", {"rf_mv": "10"}, 200e3,
                               root="/r")
    lines = text.splitlines()
    assert "set fcarrier = 200000" in lines
    assert "source /r/benches/rfscale.ctl" in lines
    i = lines.index(".include /h/header.spice")
    assert lines[i + 1:i + 4] == [".param rf_mv=10", ".include /n/cells.spice",
                                  ".include /r/cells/pondwake.spice"]
    assert "$CARRIER_HZ" not in text and "$ROOT" not in text
    text = frame.build_fixture(FIXTURE, "h", "n", {}, 2e6, root="/r")
    assert "set fcarrier = 2e+06" in text.splitlines()


def test_build_fixture_refuses_a_deck_without_the_carrier_or_a_bad_carrier():
    with pytest.raises(ValueError):
        frame.build_fixture(FIXTURE.replace("$CARRIER_HZ", "2e6"), "h", "n", {}, 2e6)
    for bad in (0, -2e6, float("nan")):
        with pytest.raises(ValueError):
            frame.build_fixture(FIXTURE, "h", "n", {}, bad)
    with pytest.raises(ValueError):
        frame.build_fixture(FIXTURE.replace(".include $ROOT/cells/pondwake.spice\n", ""), "h", "n", {}, 2e6)


def test_build_powerup_places_header_and_netlist_without_frame_parameters():
    lines = frame.build_powerup(POWERUP, "/h/header.spice", "/n/cells.spice", root="/r").splitlines()
    i = lines.index(".include /h/header.spice")
    assert lines[i + 1:i + 3] == [".include /n/cells.spice", ".include /r/cells/pondwake.spice"]
    assert not any(ln.startswith(".param") for ln in lines)


def test_build_powerup_refuses_a_deck_that_takes_the_frame():
    # a carrier or rf_mv in the deck would make its state the frame's own
    with pytest.raises(ValueError):
        frame.build_powerup(POWERUP.replace("tran 10u", "set fcarrier = $CARRIER_HZ\ntran 10u"), "h", "n")
    with pytest.raises(ValueError):
        frame.build_powerup(POWERUP.replace("uic\n", "uic\n.param a={rf_mv}\n"), "h", "n")
    with pytest.raises(ValueError):
        frame.build_powerup(POWERUP.replace(".include $ROOT/cells/pondwake.spice\n", ""), "h", "n")
    with pytest.raises(ValueError):
        frame.build_powerup("", "h", "n")
    # in a comment, rf_mv is no use of it
    frame.build_powerup("* rf_mv\n" + POWERUP, "h", "n")


def test_powerup_key_ignores_comments_and_the_frame_parameters_only():
    k = frame.powerup_key(POWERUP, HEADER, "* The cells of bench link\nR1 a b 1\n", ["rf_mv"])
    assert len(k) == 64
    # another bench, another rf_mv: the same power-up
    same = [frame.powerup_key(POWERUP, HEADER.replace("10.0", "8"), "* The cells of bench tail\nR1 a b 1\n",
                              ["rf_mv"]),
            frame.powerup_key(POWERUP + "* a note\n", HEADER, "R1 a b 1\n", ["rf_mv"])]
    assert same == [k, k]
    # the corner, the netlist or the deck: another power-up
    other = [frame.powerup_key(POWERUP, HEADER.replace(".temp 27", ".temp 70"), "R1 a b 1\n", ["rf_mv"]),
             frame.powerup_key(POWERUP, HEADER.replace("vdd=1.2", "vdd=1.08"), "R1 a b 1\n", ["rf_mv"]),
             frame.powerup_key(POWERUP, HEADER, "R1 a b 2\n", ["rf_mv"]),
             frame.powerup_key(POWERUP.replace("250m", "200m"), HEADER, "R1 a b 1\n", ["rf_mv"]),
             # a parameter that is not the frame's stays in the key
             frame.powerup_key(POWERUP, HEADER.replace("rf_mv=10.0", "rf_mv=10.0\n.param x=1"), "R1 a b 1\n",
                               ["rf_mv"]),
             # with no frame parameter named, rf_mv's line counts
             frame.powerup_key(POWERUP, HEADER, "R1 a b 1\n", [])]
    assert len(set(other + [k])) == len(other) + 1
    # the same lines moved from the header to the netlist: another power-up
    assert frame.powerup_key(POWERUP, "", HEADER, []) != frame.powerup_key(POWERUP, HEADER, "", [])


def _shared(tmp_path, run, header=HEADER, sub="link/tt"):
    out = tmp_path / sub
    out.mkdir(parents=True, exist_ok=True)
    h, n = out / "header.spice", out / "cells.spice"
    h.write_text(header)
    n.write_text("R1 a b 1\n")
    return frame.shared_powerup(str(h), str(n), ["rf_mv"], str(out), str(tmp_path / "_powerup"), run=run)


def test_shared_powerup_runs_once_and_copies_its_state(tmp_path):
    calls = []

    def run(folder, header, netlist):
        calls.append(open(header).read())
        (tmp_path / folder / "powerup.ic").write_text(".ic v(xdut.a)=0.5\n")
        (tmp_path / folder / "powerup.log").write_text("t_por_ms = 76.69\n")
        return {"t_por_ms": 76.69, "t_state_ms": 78.19, "nodes": 899, "minutes": 9.6}, ""

    f1, d1, ran1 = _shared(tmp_path, run, HEADER.replace("10.0", "8"), "link/tt_8")
    f2, d2, ran2 = _shared(tmp_path, run, HEADER, "step/tt")
    # run once, from a copy of the first frame's header
    assert calls == [HEADER.replace("10.0", "8")] and (ran1, ran2) == (True, False) and d1 == d2
    assert f2["t_por_ms"] == 76.69 and f2["run_for"].endswith("link/tt_8")
    for sub in ("link/tt_8", "step/tt"):
        assert (tmp_path / sub / "powerup.ic").read_text() == ".ic v(xdut.a)=0.5\n"
        assert (tmp_path / sub / "powerup.log").exists()
    # another corner: its own power-up
    _shared(tmp_path, run, HEADER.replace(".temp 27", ".temp 0"), "link/ss")
    assert len(calls) == 2


def test_shared_powerup_records_a_failure_for_every_frame(tmp_path):
    calls = []

    def run(folder, header, netlist):
        calls.append(folder)
        raise frame.PowerupError("the power-up stopped (ngspice exit 1)")

    for sub in ("link/tt", "step/tt"):
        with pytest.raises(frame.PowerupError, match="stopped"):
            _shared(tmp_path, run, sub=sub)
    assert len(calls) == 1
    assert not (tmp_path / "step/tt/powerup.ic").exists()


def test_shared_powerup_refuses_a_record_without_its_state(tmp_path):
    def run(folder, header, netlist):
        return {"t_por_ms": 76.69, "t_state_ms": 78.19, "nodes": 899, "minutes": 9.6}, ""

    with pytest.raises(frame.PowerupError, match="no powerup.ic"):
        _shared(tmp_path, run)


def test_frames_carriers():
    # the link and step frames at 2 MHz (the lock's carrier), tail at 200 kHz
    assert frame.BENCHES["link"]["carrier_hz"] == 2e6
    assert frame.BENCHES["step"]["carrier_hz"] == 2e6
    assert frame.BENCHES["tail"]["carrier_hz"] == 200e3


def test_read_figures():
    log = "rfscale = 1.02\nframe_amp_v = 1.0203e-02\nframe_rfv_v = 1.000000e-02\nt_por_ms = 76.69\n"
    assert frame.read_figures(log, frame.FIXTURE_FIGURES) == {"frame_amp_v": pytest.approx(0.010203),
                                                              "frame_rfv_v": pytest.approx(0.01)}
    assert frame.read_figures(log, frame.POWERUP_FIGURES) == {"t_por_ms": pytest.approx(76.69)}
    with pytest.raises(ValueError):  # missing
        frame.read_figures(log.replace("t_por_ms = 76.69\n", ""), frame.POWERUP_FIGURES)
    with pytest.raises(ValueError):  # missing
        frame.read_figures(log.replace("frame_rfv_v = 1.000000e-02\n", ""), frame.FIXTURE_FIGURES)
    with pytest.raises(ValueError):  # garbled
        frame.read_figures(log.replace("= 76.69", "= 76,69"), frame.POWERUP_FIGURES)
    with pytest.raises(ValueError):  # ngspice's nan
        frame.read_figures(log.replace("= 76.69", "= nan"), frame.POWERUP_FIGURES)
    with pytest.raises(ValueError):  # twice
        frame.read_figures(log + "t_por_ms = 80\n", frame.POWERUP_FIGURES)


LAST = {"v(vdd)": 1.2, "v(dout)": 2e-6, "v(rfin)": -1e-9, "v(atb0)": 0.21,
        "v(atb1)": 0.22, "v(xdut.xbias.g)": pytest.approx(0.4567890123456, abs=1e-15)}


def to_binary(ascii_raw):
    """The same raw file as ngspice writes it with filetype=binary."""
    head, body = ascii_raw.split("Values:\n")
    words = body.split()
    nvar = int(head.split("No. Variables:")[1].split()[0])
    pts = [words[k:k + nvar + 1][1:] for k in range(0, len(words), nvar + 1)]
    vals = [float(x) for p in pts for x in p]
    return (head + "Binary:\n").encode() + struct.pack(f"<{len(vals)}d", *vals)


def test_last_point_reads_the_last_point_of_the_state():
    t, st = frame.last_point(STATE)
    # the second point's values, voltages only (the branch current is left out)
    assert t == pytest.approx(78.17e-3)
    assert st == LAST
    t, st = frame.last_point(to_binary(STATE))
    assert t == pytest.approx(78.17e-3)
    assert st == LAST


def test_last_point_refuses_a_cut_binary_or_complex_file():
    b = to_binary(STATE)
    with pytest.raises(ValueError):
        frame.last_point(b[:-8])
    with pytest.raises(ValueError):
        frame.last_point(b.replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(ValueError):  # a NaN in the last point
        frame.last_point(b[:-16] + struct.pack("<2d", float("nan"), -3e-8))


def test_last_point_refuses_a_cut_or_garbled_file():
    raw = STATE
    with pytest.raises(ValueError):  # cut short in the last point
        frame.last_point(raw[:raw.rindex("2.2e-01")])
    with pytest.raises(ValueError):
        frame.last_point("")
    with pytest.raises(ValueError):  # not a number
        frame.last_point(raw.replace("4.567890123456e-01", "nan"))
    with pytest.raises(ValueError):  # a variable line garbled
        frame.last_point(raw.replace("\t6\tv(xdut.xbias.g)\tvoltage", "\t6 v(xdut.xbias.g)"))
    with pytest.raises(ValueError):  # no points
        frame.last_point(raw.replace("No. Points: 2", "No. Points: 0"))


def test_ic_text_holds_the_macro_nodes_but_not_vdd():
    _, st = frame.last_point(STATE)
    st["v(xfdet.xcore.vg)"] = 0.5  # the fixture's: not the macro's
    st["v(rfs)"] = 0.0
    text, n = frame.ic_text(st)
    assert n == 5
    assert text.splitlines() == [".ic v(atb0)=0.21", ".ic v(atb1)=0.22", ".ic v(dout)=2e-06",
                                 ".ic v(rfin)=-1e-09", ".ic v(xdut.xbias.g)=0.456789012346"]
    assert "vdd" not in text and "xfdet" not in text


def test_ic_text_refuses_a_state_without_the_macro():
    _, st = frame.last_point(STATE)
    with pytest.raises(ValueError):
        frame.ic_text({"v(vdd)": 1.2, "v(rfs)": 0.0})
    del st["v(dout)"]
    with pytest.raises(ValueError):  # a pin net missing
        frame.ic_text(st)
    with pytest.raises(ValueError):
        frame.ic_text({k: v for k, v in st.items() if not k.startswith("v(xdut.")})


def test_parse_step():
    assert frame.parse_step("1u") == pytest.approx(1e-6)
    assert frame.parse_step("0.25u") == pytest.approx(2.5e-7)
    assert frame.parse_step("2.5e-7") == pytest.approx(2.5e-7)
    assert frame.parse_step("10n") == pytest.approx(1e-8)
    for bad in ("", "1x", "u", "1 u"):
        with pytest.raises(ValueError):
            frame.parse_step(bad)


def test_stalled_at():
    log = ('doAnalyses: TRAN:  Timestep too small; time = 0.0570888, timestep = 1.25e-18: '
           'trouble with node "xdut.xbias.g"\n')
    assert frame.stalled_at(log) == pytest.approx(0.0570888)
    assert frame.stalled_at("step_mv = 165.8\n") is None
    # the stall without a readable time is still a stall
    assert math.isnan(frame.stalled_at("Timestep too small\n"))

"""benches/frame.py: the carrier-frame runner's deck building and stall reading."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import frame  # noqa: E402

DECK = """* a frame
.include $ROOT/cells/pondwake.spice
.include $ROOT/benches/rfscale.inc
.control
source $ROOT/benches/rfscale.ctl
option method=gear maxord=1
tran 10u 250m uic
reset
tran 1u $tends 0 1u uic
.endc
.end
"""


def test_build_scales_only_the_frame_and_places_header_before_top():
    text, tmax = frame.build(DECK, "/h/header.spice", "/n/cells.spice", {"rf_mv": "8"}, 0.6, root="/r")
    lines = text.splitlines()
    assert tmax == pytest.approx(0.6e-6, rel=1e-9)
    assert "tran 1u $tends 0 6e-07 uic" in lines
    assert "tran 10u 250m uic" in lines  # the power-up is untouched
    i = lines.index(".include /h/header.spice")
    assert lines[i + 1] == ".param rf_mv=8"
    assert lines[i + 2] == ".include /n/cells.spice"
    assert lines[i + 3] == ".include /r/cells/pondwake.spice"
    assert "source /r/benches/rfscale.ctl" in lines
    assert "$ROOT" not in text


def test_build_scale_one_keeps_the_step():
    _, tmax = frame.build(DECK, "h", "n", {}, 1.0, root="/r")
    assert tmax == pytest.approx(1e-6)
    _, tmax = frame.build(DECK.replace("0 1u uic", "0 0.25u uic"), "h", "n", {}, 0.8, root="/r")
    assert tmax == pytest.approx(0.2e-6)


def test_build_refuses_a_frame_without_its_maximum_step():
    with pytest.raises(ValueError):
        frame.build(DECK.replace("tran 1u $tends 0 1u uic", "tran 1u $tends uic"), "h", "n", {}, 1.0)


def test_build_refuses_a_deck_without_the_top_include_or_tran():
    with pytest.raises(ValueError):
        frame.build(DECK.replace(".include $ROOT/cells/pondwake.spice\n", ""), "h", "n", {}, 1.0)
    with pytest.raises(ValueError):
        frame.build("* t\n.include $ROOT/cells/pondwake.spice\n.end\n", "h", "n", {}, 1.0)
    with pytest.raises(ValueError):
        frame.build("", "h", "n", {}, 1.0)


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

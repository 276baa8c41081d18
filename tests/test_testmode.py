"""benches/testmode.py: the power-up and sweep decks' sources and times."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import testmode  # noqa: E402


def test_pin_sources_rise_with_vdd_in_the_power_up():
    src = testmode.pin_sources(9, 6).splitlines()
    # TH = 1001, TL = 0110, TH3/TL3 first
    assert src[0] == "VTH3 PTH3 0 PWL(0 0 10u {vdd*1})"
    assert src[3] == "VTH0 PTH0 0 PWL(0 0 10u {vdd*1})"
    assert src[1] == "VTH2 PTH2 0 PWL(0 0 10u {vdd*0})"
    assert src[4] == "VTL3 PTL3 0 PWL(0 0 10u {vdd*0})"
    assert src[5] == "VTL2 PTL2 0 PWL(0 0 10u {vdd*1})"


def test_pin_sources_of_the_sweep_start_at_their_levels_and_shift_the_steps():
    src = testmode.pin_sources(8, 8, steps=[(9, 7)], t0=testmode.TS).splitlines()
    # TH 1000 -> 1001 at T4 - TS = 42 ms; TL 1000 -> 0111
    assert src[0] == "VTH3 PTH3 0 PWL(0 {vdd*1} 0.042 {vdd*1} 0.042001 {vdd*1})"
    assert testmode.pin_sources(8, 8, t0=testmode.TS).splitlines()[0] == "VTH3 PTH3 0 PWL(0 {vdd*1})"
    assert src[3] == "VTH0 PTH0 0 PWL(0 {vdd*0} 0.042 {vdd*0} 0.042001 {vdd*1})"
    assert src[4] == "VTL3 PTL3 0 PWL(0 {vdd*1} 0.042 {vdd*1} 0.042001 {vdd*0})"


def test_step_measures_shift_with_the_state():
    lines = testmode.step_measures(2, t0=testmode.TS).splitlines()
    assert lines[0] == "meas tran sh0 find v(xdut.vh) at=0.04299"
    assert lines[6] == "meas tran sh1 find v(xdut.vh) at=0.04399"
    assert testmode.step_measures(1).splitlines()[0] == "meas tran sh0 find v(xdut.vh) at=0.20099"


def test_sweep_deck_times_and_state(monkeypatch, tmp_path):
    hdr = tmp_path / "header.spice"
    hdr.write_text("* h\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(hdr))
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n/cells.spice")
    deck = testmode.sweep_deck("d", 8, 8, 70, "method=trap", "10u", (), "d_pu.ic", "d_pu.raw")
    lines = deck.splitlines()
    # the sweeps from 2 ms into the deck: 0 -> +40 mV by 12 ms, -40 mV by 32 ms, 0 at 42 ms
    assert "Vramp RAMP 0 PWL(0 0 0.002 0 0.012 0.04 0.032 -0.04 0.042 0)" in lines
    assert "tran 10u 0.042" in lines  # from the operating point: no uic
    assert ".include d_pu.ic" in lines
    assert ".temp 70" in lines and ".temp 27" not in lines
    assert "Vdd VDD 0 {vdd}" in lines
    pu = testmode.powerup_deck("d", 8, 8, None, "method=gear maxord=1", "10u", "d_pu.raw")
    assert "tran 10u 0.158 uic" in pu.splitlines()
    assert "write d_pu.raw" in pu.splitlines()


def test_bits_refuses_a_code_outside_the_range():
    assert testmode.bits(10) == [1, 0, 1, 0]
    for bad in (-1, 16):
        with pytest.raises(ValueError):
            testmode.bits(bad)

"""Tests of the trim bench's measurements (pondwake.measure: parse_trim_log,
check_trim_state, trim_reach) with known answers and garbled inputs."""
import math

import pytest

from pondwake import measure as m

# the lines a trim deck prints, among ngspice's own (from the log of sample 1
# at tt, benches/trim.py)
LOG = """
Circuit: * trim: test-mode sweeps and code steps, trim_s1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 7382
s_porb              =  1.199990e+00
STATE porb = 1.19999 preset = 0.000243762 dout = 2.83294E-06 vh_vref = 19.3844
tup                 =  1.513058e-02
RESULT hi = 20.5217 lo = 18.3468
STEP 0 vh_vref = 8.3106 vref_vl = 8.2226
STEP 1 vh_vref = 9.6805 vref_vl = 9.4461
STEP 2 vh_vref = 11.0491 vref_vl = 10.7456
STEP 3 vh_vref = 13.8131 vref_vl = 13.3615
STEP 4 vh_vref = 19.3406 vref_vl = 18.4935
"""


def test_parse_trim_log_known_answer():
    r = m.parse_trim_log(LOG, 5)
    assert r["hi"] == pytest.approx(20.5217)
    assert r["lo"] == pytest.approx(18.3468)
    assert r["state"] == pytest.approx({"porb": 1.19999, "preset": 0.000243762, "dout": 2.83294e-06,
                                        "vh_vref": 19.3844})
    assert r["steps"][0] == pytest.approx((8.3106, 8.2226))
    assert r["steps"][4] == pytest.approx((19.3406, 18.4935))
    assert len(r["steps"]) == 5


@pytest.mark.parametrize("bad", [
    LOG.replace("RESULT hi = 20.5217", "RESULT hi = "),                        # failed measure (empty)
    LOG.replace("RESULT hi = 20.5217 lo = 18.3468\n", ""),                     # no result
    LOG + "RESULT hi = 20.5217 lo = 18.3468\n",                                # two results
    LOG.replace("STATE porb = 1.19999", "STATE porb = nan"),                   # non-finite
    LOG.replace("STATE", "state"),                                             # no state line
    LOG.replace("STEP 3 vh_vref = 13.8131 vref_vl = 13.3615\n", ""),           # a step missing
    LOG.replace("vref_vl = 18.4935", "vref_vl = x"),
    "",
])
def test_parse_trim_log_garbled(bad):
    with pytest.raises(m.MeasureError):
        m.parse_trim_log(bad, 5)


def test_parse_trim_log_step_count():
    # more steps asked than printed, and steps printed out of order
    with pytest.raises(m.MeasureError):
        m.parse_trim_log(LOG, 6)
    lines = LOG.splitlines()
    i, j = lines.index("STEP 1 vh_vref = 9.6805 vref_vl = 9.4461"), lines.index("STEP 2 vh_vref = 11.0491 vref_vl = 10.7456")
    lines[i], lines[j] = lines[j], lines[i]
    with pytest.raises(m.MeasureError):
        m.parse_trim_log("\n".join(lines), 5)


GOOD = {"porb": 1.2, "preset": 0.0004, "dout": 0.0, "vh_vref": 19.0}


def test_check_trim_state():
    assert m.check_trim_state(GOOD, 1.2) is None
    for key, val in (("porb", 0.6), ("preset", 0.6), ("dout", 1.2), ("vh_vref", 0.3),
                     ("vh_vref", -19.0), ("porb", math.nan)):
        with pytest.raises(m.MeasureError, match="working state"):
            m.check_trim_state(dict(GOOD, **{key: val}), 1.2)


# a ladder of 1.5 mV an LSB, 9 mV at code 0 (21 mV at code 8), both sides
D = {0: 9.0, 1: 10.5, 2: 12.0, 4: 15.0, 8: 21.0}


def test_trim_reach_known_answer():
    # offsets +3 mV (hi) and -2 mV (lo) at code 8: hi 24, lo 19
    r = m.trim_reach(24.0, 19.0, 8, D, D)
    assert (r["hi0"], r["hi15"]) == pytest.approx((12.0, 34.5))
    assert (r["lo0"], r["lo15"]) == pytest.approx((7.0, 29.5))
    assert r["seg_h"] == pytest.approx([1.5, 3.0, 6.0, 12.0])
    assert r["in_range"] == 1


def test_trim_reach_edges_both_sides():
    # hi at code 8 = 30.5: trip(0) = 18.5, + 1 LSB = 20 exactly: in range;
    # 0.1 mV more is not
    assert m.trim_reach(30.5, 19.0, 8, D, D)["in_range"] == 1
    assert m.trim_reach(30.6, 19.0, 8, D, D)["in_range"] == 0
    # the same on the lo side, the hi side in range (either side alone fails)
    assert m.trim_reach(19.0, 30.5, 8, D, D)["in_range"] == 1
    assert m.trim_reach(19.0, 30.6, 8, D, D)["in_range"] == 0
    # top end: at code 8 = 11.0, trip(15) = 21.5, - 1 LSB = 20 exactly
    assert m.trim_reach(19.0, 11.0, 8, D, D)["in_range"] == 1
    assert m.trim_reach(19.0, 10.9, 8, D, D)["in_range"] == 0
    assert m.trim_reach(10.9, 19.0, 8, D, D)["in_range"] == 0


def test_trim_reach_garbled():
    with pytest.raises(m.MeasureError):
        m.trim_reach(24.0, 19.0, 8, D, {0: 9.0, 1: 10.5, 2: 12.0, 8: 21.0})
    with pytest.raises(m.MeasureError):
        m.trim_reach(24.0, math.nan, 8, D, D)
    # a segment that falls with its bit (swapped sign of a step)
    with pytest.raises(m.MeasureError):
        m.trim_reach(24.0, 19.0, 8, {0: 9.0, 1: 7.5, 2: 12.0, 4: 15.0, 8: 21.0}, D)

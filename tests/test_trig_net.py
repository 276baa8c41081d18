"""Tests of trig_net's measurements: the worst decay ratio, the largest
excursion of TRIG's mean, and the shift table's reader."""
import pytest

from pondwake import measure as m


def test_worst_ratio_known_answer_both_orders():
    # 84.2 / 87.4 and 127.6 / 138.9 ms: the worst is 138.9 / 127.6
    assert m.worst_ratio([(84.2, 87.4), (127.6, 138.9)]) == pytest.approx(138.9 / 127.6)
    assert m.worst_ratio([(138.9, 127.6), (87.4, 84.2)]) == pytest.approx(138.9 / 127.6)
    # a factor of 2 either way reads 2, never 0.5
    assert m.worst_ratio([(10.0, 20.0)]) == pytest.approx(2.0)
    assert m.worst_ratio([(20.0, 10.0)]) == pytest.approx(2.0)


@pytest.mark.parametrize("pairs", [[], [(1.0, 0.0)], [(None, 1.0)], [(1.0, float("nan"))], [(-2.0, 1.0)]])
def test_worst_ratio_bad_input_fails(pairs):
    with pytest.raises(m.MeasureError):
        m.worst_ratio(pairs)


def test_largest_excursion_keeps_sign_both_orders():
    assert m.largest_excursion([-1.2, 3.0, -46.3, 10.0]) == -46.3
    assert m.largest_excursion([10.0, -46.3, 3.0, -1.2]) == -46.3
    assert m.largest_excursion([5.0, -4.0]) == 5.0
    assert m.largest_excursion([-4.0, 5.0]) == 5.0


@pytest.mark.parametrize("vals", [[], [1.0, float("inf")], [None]])
def test_largest_excursion_bad_input_fails(vals):
    with pytest.raises(m.MeasureError):
        m.largest_excursion(vals)


def test_read_shift_table(tmp_path):
    p = tmp_path / "shifts.txt"
    p.write_text(" 0 -1.2 0 -2.8\n 1 -3.5 1 -7.0\n")
    a, b = m.read_shift_table(str(p))
    assert a == [-1.2, -3.5] and b == [-2.8, -7.0]


@pytest.mark.parametrize("text", ["", " 0 -1.2 0\n", " 0 x 0 -2.8\n"])
def test_read_shift_table_garbled_fails(tmp_path, text):
    p = tmp_path / "shifts.txt"
    p.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_shift_table(str(p))


def test_read_shift_table_missing_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_shift_table(str(tmp_path / "none.txt"))

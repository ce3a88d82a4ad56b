"""The tester's trim computation (scripts/trim_code.py) and the trim bench's reading of its runs (benches/trim.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim  # noqa: E402
import trim_code  # noqa: E402


def test_shunt_of_equal_units():
    # 23 units of r_f = 1 across two main units: 2 * 23 / 25
    assert trim_code.shunt_units(1.0, 23) == pytest.approx(1.84, abs=1e-12)


def test_table_ends_by_hand():
    # R_p = 2 * 23.391 / 25.391 = 1.842464; p(0) = 17.921232; p(+7) = p(0) - 7 R_p / 23 = 17.360480
    table = trim_code.table()
    assert table[0] == 1.0
    assert table[7] == pytest.approx(17.921232 / 17.360480, rel=2e-6)
    assert table[-8] == pytest.approx(17.921232 / (17.921232 + 8 * 1.842464 / 23), rel=2e-6)
    # a code up raises VOUT, and each step is near 0.45 % of VOUT, not twice or half of it
    ratios = [table[code] for code in trim_code.CODES]
    steps = [b - a for a, b in zip(ratios, ratios[1:])]
    assert all(0.0040 < step < 0.0050 for step in steps)


def test_pick_known_answers():
    assert trim_code.pick(0.9) == 0
    # 0.8891 V needs +10.9 mV: code +3 lands on 0.90119 V, +2 on 0.89713 V
    assert trim_code.pick(0.8891) == 3
    # 0.9105 V needs -10.5 mV: code -3 lands on 0.89845 V, -2 on 0.90243 V
    assert trim_code.pick(0.9105) == -3
    # beyond the range the end codes
    assert trim_code.pick(0.80) == 7
    assert trim_code.pick(1.0) == -8


def test_pick_refuses_an_unregulated_output():
    with pytest.raises(ValueError):
        trim_code.pick(0.2)
    with pytest.raises(ValueError):
        trim_code.tap_position(8)


def test_points_in_order():
    asked = [(0, 1.2, 1e-3), (1, 1.2, 1e-3), (2, 1.14, 5e-3)]
    output = "noise\ntrim_point 1 0.9041\ntrim_point 0 0.9002\ntrim_point 2 0.9080\n"
    assert trim.points(output, asked) == [0.9002, 0.9041, 0.9080]


def test_points_missing_twice_or_garbled_fail():
    asked = [(0, 1.2, 1e-3), (1, 1.2, 1e-3)]
    with pytest.raises(trim.BenchError):
        trim.points("trim_point 0 0.9\n", asked)
    with pytest.raises(trim.BenchError):
        trim.points("trim_point 0 0.9\ntrim_point 0 0.9\ntrim_point 1 0.9\n", asked)
    with pytest.raises(trim.BenchError):
        trim.points("trim_point 0 0.9\ntrim_point 5 0.9\n", asked)
    with pytest.raises(trim.BenchError):
        trim.points("trim_point 0 0.9\ntrim_point 1 -3.8\n", asked)
    with pytest.raises(trim.BenchError):
        trim.points("", asked)


def test_worst_error_keeps_its_sign_in_both_orders():
    assert trim.worst_error([0.897, 0.9021]) == pytest.approx(-0.003)
    assert trim.worst_error([0.9021, 0.897]) == pytest.approx(-0.003)
    assert trim.worst_error([0.8985, 0.9052]) == pytest.approx(0.0052)
    assert trim.worst_error([0.9052, 0.8985]) == pytest.approx(0.0052)
    with pytest.raises(trim.BenchError):
        trim.worst_error([])

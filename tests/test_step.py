import pytest

from ipmor import IpmorError
from ipmor.step import TOLERANCE_PCT, largest_move


def point(delay, wire):
    return {"delay": delay, "wire": wire, "slew": 1e-10}


def test_move_just_past_the_tolerance():
    coarse = {"a": point(1.0005e-9, 5e-10)}
    fine = {"a": point(1e-9, 5e-10)}
    move, where = largest_move(coarse, fine)
    assert move == pytest.approx(0.05)
    assert largest_move({"a": point(1.00051e-9, 5e-10)}, fine)[0] > TOLERANCE_PCT
    assert largest_move({"a": point(1.00049e-9, 5e-10)}, fine)[0] < TOLERANCE_PCT


def test_short_wire_delay_is_judged_on_the_floor():
    # 20 ps wire delay: a 0.02 ps move is 0.05% of the 40 ps floor
    fine = {"a": point(1e-9, 20e-12)}
    assert largest_move({"a": point(1e-9, 20.02e-12)}, fine)[0] == pytest.approx(0.05)


def test_largest_move_in_both_orders():
    fine = {"a": point(1e-9, 1e-9), "b": point(1e-9, 1e-9)}
    first = {"a": point(1.002e-9, 1e-9), "b": point(1.001e-9, 1e-9)}
    second = {"a": point(1.001e-9, 1e-9), "b": point(1.002e-9, 1e-9)}
    assert largest_move(first, fine)[1] == "a (delay)"
    assert largest_move(second, fine)[1] == "b (delay)"
    assert largest_move(first, fine)[0] == pytest.approx(0.2)


def test_missing_crossing_fails():
    with pytest.raises(IpmorError):
        largest_move({"a": point(None, 1e-9)}, {"a": point(1e-9, 1e-9)})
    with pytest.raises(IpmorError):
        largest_move({}, {"a": point(1e-9, 1e-9)})

import pytest

from ipmor import IpmorError
from ipmor.playback import Environment, stimulus_step
from ipmor.sessions import recorded_steps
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


# steps per input slew

def stepped(steps, step=0.5e-12):
    return Environment(header=None, cells=None, cell="none", vdd=1.4, step=step, thresholds={}, receiver_caps={},
                       steps=steps)


def test_a_slew_between_points_takes_the_smaller_step_of_the_two():
    environment = stepped(((10e-12, 1e-12), (100e-12, 4e-12), (1e-9, 16e-12), (10e-9, 8e-12)))
    assert stimulus_step(environment, 10e-12) == 1e-12
    assert stimulus_step(environment, 100e-12) == 4e-12
    # the smaller step below and above
    assert stimulus_step(environment, 31.6e-12) == 1e-12
    assert stimulus_step(environment, 316e-12) == 4e-12
    assert stimulus_step(environment, 3.16e-9) == 8e-12
    # last interval and its end
    assert stimulus_step(environment, 5.62e-9) == 8e-12
    assert stimulus_step(environment, 10e-9) == 8e-12
    # outside the recorded slews, the environment's own step
    assert stimulus_step(environment, 5e-12) == 0.5e-12
    assert stimulus_step(environment, 20e-9) == 0.5e-12
    assert stimulus_step(stepped(()), 5.62e-9) == 0.5e-12


def test_recorded_steps_are_refused_out_of_order_or_not_positive():
    data = {"corner": "ss_100C_1v40", "steps": [[10e-12, 1e-12], [100e-12, 4e-12]]}
    assert recorded_steps(data) == ((10e-12, 1e-12), (100e-12, 4e-12))
    for steps in ([[100e-12, 4e-12], [10e-12, 1e-12]], [[10e-12, 0.0]], []):
        with pytest.raises(IpmorError, match="not positive steps in order of slew"):
            recorded_steps(dict(data, steps=steps))
    with pytest.raises(IpmorError, match="no steps per input slew"):
        recorded_steps({"corner": "ss_100C_1v40"})

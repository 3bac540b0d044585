import numpy as np
import pytest

from plumwell import timing
from plumwell.waves import WaveError

TIME = np.linspace(0, 2e-9, 2001)


def ramp(start, stop, low=0.0, high=1.8):
    return np.interp(TIME, [start, stop], [low, high])


def test_rise_crossing_of_a_ramp():
    assert timing.crossing(TIME, ramp(0.2e-9, 1.2e-9), 0.9, "rise") == pytest.approx(0.7e-9, abs=1e-13)


def test_fall_is_not_a_rise():
    falling = ramp(0.2e-9, 1.2e-9, 1.8, 0.0)
    assert timing.crossing(TIME, falling, 0.9, "fall") == pytest.approx(0.7e-9, abs=1e-13)
    with pytest.raises(timing.NoCrossing):
        timing.crossing(TIME, falling, 0.9, "rise")


def test_window_picks_the_second_pulse():
    pulse = np.where((TIME > 0.3e-9) & (TIME < 0.6e-9), 1.8, 0.0) + np.where(TIME > 1.4e-9, 1.8, 0.0)
    assert timing.crossing(TIME, pulse, 0.9, "rise", after=1e-9) == pytest.approx(1.4e-9, abs=2e-12)


def test_delay_between_two_ramps():
    first, second = ramp(0.1e-9, 0.3e-9), ramp(0.6e-9, 0.8e-9)
    assert timing.delay(TIME, first, 0.9, "rise", second, 0.9, "rise") == pytest.approx(0.5e-9, abs=1e-13)


def test_edge_name_is_checked():
    with pytest.raises(ValueError):
        timing.crossings(TIME, ramp(0, 1e-9), 0.9, "up")


def wells(driver, access, rail=0.4):
    word_line = ramp(1.0e-9, 1.2e-9)
    return timing.wells_at_word_line(TIME, word_line, np.full_like(TIME, access), np.full_like(TIME, driver), 1.8,
                                     np.full_like(TIME, rail))


def test_wells_in_order():
    [state] = wells(-0.02, 0.3)
    assert state.in_order
    assert state.time == pytest.approx(1.02e-9, abs=1e-13)


@pytest.mark.parametrize("driver", [0.05, -0.05])
def test_driver_well_off_ground_either_way_is_out_of_order(driver):
    [state] = wells(driver, 0.3)
    assert not state.in_order


def test_access_well_short_of_forward_rail_is_out_of_order():
    [state] = wells(0.0, 0.24)
    assert not state.in_order
    assert state.access_well == pytest.approx(0.24)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_in_both_orders(values):
    assert timing.worst(values, max) == 3.0
    assert timing.worst(values, min) == 1.0


def test_worst_of_nothing_fails():
    with pytest.raises(WaveError):
        timing.worst([], max)

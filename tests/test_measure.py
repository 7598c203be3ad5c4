import numpy as np
import pytest

from ostler import measure

PERIOD = 250e-9


def square(time, duty, high, delay=0.0, edge=0.5e-9):
    """Trapezoidal pulse train of the given duty, starting high at delay."""
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * PERIOD) / edge, 0, 1)
    return high * (rise - fall)


def grid(periods=10, step=0.05e-9):
    return np.arange(0, periods * PERIOD + step / 2, step)


def test_crossings_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert np.allclose(measure.crossings(time, value, 1.0, +1), [0.5])
    assert np.allclose(measure.crossings(time, value, 1.0, -1), [2.5])


def test_efficiency_known_power():
    time = grid()
    v_sw = 5.0 + 0 * time
    i_sw = 0.01 + 0 * time
    # 50 mW out; 40 mW from one rail, 20 mW from the other
    supplies = [(5.0, -0.008 + 0 * time), (2.0, -0.01 + 0 * time)]
    percent, p_sw, p_in = measure.efficiency(time, v_sw, i_sw, supplies, PERIOD, 1e-6)
    assert p_sw == pytest.approx(0.05)
    assert p_in == pytest.approx(0.06)
    assert percent == pytest.approx(100 * 0.05 / 0.06)


def test_efficiency_whole_periods_only():
    time = grid()
    i_sw = np.sin(2 * np.pi * time / PERIOD)
    supplies = [(1.0, -1 + 0 * time)]
    percent, _, _ = measure.efficiency(time, 1 + 0 * time, i_sw, supplies, PERIOD, 0.3e-6)
    assert abs(percent) < 1e-3


def test_efficiency_without_supply_fails():
    time = grid()
    with pytest.raises(measure.MeasureError):
        measure.efficiency(time, time, time, [(1.0, 0 * time)], PERIOD, 1e-6)


def test_rail_extremes():
    time = grid()
    bst = 4.2 + 0.1 * np.sin(2 * np.pi * time / PERIOD) + square(time, 0.5, 5.0)
    sw = square(time, 0.5, 5.0)
    low, high = measure.rail(time, bst, sw, PERIOD, 1e-6)
    assert low == pytest.approx(4.1, abs=1e-3)
    assert high == pytest.approx(4.3, abs=1e-3)


@pytest.mark.parametrize("duty", [0.05, 0.5, 0.95])
def test_good_train_has_no_bad_cycle(duty):
    time = grid()
    pwm = square(time, duty, 1.8)
    sw = square(time, duty, 5.0, delay=10e-9)
    bad, periods = measure.bad_cycles(time, pwm, sw, 5.0, 0.2e-6)
    assert bad == 0 and periods >= 6


def test_missing_pulse_is_one_bad_cycle():
    time = grid()
    pwm = square(time, 0.5, 1.8)
    sw = square(time, 0.5, 5.0, delay=10e-9)
    sw[(time > 5 * PERIOD) & (time < 6 * PERIOD)] = 0.0
    bad, _ = measure.bad_cycles(time, pwm, sw, 5.0, 0.2e-6)
    assert bad == 1


def test_short_pulse_and_low_swing_are_bad():
    time = grid()
    pwm = square(time, 0.5, 1.8)
    narrow = square(time, 0.4, 5.0, delay=10e-9)
    assert measure.bad_cycles(time, pwm, narrow, 5.0, 0.2e-6)[0] >= 6
    weak = square(time, 0.5, 4.0, delay=10e-9)
    assert measure.bad_cycles(time, pwm, weak, 5.0, 0.2e-6)[0] >= 6


def test_flat_input_fails():
    time = grid()
    with pytest.raises(measure.MeasureError):
        measure.bad_cycles(time, 0 * time, square(time, 0.5, 5.0), 5.0, 0.2e-6)


def test_delays_each_edge():
    time = grid()
    pwm = square(time, 0.5, 1.8)
    # the switch node rises 8 ns and falls 12 ns after the input
    sw = square(time - 8e-9, 0.5 + 4e-9 / PERIOD, 5.0)
    result = measure.delays(time, pwm, sw, 5.0, 0.2e-6)
    assert result["rise"] == pytest.approx(8e-9, abs=0.1e-9)
    assert result["fall"] == pytest.approx(12e-9, abs=0.1e-9)


def test_dead_time_sign_and_worst_segment():
    time = grid()
    pwm = square(time, 0.5, 1.8)
    # at the input rising edge the low side gates start to fall at 2 ns (segment 0)
    # and 3 ns (segment 1), the high side starts to rise at 5 ns; with 0.5 ns edges
    # over 5 V the 0.5 V crossings are at 3.45 ns and 5.05 ns
    low0 = 5 - square(time, 0.5, 5.0, delay=2e-9)
    low1 = 5 - square(time, 0.5, 5.0, delay=3e-9)
    high = square(time, 0.5 - 4e-9 / PERIOD, 5.0, delay=5e-9)
    result = measure.dead_times(time, pwm, [low0, low1], [high], +1, 0.2e-6)
    assert np.allclose(result, 1.6e-9, atol=0.02e-9)
    swapped = measure.dead_times(time, pwm, [low1, low0], [high], +1, 0.2e-6)
    assert np.allclose(swapped, result)
    overlap = measure.dead_times(time, pwm, [low0, low1], [square(time, 0.4, 5.0, delay=1e-9)],
                                 +1, 0.2e-6)
    assert np.all(np.array(overlap) < 0)


def test_dead_time_without_edge_fails():
    time = grid()
    pwm = square(time, 0.5, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.dead_times(time, pwm, [0 * time + 5], [square(time, 0.5, 5.0)], +1, 0.2e-6)


def test_droop_over_high_phase():
    time = grid()
    sw = square(time, 0.5, 5.0, delay=10e-9)
    phase = np.mod(time - 10e-9, PERIOD)
    # rail recharged to 4.3 V late in the low phase, falling 0.1 V linearly over each
    # high phase and staying there for 20 ns after it
    falling = 4.3 - 0.1 * np.clip(phase / (0.5 * PERIOD), 0, 1)
    rail = np.where(phase < 0.5 * PERIOD + 20e-9, falling, 4.3)
    assert measure.droop(time, rail + sw, sw, 5.0, 0.2e-6) == pytest.approx(0.1, abs=0.005)
    assert measure.droop(time, 4.3 + sw, sw, 5.0, 0.2e-6) == pytest.approx(0.0, abs=1e-6)

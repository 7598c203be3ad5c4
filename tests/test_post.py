import numpy as np
import pytest

from conftest import write_raw
from ostler import post


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "5")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.8")
    return monkeypatch


def test_rail_rise_time_known():
    time = np.linspace(0, 10e-6, 10001)
    rail = 4.2 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
    # 90% of the final value is reached 2.303 time constants after the start
    assert post.rail_rise_time(time, rail, 1e-6, 4.2) == pytest.approx(2.303e-6, rel=0.01)
    # timed against a higher final value, the same rise is later
    assert post.rail_rise_time(time, rail, 1e-6, 4.4) == pytest.approx(2.862e-6, rel=0.01)


def test_rail_that_never_charges_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(post.PostError):
        post.rail_rise_time(time, 0 * time + 0.2, 0.0, 0.2)


def test_period_means_of_the_last_periods():
    time = np.linspace(0, 8e-6, 80001)
    # 4.2 V with a 100 mV sawtooth each 1 us period has a mean of 4.25 V in every period
    rail = 4.2 + 0.1 * np.mod(time, 1e-6) / 1e-6
    assert post.period_means(time, rail, 1e-6) == pytest.approx([4.25] * 4, abs=1e-3)
    # a rail rising 30 mV a period: the last four periods are centred on 4.5, 5.5, 6.5, 7.5 us
    means = post.period_means(time, 4.2 + 0.03e6 * time, 1e-6)
    assert means == pytest.approx([4.335, 4.365, 4.395, 4.425], abs=1e-3)
    # the same slope falling gives the means in the other order
    means = post.period_means(time, 4.6 - 0.03e6 * time, 1e-6)
    assert means == pytest.approx([4.465, 4.435, 4.405, 4.375], abs=1e-3)
    with pytest.raises(post.PostError):
        post.period_means(time, 0 * time + 4.2, 3e-6)


def test_ok_rises_counted_only_below_the_floor():
    time = np.linspace(0, 4e-6, 4001)
    rail = 4.2 * time / 4e-6
    ok = np.where((time > 0.5e-6) & (time < 1e-6), 5.0, 0.0) + np.where(time > 3.9e-6, 5.0, 0.0)
    # rises at 0.5 us (rail 0.53 V) and 3.9 us (rail 4.1 V)
    assert post.ok_rises_below(time, ok, rail, 5.0) == 1
    assert post.ok_rises_below(time, 0 * time, rail, 5.0) == 0


def test_missing_supply_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_VDDL", "1.8")
    assert post.main(["post", "fast", str(tmp_path)]) == 1


def test_missing_raw_fails(supplies, tmp_path):
    assert post.main(["post", "function", str(tmp_path)]) == 1


def test_fast_figures_from_known_waveforms(supplies, tmp_path, capsys):
    time = np.linspace(0, 5e-6, 100001)
    zero = 0 * time
    sw = np.where(np.mod(time, 250e-9) < 125e-9, 5.0, 0.0)
    write_raw(tmp_path / "fast.raw", {
        "time": time, "v(pwm)": zero, "v(sw)": sw, "i(vsense)": zero + 0.009,
        "i(vpvdd)": zero - 0.009, "i(vvddh)": zero - 0.0008, "i(vvddl)": zero - 0.0001,
        "v(xdut.bst)": sw + 4.2})
    assert post.main(["post", "fast", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # 22.5 mW out of 45 + 4 + 0.18 mW in
    assert "efficiency_pct = 45.75\n" in out
    assert "switch_node_power_mw = 22.5\n" in out
    assert "driver_loss_mw = 4.18\n" in out
    assert "rail_min_v = 4.2\n" in out


def function_raw(path, period=250e-9, periods=8, rail=4.2):
    time = np.linspace(0, periods * period, periods * 2000 + 1)
    phase = np.mod(time, period)
    pwm = np.where(phase < period / 2, 1.8, 0.0)
    sw = np.where((phase > 10e-9) & (phase < period / 2 + 10e-9), 5.0, 0.0)
    write_raw(path, {"time": time, "v(pwm)": pwm, "v(sw)": sw, "v(xdut.bst)": sw + rail,
                     "v(xdut.ok)": 0 * time + 5.0})


def test_function_needs_the_range(supplies, tmp_path):
    function_raw(tmp_path / "function.raw")
    supplies.delenv("SIGNOFF_RANGE_FAST", raising=False)
    assert post.main(["post", "function", str(tmp_path)]) == 1
    supplies.setenv("SIGNOFF_RANGE_FAST", "2")
    assert post.main(["post", "function", str(tmp_path)]) == 1


def test_function_figures_from_known_waveforms(supplies, tmp_path, capsys):
    function_raw(tmp_path / "function.raw", rail=4.25)
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    assert post.main(["post", "function", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bad_cycles = 0\n" in out
    assert "ok_falls = 0\n" in out
    assert "rail_min_v = 4.25\n" in out and "rail_max_v = 4.25\n" in out


def startup_columns(time, rail, ok, sw=None):
    zero = 0 * time
    pwm = np.where(np.mod(time - 5e-9, 250e-9) < 125e-9, 1.8, 0.0)
    return {"time": time, "en": np.where(time > 0.2e-6, 1.8, 0.0), "pwm": pwm,
            "sw": zero if sw is None else sw, "xdut.bst": rail, "xdut.ok": ok,
            "i(vpvdd)": zero - 0.001, "xdut.xps.hg0": zero, "xdut.lg0": zero + 5.0}


def following_sw(time, start, skip=(), first_width=125e-9):
    """SW that follows the 4 MHz input from the period starting at start, 10 ns late, with
    the periods starting at the times in skip left out and the first pulse first_width wide."""
    sw = 0 * time
    for begin in np.arange(start, time[-1] - 250e-9, 250e-9):
        if any(abs(begin - t) < 1e-9 for t in skip):
            continue
        width = first_width if begin == start else 125e-9
        sw = np.where((time > begin + 10e-9) & (time < begin + 10e-9 + width), 5.0, sw)
    return sw


def test_missed_periods_after_the_first_rise(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    time = np.linspace(0, 4e-6, 80001)
    rail = np.minimum(4.2, 4e6 * time)
    # SW starts at 1.005 us with a pulse that OK cuts to 40 ns, then misses the period at 2.505 us
    sw = following_sw(time, 1.005e-6, skip=[2.505e-6], first_width=40e-9)
    write_raw(tmp_path / "startup_run.raw", startup_columns(time, rail, 0 * time + 5, sw))
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    assert "missed_after_start = 1\n" in capsys.readouterr().out
    # two misses count two
    sw = following_sw(time, 1.005e-6, skip=[2.505e-6, 3.005e-6])
    write_raw(tmp_path / "startup_run.raw", startup_columns(time, rail, 0 * time + 5, sw))
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    assert "missed_after_start = 2\n" in capsys.readouterr().out


def test_a_switch_node_that_never_rises_misses_every_period(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    time = np.linspace(0, 4e-6, 80001)
    write_raw(tmp_path / "startup_run.raw",
              startup_columns(time, np.minimum(4.2, 4e6 * time), 0 * time + 5))
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    # input rises at 0.255, 0.505 ... 3.755 us after EN at 0.2 us: 15 periods
    assert "missed_after_start = 15\n" in capsys.readouterr().out


def test_an_empty_rail_prints_its_missed_periods_and_no_rail_figure(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    time = np.linspace(0, 4e-6, 80001)
    write_raw(tmp_path / "startup_run.raw", startup_columns(time, 0 * time, 0 * time))
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "missed_after_start = 15\n" in out
    assert "rail_t90_us" not in out and "rail_peak_v" not in out and "rail_settle_mv" not in out


def test_missed_periods_need_the_input(supplies, tmp_path):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    time = np.linspace(0, 4e-6, 40001)
    columns = startup_columns(time, np.minimum(4.2, 4e6 * time), 0 * time + 5)
    del columns["pwm"]
    write_raw(tmp_path / "startup_run.raw", columns)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def test_startup_figures_from_an_empty_rail(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "0")
    time = np.linspace(0, 12e-6, 120001)
    # an overshoot to 4.5 V that decays to 4.2 V, and OK rising early at 0.3 us
    charge = 1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 0.5e-6)
    rail = 4.2 * charge + 0.3 * charge * np.exp(-np.clip(time - 2e-6, 0, None) / 0.5e-6)
    ok = np.where(time > 0.3e-6, 5.0, 0.0)
    write_raw(tmp_path / "startup_run.raw", startup_columns(time, rail, ok))
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "rail_final_v = 4.2\n" in out
    # the rail heads for 4.5 V until 2 us, so it passes 90% of 4.2 V after ln(4.5 / 0.72) = 1.833
    # time constants, not the 2.303 of a rail that heads for its final value
    assert float(out.split("rail_t90_us = ")[1].split()[0]) == pytest.approx(0.9163, rel=0.01)
    # 4.5 V times 1 - exp(-3.6) at 2 us, where the bump starts to decay
    assert float(out.split("rail_peak_v = ")[1].split()[0]) == pytest.approx(4.377, abs=0.002)
    assert "ok_rises_low = 1\n" in out
    assert "overlap_ns = 0\n" in out


def test_startup_charged_run_prints_no_rise(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    time = np.linspace(0, 4e-6, 40001)
    write_raw(tmp_path / "startup_run.raw", startup_columns(time, 0 * time + 4.2, 0 * time + 5.0))
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "overlap_ns = 0\n" in out
    assert "rail_t90_us" not in out and "rail_peak_v" not in out
    # its switch node starts high and rises again only near the end, which leaves no whole
    # period to count; the missed periods belong to empty-rail runs and are not printed here
    sw = np.where(time > 3.9e-6, 5.0, 0.0) + np.where(time < 0.1e-6, 5.0, 0.0)
    columns = startup_columns(time, 0 * time + 4.2, 0 * time + 5.0, sw)
    columns["xdut.bst"] = sw + 4.2
    write_raw(tmp_path / "startup_run.raw", columns)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    assert "missed_after_start" not in capsys.readouterr().out


def test_startup_that_ends_unsettled_prints_its_spread(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "0")
    time = np.linspace(0, 12e-6, 120001)
    # still climbing 50 mV a microsecond at the end: the last four period means span 150 mV
    rail = np.minimum(4.0, 2e6 * time) + 0.05e6 * time
    write_raw(tmp_path / "startup_run.raw", startup_columns(time, rail, 0 * time))
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("rail_settle_mv = ")[1].split()[0]) == pytest.approx(150, abs=1)
    # against the mean of the last four periods, 4.5 V, the rail passes 90% (4.05 V) at
    # 4.05 / 2.05 V/us = 1.976 us, 1.776 us after EN rises at 0.2 us
    assert float(out.split("rail_t90_us = ")[1].split()[0]) == pytest.approx(1.776, abs=0.01)


def test_startup_settled_rail_spreads_little(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    time = np.linspace(0, 6e-6, 60001)
    # a 4.2 V rail with a 100 mV sawtooth each 250 ns period: every period has the same mean
    rail = np.minimum(4.2, 4e6 * time) + 0.1 * np.mod(time, 250e-9) / 250e-9
    write_raw(tmp_path / "startup_run.raw", startup_columns(time, rail, 0 * time))
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("rail_settle_mv = ")[1].split()[0]) < 1
    assert float(out.split("rail_final_v = ")[1].split()[0]) == pytest.approx(4.25, abs=2e-3)


def test_startup_needs_the_ok_node(supplies, tmp_path):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    time = np.linspace(0, 4e-6, 40001)
    columns = startup_columns(time, 4.2 * (1 - np.exp(-time / 0.3e-6)), 0 * time)
    del columns["xdut.ok"]
    write_raw(tmp_path / "startup_run.raw", columns)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def loop_raw(path, peaks, period=250e-9, dip_at=None):
    """A rail that peaks at the given values, one a period, and falls 80 mV after each peak."""
    time = np.linspace(0, len(peaks) * period, len(peaks) * 500 + 1)
    index = np.minimum((time / period).astype(int), len(peaks) - 1)
    phase = np.mod(time, period) / period
    rail = np.asarray(peaks)[index] - 0.08 * phase
    if dip_at is not None:
        rail = np.where(np.abs(time - dip_at) < 5e-9, 3.9, rail)
    sw = np.where(phase > 0.5, 5.0, 0.0)
    write_raw(path, {"time": time, "v(sw)": sw, "v(xdut.bst)": sw + rail})


def test_loop_limit_cycle_from_known_peaks(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    loop_raw(tmp_path / "loop.raw", [4.2, 4.2, 4.3, 4.25, 4.2, 4.3, 4.25, 4.2, 4.3, 4.25])
    assert post.main(["post", "loop", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("limit_cycle_mv = ")[1].split()[0]) == pytest.approx(100, abs=1)
    assert "rail_max_v = 4.3\n" in out
    low = float(out.split("rail_min_v = ")[1].split()[0])
    assert low == pytest.approx(4.12, abs=0.002)


def test_loop_minimum_anywhere_after_the_preset(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "0")
    peaks = [4.2] * 10
    # a dip inside the preset's first two periods is not judged, one later is
    loop_raw(tmp_path / "loop.raw", peaks, period=1e-6, dip_at=1.5e-6)
    assert post.main(["post", "loop", str(tmp_path)]) == 0
    assert "rail_min_v = 4.12" in capsys.readouterr().out
    loop_raw(tmp_path / "loop.raw", peaks, period=1e-6, dip_at=5.5e-6)
    assert post.main(["post", "loop", str(tmp_path)]) == 0
    assert "rail_min_v = 3.9\n" in capsys.readouterr().out


def test_loop_too_short_for_the_limit_cycle_fails(supplies, tmp_path):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    loop_raw(tmp_path / "loop.raw", [4.2, 4.2, 4.2, 4.2])
    assert post.main(["post", "loop", str(tmp_path)]) == 1


def rail_run(path, period, periods, rail_of_time):
    time = np.linspace(0, periods * period, periods * 400 + 1)
    sw = np.where(np.mod(time, period) > period / 2, 5.0, 0.0)
    write_raw(path, {"time": time, "v(pwm)": 0 * time, "v(sw)": sw,
                     "v(xdut.bst)": sw + rail_of_time(time)})


def test_rail_read_over_the_last_four_periods(supplies, tmp_path, capsys):
    # fast runs: 8 periods of 250 ns, a dip to 3.9 V in the first period is before the
    # reading; run 2 still walks down 10 mV a period at the end (30 mV spread)
    rail_run(tmp_path / "rail_1.raw", 250e-9, 8, lambda t: np.where(t < 250e-9, 3.9, 4.2))
    rail_run(tmp_path / "rail_2.raw", 250e-9, 8, lambda t: 4.3 - 10e-3 * np.minimum(np.floor(t / 250e-9), 7))
    # low run: 6 periods of 1 us, at 4.15 V in its last four
    rail_run(tmp_path / "rail_3.raw", 1e-6, 6, lambda t: np.where(t < 2e-6, 4.45, 4.15))
    assert post.main(["post", "rail", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "rail_min_v = 4.15\n" in out
    # run 2's last four periods sit at 4.26, 4.25, 4.24 and 4.23 V
    assert "rail_max_v = 4.26\n" in out
    assert float(out.split("rail_settle_mv = ")[1].split()[0]) == pytest.approx(30, abs=0.5)


def test_rail_that_walks_up_shows_the_same_spread(supplies, tmp_path, capsys):
    rail_run(tmp_path / "rail_1.raw", 250e-9, 8, lambda t: 4.2 + 20e-3 * np.minimum(np.floor(t / 250e-9), 7))
    rail_run(tmp_path / "rail_2.raw", 250e-9, 8, lambda t: 0 * t + 4.2)
    rail_run(tmp_path / "rail_3.raw", 1e-6, 6, lambda t: 0 * t + 4.2)
    assert post.main(["post", "rail", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("rail_settle_mv = ")[1].split()[0]) == pytest.approx(60, abs=0.5)
    assert "rail_max_v = 4.34\n" in out and "rail_min_v = 4.2\n" in out


def test_rail_needs_every_run(supplies, tmp_path):
    rail_run(tmp_path / "rail_1.raw", 250e-9, 8, lambda t: 0 * t + 4.2)
    rail_run(tmp_path / "rail_2.raw", 250e-9, 8, lambda t: 0 * t + 4.2)
    assert post.main(["post", "rail", str(tmp_path)]) == 1


def dutystep_raw(path, period, duties, rail_of_time, with_pwm=True):
    """PWM of the given duty in each period from t = 0, SW following it, and a rail."""
    points = 400
    time = np.linspace(0, len(duties) * period, len(duties) * points + 1)
    index = np.minimum((time / period).astype(int), len(duties) - 1)
    phase = np.mod(time, period) / period
    pwm = np.where(phase < np.asarray(duties)[index], 1.8, 0.0)
    sw = np.where(pwm > 0.9, 5.0, 0.0)
    columns = {"time": time, "v(sw)": sw, "v(xdut.bst)": sw + rail_of_time(time)}
    if with_pwm:
        columns["v(pwm)"] = pwm
    write_raw(path, columns)


def test_dutystep_reads_the_rail_from_the_first_short_pulse(supplies, tmp_path, capsys):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    period = 250e-9
    duties = [0.5] * 10 + [0.05] * 4 + [0.95] * 4 + [0.5] * 4
    step = 10 * period

    def rail(t):
        # 4.3 V before the step with a dip to 3.5 V in its third period (not judged), the
        # four periods before the step at 4.20, 4.21, 4.22, 4.23 V; after the step 4.25 V
        # with a dip to 3.95 V in the 95% phase
        value = np.where(t < step - 4 * period, 4.3, 4.2 + 0.01 * np.floor((t - (step - 4 * period)) / period))
        value = np.where(np.abs(t - 2.5 * period) < 5e-9, 3.5, value)
        value = np.where(t >= step, 4.25, value)
        return np.where(np.abs(t - 16.5 * period) < 5e-9, 3.95, value)

    dutystep_raw(tmp_path / "dutystep.raw", period, duties, rail)
    assert post.main(["post", "dutystep", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("step_us = ")[1].split()[0]) == pytest.approx(2.5, abs=0.01)
    assert float(out.split("settle_before_step_mv = ")[1].split()[0]) == pytest.approx(30, abs=0.5)
    assert "rail_min_v = 3.95\n" in out
    assert "rail_max_v = 4.25\n" in out


def test_dutystep_a_long_pulse_is_not_the_step(supplies, tmp_path, capsys):
    # 95% before 5%: the step is the first 5% pulse, and the dip in the 95% phase before
    # it is not judged
    supplies.setenv("SIGNOFF_RANGE_FAST", "0")
    period = 1e-6
    duties = [0.5] * 6 + [0.95] * 4 + [0.05] * 4 + [0.5] * 2
    dip = lambda t: np.where(np.abs(t - 7.5e-6) < 20e-9, 3.8, 4.2)
    dutystep_raw(tmp_path / "dutystep.raw", period, duties, dip)
    assert post.main(["post", "dutystep", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert float(out.split("step_us = ")[1].split()[0]) == pytest.approx(10, abs=0.01)
    assert "rail_min_v = 4.2\n" in out


def test_dutystep_without_a_step_or_without_pwm_fails(supplies, tmp_path):
    supplies.setenv("SIGNOFF_RANGE_FAST", "1")
    flat = lambda t: 0 * t + 4.2
    dutystep_raw(tmp_path / "dutystep.raw", 250e-9, [0.5] * 12, flat)
    assert post.main(["post", "dutystep", str(tmp_path)]) == 1
    dutystep_raw(tmp_path / "dutystep.raw", 250e-9, [0.5] * 8 + [0.05] * 4, flat, with_pwm=False)
    assert post.main(["post", "dutystep", str(tmp_path)]) == 1

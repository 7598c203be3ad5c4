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
    assert post.rail_rise_time(time, rail, 1e-6) == pytest.approx(2.303e-6, rel=0.01)


def test_rail_that_never_charges_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(post.PostError):
        post.rail_rise_time(time, 0 * time + 0.2, 0.0)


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


def test_startup_prints_rise_only_from_an_empty_rail(supplies, tmp_path, capsys):
    time = np.linspace(0, 4e-6, 40001)
    zero = 0 * time
    en = np.where(time > 0.2e-6, 1.8, 0.0)
    rail = 4.2 * (1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 0.5e-6))
    columns = {"time": time, "en": en, "sw": zero, "xdut.bst": rail, "i(vpvdd)": zero - 0.001,
               "xdut.xps.hg0": zero, "xdut.lg0": zero + 5.0}
    write_raw(tmp_path / "startup_run.raw", columns)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # 90% of the final value 2.303 time constants after EN
    t90 = float(out.split("rail_t90_us = ")[1].split()[0])
    assert t90 == pytest.approx(1.151, rel=0.01)
    assert "overlap_ns = 0\n" in out
    columns["xdut.bst"] = zero + 4.2
    write_raw(tmp_path / "startup_run.raw", columns)
    assert post.main(["post", "startup", str(tmp_path)]) == 0
    assert "rail_t90_us" not in capsys.readouterr().out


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

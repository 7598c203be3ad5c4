import numpy as np
import pytest

from conftest import write_raw
from ostler import post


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


def test_missing_raw_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "5")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.8")
    assert post.main(["post", "function", str(tmp_path)]) == 1


def test_fast_figures_from_known_waveforms(monkeypatch, tmp_path, capsys):
    time = np.linspace(0, 5e-6, 100001)
    zero = 0 * time
    sw = np.where(np.mod(time, 250e-9) < 125e-9, 5.0, 0.0)
    write_raw(tmp_path / "fast.raw", {
        "time": time, "v(pwm)": zero, "v(sw)": sw, "i(vsense)": zero + 0.009,
        "i(vpvdd)": zero - 0.009, "i(vvddh)": zero - 0.0008, "i(vvddl)": zero - 0.0001,
        "v(xdut.bst)": sw + 4.2})
    monkeypatch.setenv("SIGNOFF_VDD", "5")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.8")
    assert post.main(["post", "fast", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # 22.5 mW out of 45 + 4 + 0.18 mW in
    assert "efficiency_pct = 45.75\n" in out
    assert "switch_node_power_mw = 22.5\n" in out
    assert "driver_loss_mw = 4.18\n" in out
    assert "rail_min_v = 4.2\n" in out

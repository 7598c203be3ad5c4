import os
import shutil

import numpy as np
import pytest

from conftest import write_raw
from ostler import netlist, soa

CASE = os.path.join(os.path.dirname(__file__), "cases", "soa")


def folder_with(tmp_path, runs):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(CASE, name), tmp_path / name)
    for name, columns in runs.items():
        write_raw(tmp_path / f"{name}.raw", columns)
    return tmp_path


def quiet(time):
    zero = 0 * time
    return {"time": time, "v(in)": zero, "v(out)": zero, "v(xdut.bst)": zero + 4,
            "v(vdd)": zero + 5, "v(xdut.mid)": zero}


def test_flattens_hierarchy():
    devices = netlist.transistors(os.path.join(CASE, "run.sp"), CASE)
    assert ("xdut.xlow", "out", "in", "0", "0", "n") in devices
    assert ("xdut.xhigh", "xdut.bst", "xdut.mid", "out", "out", "n") in devices
    assert ("xdut.xinner.xp", "xdut.mid", "in", "vdd", "vdd", "p") in devices
    assert len(devices) == 3


def test_bare_m_element_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* bare element\nm1 d g s b mymodel\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.transistors(str(tmp_path / "run.sp"), str(tmp_path))


ORDER = os.path.join(os.path.dirname(__file__), "cases", "soa_order")


def order_out(tmp_path, capsys, order, hi, lo, gn, gp):
    shutil.copy(os.path.join(ORDER, order, "run.sp"), tmp_path / "run.sp")
    zero = np.zeros(11)
    run = {"time": np.linspace(0, 1e-6, 11), "v(hi)": zero + hi, "v(lo)": zero + lo,
           "v(gn)": zero + gn, "v(gp)": zero + gp, "v(xdut.bst)": zero}
    write_raw(tmp_path / "soa_a.raw", run)
    assert soa.main(["soa", str(tmp_path)]) == 0
    return capsys.readouterr().out


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_source_follows_bias_in_either_order(tmp_path, capsys, order):
    # both off with the gate at their source: the nfet's source is the lower diffusion,
    # the pfet's the higher one, whichever the netlist names first
    out = order_out(tmp_path, capsys, order, hi=6.0, lo=0.0, gn=0.0, gp=6.0)
    assert "vgs_max_v = 0\n" in out
    assert "vgd_max_v = 6\n" in out
    assert "vds_max_v = 6\n" in out


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_conducting_nfet_in_either_order(tmp_path, capsys, order):
    # nfet on, 4 V above the lower diffusion and 3 V above the higher; pfet quiet
    out = order_out(tmp_path, capsys, order, hi=1.0, lo=0.0, gn=4.0, gp=1.0)
    assert "vgs_max_v = 4\n" in out and "worst vgs: xn" in out
    assert "vgd_max_v = 3\n" in out and "worst vgd: xn" in out


def test_known_maximum(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 101)
    run = quiet(time)
    run["v(in)"] = 3 * np.sin(2 * np.pi * time / 1e-6)      # xlow vgs peaks at 3 V
    folder = folder_with(tmp_path, {"soa_a": run})
    assert soa.main(["soa", str(folder)]) == 0
    out = capsys.readouterr().out
    # xinner.xp: gate in, source vdd = 5 -> |vgs| up to 8 V at the sine's trough
    assert "vgs_max_v = 8\n" in out
    assert "bst_max_v = 4\n" in out


@pytest.mark.parametrize("sign", [+1, -1])
def test_overstress_either_direction(tmp_path, capsys, sign):
    time = np.linspace(0, 1e-6, 101)
    run = quiet(time)
    run["v(vdd)"] = 0 * time
    run["v(xdut.bst)"] = 0 * time
    run["v(out)"] = 0 * time - sign * 6.0
    # every gate at 0 V; out 6 V below ground is the source of both nfets (|Vgs| 6 V),
    # out 6 V above ground is their drain (|Vgd| 6 V)
    folder = folder_with(tmp_path, {"soa_a": run})
    assert soa.main(["soa", str(folder)]) == 0
    out = capsys.readouterr().out
    assert f"vgs_max_v = {6 if sign > 0 else 0}\n" in out
    assert f"vgd_max_v = {0 if sign > 0 else 6}\n" in out
    assert "vds_max_v = 6\n" in out


def test_drain_and_source_are_told_apart(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 11)
    run = quiet(time)
    run["v(xdut.bst)"] = 0 * time + 9.0      # xhigh drain far above its gate and source
    folder = folder_with(tmp_path, {"soa_a": run})
    assert soa.main(["soa", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "vds_max_v = 9\n" in out
    assert "vgd_max_v = 9\n" in out
    assert "worst vds: xdut.xhigh" in out


@pytest.mark.parametrize("order", [("soa_a", "soa_b"), ("soa_b", "soa_a")])
def test_worst_run_in_either_order(tmp_path, capsys, order):
    time = np.linspace(0, 1e-6, 11)
    first, second = quiet(time), quiet(time)
    first["v(xdut.bst)"] = 0 * time + 7.0
    second["v(xdut.bst)"] = 0 * time + 9.5
    folder = folder_with(tmp_path, {order[0]: first, order[1]: second})
    assert soa.main(["soa", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "vds_max_v = 9.5\n" in out
    assert f"in {order[1]}" in out.split("worst vds:")[1].splitlines()[0]


def test_missing_raw_fails(tmp_path):
    folder = folder_with(tmp_path, {})
    assert soa.main(["soa", str(folder)]) == 1


def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    run = quiet(time)
    del run["v(xdut.mid)"]
    folder = folder_with(tmp_path, {"soa_a": run})
    assert soa.main(["soa", str(folder)]) == 1


def test_garbled_raw_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    folder = folder_with(tmp_path, {"soa_a": quiet(time)})
    (folder / "soa_a.raw").write_bytes(b"Title: x\nNo. Variables: 6\nNo. Points: 11\nVariables:\n garbage")
    assert soa.main(["soa", str(folder)]) == 1


def test_raw_pattern_selects_runs(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 101)
    run = quiet(time)
    run["v(in)"] = 0 * time - 3.0
    folder = folder_with(tmp_path, {"startup_run": run})
    assert soa.main(["soa", str(folder)]) == 1
    assert soa.main(["soa", str(folder), "--raw", "startup_*.raw"]) == 0
    assert "vgs_max_v = 8\n" in capsys.readouterr().out


def test_raw_without_pattern_fails(tmp_path):
    folder = folder_with(tmp_path, {"soa_a": quiet(np.linspace(0, 1e-6, 11))})
    assert soa.main(["soa", str(folder), "--raw"]) == 2

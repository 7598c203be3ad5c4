import os

import pytest

from ostler import trim


def test_choose_nearest_target():
    table = {0: ([0.9e-9], [1.1e-9]), 4: ([2.4e-9], [2.7e-9]), 7: ([4.0e-9], [4.2e-9])}
    assert trim.choose(table) == 4


@pytest.mark.parametrize("order", [(3, 5), (5, 3)])
def test_choose_unequal_codes_in_both_orders(order):
    near, far = order
    table = {near: ([2.45e-9], [2.6e-9]), far: ([1.9e-9], [2.0e-9])}
    assert trim.choose(table) == near


def test_choose_uses_the_worse_edge():
    # mean of the shortest edge per transition: code 1 gives 2.5 ns, code 2 gives 2.0 ns
    table = {1: ([2.3e-9, 2.9e-9], [2.7e-9]), 2: ([1.5e-9, 3.5e-9], [2.5e-9])}
    assert trim.choose(table) == 1


def test_choose_empty_fails():
    with pytest.raises(trim.TrimError):
        trim.choose({})


def test_unknown_range_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert trim.main(["trim", "sweep", "nokit"]) == 1
    assert not os.path.exists(tmp_path / "build")


def test_signoff_mode_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["trim", "signoff"]) == 1

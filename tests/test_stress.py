import numpy as np
import pytest

from tsuru import netlist, stress
from tsuru.waves import MeasureError


def test_held_maximum_ignores_short_spikes():
    time = np.linspace(0, 100e-9, 10001)
    wave = np.full_like(time, 3.0)
    wave[(time > 50e-9) & (time < 50.5e-9)] = 4.0
    wave[(time > 70e-9) & (time < 72e-9)] = 3.5
    value, when = stress.held_maximum(time, wave)
    assert value == pytest.approx(3.5, abs=1e-3)
    assert 70e-9 <= when <= 71.1e-9
    value, _ = stress.held_maximum(time, -wave)
    assert value == pytest.approx(3.5, abs=1e-3)


def test_worst_pair_in_either_order():
    time = np.linspace(0, 20e-9, 2001)
    vectors = {"time": time, "a": np.full_like(time, 3.4), "b": np.full_like(time, 0.2),
               "c": np.full_like(time, 1.0)}
    devices = [("x1.m1", "sg13_hv_nmos", ["a", "b", "c", "0"]),
               ("x1.m2", "sg13_hv_nmos", ["c", "0", "0", "0"])]
    value, where, _ = stress.pair_stress(vectors, devices)
    assert value == pytest.approx(3.4)
    assert "x1.m1" in where
    value, where, _ = stress.pair_stress(vectors, devices[::-1])
    assert value == pytest.approx(3.4)
    with pytest.raises(MeasureError):
        stress.pair_stress(vectors, [("x1.m3", "cap_cmim", ["a", "missing"])])


def test_flatten_maps_ports_and_internal_nets(tmp_path):
    (tmp_path / "cells.sp").write_text(
        ".subckt inner in out gnd\nXM1 out in gnd gnd sg13_hv_nmos w=1u l=1u\n"
        "Xc out mid cap_cmim w=1u l=1u $ load\n.ends inner\n"
        ".subckt outer a b gnd\nXi a n1 gnd inner\nXj n1 b\n+ gnd inner\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include cells.sp\nXtop p q 0 outer\nR1 p 0 1k\n.end\n")
    devices = netlist.deck_devices("deck.sp", root=tmp_path)
    by_path = {path: nets for path, _, nets in devices}
    assert by_path["xtop.xi.xm1"] == ["xtop.n1", "p", "0", "0"]
    assert by_path["xtop.xj.xc"] == ["q", "xtop.xj.mid"]
    assert by_path["r1"] == ["p", "0"]


def test_wrong_port_count_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(".subckt inner a b\nR1 a b 1\n.ends\nX1 p inner\n")
    with pytest.raises(MeasureError):
        netlist.deck_devices("deck.sp", root=tmp_path)


def test_raw_reader(ngspice, tmp_path):
    folder = ngspice("stress_raw.cir")
    vectors = stress.read_raw(folder / "stress.raw")
    time = vectors["time"]
    assert stress.held_maximum(time, vectors["a"] - vectors["b"])[0] == pytest.approx(2.0, abs=0.01)
    (folder / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        stress.read_raw(folder / "bad.raw")

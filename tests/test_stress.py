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


def test_instant_maximum_keeps_short_spikes():
    time = np.linspace(0, 100e-9, 10001)
    wave = np.full_like(time, 3.0)
    wave[(time > 50e-9) & (time < 50.5e-9)] = 4.0
    wave[(time > 70e-9) & (time < 72e-9)] = -3.5
    value, when = stress.instant_maximum(time, wave)
    assert value == pytest.approx(4.0)
    assert 50e-9 < when < 50.5e-9
    value, when = stress.instant_maximum(time, -wave)
    assert value == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        stress.instant_maximum(time[:0], wave[:0])


def test_worst_peak_in_either_order():
    time = np.linspace(0, 20e-9, 2001)
    spike = np.full_like(time, 1.0)
    spike[1000] = 3.75
    vectors = {"time": time, "a": np.full_like(time, 3.4), "s": spike}
    devices = [("x1.m1", "sg13_hv_nmos", ["a", "0", "0", "0"]),
               ("x1.m2", "sg13_hv_nmos", ["s", "0", "0", "0"])]
    for order in (devices, devices[::-1]):
        value, where, when = stress.pair_stress(vectors, order, stress.instant_maximum)
        assert value == pytest.approx(3.75)
        assert "x1.m2" in where
        assert when == pytest.approx(10e-9)
        value, where, _ = stress.pair_stress(vectors, order)
        assert value == pytest.approx(3.4, abs=1e-3)
        assert "x1.m1" in where


def test_main_prints_held_and_peak(ngspice, tmp_path, capsys):
    folder = ngspice("stress_spike.cir", folder=tmp_path / "run")
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "pair.sp").write_text(".subckt pair p q gnd\nXM1 p q gnd gnd sg13_hv_nmos w=1u l=1u\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nXdut a b 0 pair\n.end\n")
    arguments = [str(folder), "--deck", str(deck), "--cells", str(cells), "--instance", "xdut"]
    assert stress.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["vpair_max_v"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["vpair_peak_v"]) == pytest.approx(3.8, abs=0.01)
    (folder / "stress.raw").unlink()
    assert stress.main(arguments) == 1

import os

import numpy as np
import pytest

import measure
import netlist
import post

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
        handle.write(data.tobytes())


# held level

def triangle(peak=1.0, width=100e-9, start=100e-9, stop=1e-6):
    time = np.array([0.0, start, start + width, start + 2 * width, stop])
    value = np.array([0.0, 0.0, peak, 0.0, 0.0])
    return time, value


def test_held_level_of_a_flat_top():
    time = np.array([0.0, 10e-9, 110e-9, 120e-9, 1e-6])
    value = np.array([0.0, 6.0, 6.0, 0.0, 0.0])
    assert measure.held_level(time, value, 50e-9) == pytest.approx(6.0, abs=1e-3)


def test_held_level_of_a_triangle():
    # 200 ns (1 - L / peak) above L, so 50 ns is held at 0.75 of the peak
    time, value = triangle(peak=2.0)
    assert measure.held_level(time, value, 50e-9) == pytest.approx(1.5, abs=1e-3)
    assert measure.held_level(time, value, 100e-9) == pytest.approx(1.0, abs=1e-3)


def test_held_level_sums_separate_spikes():
    time = np.array([0.0, 100e-9, 125e-9, 150e-9, 500e-9, 525e-9, 550e-9, 1e-6])
    value = np.array([0.0, 0.0, 1.0, 0.0, 0.0, 1.0, 0.0, 0.0])
    # each spike is 50 ns (1 - L) above L, so together they hold 50 ns at 0.5
    assert measure.held_level(time, value, 50e-9) == pytest.approx(0.5, abs=1e-3)


def test_held_level_ignores_a_short_spike():
    time = np.array([0.0, 100e-9, 105e-9, 110e-9, 1e-6])
    value = np.array([1.0, 1.0, 9.0, 1.0, 1.0])
    assert measure.held_level(time, value, 50e-9) == pytest.approx(1.0, abs=1e-3)


def test_held_level_short_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.held_level(np.array([0.0, 20e-9]), np.array([1.0, 1.0]), 50e-9)


def test_held_level_backwards_time_fails():
    with pytest.raises(measure.MeasureError):
        measure.held_level(np.array([0.0, 1e-6, 0.5e-6]), np.array([1.0, 1.0, 1.0]), 50e-9)


# raw files

def test_raw_binary_round_trip(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": [0.0, 1.0, 2.0], "v(a)": [1.0, -2.0, 3.5]})
    vectors = measure.read_raw(str(path))
    assert list(vectors["v(a)"]) == [1.0, -2.0, 3.5]
    assert list(vectors["time"]) == [0.0, 1.0, 2.0]


def test_raw_binary_cut_short_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": [0.0, 1.0, 2.0], "v(a)": [1.0, -2.0, 3.5]})
    content = path.read_bytes()
    path.write_bytes(content[:-8])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))


def test_raw_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "none.raw"))


# device list

def test_devices_flattened_with_ngspice_names():
    devices = netlist.mos_devices(f"{CASES}/stress_deck.sp")
    named = {path: nodes for path, model, *nodes in devices}
    assert set(named) == {"xdut.xfirst.xp", "xdut.xfirst.xn", "xdut.xsecond.xp", "xdut.xsecond.xn"}
    assert named["xdut.xfirst.xp"] == ["xdut.mid", "in", "vdd", "vdd"]
    assert named["xdut.xsecond.xn"] == ["out", "xdut.mid", "0", "0"]


def test_devices_unknown_cell_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxdut a b nokit_nfet\n.end\n")
    with pytest.raises(measure.MeasureError, match="does not define"):
        netlist.mos_devices(str(deck))


def test_devices_wrong_port_count_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(open(f"{CASES}/stress_cells.spice").read())
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells.spice\nxdut a b vdd pair\n.end\n")
    with pytest.raises(measure.MeasureError, match="ports"):
        netlist.mos_devices(str(deck))


def test_devices_bare_mos_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nm1 d g s b nmos w=1 l=1\n.end\n")
    with pytest.raises(measure.MeasureError):
        netlist.mos_devices(str(deck))


def test_devices_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells.spice\n.end\n")
    with pytest.raises(measure.MeasureError):
        netlist.mos_devices(str(deck))


# the post command

def stress_run(tmp_path, monkeypatch, gates):
    """One NMOS a gate waveform, source and body on ground, drain on vdd."""
    lines = ["title"]
    time = np.linspace(0, 1e-6, 1001)
    vectors = {"time": time, "v(vdd)": np.full_like(time, 5.0)}
    for index, gate in enumerate(gates):
        lines.append(f"xm{index} vdd g{index} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1")
        vectors[f"v(g{index})"] = gate
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n.end\n")
    write_raw(tmp_path / "stress.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return time


def figures(capsys):
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


@pytest.mark.parametrize("order", [0, 1])
def test_post_stress_takes_the_worst_held_pair(tmp_path, monkeypatch, capsys, order):
    time = np.linspace(0, 1e-6, 1001)
    high = np.where((time > 0.2e-6) & (time < 0.4e-6), 6.0, 0.0)
    low = np.where((time > 0.2e-6) & (time < 0.4e-6), 5.2, 0.0)
    stress_run(tmp_path, monkeypatch, [high, low] if order == 0 else [low, high])
    assert post.main(["stress", "stress.raw", "--deck", "run.sp"]) == 0
    values = figures(capsys)
    assert values["gate_v"] == pytest.approx(6.0, abs=2e-3)
    # drain to source sits at vdd throughout
    assert values["drain_v"] == pytest.approx(5.0, abs=2e-3)


def test_post_stress_peak_beside_held_level(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-6, 1001)
    gate = np.where((time > 0.2e-6) & (time < 0.4e-6), 5.6, 0.0)
    gate[700:702] = 7.0
    stress_run(tmp_path, monkeypatch, [gate])
    assert post.main(["stress", "stress.raw", "--deck", "run.sp"]) == 0
    values = figures(capsys)
    assert values["gate_v"] == pytest.approx(5.6, abs=2e-3)
    assert values["gate_peak_v"] == pytest.approx(7.0, abs=1e-6)


def test_post_stress_missing_node_fails(tmp_path, monkeypatch):
    time = stress_run(tmp_path, monkeypatch, [np.zeros(1001)])
    write_raw(tmp_path / "stress.raw", {"time": time, "v(g0)": np.zeros_like(time)})
    assert post.main(["stress", "stress.raw", "--deck", "run.sp"]) == 1

import math

import numpy as np
import pytest

import measure
import post


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# settling

def exponential(tau, start=1e-6, stop=20e-6, rising=True):
    time = np.linspace(0, stop, 20001)
    step = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, (2.5 + step) if rising else (2.5 - step)


def test_settle_exponential_rising():
    time, value = exponential(1e-6)
    settle = measure.settle_time(time, value, 1e-6, 1e-3, final=3.5)
    assert settle == pytest.approx(1e-6 * math.log(1e3), rel=0.005)


def test_settle_exponential_falling():
    time, value = exponential(1e-6, rising=False)
    settle = measure.settle_time(time, value, 1e-6, 1e-3, final=1.5)
    assert settle == pytest.approx(1e-6 * math.log(1e3), rel=0.005)


def test_settle_scales_with_time_constant():
    fast = measure.settle_time(*exponential(1e-6), 1e-6, 1e-3, final=3.5)
    slow = measure.settle_time(*exponential(2e-6, stop=40e-6), 1e-6, 1e-3, final=3.5)
    ratio = slow / fast
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_settle_counts_from_start():
    time, value = exponential(1e-6)
    early = measure.settle_time(time, value, 0.5e-6, 1e-3, final=3.5)
    late = measure.settle_time(time, value, 1e-6, 1e-3, final=3.5)
    assert early - late == pytest.approx(0.5e-6, rel=0.01)


def test_settle_last_exit_of_ringing():
    time = np.linspace(0, 20e-6, 40001)
    envelope = np.exp(-time / 1e-6)
    value = 3.0 + envelope * np.cos(2 * math.pi * 2e6 * time)
    settle = measure.settle_time(time, value, 0.0, 1e-3, final=3.0)
    assert 6.0e-6 < settle <= 1e-6 * math.log(1e3) + 1e-9


def test_settle_inside_band_is_zero():
    time = np.linspace(0, 10e-6, 101)
    assert measure.settle_time(time, np.full_like(time, 2.0), 1e-6, 1e-3) == 0.0


def test_settle_too_late_fails():
    time, value = exponential(10e-6, stop=20e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 1e-6, 1e-3, final=3.5)


def test_settle_start_outside_fails():
    time, value = exponential(1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 30e-6, 1e-3)


# loop margins

def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_margins_two_pole():
    frequency = np.logspace(0, 9, 901)
    ratio = two_pole(frequency, 1e4, 100.0, 2e6)
    crossover, phase_margin, gain_margin, bounded = measure.loop_margins(frequency, ratio)

    # exact crossover of the two-pole return ratio
    expected = frequency[np.argmin(np.abs(np.abs(ratio) - 1))]
    assert crossover == pytest.approx(expected, rel=0.01)
    exact_pm = 180 - math.degrees(math.atan(crossover / 100.0) + math.atan(crossover / 2e6))
    assert phase_margin == pytest.approx(exact_pm, abs=0.2)
    assert not bounded
    assert gain_margin == pytest.approx(-20 * math.log10(abs(ratio[-1])), rel=1e-6)


def test_margins_second_pole_moves_phase():
    frequency = np.logspace(0, 9, 901)
    near = measure.loop_margins(frequency, two_pole(frequency, 1e4, 100.0, 1e6))[1]
    far = measure.loop_margins(frequency, two_pole(frequency, 1e4, 100.0, 2e6))[1]
    assert far - near > 10


def test_margins_three_pole_gain_margin():
    frequency = np.logspace(0, 9, 1801)
    pole = 1e5
    ratio = 4.0 / (1 + 1j * frequency / pole) ** 3

    # phase reaches -180 degrees at sqrt(3) times the pole, where |T| = 4/8
    crossover, phase_margin, gain_margin, bounded = measure.loop_margins(frequency, ratio)
    assert bounded
    assert gain_margin == pytest.approx(20 * math.log10(2.0), abs=0.05)
    assert crossover < math.sqrt(3) * pole


def test_margins_factor_of_two_in_gain():
    frequency = np.logspace(0, 9, 1801)
    low = measure.loop_margins(frequency, 4.0 / (1 + 1j * frequency / 1e5) ** 3)[2]
    high = measure.loop_margins(frequency, 8.0 / (1 + 1j * frequency / 1e5) ** 3)[2]
    assert low - high == pytest.approx(20 * math.log10(2.0), abs=0.05)


def test_margins_positive_feedback_fails():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(frequency, -two_pole(frequency, 1e4, 100.0, 2e6))


def test_margins_never_crossing_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(frequency, two_pole(frequency, 1e4, 1e6, 1e7))


def test_margins_below_one_fails():
    frequency = np.logspace(0, 9, 91)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(frequency, two_pole(frequency, 0.5, 100.0, 1e6))


def test_tian_resistive_loop():
    # driver -k*vb behind ro, load rb: the return ratio is k*rb/(rb+ro)
    k, rb, ro = 10.0, 10e3, 1e3
    vb_v = rb / (rb + ro + k * rb)
    va_v = vb_v - 1
    v_i = 1 / (1 / rb + (1 + k) / ro)
    ib = v_i / rb
    ratio = measure.tian_return_ratio(va_v * (1 + 0j), vb_v * (1 + 0j), ib * (1 + 0j))
    assert ratio.real == pytest.approx(k * rb / (rb + ro), rel=1e-9)


def test_tian_open_load():
    # a gate on the load side draws no current, so the return ratio is the voltage ratio
    ratio = measure.tian_return_ratio(np.array([-9.0]), np.array([1.0]), np.array([0.0]))
    assert ratio[0] == pytest.approx(9.0)


def test_margins_nan_fails():
    frequency = np.logspace(0, 9, 91)
    ratio = two_pole(frequency, 1e4, 100.0, 1e6)
    ratio[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(frequency, ratio)


def test_tian_sign():
    k, rb, ro = -10.0, 10e3, 1e3
    vb_v = rb / (rb + ro + k * rb)
    v_i = 1 / (1 / rb + (1 + k) / ro)
    ratio = measure.tian_return_ratio(vb_v - 1, vb_v, v_i / rb)
    assert ratio.real == pytest.approx(k * rb / (rb + ro), rel=1e-9)


# distortion

def tone(second, third=0.0, periods=5, frequency=1e4):
    time = np.linspace(0, periods / frequency, periods * 2000 + 1)
    phase = 2 * math.pi * frequency * time
    return time, 2.6 + 0.75 * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))


def test_thd_second_harmonic():
    time, value = tone(1e-3)
    assert measure.harmonic_distortion(time, value, 1e4, 4) == pytest.approx(-60.0, abs=0.1)


def test_thd_doubles():
    time, value = tone(2e-3)
    assert measure.harmonic_distortion(time, value, 1e4, 4) == pytest.approx(-60.0 + 6.02, abs=0.1)


def test_thd_sums_harmonics():
    time, value = tone(1e-3, 1e-3)
    assert measure.harmonic_distortion(time, value, 1e4, 4) == pytest.approx(-56.99, abs=0.1)


def test_thd_too_short_fails():
    time, value = tone(1e-3, periods=2)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_distortion(time, value, 1e4, 4)


# files

def test_read_complex_columns(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency va va\n1 0.5 -0.25\n10 0.25 0.125\n")
    data = measure.read_wrdata(str(path))
    assert data["va"][0] == pytest.approx(0.5 - 0.25j)
    assert data["frequency"][1] == 10


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"))


def test_read_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(out)\n0 2.5\n1e-6 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))
    path.write_text("time v(out)\n0 2.5\n1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))
    path.write_text("time v(out)\n0 2.5\n1e-6 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "wake.txt"
    write_wrdata(path, {"time": [0.0, 1.0], "v(in)": [1.0, 1.0]})
    with pytest.raises(measure.MeasureError):
        measure.column(measure.read_wrdata(str(path)), "v(out)")


# command line

def wake_file(path, mirror_rise, pd_gate_rise):
    time, out = exponential(0.5e-6)
    bump = np.exp(-((time - 1.5e-6) / 0.1e-6) ** 2)
    write_wrdata(
        path,
        {
            "time": time,
            "v(out)": out,
            "v(mirror)": out + mirror_rise * bump,
            "v(pd_gate)": out - 1.0 + (1.0 + pd_gate_rise) * bump,
        },
    )


@pytest.mark.parametrize("mirror, pd_gate", [(0.2, 0.1), (0.1, 0.2)])
def test_post_well_takes_worst(tmp_path, monkeypatch, capsys, mirror, pd_gate):
    wake_file(tmp_path / "wake.txt", mirror, pd_gate)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["transient", "wake.txt", "--start", "1e-6", "--dip", "--well", "v(mirror)", "v(pd_gate)"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["well_mv"]) == pytest.approx(200, abs=2)
    assert float(lines["settle_us"]) == pytest.approx(0.5 * math.log(1 / 1.5e-3), rel=0.01)
    assert float(lines["dip_mv"]) == pytest.approx(0, abs=0.01)


def test_post_well_window(tmp_path, monkeypatch, capsys):
    # the bump at 1.5 us is seen from 1 us but not from 2 us
    wake_file(tmp_path / "wake.txt", 0.2, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ["transient", "wake.txt", "--start", "2e-6", "--well", "v(mirror)"]
    assert post.main(argv) == 0
    late = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert post.main(argv + ["--well-start", "1e-6"]) == 0
    early = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(late["well_mv"]) < 1
    assert float(early["well_mv"]) == pytest.approx(200, abs=2)


def test_post_dip_sign(tmp_path, monkeypatch, capsys):
    time, out = exponential(0.5e-6, start=1.5e-6)
    out = out - 0.04 * np.exp(-((time - 1.2e-6) / 0.05e-6) ** 2)
    write_wrdata(tmp_path / "wake.txt", {"time": time, "v(out)": out})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["transient", "wake.txt", "--start", "1e-6", "--dip"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["dip_mv"]) == pytest.approx(40, rel=0.05)


def test_post_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["transient", "wake.txt", "--start", "1e-6"]) == 1


def test_post_loop(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 9, 901)
    ratio = two_pole(frequency, 1e4, 100.0, 2e6)

    # driver -k*vb behind 1 ohm into a 1 ohm load: the return ratio is k/2
    k = 2 * ratio
    vb = 1 / (k + 2)
    va = vb - 1
    ib = 1 / (k + 2)
    path = tmp_path / "level.txt"
    with open(path, "w") as handle:
        handle.write("frequency va va vb vb ib ib\n")
        for f, a, b, i in zip(frequency, va, vb, ib):
            handle.write(f"{f:.12e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e} {i.real:.12e} {i.imag:.12e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop", "level.txt", "--ugb", "ugb_mhz", "--pm", "pm_deg"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ugb_mhz"]) == pytest.approx(measure.loop_margins(frequency, ratio)[0] / 1e6, rel=1e-3)
    assert float(lines["pm_deg"]) == pytest.approx(measure.loop_margins(frequency, ratio)[1], abs=0.01)


# wrong-way excursion

def wake(final, bumps, release=1.5e-6, stop=6e-6, level=2.5):
    # settles from level toward final after release, with gaussian bumps (time, height) on top
    time = np.linspace(0, stop, 6001)
    step = np.where(time > release, 1 - np.exp(-(time - release) / 0.3e-6), 0.0)
    value = level + (final - level) * step
    for at, height in bumps:
        value = value + height * np.exp(-((time - at) / 0.05e-6) ** 2)
    return time, value


def test_excursion_falling_counts_rise():
    time, value = wake(1.75, [(1.3e-6, 0.06)])
    rise = measure.excursion(time, value, 1e-6, "falling")
    assert rise == pytest.approx(0.06, abs=0.001)
    double = measure.excursion(*wake(1.75, [(1.3e-6, 0.12)]), 1e-6, "falling")
    assert double == pytest.approx(0.12, abs=0.001)
    clean = measure.excursion(*wake(1.75, []), 1e-6, "falling")
    assert clean == pytest.approx(0.0, abs=1e-9)


def test_excursion_rising_counts_fall():
    time, value = wake(4.0, [(1.3e-6, -0.04)])
    fall = measure.excursion(time, value, 1e-6, "rising")
    assert fall == pytest.approx(0.04, abs=0.001)
    double = measure.excursion(*wake(4.0, [(1.3e-6, -0.08)]), 1e-6, "rising")
    assert double == pytest.approx(0.08, abs=0.001)


def test_excursion_before_start_ignored():
    time, value = wake(1.75, [(0.5e-6, 0.3)])
    assert measure.excursion(time, value, 1e-6, "falling") == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [(0.03, -0.05, 0.048), (-0.05, 0.07, 0.07)])
def test_excursion_steady_both_ways(first, second, worst):
    # final 2 mV above the start: a rise counts from the final value, a fall from the start
    time, value = wake(2.502, [(1.3e-6, first), (2.5e-6, second)])
    assert measure.excursion(time, value, 1e-6, "steady") == pytest.approx(worst, abs=0.001)


def test_excursion_wrong_direction_fails():
    time, value = wake(1.75, [])
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, value, 1e-6, "rising")
    time, value = wake(4.0, [])
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, value, 1e-6, "falling")
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, value, 1e-6, "sideways")


def test_excursion_start_outside_fails():
    time, value = wake(1.75, [])
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, value, 7e-6, "falling")


def wake_way_files(folder, low_bump, mid_bump, high_dip):
    time, low = wake(1.75, [(1.3e-6, low_bump)])
    mid = wake(2.5, [(1.3e-6, mid_bump)])[1]
    high = wake(4.0, [(1.3e-6, -high_dip)])[1]
    for name, value in (("low", low), ("mid", mid), ("high", high)):
        write_wrdata(folder / f"wake_way_{name}.txt", {"time": time, "v(out)": value})


WAKE_WAY = ["excursion", "--start", "1e-6", "--falling", "wake_way_low.txt", "--steady", "wake_way_mid.txt",
            "--rising", "wake_way_high.txt"]


@pytest.mark.parametrize("mid, high, worst", [(0.12, 0.03, 120), (0.03, 0.09, 90)])
def test_post_excursion_takes_worst(tmp_path, monkeypatch, capsys, mid, high, worst):
    wake_way_files(tmp_path, 0.0, mid, high)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(WAKE_WAY) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["excursion_mv"]) == pytest.approx(worst, rel=0.08)


def test_post_excursion_files_keep_their_direction(tmp_path, monkeypatch):
    # the rising run named as falling ends above its start, which must fail rather than read zero
    wake_way_files(tmp_path, 0.0, 0.0, 0.05)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["excursion", "--start", "1e-6", "--falling", "wake_way_high.txt"]) == 1


def test_post_excursion_missing_file_or_vector_fails(tmp_path, monkeypatch):
    wake_way_files(tmp_path, 0.0, 0.0, 0.0)
    (tmp_path / "wake_way_mid.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(WAKE_WAY) == 1
    time, low = wake(1.75, [])
    write_wrdata(tmp_path / "wake_way_mid.txt", {"time": time, "v(outmid)": low})
    assert post.main(WAKE_WAY) == 1


def test_post_excursion_garbled_fails(tmp_path, monkeypatch):
    wake_way_files(tmp_path, 0.0, 0.0, 0.0)
    (tmp_path / "wake_way_mid.txt").write_text("time v(out)\n0 2.5\n1e-6 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(WAKE_WAY) == 1


def test_post_excursion_needs_a_file(tmp_path, monkeypatch):
    wake_way_files(tmp_path, 0.0, 0.0, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["excursion", "--start", "1e-6"]) == 1


# noise spectra

def write_raw(path, values):
    lines = ["Title: test", "Plotname: Integrated Noise - V^2 or A^2", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2" for index, name in enumerate(values)]
    lines.append("Values:")
    for index, value in enumerate(values.values()):
        lines.append(f" 0\t{value!r}" if index == 0 else f"\t{value!r}")
    path.write_text("\n".join(lines) + "\n")


def test_flat_density_integrates_to_root_bandwidth():
    frequency = np.logspace(1, 6, 101)
    rms = measure.integrated_rms(frequency, np.full(101, 10e-9))
    assert rms == pytest.approx(10e-9 * math.sqrt(1e6 - 10), rel=1e-9)


def test_single_pole_density_integrates_to_kt_over_c():
    resistance, capacitance = 1e3, 1e-9
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(0, 10, 4001)
    white = math.sqrt(4 * 1.380649e-23 * 300 * resistance)
    density = white / np.sqrt(1 + (frequency / corner) ** 2)
    rms = measure.integrated_rms(frequency, density)
    assert rms == pytest.approx(math.sqrt(1.380649e-23 * 300 / capacitance), rel=0.01)


def test_negative_density_fails():
    with pytest.raises(measure.MeasureError):
        measure.integrated_rms([10, 100, 1000], [1e-9, -1e-9, 1e-9])


def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "parts.raw", {"onoise_total": 4e-10, "onoise_total_rload": 1e-10})
    data = measure.read_ascii_raw(tmp_path / "parts.raw")
    assert data["onoise_total"][0] == pytest.approx(4e-10)
    assert data["onoise_total_rload"][0] == pytest.approx(1e-10)


def test_raw_garbled_fails(tmp_path):
    write_raw(tmp_path / "parts.raw", {"onoise_total": 4e-10, "onoise_total_rload": 1e-10})
    text = (tmp_path / "parts.raw").read_text().replace("No. Variables: 2", "No. Variables: 3")
    (tmp_path / "parts.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_ascii_raw(tmp_path / "parts.raw")
    (tmp_path / "bad.raw").write_text("not a raw file\n")
    with pytest.raises(measure.MeasureError):
        measure.read_ascii_raw(tmp_path / "bad.raw")
    with pytest.raises(measure.MeasureError):
        measure.read_ascii_raw(tmp_path / "absent.raw")


MOS = "m.xdut.xshort.msky130_fd_pr__nfet_g5v0d10v5"
POLY = "r.xdut.xres_fast.rbody"

PARTS = {
    "onoise_total": 2.0e-10,
    "onoise_total.m.xdut.xamp.msky130_fd_pr__pfet_g5v0d10v5": 1.5e-10,
    "onoise_total.m.xdut.xamp.msky130_fd_pr__pfet_g5v0d10v5.id": 1.0e-10,
    "onoise_total.m.xdut.xamp.msky130_fd_pr__pfet_g5v0d10v5.1overf": 0.5e-10,
    f"onoise_total.{MOS}": -0.25e-10,
    f"onoise_total.{MOS}.id": -0.25e-10,
    f"onoise_total_{POLY}": 0.75e-10,
    f"onoise_total_{POLY}_thermal": 0.75e-10,
    f"onoise_total_{POLY}_1overf": 0.0,
    "inoise_total": 1.0,
}


def test_generators_split_devices_and_leaves():
    devices, leaves = measure.noise_generators({name: np.array([value]) for name, value in PARTS.items()})
    assert set(devices) == {"m.xdut.xamp.msky130_fd_pr__pfet_g5v0d10v5", MOS, POLY}
    assert leaves[f"{MOS}.id"] == pytest.approx(-0.25e-10)
    assert f"{POLY}_thermal" in leaves and POLY not in leaves
    assert sum(leaves.values()) == pytest.approx(PARTS["onoise_total"])


def test_generators_nan_fails():
    parts = dict(PARTS, **{f"onoise_total.{MOS}.id": float("nan")})
    with pytest.raises(measure.MeasureError):
        measure.noise_generators({name: np.array([value]) for name, value in parts.items()})


def noise_run(path, parts):
    frequency = np.logspace(1, 6, 101)
    write_wrdata(path / "noise.txt", {"frequency": frequency, "density": np.full(101, 20e-9)})
    write_raw(path / "noise_parts.raw", parts)


def test_post_noise_poly_and_negative(tmp_path, monkeypatch, capsys):
    noise_run(tmp_path, PARTS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise", "noise.txt", "noise_parts.raw"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["noise_poly_uv_rms"]) == pytest.approx(math.sqrt(0.75e-10) * 1e6, rel=1e-3)
    assert float(lines["noise_negative_uv_rms"]) == pytest.approx(5.0, rel=1e-3)
    assert float(lines["noise_negative_pct"]) == pytest.approx(12.5, rel=1e-3)


def test_post_noise_without_poly_fails(tmp_path, monkeypatch):
    parts = {name: value for name, value in PARTS.items() if POLY not in name}
    noise_run(tmp_path, parts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise", "noise.txt", "noise_parts.raw"]) == 1
    assert post.main(["noise", "absent.txt", "noise_parts.raw"]) == 1


# first crossing

def test_first_crossing_ramp_rising_and_falling():
    time = np.linspace(0, 10e-6, 1001)
    ramp = time * 1e6
    assert measure.first_crossing(time, ramp, 4.0, 1e-6, "rising") == pytest.approx(4e-6, rel=1e-6)
    assert measure.first_crossing(time, 10 - ramp, 4.0, 1e-6, "falling") == pytest.approx(6e-6, rel=1e-6)


def test_first_crossing_takes_first_after_start():
    time = np.linspace(0, 4e-6, 4001)
    wave = np.sin(2 * math.pi * 1e6 * time)
    assert measure.first_crossing(time, wave, 0.0, 0.5e-6, "rising") == pytest.approx(1e-6, abs=2e-9)
    assert measure.first_crossing(time, wave, 0.0, 0.1e-6, "falling") == pytest.approx(0.5e-6, abs=2e-9)


def test_first_crossing_wrong_direction_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, time * 1e6, 4.0, 1e-6, "falling")
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, time * 1e6, 4.0, 1e-6, "sideways")


# printed figures

def test_printed_value_reads_exact_name():
    text = "fast_noise_uv_rms = 41.2\nnoise_uv_rms = 127\n"
    assert measure.printed_value(text, "noise_uv_rms") == pytest.approx(127.0)
    assert measure.printed_value(text, "fast_noise_uv_rms") == pytest.approx(41.2)


def test_printed_value_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.printed_value("noise_uv_rms = nan-ish\n", "noise_uv_rms")
    with pytest.raises(measure.MeasureError):
        measure.printed_value("noise_1k_nv = 12\n", "noise_uv_rms")


# input moves and steps

def staircase(levels, times, stop, points=40001, edge=10e-9):
    time = np.linspace(0, stop, points)
    knots_t, knots_v = [0.0], [levels[0]]
    for when, level in zip(times, levels[1:]):
        knots_t += [when, when + edge]
        knots_v += [knots_v[-1], level]
    return time, np.interp(time, knots_t + [stop], knots_v + [knots_v[-1]])


def test_segments_levels_and_times():
    time, source = staircase([1.75, 4.0, 1.75], [10e-6, 20e-6], 30e-6)
    segments = measure.input_segments(time, source, 1e-6)
    assert len(segments) == 2
    (begin, moved, end, before, after), second = segments
    assert begin == pytest.approx(10e-6, abs=2e-9)
    assert end == pytest.approx(second[0])
    assert (before, after) == (pytest.approx(1.75), pytest.approx(4.0))
    assert (second[3], second[4]) == (pytest.approx(4.0), pytest.approx(1.75))


def test_segments_ramp_moves_over_its_length():
    time, source = staircase([1.75, 4.0], [10e-6], 30e-6, edge=2e-6)
    begin, moved, _, _, _ = measure.input_segments(time, source, 1e-6)[0]
    assert moved - begin == pytest.approx(2e-6, abs=2e-9)


def test_segments_still_input_fails():
    time = np.linspace(0, 1e-5, 101)
    with pytest.raises(measure.MeasureError):
        measure.input_segments(time, np.full_like(time, 2.5), 1e-6)


def overshooting_step(before, after, overshoot, begin=10e-6, stop=30e-6):
    """A ramp of 1 us to overshoot past after, then a decay onto after with 0.5 us."""
    time = np.linspace(0, stop, 60001)
    peak = after + overshoot * (after - before)
    t = time - begin
    ramp = before + (peak - before) * np.clip(t / 1e-6, 0, 1)
    decay = after + (peak - after) * np.exp(-np.clip(t - 1e-6, 0, None) / 0.5e-6)
    return time, np.where(t < 1e-6, ramp, decay)


@pytest.mark.parametrize("before,after", [(1.75, 4.0), (4.0, 1.75)])
def test_step_overshoot_follows_direction(before, after):
    time, value = overshooting_step(before, after, 0.1)
    settle, overshoot, final, tail, settled = measure.step_response(time, value, 10e-6, 30e-6, before, 1.5e-3)
    assert settled
    assert tail == (pytest.approx(after, abs=1e-6), pytest.approx(after, abs=1e-6))
    assert final == pytest.approx(after, abs=1e-6)
    assert overshoot == pytest.approx(0.225, rel=0.01)
    assert settle == pytest.approx(1e-6 + 0.5e-6 * math.log(0.225 / 1.5e-3), rel=0.01)


def test_step_undershoot_is_no_overshoot():
    time, source = staircase([1.75, 4.0], [10e-6], 30e-6)
    value = np.where(time > 10e-6, 4.0 - 2.25 * np.exp(-np.clip(time - 10e-6, 0, None) / 0.5e-6), 1.75)
    _, overshoot, _, _, _ = measure.step_response(time, value, 10e-6, 30e-6, 1.75, 1.5e-3)
    assert overshoot == 0.0


def test_step_ringing_reads_its_bound_and_tail():
    # a step onto 4.0 V that rings by +-0.1 V at 1 MHz to the end of its window
    time = np.linspace(0, 30e-6, 60001)
    value = np.where(time < 10e-6, 1.75, 4.0 + 0.1 * np.sin(2 * np.pi * 1e6 * (time - 10e-6)))
    settle, _, final, (lowest, highest), settled = measure.step_response(time, value, 10e-6, 30e-6, 1.75, 1.5e-3)
    assert not settled
    assert settle >= 0.8 * 20e-6
    assert final == pytest.approx(4.0, abs=5e-3)
    assert (lowest, highest) == (pytest.approx(3.9, abs=1e-3), pytest.approx(4.1, abs=1e-3))


def test_slew_of_a_ramp():
    time = np.linspace(0, 10e-6, 10001)
    value = np.clip(1.75 + 1e6 * (time - 2e-6), 1.75, 4.0)
    assert measure.slew_rate(time, value, 1e-6, 10e-6, 1.75, 4.0) == pytest.approx(1e6, rel=0.01)
    falling = np.clip(4.0 - 2e6 * (time - 2e-6), 1.75, 4.0)
    assert measure.slew_rate(time, falling, 1e-6, 10e-6, 4.0, 1.75) == pytest.approx(2e6, rel=0.01)


def write_steps(path, time, out, source, vdd=5.0):
    write_wrdata(path, {"time": time, "v(out)": out, "v(src)": source, "v(vdd)": np.full_like(time, vdd)})


def lagged(time, source, tau):
    """A first-order follower of source with time constant tau."""
    out = np.empty_like(source)
    out[0] = source[0]
    for k in range(1, len(time)):
        step = (time[k] - time[k - 1]) / tau
        out[k] = out[k - 1] + (source[k] - out[k - 1]) * step / (1 + step)
    return out


@pytest.mark.parametrize("slow_first", [True, False])
def test_post_steps_takes_slowest(tmp_path, monkeypatch, capsys, slow_first):
    time, source = staircase([1.75, 4.0, 1.75], [10e-6, 40e-6], 70e-6)
    tau = np.where(time < 40e-6, 2e-6, 0.5e-6) if slow_first else np.where(time < 40e-6, 0.5e-6, 2e-6)
    out = np.empty_like(source)
    out[0] = source[0]
    for k in range(1, len(time)):
        step = (time[k] - time[k - 1]) / tau[k]
        out[k] = out[k - 1] + (source[k] - out[k - 1]) * step / (1 + step)
    write_steps(tmp_path / "steps.txt", time, out, source)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steps", "steps.txt", "--start", "1e-6"]) == 0
    printed = capsys.readouterr().out
    settle = measure.printed_value(printed, "settle_us")
    assert settle == pytest.approx(2.0 * math.log(2.25 / 1.5e-3), rel=0.02)


def test_post_steps_stuck_output_reads_its_error(tmp_path, monkeypatch, capsys):
    time, source = staircase([1.75, 4.0], [10e-6], 40e-6)
    out = np.full_like(time, 2.5)
    write_steps(tmp_path / "steps.txt", time, out, source)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steps", "steps.txt", "--start", "1e-6"]) == 0
    assert measure.printed_value(capsys.readouterr().out, "error_mv") == pytest.approx(1500, rel=1e-3)


def test_post_steps_outside_range_not_judged(tmp_path, monkeypatch, capsys):
    time, source = staircase([1.75, 0.0, 4.0], [10e-6, 40e-6], 70e-6)
    out = lagged(time, np.clip(source, 1.2, None), 0.5e-6)
    write_steps(tmp_path / "steps.txt", time, out, source)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steps", "steps.txt", "--start", "1e-6", "--slew"]) == 0
    printed = capsys.readouterr().out
    assert "not judged" in printed
    assert measure.printed_value(printed, "error_mv") < 1.0


def test_post_steps_slew_percent_and_unsettled(tmp_path, monkeypatch, capsys):
    time, source = staircase([2.5, 2.8], [10e-6], 30e-6)
    out = lagged(time, source, 0.5e-6)
    write_steps(tmp_path / "steps.txt", time, out, source)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steps", "steps.txt", "--start", "1e-6", "--percent"]) == 0
    assert measure.printed_value(capsys.readouterr().out, "overshoot_pct") == pytest.approx(0.0, abs=0.1)

    # an output still moving at the end reads as settling no sooner than the end of its segment,
    # with its furthest point from the input over the segment's tail
    write_steps(tmp_path / "steps.txt", time, lagged(time, source, 8e-6), source)
    assert post.main(["steps", "steps.txt", "--start", "1e-6"]) == 0
    printed = capsys.readouterr().out
    assert "lower bound" in printed
    assert measure.printed_value(printed, "settle_us") == pytest.approx(20.0, rel=0.01)
    expected = 300 * math.exp(-19e-6 / 8e-6)
    assert measure.printed_value(printed, "error_mv") == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("ringing_first", [True, False])
def test_post_steps_ringing_step_sets_the_error(tmp_path, monkeypatch, capsys, ringing_first):
    # one step settles cleanly and the other rings by 50 mV to the end; the ringing one sets both figures
    time, source = staircase([1.75, 4.0, 1.75], [10e-6, 40e-6], 70e-6)
    out = lagged(time, source, 0.3e-6)
    ringing = (time > 40e-6) if ringing_first is False else ((time > 10e-6) & (time < 40e-6))
    out = out + np.where(ringing, 0.05 * np.sin(2 * np.pi * 1e6 * time), 0.0)
    write_steps(tmp_path / "steps.txt", time, out, source)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steps", "steps.txt", "--start", "1e-6", "--slew"]) == 0
    printed = capsys.readouterr().out
    assert measure.printed_value(printed, "error_mv") == pytest.approx(50, rel=0.05)
    assert measure.printed_value(printed, "settle_us") >= 0.8 * 30


def test_post_steps_missing_source_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 1e-5, 101)
    write_wrdata(tmp_path / "steps.txt", {"time": time, "v(out)": time, "v(vdd)": time})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steps", "steps.txt", "--start", "1e-6"]) == 1


@pytest.mark.parametrize("deep_first", [True, False])
def test_post_steps_drop_takes_deepest(tmp_path, monkeypatch, capsys, deep_first):
    time, source = staircase([1.75, 4.0], [10e-6], 40e-6)
    out = lagged(time, source, 0.5e-6)
    first, second = (0.3, 0.1) if deep_first else (0.1, 0.3)
    mirror = out - np.where(time < 20e-6, first, second)
    write_wrdata(tmp_path / "steps.txt", {"time": time, "v(out)": out, "v(src)": source,
                                          "v(vdd)": np.full_like(time, 5.0), "v(mirror)": mirror})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steps", "steps.txt", "--start", "1e-6", "--drop", "v(mirror)"]) == 0
    assert measure.printed_value(capsys.readouterr().out, "drop_mv") == pytest.approx(300, rel=1e-6)


@pytest.mark.parametrize("larger_first", [True, False])
def test_post_steps_ripple_outside_range_takes_largest(tmp_path, monkeypatch, capsys, larger_first):
    # the input sits at 0 V and then at vdd; out rests at its limits with 12 mV and 4 mV of 16 MHz ripple
    time, source = staircase([1.75, 0.0, 1.75, 5.0, 4.0], [10e-6, 30e-6, 40e-6, 60e-6], 70e-6, points=140001)
    out = lagged(time, np.clip(source, 1.2, 4.5), 0.3e-6)
    low_ripple, high_ripple = (0.012, 0.004) if larger_first else (0.004, 0.012)
    ringing = np.sin(2 * np.pi * 16e6 * time) / 2
    out = out + np.where((time > 12e-6) & (time < 30e-6), low_ripple * ringing, 0.0)
    out = out + np.where((time > 42e-6) & (time < 60e-6), high_ripple * ringing, 0.0)
    write_steps(tmp_path / "steps.txt", time, out, source)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steps", "steps.txt", "--start", "1e-6", "--ripple"]) == 0
    assert measure.printed_value(capsys.readouterr().out, "ripple_mv") == pytest.approx(12, rel=0.03)


def test_post_steps_ripple_needs_a_segment_outside_range(tmp_path, monkeypatch, capsys):
    time, source = staircase([1.75, 4.0], [10e-6], 40e-6)
    write_steps(tmp_path / "steps.txt", time, lagged(time, source, 0.5e-6), source)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["steps", "steps.txt", "--start", "1e-6"]) == 0
    assert "ripple_mv" not in capsys.readouterr().out
    assert post.main(["steps", "steps.txt", "--start", "1e-6", "--ripple"]) == 1

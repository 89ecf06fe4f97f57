import math

import numpy as np
import pytest

import tsuba_model as model


def integrator(gm1=100e-6, c_outer=4e-12, a2=-1000.0, frequency=None):
    """A Miller loop with an ideal stage: T = gm1 / (j w C) well above the dominant pole."""
    if frequency is None:
        frequency = np.logspace(0, 8, 161)
    omega = 2j * math.pi * frequency
    y_c = omega * c_outer
    a2 = np.full(len(frequency), a2, dtype=complex)
    return frequency, y_c, y_c.copy(), a2


# offset

def test_offset_sigma_pair_alone():
    # 10 mV um over 100 um2 gives 1 mV, at gm ratio 1
    assert model.offset_sigma(1e-4, [(10e-9, 10e-6, 10e-6, 1e-4)]) == pytest.approx(1e-3)


def test_offset_sigma_adds_in_power_with_gm_ratio():
    devices = [(10e-9, 10e-6, 10e-6, 1e-4), (10e-9, 10e-6, 10e-6, 2e-4)]
    assert model.offset_sigma(1e-4, devices) == pytest.approx(math.sqrt(5) * 1e-3)


def test_offset_sigma_refuses_bad_input():
    with pytest.raises(model.ModelError):
        model.offset_sigma(1e-4, [])
    with pytest.raises(model.ModelError):
        model.offset_sigma(0, [(10e-9, 10e-6, 10e-6, 1e-4)])
    with pytest.raises(model.ModelError):
        model.offset_sigma(1e-4, [(10e-9, "wide", 10e-6, 1e-4)])


# loop

def test_loop_gain_of_integrator_crosses_at_gm1_over_c():
    frequency, y_c, y_dd, a2 = integrator()
    ratio = model.loop_gain(100e-6, 0.0, y_c, y_dd, a2)
    f_u, phase_margin = model.crossover(frequency, ratio)
    # |A2| / (1 + |A2|) of the Miller split moves f_u by 0.1 %
    assert f_u == pytest.approx(100e-6 / (2 * math.pi * 4e-12), rel=3e-3)
    assert phase_margin == pytest.approx(90.0, abs=0.5)


def test_loop_gain_output_pole_takes_45_degrees_at_crossover():
    # stage gm2 into C_L puts the output pole gm2 / (2 pi C_L) on the crossover
    frequency, y_c, y_dd, _ = integrator()
    f_u = 100e-6 / (2 * math.pi * 4e-12)
    gm2 = 2 * math.pi * f_u * 200e-12
    a2 = -1e4 / (1 + 2j * math.pi * frequency * 1e4 / gm2 * 200e-12)
    _, phase_margin = model.crossover(frequency, model.loop_gain(100e-6, 0.0, y_c, y_dd, a2))
    assert 40 < phase_margin < 55


def test_loop_gain_sign_is_positive_for_inverting_stage():
    frequency, y_c, y_dd, a2 = integrator()
    ratio = model.loop_gain(100e-6, 1e-9, y_c, y_dd, a2)
    assert ratio[0].real > 0


def test_gain_error():
    assert model.gain_error(999.0) == pytest.approx(-1e-3)
    with pytest.raises(model.ModelError):
        model.gain_error(-5.0)


def test_crossover_needs_a_fall_through_one():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(model.ModelError):
        model.crossover(frequency, np.full(31, 0.5 + 0j))
    with pytest.raises(model.ModelError):
        model.crossover(frequency[:-1], np.full(31, 2.0 + 0j))


# capacitance and interpolation

def test_effective_capacitance_of_pure_capacitor():
    frequency = np.logspace(0, 8, 81)
    y = 2j * math.pi * frequency * 4.2e-12
    assert model.effective_capacitance(frequency, y, 10e3) == pytest.approx(4.2e-12, rel=1e-3)


def test_effective_capacitance_refuses_inductive_and_out_of_range():
    frequency = np.logspace(0, 8, 81)
    with pytest.raises(model.ModelError):
        model.effective_capacitance(frequency, -2j * math.pi * frequency * 1e-12, 10e3)
    with pytest.raises(model.ModelError):
        model.effective_capacitance(frequency, 2j * math.pi * frequency * 1e-12, 1e9)


# slew and wake-up

def test_slew_rate_takes_the_lower_limit_both_orders():
    assert model.slew_rate(30e-6, 5e-12, 4e6) == pytest.approx(4e6)
    assert model.slew_rate(30e-6, 5e-12, 8e6) == pytest.approx(6e6)


def test_wake_phases_known_sum():
    phases = model.wake_phases(
        t_on=0.5e-6, step=1.5, slew=5e6, drive_span=1.0, c_outer=4e-12, i_recover=40e-6, f_u=2e6, tolerance=1.5e-3
    )
    assert phases["start"] == pytest.approx(0.5e-6)
    assert phases["slew"] == pytest.approx(0.3e-6)
    assert phases["recover"] == pytest.approx(0.1e-6)
    # overshoot 0.5 V settles over ln(333) time constants of 1 / (2 pi 2 MHz)
    assert phases["linear"] == pytest.approx(math.log(0.5 / 1.5e-3) / (2 * math.pi * 2e6))


def test_wake_phases_refuse_garbage():
    with pytest.raises(model.ModelError):
        model.wake_phases(0.5e-6, 1.5, 0.0, 1.0, 4e-12, 40e-6, 2e6, 1.5e-3)
    with pytest.raises(model.ModelError):
        model.wake_phases(float("nan"), 1.5, 5e6, 1.0, 4e-12, 40e-6, 2e6, 1.5e-3)


# distortion

def test_transfer_from_constant_gain_is_a_line():
    out, drive = model.transfer_from_gain([1.0, 2.0, 3.0], [100.0, 100.0, 100.0])
    assert drive[-1] - drive[0] == pytest.approx(0.02)
    assert np.allclose(np.diff(drive) / np.diff(out), 0.01)


def test_harmonics_of_linear_curve_are_zero():
    out = np.linspace(1.0, 4.0, 301)
    harmonics = model.harmonics_needed(out, 0.01 * out, 2.6, 0.75)
    assert abs(harmonics[0]) == pytest.approx(0.0075, rel=1e-3)
    assert np.all(np.abs(harmonics[1:]) < 1e-7)


def test_harmonics_of_square_law_give_known_second():
    # drive = a v^2 about the centre: D_2 = a A^2 / 2 for v = A sin
    out = np.linspace(1.0, 4.0, 3001)
    harmonics = model.harmonics_needed(out, 0.1 * (out - 2.6) ** 2, 2.6, 0.75)
    assert abs(harmonics[1]) == pytest.approx(0.1 * 0.75**2 / 2, rel=1e-3)
    assert abs(harmonics[0]) < 1e-6


def test_harmonics_refuse_short_or_folded_curve():
    with pytest.raises(model.ModelError):
        model.harmonics_needed([1.0, 2.0, 3.0], [0.0, 0.1, 0.2], 2.6, 0.75)
    with pytest.raises(model.ModelError):
        model.harmonics_needed([1.0, 2.0, 2.0, 4.0], [0.0, 0.1, 0.2, 0.3], 2.6, 0.75)


def test_closed_loop_harmonic_is_drive_harmonic_over_loop_gain():
    frequency, y_c, y_dd, a2 = integrator(a2=-1e4)
    at = np.array([20e3])
    omega = 2j * math.pi * at
    harmonic = model.closed_loop_harmonic(
        np.array([1e-3]), 100e-6, 0.0, omega * 4e-12, omega * 4e-12, np.array([-1e4 + 0j])
    )
    loop = 100e-6 / (2 * math.pi * 20e3 * 4e-12)
    assert abs(harmonic[0]) == pytest.approx(1e-3 / loop, rel=0.01)


def test_thd_dbc_known_ratio():
    assert model.thd_dbc(1.0, [0.001, 0.0]) == pytest.approx(-60.0)
    assert model.thd_dbc(1.0, [0.0, 0.01]) == pytest.approx(-40.0)
    with pytest.raises(model.ModelError):
        model.thd_dbc(0.0, [0.001])


def test_harmonic_sum_adds_in_power():
    total = model.harmonic_sum(np.array([3e-3, 0.0]), np.array([4e-3, 1e-3]))
    assert total == pytest.approx([5e-3, 1e-3])
    with pytest.raises(model.ModelError):
        model.harmonic_sum()


def test_value_at_interpolates_on_log_axis():
    frequency = np.array([1e3, 1e5])
    assert model.value_at(frequency, np.array([0.0, 2.0 + 2j]), 1e4) == pytest.approx(1.0 + 1j)
    with pytest.raises(model.ModelError):
        model.value_at(frequency, np.array([0.0, 1.0, 2.0]), 1e4)

"""Errors, speed, distortion and wake-up of the tsuba buffer, from the parameters of its blocks.

Symbols follow the datasheet: gm1 and Y_o1 are the OTA's transconductance and output
admittance at drive, I_slew its output current at full steering, A2 the gain from drive to out
of the core into the load, Y_c the admittance from out into drive (C_outer with its zero
resistor), Y_dd the admittance of drive with out held, and SR_stage the output stage's own
slew rate into the load with drive on its floor.
"""

import math

import numpy as np


# threshold mismatch of a pair, sigma(dV_T) = A_VT / sqrt(W L), for the kit's 5 V devices; these
# are the kit's mismatch constants and the one input of the model that is not simulated
PAIR_CONSTANT = {"nfet": 11.6e-9, "pfet": 17e-9}


class ModelError(Exception):
    """A parameter that the model cannot use."""


def _finite(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite")
    if positive and number <= 0:
        raise ModelError(f"{name} must be positive, got {number}")
    return number


def _array(name, value):
    array = np.asarray(value)
    if array.size == 0:
        raise ModelError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds nan or inf")
    return array


def offset_sigma(gm1, devices):
    """Input-referred offset sigma, V.

    sigma_os^2 = sum_i (A_VT,i / sqrt(W_i L_i) * gm_i / gm1)^2 over the devices of the OTA that
    sit in matched pairs: the input pair, the folding sources and the cascode mirror. devices is a
    list of (A_VT in V m, W in m, L in m, gm in S).
    """
    gm1 = _finite("gm1", gm1, positive=True)
    if not devices:
        raise ModelError("no devices for the offset")
    total = 0.0
    for pair_constant, width, length, gm in devices:
        area = _finite("W", width, positive=True) * _finite("L", length, positive=True)
        sigma_vt = _finite("A_VT", pair_constant, positive=True) / math.sqrt(area)
        total += (sigma_vt * _finite("gm", gm, positive=True) / gm1) ** 2
    return math.sqrt(total)


def loop_gain(gm1, y_o1, y_c, y_dd, a2):
    """Return ratio of the outer loop, per frequency.

    T = -A2 gm1 / (Y_dd + Y_o1 - A2 Y_c), from the node equation of drive,
    gm1 e + Y_c v_out = (Y_dd + Y_o1) v_drive, with v_out = A2 v_drive and e = -v_out.
    gm1 and Y_o1 (the OTA's output admittance) may be single values or vectors over frequency.
    The sign is such that T > 0 at low frequency for a stable follower.
    """
    gm1 = _array("gm1", gm1)
    if np.ravel(gm1)[0].real <= 0:
        raise ModelError("gm1 must be positive")
    y_total = _array("Y_dd", y_dd) + _array("Y_o1", y_o1)
    y_c = _array("Y_c", y_c)
    a2 = _array("A2", a2)
    return -a2 * gm1 / (y_total - a2 * y_c)


def gain_error(dc_loop_gain):
    """Closed-loop gain error of the follower, as a fraction: -1 / (1 + T0)."""
    dc_loop_gain = _finite("T0", dc_loop_gain)
    if dc_loop_gain <= 0:
        raise ModelError("the loop gain at DC must be positive for a follower")
    return -1.0 / (1.0 + dc_loop_gain)


def crossover(frequency, ratio):
    """Unity-gain frequency f_u and phase margin PM = 180 + arg T(f_u), in Hz and degrees.

    The first fall of |T| through 1 is taken, with log interpolation between points.
    """
    frequency = _array("frequency", frequency).astype(float)
    ratio = _array("T", ratio)
    if len(frequency) != len(ratio) or len(frequency) < 2:
        raise ModelError("frequency and T must be equal vectors of two points or more")
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if len(below) == 0:
        raise ModelError("|T| does not fall through 1 in the frequency range")
    k = below[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    f_u = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    phase_u = phase[k] + share * (phase[k + 1] - phase[k])
    return f_u, 180.0 + phase_u


def effective_capacitance(frequency, admittance, at):
    """C = Im Y(f) / (2 pi f) at the frequency at, from an admittance sampled over frequency."""
    y = value_at(frequency, admittance, at)
    capacitance = y.imag / (2 * math.pi * at)
    if capacitance <= 0:
        raise ModelError("the admittance is not capacitive")
    return capacitance


def value_at(frequency, vector, at):
    """Complex value of a sampled vector at one frequency, interpolated on a log axis."""
    frequency = _array("frequency", frequency).astype(float)
    vector = _array("vector", vector)
    if len(frequency) != len(vector):
        raise ModelError("frequency and vector differ in length")
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz lies outside the frequency range")
    axis = np.log(frequency)
    point = math.log(at)
    return complex(np.interp(point, axis, vector.real) + 1j * np.interp(point, axis, vector.imag))


def slew_rate(i_slew, c_outer, slew_stage):
    """Output slew rate, V/s: SR = min(I_slew / C_outer, SR_stage).

    The OTA charges C_outer at I_slew, and the output stage, with drive on its floor, has its own
    limit SR_stage into the load.
    """
    i_slew = _finite("I_slew", i_slew, positive=True)
    c_outer = _finite("C_outer", c_outer, positive=True)
    return min(i_slew / c_outer, _finite("SR_stage", slew_stage, positive=True))


def wake_phases(t_on, step, slew, drive_span, c_outer, i_recover, f_u, tolerance):
    """The phases of the wake-up, s.

    start:   t_on, from enable through bias start, preset and release to the output's first move
    slew:    dV / SR, while the OTA holds drive on its floor
    recover: C_outer dV_drive / I_slew, while the OTA lifts drive back from its floor and out runs on
    linear:  ln(V_over / tol) / (2 pi f_u), settling from the overshoot V_over = SR t_recover
    """
    t_on = _finite("t_on", t_on)
    step = abs(_finite("dV", step))
    slew = _finite("SR", slew, positive=True)
    drive_span = max(_finite("dV_drive", drive_span), 0.0)
    c_outer = _finite("C_outer", c_outer, positive=True)
    i_recover = _finite("I_slew", i_recover, positive=True)
    f_u = _finite("f_u", f_u, positive=True)
    tolerance = _finite("tolerance", tolerance, positive=True)

    recover = c_outer * drive_span / i_recover
    overshoot = slew * recover
    linear = max(math.log(overshoot / tolerance), 0.0) / (2 * math.pi * f_u) if overshoot > 0 else 0.0
    return {"start": t_on, "slew": step / slew, "recover": recover, "linear": linear}


def transfer_from_gain(levels, gains, points=400):
    """Static curve drive(out) of the stage from its small-signal gain |A2| at a few output levels.

    drive(v) = integral from the lowest level to v of dv' / |A2(v')|, with 1/|A2| interpolated
    linearly between the levels. Returns the out and drive vectors.
    """
    levels = _array("levels", levels).astype(float)
    gains = _array("A2", gains).astype(float)
    if len(levels) != len(gains) or len(levels) < 3:
        raise ModelError("the curve needs three levels or more")
    if np.any(gains <= 0):
        raise ModelError("|A2| must be positive")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise ModelError("two levels are the same")
    out = np.linspace(levels[0], levels[-1], points)
    inverse = np.interp(out, levels, 1.0 / gains)
    drive = np.concatenate(([0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(out))))
    return out, drive


def harmonics_needed(level, drive, centre, amplitude, count=9, points=512):
    """Harmonics of drive that put a pure sine on out through the static curve out(drive).

    level and drive are the stage's transfer curve, monotonic in level. Returns the complex
    amplitudes D_1 .. D_count of drive for out = centre + amplitude sin(theta).
    """
    level = _array("out", level).astype(float)
    drive = _array("drive", drive).astype(float)
    if len(level) != len(drive) or len(level) < 3:
        raise ModelError("the transfer curve needs three points or more")
    order = np.argsort(level)
    level, drive = level[order], drive[order]
    if np.any(np.diff(level) <= 0):
        raise ModelError("the transfer curve is not monotonic")
    if centre - amplitude < level[0] or centre + amplitude > level[-1]:
        raise ModelError("the sine leaves the range of the transfer curve")
    theta = 2 * math.pi * np.arange(points) / points
    target = centre + amplitude * np.sin(theta)
    needed = np.interp(target, level, drive)
    spectrum = np.fft.rfft(needed) * 2 / points
    return spectrum[1 : count + 1]


def closed_loop_harmonic(d_k, gm1, y_o1, y_c, y_dd, a2):
    """Output harmonic of the follower from the drive harmonic D_k that the stage needs.

    To first order v_drive,k = D_k + v_out,k / A2, and the node equation of drive gives
    v_out,k = -A2 D_k Y' / ((Y' - A2 Y_c)(1 + T)), with Y' = Y_dd + Y_o1, all at k f.
    """
    ratio = loop_gain(gm1, y_o1, y_c, y_dd, a2)
    y_total = np.asarray(y_dd) + np.asarray(y_o1)
    a2 = np.asarray(a2)
    return -a2 * np.asarray(d_k) * y_total / ((y_total - a2 * np.asarray(y_c)) * (1 + ratio))


def harmonic_sum(*sources):
    """Harmonics of independent sources added in power, |H_k| = sqrt(sum |H_k,i|^2).

    The phases of the stage's and the common-mode harmonics are not tracked, so they are added
    as if uncorrelated.
    """
    if not sources:
        raise ModelError("no harmonics to add")
    power = sum(np.abs(_array("harmonics", source)) ** 2 for source in sources)
    return np.sqrt(power)


def thd_dbc(fundamental, harmonics):
    """THD in dBc: 10 log10(sum |H_k|^2 / |H_1|^2)."""
    fundamental = abs(complex(fundamental))
    if fundamental == 0:
        raise ModelError("no fundamental")
    power = float(np.sum(np.abs(_array("harmonics", harmonics)) ** 2))
    if power == 0:
        return -300.0
    return 10 * math.log10(power / fundamental**2)

"""Waveform and loop measurements for the tsuba testbenches."""

import math
import re

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be decided from the data."""


class UnsettledError(MeasureError):
    """A waveform still outside its band late in its window.

    bound is the least settling time, from the start, that the waveform can have.
    """

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows that do not match its {len(header)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")

    # a complex vector is written as two columns under one name
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(data, name):
    if name not in data:
        raise MeasureError(f"no vector {name} in the data")
    return data[name]


def waveform(time, value, start, name):
    """Time and value as arrays, checked for a measurement that starts at start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError(f"{name} needs matching time and value vectors")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the start lies outside the waveform")
    return time, value


def settle_time(time, value, start, tolerance, final=None):
    """Time from start to the last exit from final +- tolerance.

    The final value defaults to the last sample. A waveform whose last exit
    falls in the last fifth of the window is not taken as settled.
    """
    time, value = waveform(time, value, start, "settle_time")
    if final is None:
        final = value[-1]
    after = time >= start
    outside = np.abs(value - final) > tolerance
    outside_after = np.nonzero(outside & after)[0]
    if len(outside_after) == 0:
        return 0.0
    last = outside_after[-1]
    if last == len(time) - 1:
        raise UnsettledError("the waveform ends outside the band", time[-1] - start)

    # interpolate the exit between the last outside sample and the next one
    bound = final + math.copysign(tolerance, value[last] - final)
    fraction = (bound - value[last]) / (value[last + 1] - value[last])
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    if exit_time > start + 0.8 * (time[-1] - start):
        raise UnsettledError("the waveform settles too late in the window to be judged", exit_time - start)
    return exit_time - start


def first_crossing(time, value, level, start, direction):
    """Time of the first crossing of level after start, rising or falling, interpolated."""
    time, value = waveform(time, value, start, "first_crossing")
    if direction == "rising":
        hits = np.nonzero((time[1:] > start) & (value[:-1] < level) & (value[1:] >= level))[0]
    elif direction == "falling":
        hits = np.nonzero((time[1:] > start) & (value[:-1] > level) & (value[1:] <= level))[0]
    else:
        raise MeasureError(f"unknown direction {direction}")
    if len(hits) == 0:
        raise MeasureError(f"the waveform never crosses {level:.4g} {direction} after {start:.4g}")
    k = hits[0]
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    return max(time[k] + fraction * (time[k + 1] - time[k]), start)


def excursion(time, value, start, direction):
    """How far a waveform moves the wrong way after start, in its own unit.

    direction is "falling" when the waveform must end below its level at start
    (every rise above that level counts), "rising" when it must end above it
    (every fall below it counts), and "steady" when it must stay put (every move
    beyond the span between the start level and the last sample counts).
    """
    time, value = waveform(time, value, start, "excursion")

    start_level = np.interp(start, time, value)
    final = value[-1]
    after = value[time >= start]
    if direction == "falling":
        if final >= start_level:
            raise MeasureError("the waveform does not end below its start level")
        return max(after.max() - start_level, 0.0)
    if direction == "rising":
        if final <= start_level:
            raise MeasureError("the waveform does not end above its start level")
        return max(start_level - after.min(), 0.0)
    if direction == "steady":
        above = after.max() - max(start_level, final)
        below = min(start_level, final) - after.min()
        return max(above, below, 0.0)
    raise MeasureError(f"unknown direction {direction}")


def input_segments(time, source, start, threshold=1e-6):
    """The input's moves after start, each as (begin, moved, end, before, after).

    A move begins at the first sample where the source changes by more than
    threshold and has moved once the source stops changing. Its segment ends at
    the beginning of the next move or at the last sample.
    """
    time, source = waveform(time, source, start, "input_segments")
    moving = np.abs(np.diff(source)) > threshold
    edges = []
    for index in np.nonzero(moving)[0]:
        if time[index] < start:
            continue
        if edges and edges[-1][1] == index:
            edges[-1][1] = index + 1
        else:
            edges.append([index, index + 1])
    if not edges:
        raise MeasureError("the input never moves after the start")
    segments = []
    for number, (first, last) in enumerate(edges):
        end = edges[number + 1][0] if number + 1 < len(edges) else len(time) - 1
        segments.append((time[first], time[last], time[end], source[first], source[last]))
    return segments


def window(time, begin, end):
    """Samples from the last one at or before begin to end."""
    first = max(int(np.searchsorted(time, begin, side="right")) - 1, 0)
    inside = np.zeros(len(time), dtype=bool)
    inside[first:] = True
    return inside & (time <= end)


def slew_rate(time, value, begin, end, from_level, to_level):
    """Mean rate between 10 % and 90 % of a move from from_level to to_level, V/s."""
    direction = "rising" if to_level > from_level else "falling"
    low = from_level + 0.1 * (to_level - from_level)
    high = from_level + 0.9 * (to_level - from_level)
    inside = window(time, begin, end)
    t10 = first_crossing(time[inside], value[inside], low, begin, direction)
    t90 = first_crossing(time[inside], value[inside], high, begin, direction)
    if t90 <= t10:
        raise MeasureError("the move reaches 90 % no later than 10 %")
    return abs(high - low) / (t90 - t10)


def peak_to_peak(time, value, begin, end):
    """Span of a waveform between begin and end."""
    inside = window(time, begin, end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples between {begin:.4g} and {end:.4g}")
    return float(np.ptp(value[inside]))


def step_response(time, value, begin, end, from_level, tolerance, tail=0.05):
    """Settling time from begin, overshoot past the final level, that final level, and the tail.

    The final level is the mean of the last fraction tail of the interval, and the
    tail is the span of the waveform over that fraction, as (lowest, highest). The
    overshoot counts only moves past the final level in the direction of the step.
    A waveform that has not settled gives the least settling time it can have, and
    settled is False.
    """
    inside = window(time, begin, end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few samples between {begin:.4g} and {end:.4g}")
    span_time = time[inside]
    span = value[inside]
    last = span[span_time >= end - tail * (end - begin)]
    final = float(last.mean())
    settled = True
    try:
        settle = settle_time(span_time, span, begin, tolerance, final=final)
    except UnsettledError as error:
        settle, settled = error.bound, False
    direction = 1.0 if final >= from_level else -1.0
    overshoot = max(float(np.max(direction * (span - final))), 0.0)
    return settle, overshoot, final, (float(last.min()), float(last.max())), settled


def return_ratio_file(path):
    """Frequency and return ratio from the file of one level of a loop testbench."""
    data = read_wrdata(path)
    ratio = tian_return_ratio(column(data, "va"), column(data, "vb"), column(data, "ib"))
    return column(data, "frequency"), ratio


def unwrapped_phase(gain):
    """Phase in degrees, unwrapped and starting within +-180 degrees."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


def loop_margins(frequency, gain):
    """Crossover, phase margin and gain margin of a return ratio.

    The gain margin is read where the phase crosses -180 degrees; where it never
    does within the sweep, the margin at the top of the sweep is returned as a
    lower bound, and bounded is False.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(gain):
        raise MeasureError("loop_margins needs matching frequency and gain vectors")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the return ratio holds nan or inf")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the return ratio is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError("the return ratio is below one at the lowest frequency")

    phase = unwrapped_phase(gain)
    if abs(phase[0]) > 90:
        raise MeasureError("the loop is not negative feedback at the lowest frequency")

    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the return ratio never falls below one")
    k = below[0]
    span = math.log(magnitude[k - 1]) - math.log(magnitude[k])
    fraction = math.log(magnitude[k - 1]) / span
    log_f = math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    crossover = math.exp(log_f)
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    phase_margin = 180.0 + phase_at

    crossing = np.nonzero(phase <= -180.0)[0]
    if len(crossing) == 0:
        return crossover, phase_margin, -20 * math.log10(magnitude[-1]), False
    j = crossing[0]
    if j == 0:
        raise MeasureError("the phase is at -180 degrees at the lowest frequency")
    fraction = (-180.0 - phase[j - 1]) / (phase[j] - phase[j - 1])
    log_mag = math.log10(magnitude[j - 1]) + fraction * (math.log10(magnitude[j]) - math.log10(magnitude[j - 1]))
    return crossover, phase_margin, -20 * log_mag, True


def tian_return_ratio(voltage_side, voltage_load, current_probe):
    """Return ratio from the two runs of a Tian probe.

    voltage_side and voltage_load are the driver-side and load-side node voltages
    with 1 V injected in series; current_probe is the current from the driver side
    into the load side with 1 A injected at the driver side.
    """
    tv = -np.asarray(voltage_side) / np.asarray(voltage_load)
    ib = np.asarray(current_probe)

    # Middlebrook's (tv*ti - 1)/(tv + ti + 2) with ti = (1 - ib)/ib, kept finite where the load side draws no current
    return (tv - ib * (tv + 1)) / (1 + ib * (tv + 1))


def harmonic_distortion(time, value, fundamental, periods, harmonics=9):
    """THD in dBc over the last whole periods of a waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    period = 1.0 / fundamental
    stop = time[-1]
    start = stop - periods * period
    if start < time[0]:
        raise MeasureError("the waveform is shorter than the periods asked for")
    points = 64 * harmonics * periods
    grid = start + np.arange(points) * (periods * period / points)
    sampled = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(sampled - sampled.mean())) / points
    fundamental_power = spectrum[periods] ** 2
    if fundamental_power == 0:
        raise MeasureError("no fundamental in the waveform")
    harmonic_power = sum(spectrum[periods * n] ** 2 for n in range(2, harmonics + 1))
    if harmonic_power == 0:
        return -300.0
    return 10 * math.log10(harmonic_power / fundamental_power)


def printed_value(text, name):
    """The number printed as 'name = number' on a line of a log; a missing or garbled one fails."""
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if not match:
        raise MeasureError(f"no line {name} = number")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise MeasureError(f"{name} is not a number: {match.group(1)}") from error


def read_ascii_raw(path):
    """Vectors of a real ngspice raw file written with filetype = ascii."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    values = []
    section = None
    for line in lines:
        if line.startswith("Variables:"):
            section = "variables"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "variables":
            fields = line.split()
            if len(fields) < 3:
                raise MeasureError(f"{path} has a garbled variable line: {line!r}")
            names.append(fields[1])
        elif section == "values":
            fields = line.split()
            if fields:
                values.append(fields[-1])
        elif ":" in line:
            key, _, text = line.partition(":")
            header[key.strip()] = text.strip()

    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path} is complex, and only real raw files are read")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path} is not an ngspice raw file") from error
    if len(names) != count or len(values) != count * points or points == 0:
        raise MeasureError(f"{path} holds {len(values)} values for {count} vectors of {points} points")
    try:
        data = np.array(values, dtype=float).reshape(points, count)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    return {name: data[:, index] for index, name in enumerate(names)}


def integrated_rms(frequency, density):
    """Root of the integral of density squared over the sweep, trapezoids on power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise MeasureError("integrated_rms needs matching frequency and density vectors")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the density holds a negative value, nan or inf")
    power = density**2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def noise_generators(totals, prefix="onoise_total"):
    """Integrated output noise power of each device, and of each generator in it.

    totals maps ngspice's noise2 names (prefix followed by the device, then by
    the generator after a dot or underscore) to squared values, as written with
    sqrnoise set. The result maps each device to its own total and the leaf
    generators to theirs. A value of nan raises.
    """
    parts = {name[len(prefix):].lstrip("._"): float(np.ravel(value)[0])
             for name, value in totals.items() if name.startswith(prefix) and name != prefix}
    if not parts:
        raise MeasureError(f"no {prefix} contributions in the data")
    missing = sorted(name for name, value in parts.items() if not math.isfinite(value))
    if missing:
        raise MeasureError(f"contributions that are not numbers: {', '.join(missing[:5])}")

    # a generator extends its device's name by a separator and a suffix
    owned = set()
    parents = set()
    for name in parts:
        for index, character in enumerate(name):
            if character in "._" and name[:index] in parts:
                owned.add(name)
                parents.add(name[:index])
    devices = {name: value for name, value in parts.items() if name not in owned}
    leaves = {name: value for name, value in parts.items() if name not in parents}
    return devices, leaves


def read_raw(path):
    """Vectors of a real ngspice raw file, binary or ascii."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    marker = content.find(b"Binary:\n")
    if marker < 0:
        return read_ascii_raw(path)
    header = {}
    names = []
    in_variables = False
    for line in content[:marker].decode("ascii", errors="replace").splitlines():
        if line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            fields = line.split()
            if len(fields) < 3:
                raise MeasureError(f"{path} has a garbled variable line: {line!r}")
            names.append(fields[1])
        elif ":" in line:
            key, _, text = line.partition(":")
            header[key.strip()] = text.strip()

    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path} is complex, and only real raw files are read")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path} is not an ngspice raw file") from error
    body = content[marker + len(b"Binary:\n"):]
    if len(names) != count or points == 0 or len(body) != 8 * count * points:
        raise MeasureError(f"{path} holds {len(body)} bytes for {count} vectors of {points} points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    return {name: data[:, index] for index, name in enumerate(names)}


def time_above(time, value, level):
    """Total time that a piecewise-linear waveform spends above level."""
    start, stop = value[:-1], value[1:]
    step = np.diff(time)
    low = np.minimum(start, stop)
    high = np.maximum(start, stop)
    span = high - low
    flat = span == 0
    share = np.where(flat, (low > level).astype(float), np.clip((high - level) / np.where(flat, 1.0, span), 0.0, 1.0))
    return float(np.sum(step * share))


def held_level(time, value, duration, resolution=1e-4):
    """Highest level that a waveform stays at or above for duration in all.

    The time above a level is summed over the whole record, so two spikes of
    half the duration hold their common level. A record shorter than duration
    cannot hold any level and raises.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("held_level needs matching time and value vectors")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    if time[-1] - time[0] < duration:
        raise MeasureError(f"the record is shorter than {duration:.4g} s")
    low, high = float(value.min()), float(value.max())
    if time_above(time, value, low) <= duration:
        return low
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if time_above(time, value, middle) >= duration:
            low = middle
        else:
            high = middle
    return low

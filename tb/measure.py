"""Figures from ngspice output: cutoff, attenuation, THD, settling and gain."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Raised when a figure can't be taken from the data given."""


def read_columns(path, names):
    """Columns of an ngspice wrdata file, by name, in the order the deck wrote them.

    wrdata repeats the scale before every vector, so a file of n vectors has 2n
    columns; the scale is returned under 'scale'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    if not path.read_text(errors="replace").strip():
        raise MeasureError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and some rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def _check(*arrays):
    for array in arrays:
        if len(array) < 2 or not np.all(np.isfinite(array)):
            raise MeasureError("too few points, or a value that is not a number")
    if len({len(array) for array in arrays}) != 1:
        raise MeasureError("arrays of unequal length")


def cutoff_hz(frequency, gain):
    """The -3 dB frequency of a low-pass, from |gain| against frequency.

    The reference is the gain at the lowest frequency of the sweep, and the
    crossing is interpolated on log frequency and dB.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(gain))
    _check(frequency, magnitude)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must rise and be positive")
    if np.any(magnitude <= 0):
        raise MeasureError("gain of zero")
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(level <= -3.0103)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the sweep never crosses -3 dB")
    high = below[0]
    low = high - 1
    fraction = (-3.0103 - level[low]) / (level[high] - level[low])
    return float(10 ** (np.log10(frequency[low]) + fraction * (np.log10(frequency[high]) - np.log10(frequency[low]))))


def attenuation_db(frequency, gain, at_hz):
    """How far the gain at at_hz lies below the gain at the lowest frequency, in dB."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(gain))
    _check(frequency, magnitude)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz} Hz is outside the sweep")
    if np.any(magnitude <= 0):
        raise MeasureError("gain of zero")
    level = 20 * np.log10(magnitude / magnitude[0])
    return float(-np.interp(np.log10(at_hz), np.log10(frequency), level))


def thd_db(time, signal, fundamental_hz, cycles, harmonics=9, points_per_cycle=256):
    """Total harmonic distortion of the last whole cycles of a tone, in dB below the fundamental.

    ngspice steps unevenly, so the record is resampled on an even grid of
    points_per_cycle points a period before the FFT; with a whole number of
    periods no window is needed.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _check(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    period = 1.0 / fundamental_hz
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError(f"the record is shorter than {cycles} cycles")
    count = cycles * points_per_cycle
    grid = start + np.arange(count) * (period / points_per_cycle)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, signal))) / count
    fundamental = spectrum[cycles]
    if harmonics * cycles >= len(spectrum):
        raise MeasureError("too few points a cycle for that many harmonics")
    distortion = math.sqrt(sum(spectrum[cycles * order] ** 2 for order in range(2, harmonics + 1)))
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    if distortion <= 0:
        return math.inf
    return float(20 * math.log10(fundamental / distortion))


def settling_time(time, signal, start, final, band):
    """Time from start until the signal stays within band of final.

    Raises if the signal is outside the band at the end of the record.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _check(time, signal)
    after = time >= start
    if not np.any(after):
        raise MeasureError("nothing after the start")
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the signal has not settled by the end of the record")
    return float(time[last + 1] - start)


def mean_between(time, signal, begin, end):
    """Time average of a signal over [begin, end], by the trapezoid rule."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _check(time, signal)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"[{begin}, {end}] is not inside the record")
    grid = np.linspace(begin, end, 1001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (end - begin))


def value_at(time, signal, at):
    """The signal at one instant, interpolated."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _check(time, signal)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at} is not inside the record")
    return float(np.interp(at, time, signal))


def largest_error(time, signal, begin, end, target):
    """The largest distance of the signal from target over [begin, end]."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _check(time, signal)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"[{begin}, {end}] is not inside the record")
    inside = (time > begin) & (time < end)
    edges = np.interp([begin, end], time, signal)
    return float(max(np.max(np.abs(signal[inside] - target), initial=0.0), *np.abs(edges - target)))


def first_rise(time, signal, threshold, after=0.0):
    """The first time after `after` at which the signal crosses threshold upward."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _check(time, signal)
    for index in range(1, len(time)):
        if time[index] > after and signal[index - 1] < threshold <= signal[index]:
            fraction = (threshold - signal[index - 1]) / (signal[index] - signal[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError("no rising crossing")


def gain(input_before, input_after, output_before, output_after):
    """Ratio of the output's change to the input's change."""
    step = input_after - input_before
    if abs(step) < 1e-6:
        raise MeasureError("no input step")
    return (output_after - output_before) / step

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


def biquad_cutoff_hz(f0_hz, q):
    """The -3 dB frequency of a second-order low-pass.

    With x = f/f0, |H|^2 = 1 / ((1 - x^2)^2 + x^2/Q^2), which is 1/2 at
    x^2 = 1 - 1/(2Q^2) + sqrt((1 - 1/(2Q^2))^2 + 1).
    """
    if not (math.isfinite(f0_hz) and math.isfinite(q)) or f0_hz <= 0 or q <= 0:
        raise MeasureError(f"no biquad has f0 = {f0_hz} Hz and Q = {q}")
    a = 1 - 1 / (2 * q * q)
    return f0_hz * math.sqrt(a + math.sqrt(a * a + 1))


def biquad_step(time, f0_hz, q):
    """Unit step response of a second-order low-pass of unit DC gain, for any Q.

    With a = w0/(2Q), y = 1 - exp(-a t) (cos(wd t) + a sin(wd t)/wd), wd = w0 sqrt(1 - 1/(4Q^2)),
    above Q = 1/2, and y = 1 - exp(-a t) (cosh(b t) + a sinh(b t)/b), b = w0 sqrt(1/(4Q^2) - 1),
    below. The sine and sinh terms are written so that they tend to a t at Q = 1/2, and
    the hyperbolic ones as two decaying exponentials, which cannot overflow.
    """
    time = np.asarray(time, float)
    omega = 2 * math.pi * f0_hz
    decay = omega / (2 * q)
    if q > 0.5:
        damped = omega * math.sqrt(1 - 1 / (4 * q * q))
        envelope = np.exp(-decay * time)
        return 1 - envelope * (np.cos(damped * time) + decay * time * np.sinc(damped * time / math.pi))
    spread = omega * math.sqrt(max(1 / (4 * q * q) - 1, 0.0))
    slow = np.exp(-(decay - spread) * time)
    fast = np.exp(-(decay + spread) * time)
    if spread == 0:
        return 1 - slow * (1 + decay * time)
    twice = 2 * spread * time
    difference = np.where(twice < 1, fast * np.expm1(np.minimum(twice, 1)), slow - fast) / (2 * spread)
    return 1 - (slow + fast) / 2 - decay * difference


def biquad_free(time, f0_hz, q):
    """Two independent free responses of the same low-pass, each starting near 1, for any Q.

    Above Q = 1/2 they are exp(-a t) cos(wd t) and w0 exp(-a t) sin(wd t)/wd, below it
    the two real exponentials, and at Q = 1/2 exp(-a t) and w0 t exp(-a t).
    """
    time = np.asarray(time, float)
    omega = 2 * math.pi * f0_hz
    decay = omega / (2 * q)
    if q > 0.5:
        damped = omega * math.sqrt(1 - 1 / (4 * q * q))
        envelope = np.exp(-decay * time)
        return envelope * np.cos(damped * time), envelope * omega * time * np.sinc(damped * time / math.pi)
    spread = omega * math.sqrt(max(1 / (4 * q * q) - 1, 0.0))
    if spread == 0:
        envelope = np.exp(-decay * time)
        return envelope, envelope * omega * time
    return np.exp(-(decay - spread) * time), np.exp(-(decay + spread) * time)


def _step_basis(time, start, step_time, f0_hz, q, step_volts):
    stepped = step_volts * (1 - biquad_step(np.clip(time - step_time, 0, None), f0_hz, q))
    return np.column_stack([np.ones_like(time), stepped, *biquad_free(time - start, f0_hz, q)])


def _projected_residual(time, wave, start, step_time, f0_hz, q, step_volts):
    basis = _step_basis(time, start, step_time, f0_hz, q, step_volts)
    coefficients = np.linalg.lstsq(basis, wave, rcond=None)[0]
    return wave - basis @ coefficients, coefficients


def fit_biquad_step(time, signal, start, step_time, step_volts, points=3000):
    """Least-squares fit of a biquad's response to an input step of step_volts at step_time.

    The model is H(s) = -K w0^2 / (s^2 + s w0/Q + w0^2) exp(-s d), so after the step

        out(t) = final + K step_volts (1 - y(t - step_time - d))

    with y the unit step response above. The delay d stands for the phase lag of poles
    far above f0 (the resistors' mirrors), which leaves the magnitude below a few f0
    alone but would otherwise pull f0 down and Q up. The fit runs from start, before the
    step, to the end of the record, and adds the filter's own free response from start
    on. A filter that is still settling from an earlier event (the release of its
    clamps) can so be fitted, and the record before the step sets the level from which
    it steps, and with it K and d.

    The window is resampled on an even grid, so the simulator's dense steps at an edge
    carry no extra weight. For each f0, Q and d the model is linear in final, K and the
    free response, which come from a linear solve. f0 and Q start from the best point
    of a grid at d = 0, and Gauss-Newton steps on log f0, log Q and d refine all three.

    Returns f0 (Hz), Q, K, final (V), d (s) and the rms residual (V).
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    _check(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if abs(step_volts) < 1e-6:
        raise MeasureError("no input step")
    if not time[0] <= start < step_time < time[-1]:
        raise MeasureError(f"the window from {start} s and the step at {step_time} s do not lie in that order in the record")
    grid = np.linspace(start, time[-1], points)
    wave = np.interp(grid, time, signal)

    # grid from a twentieth of a cycle after the step to ten points a cycle
    span = time[-1] - step_time
    lowest, highest = 0.05 / span, 0.1 * points / (time[-1] - start)
    frequencies = np.geomspace(lowest, highest, 121)
    qualities = np.geomspace(0.2, 5.0, 33)
    cost = [[np.sum(_projected_residual(grid, wave, start, step_time, f0, q, step_volts)[0] ** 2) for q in qualities]
            for f0 in frequencies]
    row, column = np.unravel_index(np.argmin(cost), (len(frequencies), len(qualities)))

    # the delay is searched in radians of the first f0, so all three are of order one
    scale = 1 / (2 * math.pi * frequencies[row])

    def residual_at(parameters):
        f0, q = np.exp(parameters[:2])
        return _projected_residual(grid, wave, start, step_time + parameters[2] * scale, f0, q, step_volts)[0]

    # Gauss-Newton, with the Jacobian by central differences
    guess = np.array([math.log(frequencies[row]), math.log(qualities[column]), 0.0])
    delta = 1e-6
    for _ in range(100):
        residual = residual_at(guess)
        jacobian = np.empty((points, 3))
        for index in range(3):
            offset = np.zeros(3)
            offset[index] = delta
            jacobian[:, index] = (residual_at(guess + offset) - residual_at(guess - offset)) / (2 * delta)
        change = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        # halve a step that makes the fit worse
        for _ in range(30):
            if np.sum(residual_at(guess + change) ** 2) <= np.sum(residual ** 2):
                break
            change /= 2
        guess = guess + change
        if np.max(np.abs(change)) < 1e-9:
            break
    else:
        raise MeasureError("the biquad fit does not converge")

    f0, q = np.exp(guess[:2])
    delay = guess[2] * scale
    if not (lowest < f0 < highest and qualities[0] / 2 < q < qualities[-1] * 2 and abs(delay) * f0 < 0.1):
        raise MeasureError(f"no biquad fits the step (f0 {f0:.4g} Hz, Q {q:.4g}, delay {delay:.3g} s)")
    if not start <= step_time + delay:
        raise MeasureError("the fitted step comes before the window")
    residual, coefficients = _projected_residual(grid, wave, start, step_time + delay, f0, q, step_volts)
    final, gain = coefficients[:2]
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not abs(gain * step_volts) > 10 * rms + 1e-9:
        raise MeasureError(f"the output barely moves with the step ({gain * step_volts * 1e3:.3g} mV, rms residual {rms * 1e3:.3g} mV)")
    return float(f0), float(q), float(gain), float(final), float(delay), rms


def negative_noise_pct(integrated):
    """Share of the integrated output noise power that negative noise generators take off, in percent.

    integrated holds ngspice's noise2 plot in V^2 (set sqrnoise), by name: onoise_total,
    and for each device a total and one entry a generator, for example
    onoise_total.m.x1.msky130_fd_pr__nfet_g5v0d10v5 and its .id and .1overf, or
    onoise_total_r1 and onoise_total_r1_thermal. The figure sums the magnitudes of the
    generators (one noise source of one device each) that come out negative and divides
    by onoise_total. Device totals are left out, since each adds its own generators.
    """
    if "onoise_total" not in integrated:
        raise MeasureError("no onoise_total among the integrated noise figures")
    values = {name: value for name, value in integrated.items() if name.startswith(("onoise_total.", "onoise_total_"))}
    if not values:
        raise MeasureError("no device contributions among the integrated noise figures (pts_per_summary unset?)")
    if not all(math.isfinite(value) for value in values.values()) or not math.isfinite(integrated["onoise_total"]):
        raise MeasureError("an integrated noise figure is not a number")

    # a name that continues as another name is a device total
    parents = set()
    for name in values:
        for index, character in enumerate(name):
            if character in "._" and index > len("onoise_total"):
                parents.add(name[:index])
    generators = [value for name, value in values.items() if name not in parents]

    total = integrated["onoise_total"]
    if total <= 0:
        raise MeasureError(f"integrated output noise of {total} V^2")
    if not math.isclose(math.fsum(generators), total, rel_tol=1e-6):
        raise MeasureError(f"the generators add to {math.fsum(generators)} V^2, not to onoise_total = {total} V^2")
    return 100 * -math.fsum(value for value in generators if value < 0) / total

import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def biquad(frequency, f0, q):
    """Inverting unity-gain second-order low-pass, as the MFB filter is."""
    s = 2j * np.pi * np.asarray(frequency) / (2 * np.pi * f0)
    return -1 / (s * s + s / q + 1)


def step_response(time, f0, q):
    zeta = 1 / (2 * q)
    omega = 2 * np.pi * f0
    damped = omega * math.sqrt(1 - zeta * zeta)
    envelope = np.exp(-zeta * omega * time)
    return 1 - envelope * (np.cos(damped * time) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(damped * time))


def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate([[0.0], np.cumsum(steps) * stop / steps.sum()])


# cutoff and attenuation

SWEEP = np.logspace(1, 6, 501)


@pytest.mark.parametrize("f0", [2000.0, 4000.0, 8000.0])
def test_cutoff_of_butterworth_is_f0(f0):
    assert measure.cutoff_hz(SWEEP, biquad(SWEEP, f0, 1 / math.sqrt(2))) == pytest.approx(f0, rel=2e-3)


def test_cutoff_of_peaking_section():
    # |H|^2 = 1 / ((1 - x^2)^2 + x^2 / Q^2) = 1/2 at x^2 = 1 - 1/(2Q^2) + sqrt((1 - 1/(2Q^2))^2 + 1)
    q = 2.0
    a = 1 - 1 / (2 * q * q)
    expected = 4000 * math.sqrt(a + math.sqrt(a * a + 1))
    assert measure.cutoff_hz(SWEEP, biquad(SWEEP, 4000, q)) == pytest.approx(expected, rel=2e-3)


def test_attenuation_at_40k():
    # second-order Butterworth: 10 log10(1 + (f/f0)^4)
    expected = 10 * math.log10(1 + 10.0**4)
    assert measure.attenuation_db(SWEEP, biquad(SWEEP, 4000, 1 / math.sqrt(2)), 40e3) == pytest.approx(expected, abs=0.05)


def test_cutoff_never_crossed():
    with pytest.raises(MeasureError):
        measure.cutoff_hz(SWEEP[:100], biquad(SWEEP[:100], 4000, 0.707))


def test_attenuation_outside_sweep():
    with pytest.raises(MeasureError):
        measure.attenuation_db(SWEEP[:300], biquad(SWEEP[:300], 4000, 0.707), 40e3)


# THD

def tone(time, second, third):
    phase = 2 * np.pi * 1000 * time
    return 1.65 + 0.4 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.1))


@pytest.mark.parametrize("second, third", [(0.01, 0.005), (0.005, 0.01), (0.02, 0.0)])
def test_thd_of_known_tone(second, third):
    time = uneven_time(6e-3, 60000)
    expected = -20 * math.log10(math.hypot(second, third))
    assert measure.thd_db(time, tone(time, second, third), 1000, 4) == pytest.approx(expected, abs=0.1)


def test_thd_ignores_the_start():
    time = uneven_time(6e-3, 60000)
    signal = tone(time, 0.001, 0.0)
    signal[time < 1e-3] += 0.3
    assert measure.thd_db(time, signal, 1000, 4) == pytest.approx(60, abs=0.2)


def test_thd_record_too_short():
    time = uneven_time(2e-3, 20000)
    with pytest.raises(MeasureError):
        measure.thd_db(time, tone(time, 0.01, 0), 1000, 4)


# settling and gain

def test_settling_of_butterworth():
    # a 4.0 kHz Butterworth enters a 2% band of its excursion for good after 237.2 us
    time = uneven_time(700e-6, 70000)
    start = 20e-6
    response = np.where(time < start, 1.65, 1.65 + 0.25 * step_response(np.clip(time - start, 0, None), 4000, 1 / math.sqrt(2)))
    assert measure.settling_time(time, response, start, 1.90, 5e-3) * 1e6 == pytest.approx(237.2, abs=0.3)


def test_settling_downward_and_twice_as_fast():
    time = uneven_time(700e-6, 70000)
    response = 1.65 - 0.25 * step_response(time, 8000, 1 / math.sqrt(2))
    assert measure.settling_time(time, response, 0.0, 1.40, 5e-3) * 1e6 == pytest.approx(118.6, abs=0.3)


def test_settling_not_reached():
    time = uneven_time(100e-6, 10000)
    with pytest.raises(MeasureError):
        measure.settling_time(time, 1.65 + 0.25 * step_response(time, 4000, 0.707), 0.0, 1.90, 5e-3)


def test_gain_sign_and_size():
    assert measure.gain(1.40, 1.90, 1.90, 1.40) == pytest.approx(-1.0)
    assert measure.gain(1.90, 1.40, 1.40, 1.90) == pytest.approx(-1.0)
    assert measure.gain(1.40, 1.90, 1.80, 1.55) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        measure.gain(1.40, 1.40, 1.90, 1.40)


def test_mean_and_value():
    time = np.linspace(0, 1, 101)
    assert measure.mean_between(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)
    assert measure.value_at(time, 2 * time, 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        measure.mean_between(time, time, 0.5, 1.5)


def test_largest_error():
    time = np.linspace(0, 10, 1001)
    signal = 1.0 + np.where(time < 5, 0.02, -0.03) * np.exp(-time)
    assert measure.largest_error(time, signal, 0.0, 10.0, 1.0) == pytest.approx(0.02, rel=1e-3)
    assert measure.largest_error(time, signal, 5.0, 10.0, 1.0) == pytest.approx(0.03 * math.exp(-5), rel=1e-2)
    with pytest.raises(MeasureError):
        measure.largest_error(time, signal, 5.0, 11.0, 1.0)


def test_first_rise():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 4), 1.8, 0.0) + np.where(time > 7, 1.8, 0.0)
    assert measure.first_rise(time, signal, 0.9) == pytest.approx(2.0, abs=0.02)
    assert measure.first_rise(time, signal, 0.9, after=5) == pytest.approx(7.0, abs=0.02)


# input files

def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1.0 0 2.0\n1e-6 1.1 1e-6 2.1\n")
    columns = measure.read_columns(path, ["out", "vin"])
    assert columns["scale"][1] == pytest.approx(1e-6)
    assert columns["vin"][1] == pytest.approx(2.1)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["out"])


@pytest.mark.parametrize("text", [
    "0 1.0 0 2.0\n1e-6 garbled 1e-6 2.1\n",
    "0 1.0 0\n1e-6 1.1 1e-6\n",
    "0 1.0 0 2.0\n",
    "0 1.0 0 nan\n1e-6 1.1 1e-6 2.1\n",
    "",
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["out", "vin"])


# biquad fit

def recorded_step(f0, q, gain, final, noise=1e-4, seed=5, delay=0.0):
    """An inverting biquad's response to a 50 mV input step at 150 us, on the simulator's uneven grid."""
    time = uneven_time(400e-6, 8000, seed)
    start = 150e-6 + delay
    after = np.clip(time - start, 0, None)
    out = final + gain * 0.05 * (1 - measure.biquad_step(after, f0, q))
    return time, out + np.random.default_rng(seed).normal(0, noise, len(time))


@pytest.mark.parametrize("f0, q", [(4000, 1 / math.sqrt(2)), (3000, 0.5), (5500, 1.2), (4000, 0.35), (2000, 0.9)])
def test_fit_recovers_biquad(f0, q):
    time, out = recorded_step(f0, q, 1.0, 1.60)
    fitted_f0, fitted_q, gain, final, delay, rms = measure.fit_biquad_step(time, out, 100e-6, 150e-6, 0.05)
    assert fitted_f0 == pytest.approx(f0, rel=5e-3)
    assert fitted_q == pytest.approx(q, rel=5e-3)
    assert gain == pytest.approx(1.0, rel=5e-3)
    assert final == pytest.approx(1.60, abs=2e-4)
    assert abs(delay) < 0.2e-6
    assert rms < 2e-4


@pytest.mark.parametrize("delay", [1e-6, 3e-6, 6e-6])
def test_fit_takes_the_lag_as_a_delay(delay):
    # a late step must not read as a lower f0
    time, out = recorded_step(4000, 1 / math.sqrt(2), 1.0, 1.60, delay=delay)
    f0, q, gain, _, fitted_delay, _ = measure.fit_biquad_step(time, out, 100e-6, 150e-6, 0.05)
    assert f0 == pytest.approx(4000, rel=5e-3)
    assert q == pytest.approx(1 / math.sqrt(2), rel=5e-3)
    assert fitted_delay == pytest.approx(delay, abs=0.2e-6)


def test_fit_gain_and_sign():
    # half the gain, and a response that rises with the input
    time, out = recorded_step(4000, 0.707, 0.5, 1.625)
    assert measure.fit_biquad_step(time, out, 100e-6, 150e-6, 0.05)[2] == pytest.approx(0.5, rel=5e-3)
    time, out = recorded_step(4000, 0.707, -1.0, 1.70)
    f0, q, gain, final, _, _ = measure.fit_biquad_step(time, out, 100e-6, 150e-6, 0.05)
    assert gain == pytest.approx(-1.0, rel=5e-3)
    assert final == pytest.approx(1.70, abs=2e-4)
    assert f0 == pytest.approx(4000, rel=5e-3)


def test_fit_ignores_the_record_before_the_window():
    time, out = recorded_step(4000, 0.707, 1.0, 1.60)
    out[time < 99e-6] += 0.2
    assert measure.fit_biquad_step(time, out, 100e-6, 150e-6, 0.05)[0] == pytest.approx(4000, rel=5e-3)


@pytest.mark.parametrize("f0, q", [(4000, 1 / math.sqrt(2)), (3000, 0.5), (5500, 1.2), (4000, 0.35)])
def test_fit_with_the_filter_still_settling(f0, q):
    # released from its clamps at 25 us: 70 mV off, moving, and far from settled at the step
    time, out = recorded_step(f0, q, 1.0, 1.60)
    released = np.clip(time - 25e-6, 0, None)
    first, second = measure.biquad_free(released, f0, q)
    out += np.where(time >= 25e-6, 0.07 * first - 0.03 * second, 0.0)
    fitted_f0, fitted_q, gain, final, _, _ = measure.fit_biquad_step(time, out, 60e-6, 150e-6, 0.05)
    assert fitted_f0 == pytest.approx(f0, rel=5e-3)
    assert fitted_q == pytest.approx(q, rel=5e-3)
    assert gain == pytest.approx(1.0, rel=5e-3)
    assert final == pytest.approx(1.60, abs=2e-4)


def test_free_response_solves_the_biquad():
    # y'' + (w0/Q) y' + w0^2 y = 0 for both, by differences on a fine grid
    time = np.linspace(0, 400e-6, 400001)
    spacing = time[1] - time[0]
    for f0, q in [(4000, 0.707), (4000, 0.5), (4000, 0.3)]:
        omega = 2 * math.pi * f0
        for wave in measure.biquad_free(time, f0, q):
            slope = np.gradient(wave, spacing)
            curvature = np.gradient(slope, spacing)
            left = curvature + omega / q * slope + omega ** 2 * wave
            assert np.max(np.abs(left[10:-10])) < 1e-5 * omega ** 2


def test_fit_step_response_shape():
    # 4.3% overshoot at Q = 1/sqrt(2), at t = pi / wd
    peak = math.pi / (2 * math.pi * 4000 * math.sqrt(0.5))
    assert measure.biquad_step(np.array([peak]), 4000, 1 / math.sqrt(2))[0] == pytest.approx(1.0432, abs=1e-4)
    # critical damping from either side
    time = np.linspace(0, 500e-6, 11)
    critical = 1 - np.exp(-2 * math.pi * 4000 * time) * (1 + 2 * math.pi * 4000 * time)
    for q in (0.5, 0.5 - 1e-9, 0.5 + 1e-9):
        assert measure.biquad_step(time, 4000, q) == pytest.approx(critical, abs=1e-7)


@pytest.mark.parametrize("change", ["flat", "short", "nan", "no step", "outside", "start after the step"])
def test_fit_bad_input(change):
    time, out = recorded_step(4000, 0.707, 1.0, 1.60)
    step_time, step_volts = 150e-6, 0.05
    if change == "flat":
        out = np.full_like(time, 1.65)
    elif change == "short":
        time, out = time[:1], out[:1]
    elif change == "nan":
        out[4000] = np.nan
    elif change == "no step":
        step_volts = 0.0
    elif change == "outside":
        step_time = 500e-6
    start = 200e-6 if change == "start after the step" else 100e-6
    with pytest.raises(MeasureError):
        measure.fit_biquad_step(time, out, start, step_time, step_volts)


def test_biquad_cutoff():
    assert measure.biquad_cutoff_hz(4000, 1 / math.sqrt(2)) == pytest.approx(4000, rel=1e-12)
    # a peaking section, against the swept response
    assert measure.biquad_cutoff_hz(4000, 2.0) == pytest.approx(measure.cutoff_hz(SWEEP, biquad(SWEEP, 4000, 2.0)), rel=2e-3)
    # two coincident real poles: |H|^2 = 1 / (1 + x^2)^2
    assert measure.biquad_cutoff_hz(4000, 0.5) == pytest.approx(4000 * math.sqrt(math.sqrt(2) - 1), rel=1e-12)
    for f0, q in [(0, 0.7), (4000, 0), (4000, -0.7), (math.nan, 0.7)]:
        with pytest.raises(MeasureError):
            measure.biquad_cutoff_hz(f0, q)


# negative noise

def noise_figures(switch_id, resistor=3e-9):
    nmos = "onoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5"
    pmos = "onoise_total.m.xdut.xp.msky130_fd_pr__pfet_g5v0d10v5"
    figures = {
        f"{nmos}.id": switch_id, f"{nmos}.1overf": 2e-10, nmos: switch_id + 2e-10,
        f"{pmos}.id": 1e-9, f"{pmos}.1overf": 0.0, pmos: 1e-9,
        "onoise_total_xdut.xbias.r1_thermal": resistor, "onoise_total_xdut.xbias.r1_1overf": 0.0,
        "onoise_total_xdut.xbias.r1": resistor,
        "inoise_total": 1.0,
    }
    figures["onoise_total"] = switch_id + 2e-10 + 1e-9 + resistor
    return figures


def test_negative_noise_share():
    # the switch's channel takes 0.1 nV^2 off 4.1 nV^2; its flicker term does not hide it
    assert measure.negative_noise_pct(noise_figures(-1e-10)) == pytest.approx(100 * 1e-10 / 4.1e-9)
    assert measure.negative_noise_pct(noise_figures(1e-10)) == 0.0


def test_negative_noise_adds_every_generator():
    figures = noise_figures(-1e-10, resistor=-5e-11)
    figures["onoise_total"] = -1e-10 + 2e-10 + 1e-9 - 5e-11
    assert measure.negative_noise_pct(figures) == pytest.approx(100 * 1.5e-10 / figures["onoise_total"])


@pytest.mark.parametrize("change", ["no total", "no devices", "nan", "sum", "negative total"])
def test_negative_noise_bad_input(change):
    figures = noise_figures(-1e-10)
    if change == "no total":
        del figures["onoise_total"]
    elif change == "no devices":
        figures = {"onoise_total": 1e-9, "inoise_total": 1.0}
    elif change == "nan":
        figures["onoise_total.m.xdut.xp.msky130_fd_pr__pfet_g5v0d10v5.id"] = math.nan
    elif change == "sum":
        figures["onoise_total"] *= 1.01
    elif change == "negative total":
        figures = {"onoise_total": -1e-10, "onoise_total_r1_thermal": -1e-10, "onoise_total_r1": -1e-10}
    with pytest.raises(MeasureError):
        measure.negative_noise_pct(figures)

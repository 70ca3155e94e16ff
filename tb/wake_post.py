"""Settling, gain, output excursion and the output error at the sequencer's edges, from the wake record.

The nominal record (tb/wake.sp) has two bursts and takes the gain between their settled
levels. A mismatch sample's record (tb/wake_mismatch.sp) has one burst and takes the gain
from a biquad fitted to an input step made after ready."""

import math

import measure

BAND = 5e-3
REST = 1.65
BURSTS = (
    # en rise, window for the settled level, end of the burst (s); the first ends half a
    # microsecond before en falls and the clamps take out back to rest
    {"start": 10e-6, "final": (280e-6, 305e-6), "end": 309.5e-6},
    {"start": 350e-6, "final": (620e-6, 645e-6), "end": 650e-6},
)

# The edge record: each burst lasts 450 us, so its settled level is taken over the last
# 20 us, once even a residue that decays at the normal speed has gone.
EDGE_BURSTS = (
    {"start": 10e-6, "final": (440e-6, 459.5e-6), "end": 459.5e-6},
    {"start": 500e-6, "final": (930e-6, 950e-6), "end": 950e-6},
)

# The mismatch record: en rises at 2 us and stays high, the settled level is taken just
# before the gain step at 282 us, and the fit of that step starts 20 us before it.
# The gain is the distance from that level to the level the fit settles at, over the input
# step. The fit's own gain factor is not used: with 130 us of record after the step it
# trades against the free response, and on the step bench's record it read 2% low where the
# settled level read within 0.6% (design note CI time).
ONE_BURST = {"start": 2e-6, "final": (262e-6, 281e-6), "end": 281.5e-6}
GAIN_STEP = 282e-6
GAIN_FIT_FROM = 262e-6
GAIN_STEP_AFTER = (402e-6, 412e-6)


def first_fall(time, signal, threshold, after):
    return measure.first_rise(time, -signal, -threshold, after=after)


def burst_figures(columns, burst, logic_high):
    time, out = columns["scale"], columns["out"]
    start, final_window = burst["start"], burst["final"]
    end = burst["end"]
    final = measure.mean_between(time, out, *final_window)
    try:
        settle = measure.settling_time(time[time <= final_window[1]], out[time <= final_window[1]], start, final, BAND)
    except measure.MeasureError:
        settle = math.inf
    boost_rise = measure.first_rise(time, columns["boost"], logic_high / 2, after=start)
    run_rise = measure.first_rise(time, columns["run"], logic_high / 2, after=start)
    boost_end = first_fall(time, columns["boost"], logic_high / 2, after=boost_rise)
    ready = measure.first_rise(time, columns["ready"], logic_high / 2, after=start)
    return {
        "settle_us": settle * 1e6,
        "ready_us": (ready - start) * 1e6,
        "join_us": (run_rise - boost_rise) * 1e6,
        "boost_end_us": (boost_end - start) * 1e6,
        "error_boost_end_mv": abs(measure.value_at(time, out, boost_end) - final) * 1e3,
        "error_ready_mv": abs(measure.value_at(time, out, ready) - final) * 1e3,
        "error_after_ready_mv": measure.largest_error(time, out, ready, end, final) * 1e3,
        "excursion_v": measure.largest_error(time, out, run_rise, end, REST),
    }


def worst(bursts):
    """The worse of the bursts for each figure: every figure here is worse when larger."""
    return {name: max(burst[name] for burst in bursts) for name in bursts[0]}


def figures(columns, logic_high, bursts=BURSTS):
    """Worst figures over the two bursts, and the DC gain between their settled levels."""
    result = worst([burst_figures(columns, burst, logic_high) for burst in bursts])
    time = columns["scale"]
    first, second = (burst["final"] for burst in bursts)
    gain = measure.gain(
        measure.mean_between(time, columns["vin"], *first),
        measure.mean_between(time, columns["vin"], *second),
        measure.mean_between(time, columns["out"], *first),
        measure.mean_between(time, columns["out"], *second),
    )
    result["gain"] = abs(gain)
    result["inverting"] = 1.0 if gain < 0 else 0.0
    return result


def one_burst_figures(columns, logic_high):
    """Figures of the one burst, and the DC gain from a biquad fitted to the gain step."""
    result = burst_figures(columns, ONE_BURST, logic_high)
    time = columns["scale"]
    vin_before = measure.mean_between(time, columns["vin"], *ONE_BURST["final"])
    vin_after = measure.mean_between(time, columns["vin"], *GAIN_STEP_AFTER)
    before = measure.mean_between(time, columns["out"], *ONE_BURST["final"])
    f0, q, factor, final, delay, rms = measure.fit_biquad_step(time, columns["out"], GAIN_FIT_FROM, GAIN_STEP, vin_after - vin_before)
    gain = measure.gain(vin_before, vin_after, before, final)
    result["gain"] = abs(gain)
    result["inverting"] = 1.0 if gain < 0 else 0.0
    result["gain_fit_f0_hz"] = f0
    result["gain_fit_q"] = q
    result["gain_fit_rms_uv"] = rms * 1e6
    return result

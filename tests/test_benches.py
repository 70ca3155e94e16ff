import math

import numpy as np
import pytest

import measure
import trim
import trim_table
import wake
import wake_post
import window_table


def butterworth_step(time, f0):
    zeta = 1 / math.sqrt(2)
    omega = 2 * math.pi * f0
    damped = omega * math.sqrt(1 - zeta * zeta)
    time = np.clip(time, 0, None)
    return 1 - np.exp(-zeta * omega * time) * (np.cos(damped * time) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(damped * time))


def wake_record(first_f0, second_f0):
    """Two bursts, each a Butterworth step response from rest at 1.65 V, one each way."""
    time = np.linspace(0, 650e-6, 65001)
    out = np.full_like(time, 1.65)
    vin = np.full_like(time, 1.90)
    first = (time >= 10e-6) & (time < 310e-6)
    out[first] = 1.65 + 0.25 * butterworth_step(time[first] - 10e-6, first_f0)
    vin[time >= 10e-6] = 1.40
    second = time >= 350e-6
    out[second] = 1.65 - 0.25 * butterworth_step(time[second] - 350e-6, second_f0)
    vin[second] = 1.90
    boost = np.where(((time > 30e-6) & (time < 170e-6)) | ((time > 370e-6) & (time < 510e-6)), 1.8, 0.0)
    run = np.where(((time > 45e-6) & (time < 310e-6)) | (time > 385e-6), 1.8, 0.0)
    ready = np.where(((time > 210e-6) & (time < 310e-6)) | (time > 550e-6), 1.8, 0.0)
    return {"scale": time, "out": out, "vin": vin, "boost": boost, "run": run, "ready": ready}


def test_wake_settling_takes_the_slower_burst():
    # the slower burst must decide, whichever of the two it is
    # A Butterworth enters a 2% band for good after 237.2 us at 4 kHz, scaling as 1/f0. The
    # settled level comes from a window 270 us after the step, about 0.2 mV short at 6 kHz.
    slow_first = wake_post.figures(wake_record(6000, 8000), 1.8)
    slow_second = wake_post.figures(wake_record(8000, 6000), 1.8)
    assert slow_first["settle_us"] == pytest.approx(237.2 * 4 / 6, abs=1.5)
    assert slow_second["settle_us"] == pytest.approx(237.2 * 4 / 6, abs=1.5)


def test_wake_gain_and_edges():
    result = wake_post.figures(wake_record(8000, 8000), 1.8)
    assert result["settle_us"] == pytest.approx(118.6, abs=0.5)
    assert result["gain"] == pytest.approx(1.0, abs=2e-3)
    assert result["inverting"] == 1.0
    assert result["ready_us"] == pytest.approx(200.0, abs=0.1)
    assert result["boost_end_us"] == pytest.approx(160.0, abs=0.1)
    at_boost_end, at_ready = abs(0.25 * butterworth_step(np.array([160e-6, 200e-6]), 8000) - 0.25) * 1e3
    assert result["error_boost_end_mv"] == pytest.approx(at_boost_end, abs=0.02)
    assert result["error_ready_mv"] == pytest.approx(at_ready, abs=0.02)
    assert result["error_after_ready_mv"] == pytest.approx(at_ready, abs=0.02)


def test_wake_join_and_excursion():
    # a Butterworth step overshoots by 4.3%, so the largest distance from rest is 0.25 V and its
    # overshoot; a kick below it after run rises must be seen, one before run not
    record = wake_record(8000, 8000)
    overshoot = 0.25 * (np.max(butterworth_step(np.linspace(0, 300e-6, 30001), 8000)) - 1)
    result = wake_post.figures(record, 1.8)
    assert result["join_us"] == pytest.approx(15.0, abs=0.1)
    assert result["excursion_v"] == pytest.approx(0.25 + overshoot, abs=1e-4)
    early = (record["scale"] > 35e-6) & (record["scale"] < 40e-6)
    record["out"][early] = 0.9
    assert wake_post.figures(record, 1.8)["excursion_v"] == pytest.approx(0.25 + overshoot, abs=1e-4)
    late = (record["scale"] > 400e-6) & (record["scale"] < 410e-6)
    record["out"][late] = 0.9
    assert wake_post.figures(record, 1.8)["excursion_v"] == pytest.approx(0.75, abs=1e-4)


def test_wake_gain_between_bursts():
    # an output that settles 10 mV short in the second burst reads as 2% low, whichever sign
    record = wake_record(8000, 8000)
    second = record["scale"] >= 350e-6
    for shift, expected in ((0.01, 0.98), (-0.01, 1.02)):
        shifted = dict(record, out=record["out"] + np.where(second, shift, 0.0))
        assert wake_post.figures(shifted, 1.8)["gain"] == pytest.approx(expected, abs=2e-3)


def test_worst_in_both_orders():
    low = {"settle_us": 120.0, "error_ready_mv": 3.0}
    high = {"settle_us": 140.0, "error_ready_mv": 1.0}
    assert wake_post.worst([low, high]) == {"settle_us": 140.0, "error_ready_mv": 3.0}
    assert wake_post.worst([high, low]) == {"settle_us": 140.0, "error_ready_mv": 3.0}


def test_wake_never_settles():
    record = wake_record(8000, 8000)
    late = record["scale"] > 600e-6
    record["out"][late] += 0.02 * np.sin(2 * np.pi * 40e3 * (record["scale"][late] - 600e-6))
    result = wake_post.figures(record, 1.8)
    assert math.isinf(result["settle_us"])
    assert result["gain"] == pytest.approx(1.0, abs=2e-3)


def test_wake_never_ready():
    record = wake_record(4000, 4000)
    record["ready"] = np.zeros_like(record["ready"])
    with pytest.raises(measure.MeasureError):
        wake_post.figures(record, 1.8)


def test_trim_table_spacing():
    # fc follows sqrt(16 + code): the table covers 0.73x to 1.35x with steps under 4.9%
    codes = trim_table.read()
    ratios = [math.sqrt((16 + code) / (16 + codes[trim_table.MIDDLE])) for code in codes]
    assert ratios[0] <= 0.73 and ratios[-1] >= 1.35
    assert max(b / a for a, b in zip(ratios, ratios[1:])) < 1.049
    assert trim_table.bits(23) == [1, 1, 1, 0, 1, 0]


@pytest.mark.parametrize("text", ["04\n" * 15, "04\n" * 15 + "zz\n", "04\n" * 15 + "40\n", ""])
def test_trim_table_garbled(tmp_path, text):
    path = tmp_path / "table.hex"
    path.write_text(text)
    with pytest.raises(trim_table.TableError):
        trim_table.read(path)


def test_trim_table_missing(tmp_path):
    with pytest.raises(trim_table.TableError):
        trim_table.read(tmp_path / "absent.hex")


def one_burst_record(gain, f0=4000):
    """The mismatch record: a step from rest at the rise of en, then the gain step after ready."""
    time = np.linspace(0, 412e-6, 41201)
    vin = np.where(time >= 2e-6, 1.40, 1.90)
    vin[time >= 282e-6] = 1.90
    out = 1.65 + 0.25 * gain * butterworth_step(time - 2e-6, f0)
    out -= 0.5 * gain * butterworth_step(time - 282e-6, f0)
    boost = np.where((time > 30e-6) & (time < 170e-6), 1.8, 0.0)
    run = np.where(time > 45e-6, 1.8, 0.0)
    ready = np.where(time > 215e-6, 1.8, 0.0)
    return {"scale": time, "out": out, "vin": vin, "boost": boost, "run": run, "ready": ready}


@pytest.mark.parametrize("gain", [0.97, 1.0, 1.025])
def test_one_burst_gain_from_the_fitted_step(gain):
    # At 6 kHz the first step has settled to 0.35 mV by the level before the gain step, so
    # the gain read from the fitted final level is the filter's own.
    result = wake_post.one_burst_figures(one_burst_record(gain, 6000), 1.8)
    assert result["gain"] == pytest.approx(gain, abs=1e-3)
    assert result["inverting"] == 1.0
    assert result["gain_fit_f0_hz"] == pytest.approx(6000, rel=1e-2)
    assert result["ready_us"] == pytest.approx(213.0, abs=0.1)


def test_one_burst_error_after_ready():
    # an error of 3 mV from ready to the gain step is read against the level before the step;
    # at 8 kHz the first step itself has settled to some 0.1 mV by ready
    record = one_burst_record(1.0, 8000)
    time = record["scale"]
    record["out"] = record["out"] + np.where((time > 230e-6) & (time < 240e-6), 3e-3, 0.0)
    assert wake_post.one_burst_figures(record, 1.8)["error_after_ready_mv"] == pytest.approx(3.0, abs=0.1)


def static_state(out_offset=0.0, gain=1.0):
    """What the region bench's operating points print: every core device at 0.3 V overdrive and
    0.8 V Vds - Vdsat, out an inverting gain about 1.65 V."""
    printed = {}
    for level in trim.RANGE_ENDS + trim.GAIN_LEVELS:
        values = {f"out_dc_{trim.level_name(level)}": 1.65 - gain * (level - 1.65) + out_offset}
        if level in trim.RANGE_ENDS:
            for device in trim.CORE_DEVICES:
                values.update({trim.device_vector(device, "vgs"): 1.0, trim.device_vector(device, "vth"): 0.7,
                               trim.device_vector(device, "vds"): 1.0, trim.device_vector(device, "vdsat"): 0.2})
        printed[level] = values
    return printed


def set_device(printed, level, device, quantity, value):
    printed[level][trim.device_vector(device, quantity)] = value


def test_region_known_state():
    figures, places = trim.region_figures(static_state(out_offset=-0.02, gain=1.03))
    assert figures["core_overdrive_min_v"] == pytest.approx(0.3)
    assert figures["core_saturation_min_v"] == pytest.approx(0.8)
    assert figures["static_gain"] == pytest.approx(1.03)
    assert figures["out_error_mv_high"] == pytest.approx(-20 - 0.03 * 400)
    assert figures["out_error_mv_low"] == pytest.approx(-20 + 0.03 * 400)
    assert trim.level_name(2.05) == "vin2050" and trim.level_name(1.4) == "vin1400"


@pytest.mark.parametrize("lower, higher", [(1.25, 2.05), (2.05, 1.25)])
def test_region_least_in_both_orders(lower, higher):
    # the lower of two unequal figures wins, and its device and level come with it
    printed = static_state()
    set_device(printed, lower, "xr2.xm4_1", "vth", 1.05)
    set_device(printed, higher, "xr1.xm3_1", "vth", 0.9)
    set_device(printed, lower, "xr2.xm4_8", "vdsat", 0.95)
    set_device(printed, higher, "xr1.xm3_8", "vdsat", 0.7)
    figures, places = trim.region_figures(printed)
    assert figures["core_overdrive_min_v"] == pytest.approx(-0.05)
    assert figures["core_saturation_min_v"] == pytest.approx(0.05)
    assert places == {"core_overdrive_min_v": ("xr2.xm4_1", lower), "core_saturation_min_v": ("xr2.xm4_8", lower)}


def test_region_inner_stack_devices():
    # only the source end counts for overdrive and only the drain end for saturation
    printed = static_state()
    set_device(printed, 1.25, "xr3.xm2_1", "vds", 0.05)
    set_device(printed, 2.05, "xr3.xm1_7", "vgs", 0.6)
    figures, places = trim.region_figures(printed)
    assert figures["core_saturation_min_v"] == pytest.approx(0.8)
    assert figures["core_overdrive_min_v"] == pytest.approx(0.3)
    set_device(printed, 2.05, "xr3.xm1_1", "vgs", 0.6)
    figures, places = trim.region_figures(printed)
    assert figures["core_overdrive_min_v"] == pytest.approx(-0.1)
    assert places["core_overdrive_min_v"] == ("xr3.xm1_1", 2.05)


@pytest.mark.parametrize("garble", ["missing device", "missing output", "not a number", "missing level"])
def test_region_garbled(garble):
    printed = static_state()
    if garble == "missing device":
        del printed[2.05][trim.device_vector("xr3.xm3_8", "vdsat")]
    elif garble == "missing output":
        del printed[1.40]["out_dc_vin1400"]
    elif garble == "not a number":
        set_device(printed, 1.25, "xr1.xm2_5", "vgs", math.nan)
    else:
        del printed[1.90]
    with pytest.raises(measure.MeasureError):
        trim.region_figures(printed)


CLEAN_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
out_dc_vin1250 = 2.054
out_dc_vin2050 = 1.255
"""


def test_operating_points_converged():
    trim.check_operating_points(CLEAN_LOG, ["vin1250", "vin2050"])


@pytest.mark.parametrize("log", [
    CLEAN_LOG.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed\nWarning: source stepping failed\n"
                      "Note: Transient op started\nNote: Transient op finished successfully"),
    CLEAN_LOG + "Error: no such vector v(out)\n",
    CLEAN_LOG.replace("out_dc_vin2050 = 1.255\n", ""),
    CLEAN_LOG.replace("1.255", ""),
    ""])
def test_operating_points_failed(log):
    with pytest.raises(measure.MeasureError):
        trim.check_operating_points(log, ["vin1250", "vin2050"])


def window_crossing(root, trim_output, region_output):
    crossing = root / "ff_hot" / "3.6" / "-40"
    for bench, text in (("trim", trim_output), ("region", region_output)):
        if text is not None:
            folder = crossing / "run" / "spec" / bench / "ff_hot_temp_-40.0_vdd_3.6_vddl_1.98"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text)
    (crossing / "status").write_text("1\n")
    return crossing


REGION_OUTPUT = "trim = 1\ncore_overdrive_min_v = -0.798442\ncore_saturation_min_v = 0.838667\nstatic_gain = 1.0317\n"


def test_window_table_row(tmp_path):
    crossing = window_crossing(tmp_path, "search at 27 C, 3.3 V: trim 7 5197.0 Hz\ncutoff_hz = 4475.2\n", REGION_OUTPUT)
    names, values, problems = window_table.row(crossing)
    assert names == ["ff_hot", "3.6", "-40", "1"]
    assert values == [4475.2, -0.798442, 0.838667, 1.0317]
    assert problems == []
    assert window_table.main([str(crossing)]) == 0


@pytest.mark.parametrize("trim_output, region_output", [
    ("cutoff_hz = 4475.2\n", None),
    ("cutoff_hz = nan\n", REGION_OUTPUT),
    ("cutoff_hz = 44x5\n", REGION_OUTPUT),
    ("cutoff_hz = 4475.2\ncutoff_hz = 4475.2\n", REGION_OUTPUT),
    ("", REGION_OUTPUT),
    ("cutoff_hz = 4475.2\n", REGION_OUTPUT.replace("static_gain", "static gain"))])
def test_window_table_missing_or_garbled(tmp_path, trim_output, region_output):
    crossing = window_crossing(tmp_path, trim_output, region_output)
    assert window_table.row(crossing)[2]
    assert window_table.main([str(crossing)]) == 1


def test_window_table_no_crossing(tmp_path):
    assert window_table.main([str(tmp_path / "tt" / "3.0" / "27")]) == 1
    assert window_table.main([]) == 1


def test_wake_edge_deck():
    # the edge run keeps the nominal deck and moves only its input
    nominal = wake.wake_deck("header.spice", "cells.spice", 7)
    edge = wake.wake_deck("header.spice", "cells.spice", 7, edge=True)
    for line in wake.EDGE_LINES.values():
        assert line in edge.splitlines() and line not in nominal.splitlines()
    moved = tuple(start + " " for start in wake.EDGE_LINES)
    assert [line for line in nominal.splitlines()[1:] if not line.startswith(moved)] == \
        [line for line in edge.splitlines()[1:] if not line.startswith(moved)]


def test_wake_edge_deck_without_input(tmp_path, monkeypatch):
    deck = tmp_path / "tb" / "wake.sp"
    deck.parent.mkdir()
    text = (wake.ROOT / "tb" / "wake.sp").read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith("tran ")) + "\n")
    monkeypatch.setattr(wake, "ROOT", tmp_path)
    with pytest.raises(measure.MeasureError):
        wake.wake_deck("header.spice", "cells.spice", 7, edge=True)


def test_wake_edge_bursts():
    # 450 us bursts to the range ends: a 4 kHz Butterworth enters a 5 mV band of its 0.4 V
    # excursion (1.25%) for good after some 214 us, which the late settled level sees in full
    time = np.linspace(0, 950e-6, 95001)
    out = np.full_like(time, 1.65)
    vin = np.full_like(time, 1.55)
    first = (time >= 10e-6) & (time < 460e-6)
    out[first] = 1.65 - 0.4 * butterworth_step(time[first] - 10e-6, 4000)
    vin[time >= 10e-6] = 2.05
    second = time >= 500e-6
    out[second] = 1.65 + 0.4 * butterworth_step(time[second] - 500e-6, 4000)
    vin[time >= 470e-6] = 1.75
    vin[second] = 1.25
    boost = np.where(((time > 30e-6) & (time < 170e-6)) | ((time > 520e-6) & (time < 660e-6)), 1.8, 0.0)
    run = np.where(((time > 45e-6) & (time < 460e-6)) | (time > 535e-6), 1.8, 0.0)
    ready = np.where(((time > 250e-6) & (time < 460e-6)) | (time > 740e-6), 1.8, 0.0)
    record = {"scale": time, "out": out, "vin": vin, "boost": boost, "run": run, "ready": ready}
    result = wake_post.figures(record, 1.8, wake_post.EDGE_BURSTS)
    expected = min(t for t in np.arange(1, 440) * 1e-6 if np.all(np.abs(0.4 * butterworth_step(np.arange(t, 440e-6, 1e-7), 4000) - 0.4) <= 5e-3))
    assert result["settle_us"] == pytest.approx(expected * 1e6, abs=1.5)
    assert result["gain"] == pytest.approx(1.0, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        wake_post.figures({name: values[time < 900e-6] for name, values in record.items()}, 1.8, wake_post.EDGE_BURSTS)


EDGE_OUTPUT = ("search at 27 C, 3.3 V: trim 7 5200.3 Hz, trim 3 4436.4 Hz, trim 1 4079.2 Hz\ntrim = 1\ncode = 6\n"
               "settle_us = 255.415\nready_us = 244.254\nerror_boost_end_mv = 17.0626\nerror_ready_mv = 5.26646\n"
               "error_after_ready_mv = 5.28513\n")


def edge_crossing(root, text):
    crossing = root / "ff_hot" / "3.0" / "105"
    folder = crossing / "run" / "spec" / "wake_edge" / "ff_hot_temp_105.0_vdd_3.0_vddl_1.62"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (crossing / "status").write_text("1\n")
    return crossing


def test_edge_table_row(tmp_path, capsys):
    crossing = edge_crossing(tmp_path, EDGE_OUTPUT)
    names, values, problems = window_table.row(crossing, window_table.EDGE_COLUMNS)
    assert names == ["ff_hot", "3.0", "105", "1"]
    assert values == [6, 255.415, 244.254, 17.0626, 5.26646, 5.28513]
    assert problems == []
    assert window_table.main(["--edge", str(crossing)]) == 0
    assert "| ff_hot | 3.0 | 105 | 1 | 6 | 255.4 |" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    EDGE_OUTPUT.replace("settle_us = 255.415", "settle_us: not measured, the output is still outside the band"),
    EDGE_OUTPUT.replace("code = 6\n", ""),
    EDGE_OUTPUT + "error_after_ready_mv = 5.28513\n"])
def test_edge_table_missing_or_garbled(tmp_path, text):
    crossing = edge_crossing(tmp_path, text)
    assert window_table.row(crossing, window_table.EDGE_COLUMNS)[2]
    assert window_table.main(["--edge", str(crossing)]) == 1
    assert window_table.main(["--edge"]) == 1

import math
from pathlib import Path

import numpy as np
import pytest

import measure
import step
import trim

CASES = Path(__file__).resolve().parent / "cases"


def exhaustive_tt():
    rows = [line.split() for line in (CASES / "trim_search_tt.txt").read_text().splitlines() if not line.startswith("#")]
    return [float(value) for _, value in rows]


def counted(cutoffs):
    runs = []

    def cutoff_of(entry):
        runs.append(entry)
        return cutoffs[entry]
    return cutoff_of, runs


# trim search

def test_bisection_matches_exhaustive_search_at_tt():
    cutoffs = exhaustive_tt()
    cutoff_of, runs = counted(cutoffs)
    entry, found, tried = trim.nearest_entry(cutoff_of, 16)
    assert entry == 7 and found == pytest.approx(4067.7)
    assert entry == min(range(16), key=lambda index: abs(cutoffs[index] / 4000 - 1))
    assert len(runs) <= 5 and len(set(runs)) == len(runs)
    assert [value for _, value in tried] == [cutoffs[index] for index in runs]


@pytest.mark.parametrize("target", [3100, 3500, 3980, 4150, 4600, 5000, 5300])
def test_bisection_against_every_target(target):
    cutoffs = exhaustive_tt()
    cutoff_of, runs = counted(cutoffs)
    entry = trim.nearest_entry(cutoff_of, 16, target)[0]
    assert entry == min(range(16), key=lambda index: abs(cutoffs[index] / target - 1))
    assert len(runs) <= 5


@pytest.mark.parametrize("target, expected", [(2000, 0), (3074.3, 0), (6000, 15), (5323.0, 15)])
def test_bisection_at_the_edges(target, expected):
    cutoff_of, runs = counted(exhaustive_tt())
    assert trim.nearest_entry(cutoff_of, 16, target)[0] == expected
    assert expected in runs


def test_bisection_tie_takes_the_lower_entry():
    # entries 7 and 8 lie exactly 3.125% either side of 4000 Hz
    cutoffs = [2125.0 + 250 * index for index in range(16)]
    cutoff_of, _ = counted(cutoffs)
    assert trim.nearest_entry(cutoff_of, 16)[:2] == (7, 3875.0)


@pytest.mark.parametrize("low, high, expected", [(3875.0, 4100.0, 8), (3900.0, 4125.0, 7)])
def test_bisection_takes_the_nearer_side(low, high, expected):
    cutoffs = [2125.0 + 250 * index for index in range(16)]
    cutoffs[7], cutoffs[8] = low, high
    cutoff_of, _ = counted(cutoffs)
    assert trim.nearest_entry(cutoff_of, 16)[0] == expected


def test_bisection_exact_hit():
    cutoffs = [3000 + 100 * index for index in range(16)]
    cutoff_of, _ = counted(cutoffs)
    assert trim.nearest_entry(cutoff_of, 16, 4000) == (10, 4000, [(7, 3700), (11, 4100), (9, 3900), (10, 4000)])


def test_bisection_refuses_a_falling_table():
    cutoffs = exhaustive_tt()[::-1]
    cutoff_of, _ = counted(cutoffs)
    with pytest.raises(measure.MeasureError):
        trim.nearest_entry(cutoff_of, 16)


def test_bisection_stops_when_a_sweep_fails():
    def cutoff_of(entry):
        if entry == 3:
            raise measure.MeasureError("ngspice failed")
        return exhaustive_tt()[entry] + 1000
    with pytest.raises(measure.MeasureError):
        trim.nearest_entry(cutoff_of, 16)


def test_read_printed(tmp_path):
    path = tmp_path / "total.txt"
    path.write_text("inoise_total = 6.6e-11\nonoise_total = 1.6e-11\n"
                    "onoise_total.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.id = -2.59e-13\n\n")
    values = trim.read_printed(path)
    assert values["onoise_total"] == pytest.approx(1.6e-11)
    assert values["onoise_total.m.xsw.msky130_fd_pr__nfet_g5v0d10v5.id"] == pytest.approx(-2.59e-13)
    path.write_text("onoise_total = garbled\n")
    with pytest.raises(measure.MeasureError):
        trim.read_printed(path)
    with pytest.raises(measure.MeasureError):
        trim.read_printed(tmp_path / "absent.txt")


# step bench figures

def step_record(stage_dip=0.0, drain_dip=(0.0,) * 6, f0=4000, q=1 / math.sqrt(2)):
    time = np.linspace(0, step.STOP, 40001)
    after = np.clip(time - step.STEP_TIME, 0, None)
    stepped = time >= step.STEP_TIME
    record = {"scale": time}
    record["vin"] = np.where(stepped, 1.65 + step.STEP_VOLTS, 1.65)
    record["out"] = np.where(stepped, 1.60 + step.STEP_VOLTS * (1 - measure.biquad_step(after, f0, q)), 1.65)
    # the release of the clamps throws the output off, and it is still settling at the step
    released = np.clip(time - step.RUN_RISE, 0, None)
    record["out"] += np.where(time >= step.RUN_RISE, 0.07 * measure.biquad_free(released, f0, q)[0], 0.0)
    record["vf"] = np.full_like(time, 2.9)
    # margins start large at power-up, which must not count, and dip once after SETTLED
    early = time < step.SETTLED / 2
    dip = np.exp(-(((time - 300e-6) / 5e-6) ** 2))
    record["stage_vds"] = np.where(early, -0.01, -0.5 + stage_dip * dip)
    record["stage_vdsat"] = np.full_like(time, -0.2)
    for index in range(6):
        record[f"drain{index}_vds"] = np.where(early, 0.0, 0.4 - drain_dip[index] * dip)
        record[f"drain{index}_vdsat"] = np.full_like(time, 0.2)
    return record


def test_step_figures():
    result = step.figures(step_record(), 4000.0)
    assert result["step_f0_hz"] == pytest.approx(4000, rel=1e-3)
    assert result["step_q"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert result["step_cutoff_hz"] == pytest.approx(4000, rel=1e-3)
    assert result["step_gain"] == pytest.approx(1.0, rel=1e-3)
    assert result["step_agreement_pct"] < 0.1
    assert abs(result["step_delay_us"]) < 0.1
    assert result["vfgen_margin_mv"] == pytest.approx(300, abs=0.01)
    assert result["fres_drain_margin_mv"] == pytest.approx(200, abs=0.01)


def test_step_agreement_is_a_magnitude():
    low = step.figures(step_record(), 4200.0)["step_agreement_pct"]
    high = step.figures(step_record(), 3800.0)["step_agreement_pct"]
    assert low == pytest.approx(100 * 200 / 4200, rel=1e-3)
    assert high == pytest.approx(100 * 200 / 3800, rel=1e-3)


def test_step_margins_take_the_least_in_either_order():
    assert step.figures(step_record(stage_dip=0.25), 4000.0)["vfgen_margin_mv"] == pytest.approx(50, abs=0.5)
    for dips in [(0.0, 0.05, 0.0, 0.0, 0.17, 0.0), (0.0, 0.17, 0.0, 0.0, 0.05, 0.0),
                 (0.17, 0, 0, 0, 0, 0.05), (0.05, 0, 0, 0, 0, 0.17)]:
        assert step.figures(step_record(drain_dip=dips), 4000.0)["fres_drain_margin_mv"] == pytest.approx(30, abs=0.5)


def test_step_without_an_input_step():
    record = step_record()
    record["vin"] = np.full_like(record["scale"], 1.65)
    with pytest.raises(measure.MeasureError):
        step.figures(record, 4000.0)


def test_step_deck_keeps_the_sequence():
    text = step.step_deck(Path("header.spice"), Path("cells.spice"), 7, 20)
    assert "vclk clk 0 pulse(0 {vddl} 0.25u 2n 2n 498n 1u)" in text
    assert "ven en 0 pwl(0 0 2e-06 0 2.002e-06 {vddl})" in text
    assert "vrun run_l 0 pwl(0 0 4.2e-05 0 4.2002e-05 {vddl})" in text
    assert "vsig sig 0 pwl(0 1.65 0.00016 1.65 0.000160002 1.7)" in text
    assert "tran 0.1u 400u 0 0.25u" in text
    # code 20 is 010100 from dac0
    assert "vdac2 dac_l2 0 {vddl}" in text and "vdac4 dac_l4 0 {vddl}" in text and "vdac0 dac_l0 0 0" in text

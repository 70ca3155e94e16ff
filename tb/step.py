"""Cutoff from a biquad fitted to the step response of the whole analog top, clock running."""

import os
import sys
from pathlib import Path

import numpy as np

import measure
import trim
import trim_table

ROOT = Path(__file__).resolve().parents[1]

# Sequence (s). run rises 40 us after en, where the sequencer releases the clamps after
# JOIN, and boost is high through JOIN only, so the filter runs in normal mode from the
# release. JOIN is where the VF generator centres the window, as in the sequencer's wake.
# A release 20 us after en comes while vf and the resistors' folds are still settling:
# out then jumps 70 mV at tt and needs some 400 us to settle.
EN_RISE = 2e-6
JOIN = 15e-6
RUN_RISE = 42e-6
STEP_TIME = 160e-6
STOP = 400e-6
STEP_VOLTS = 0.05

# The fit starts once the release has passed and carries the filter's free response
# from there, which takes up what is left of the release at the step.
FIT_FROM = 72e-6

# Margins are taken from here on, well after the pump and the vf precharge, which
# settle within about 20 us of en.
SETTLED = 100e-6

# Input level just before the step and at the end of the record (s)
BEFORE = (STEP_TIME - 20e-6, STEP_TIME)
AFTER = (STOP - 20e-6, STOP)

OUTPUT_STAGE = "@m.xdut.xvfgen.xout.msky130_fd_pr__pfet_g5v0d10v5"
DRAIN_DEVICES = [f"xr{resistor}.{device}" for resistor in (1, 2, 3) for device in ("xm1_8", "xm4_8")]

CIRCUIT = """
* supplies and references
vvdda vdda 0 {{vdd}}
vvddl vddl 0 {{vddl}}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100

* input through its source impedance, stepped once the clamps have let go
vsig sig 0 pwl(0 1.65 {step} 1.65 {step_end} {high})
rsig sig vin 1k
cout out 0 5p

* clock running, en, then boost for JOIN and run as the sequencer raises them, no BOOST
vclk clk 0 pulse(0 {{vddl}} 0.25u 2n 2n 498n 1u)
ven en 0 pwl(0 0 {en} 0 {en_end} {{vddl}})
vrun run_l 0 pwl(0 0 {run} 0 {run_end} {{vddl}})
vboost boost_l 0 pwl(0 0 {join} 0 {join_end} {{vddl}} {run} {{vddl}} {run_end} 0)
{dac_sources}
xdut vin vcm out en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l vdda vddl 0 kakri_analog

* KLU, the sparse solver for this size of matrix; set in the transient decks only, as it breaks .noise
.options klu
"""


def recorded():
    """Names in the wave file, and the ngspice vectors behind them."""
    vectors = {"out": "v(out)", "vin": "v(vin)", "vf": "v(xdut.vf)",
               "stage_vds": f"{OUTPUT_STAGE}[vds]", "stage_vdsat": f"{OUTPUT_STAGE}[vdsat]"}
    for index, device in enumerate(DRAIN_DEVICES):
        path = f"@m.xdut.{device}.msky130_fd_pr__nfet_g5v0d10v5"
        vectors[f"drain{index}_vds"] = f"{path}[vds]"
        vectors[f"drain{index}_vdsat"] = f"{path}[vdsat]"
    return vectors


def step_deck(header, netlist, entry, code):
    vectors = recorded()
    circuit = CIRCUIT.format(
        step=f"{STEP_TIME:.9g}", step_end=f"{STEP_TIME + 2e-9:.9g}", high=f"{1.65 + STEP_VOLTS:.9g}",
        en=f"{EN_RISE:.9g}", en_end=f"{EN_RISE + 2e-9:.9g}", run=f"{RUN_RISE:.9g}", run_end=f"{RUN_RISE + 2e-9:.9g}",
        join=f"{RUN_RISE - JOIN:.9g}", join_end=f"{RUN_RISE - JOIN + 2e-9:.9g}",
        dac_sources="\n".join(trim.dac_lines(code, "")))
    control = [".control", "save " + " ".join(vectors.values()), f"tran 0.1u {STOP * 1e6:.9g}u 0 0.25u"]
    control += [f"let {name} = {vector}" for name, vector in vectors.items()]
    control += ["wrdata step_wave.txt " + " ".join(vectors), ".endc", ".end"]
    lines = [f"* KAKRI step response, trim entry {entry}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'ip' / 'kakri_analog.spice'}", circuit] + control
    return "\n".join(lines) + "\n"


def figures(columns, ac_cutoff_hz):
    """Fit, agreement with the AC cutoff, and the least margins after SETTLED."""
    time = columns["scale"]
    input_step = measure.mean_between(time, columns["vin"], *AFTER) - measure.mean_between(time, columns["vin"], *BEFORE)
    if abs(input_step / STEP_VOLTS - 1) > 0.05:
        raise measure.MeasureError(f"the input stepped by {input_step * 1e3:.2f} mV, not by {STEP_VOLTS * 1e3:.0f} mV")
    f0, q, gain, final, delay, rms = measure.fit_biquad_step(time, columns["out"], FIT_FROM, STEP_TIME, input_step)
    step_cutoff = measure.biquad_cutoff_hz(f0, q)

    settled = time >= SETTLED
    if np.count_nonzero(settled) < 2:
        raise measure.MeasureError("the record ends before the pump has settled")
    stage = np.abs(columns["stage_vds"][settled]) - np.abs(columns["stage_vdsat"][settled])
    drains = [columns[f"drain{index}_vds"][settled] - columns[f"drain{index}_vdsat"][settled]
              for index in range(len(DRAIN_DEVICES))]
    return {
        "step_cutoff_hz": step_cutoff,
        "step_f0_hz": f0,
        "step_q": q,
        "step_gain": gain,
        "step_final_v": final,
        "step_delay_us": delay * 1e6,
        "step_fit_rms_uv": rms * 1e6,
        "ac_cutoff_hz": ac_cutoff_hz,
        "step_agreement_pct": abs(step_cutoff - ac_cutoff_hz) / ac_cutoff_hz * 100,
        "vfgen_margin_mv": float(np.min(stage)) * 1e3,
        "fres_drain_margin_mv": min(float(np.min(drain)) for drain in drains) * 1e3,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    table = trim_table.read()

    entry, found = trim.search(folder, header, netlist, table)
    print(f"trim = {entry}")
    print(f"code = {table[entry]}")
    print(f"search_cutoff_hz = {found:.1f}")

    trim.simulate(folder, "trimmed", trim.deck(header, netlist, [(table[entry], "trimmed", trim.sweep_lines)],
                                               "cutoff at the corner, clock stopped"))
    ac_cutoff = trim.cutoff(folder, "trimmed")[2]

    trim.simulate(folder, "step", step_deck(header, netlist, entry, table[entry]))
    columns = measure.read_columns(folder / "step_wave.txt", list(recorded()))
    for name, value in figures(columns, ac_cutoff).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, trim_table.TableError) as error:
        print(f"error: step: {error}")
        sys.exit(1)

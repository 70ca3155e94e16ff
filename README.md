# KAKRI

KAKRI is a 4 kHz second-order Butterworth anti-alias filter for the housekeeping
ADC of a SKY130 power-management chip. It is an inverting, unity-gain
multiple-feedback (MFB) biquad whose three 1 MOhm resistors are linearised MOS
floating resistors. Each resistor follows R = 1/(β(VF − VSS − 2VT)), so the
cutoff is trimmed after fabrication by the common gate voltage VF, and it tracks
one on-chip bias resistor. A small SystemVerilog sequencer wakes the filter
quickly between telemetry bursts and raises `ready` once the output is valid.

```
                          ┌──────────── R2 ────────────┐
                          │                            │
                          │              ┌──── Cf ─────┤
                          │              │             │
  vin ── 1k ──o── R1 ──── A ──── R3 ──── B ──(−)╲      │
                          │                      op-amp┴─o out
                         Cg            vcm ──(+)╱
                          │
                         vss

  R1, R2, R3  kakri_fres, gates at vf       vf    kakri_vfgen on vfh, I_VF = (16 + dac) I_unit
  op-amp      kakri_opamp                   vfh   kakri_pump, about vdda + 0.87 vddl from clk
  bias        kakri_bias (beta multiplier, bias_ok)
  clamps, level shifters, clock gate, power-on clear    kakri_shift
  clk, en, trim[3:0] ──▶ kakri_seq ──▶ run, boost, dac[5:0], ready
```

## Results

Figures from the sign-off run of commit c26f0f7 (`bash .ci/run` in a clean clone with an empty HOME,
2026-12-24), every one from the schematic netlists in ngspice with all blocks on transistors (no
layout is extracted yet). That run ended SIGNOFF FAIL: besides the rows of parts not built yet, THD
missed on one of the eight mismatch samples and the output error after `ready` on another. Both
rows now stand in `signoff/pending` with their figures. The same `bash .ci/run` on commit d62c66a,
which differs from c26f0f7 only in that list and the documents, ended SIGNOFF OPEN with exactly the
same figures (equal `values.csv`). Noise is an estimate from `.noise`. The
corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives high) and ff_hot (ff, 3.6 V,
105 C, passives low); a blank cell is a corner where the row is not run.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Cutoff after trim (Hz) | 3600 to 4400 | 4034 | 4098 | 3930 | met |
| Attenuation at 40 kHz (dB) | at least 37 | 44.7 | 43.8 | 45.8 | met |
| THD, 0.8 Vpp at 1 kHz, worst of 8 mismatch samples (dB) | at least 46 (stretch 56) | 44.2 (others 50.5 to 56.1) | | | missed on one sample |
| Settling to 1% from enable (us) | at most 250 (stretch 150) | 172.5 | 172.7 | 172.5 | met, stretch missed |
| Output noise, 20 Hz to 20 kHz (uVrms) | at most 150 | 112.7 | 89.4 | 143.3 | met |
| Active supply current (uA) | at most 50 | 29.1 | | | met |
| Disabled supply current (nA) | at most 200 | | | 26.8 | met |
| Whole-circuit DC gain after `ready` | 0.98 to 1.02 | 0.997 | 0.999 | 0.996 | met |
| Loop phase margin in the biquad (deg) | at least 50 | 76.1 | 76.2 | 75.5 | met |
| Bias start-up (us) | at most 20 | 9.9 | 10.6 | 8.8 | met |
| Cutoff before trim, middle code (Hz) | reported | 4202 | 3488 | 5180 | reported |
| Output error after `ready` (mV), project row | at most 5 | 1.25 | 0.74 | 4.08 | met |
| The same, worst of 8 mismatch samples (mV), project row | at most 5 | 5.99 (others 0.50 to 3.10) | | | missed on one sample |
| DC gain, 8 mismatch samples, project row | 0.98 to 1.02 | 0.994 to 1.004 | | | met |
| Distance of `out` from 1.65 V after `run` (V), project row | at most 0.5 | 0.27 | 0.27 | 0.28 | met |
| Cutoff at 3.0 V, 27 C and 105 C, step fit with the pump (Hz), project row | 3600 to 4400 | 4009, 3849 | 3986, 3789 | 4036, 3885 | met |
| Step-fit cutoff against AC cutoff (%), project row | at most 3 | 0.13 | | | met |
| VF generator margin at 3.0 V, least of 27 C and 105 C (mV), project row | at least 100 | 1237 | 787 | 1640 | met |
| `vf`-device drain margin at 3.0 V, least of 27 C and 105 C (mV), project row | at least 50 | 355 | 168 | 499 | met |
| Largest `vfh`, ff at 3.6 V and vddl 1.98 V, -40 C and 105 C (V), project row | at most 5.5 | | | 5.24, 5.17 | met |
| Negative noise contributions (% of the total), project row | at most 1 | 6e-8 | 1e-7 | 2e-6 | met |
| Resistor current at zero volts (nA), project row | at most 5 | 0.58 | 0.60 | 0.17 | met |
| Resistor nonlinearity over 0.8 V (%), project row | at most 1 | 0.15 | 0.48 | 0.06 | met |

The wake waveforms of that run (`python3 tb/plot_wake.py` on each corner's folder, not committed)
show `out` leaving 1.65 V the right way in both bursts at every corner, with A between 1.59 and
1.71 V. Before `run`, while the clamps hold, `out` and B dip to 1.07 to 1.13 V for a few
microseconds as the op-amp wakes up (design note *Op-amp and level shifters*). `vf` steps up by about
20 mV as BOOST ends.

Not built yet, and listed in `signoff/pending`: the Python model and its agreement row, the logic bench, reset test and
OpenROAD flow of `kakri_seq`, the drawn floating resistor, and the model, layout and logic faults. The op-amp
compensation fault (`tests/faults/opamp_compensation.patch`) is caught by the stability row.

## Use

| Command | What it does |
|---|---|
| `make` | runs every bench at the typical corner side by side on the machine's cores (`JOBS=N` to change), prints every figure and ends with the rows that missed |
| `make test` | runs the Python tests beside `signoff run signoff/kakri.toml`, then prints both results and `signoff/pending` |
| `make crossings` | the runs outside CI at the crossings of the specification's ranges (design note *Runs outside CI*) |
| `python3 tb/plot_wake.py RUN PICTURE.png` | plots `out`, A, B, `vf`, `vfh` and the sequencer's edges of a wake run folder |

`make test` is the test command that CI runs (`.ci/run`, which first installs
the pinned Python packages of `requirements.txt` and, from Debian's packages,
any of ngspice, Icarus Verilog, Yosys, Magic, Netgen and KLayout that is
missing; a tool still missing after that fails the run). `make test` took 2321 s (39 minutes) on this project's 8-core machine in the run of d62c66a, with nothing else running (the Python tests 1 minute, the `spec` check 36 minutes, the planted fault 2 minutes), against an aim of 20 minutes; a 2-core machine would need about two and a half hours. The aim is missed and stands as `ci_time` in `signoff/pending` (design note *CI time*).

`make` on commit 893784e, with `JOBS=3` on this machine while other simulations shared it, ran all
thirteen benches at tt in 1112 s and ended with the rows missed (step_agreement, and the stretch
row settling_stretch); the step bench exited 1 for its missed row. The wake bench alone takes about
15 minutes, so `make` cannot finish within its 10-minute aim on 8 cores, and `make_time` stands in
`signoff/pending`.

The project needs these tools on the path: ngspice (45, with XSPICE and its
Icarus co-simulation library), Icarus Verilog, Yosys, GNU make, Python 3.11
with the packages in `requirements.txt`, the sky130A PDK under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. `signoff` judges every row of
the specification at every corner, and only a run whose last line reads
SIGNOFF PASS is signed off. Rows, cells and faults that are not met or not
built yet are listed in `signoff/pending`, with their reasons, and CI prints
that list.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddl | supply | 1.62 to 1.98 V | logic supply |
| vss | ground | 0 V | common ground |
| vin | input | 1.25 to 2.05 V | signal around 1.65 V, from a 1 kOhm source |
| vcm | input | 1.65 V | common-mode reference |
| clk | input | vddl | 1 MHz clock |
| en | input | vddl | enable, asynchronous |
| trim[3:0] | input | vddl | trim code, static |
| out | output | 1.25 to 2.05 V | filter output, at `vcm` while disabled, drives 5 pF |
| ready | output | vddl | high once `out` is valid |

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one analog block a file as a SPICE subcircuit, and the analog top `kakri_analog`. `kakri_opamp`, `kakri_bias`, `kakri_shift`, `kakri_pump` and `kakri_analog` are hand-written; `kakri_fres` and `kakri_vfgen`, whose stacks and units repeat, are typed out by the scripts beside them |
| rtl/ | the sequencer `kakri_seq` and its trim table |
| tb/ | benches (ngspice decks, the trim search, the step and wake-up runs), the measurement module and the wake plot; tb/crossings/ holds runs outside CI (`make crossings`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults |
| doc/ | the design review (doc/design_review.rst) and the design notes (doc/notes/), one for each block and each design failure outside a block |

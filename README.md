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

  R1, R2, R3  kakri_fres, gates at vf       vf    kakri_vfgen, I_VF = (16 + dac) I_unit
  op-amp      kakri_opamp                   bias  kakri_bias (beta multiplier, bias_ok)
  clamps, level shifters, power-on clear    kakri_shift
  clk, en, trim[3:0] ──▶ kakri_seq ──▶ run, boost, dac[5:0], ready
```

## Results

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | runs every bench of the whole circuit at the typical corner and prints its figures |
| `make test` | runs the Python tests, then `signoff run signoff/kakri.toml`, then prints `signoff/pending` |

`make test` is the test command that CI runs (`.ci/run`, which first installs
the pinned Python packages of `requirements.txt`). On this project's 8-core
machine it takes CI_TIME.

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
| ip/ | one analog block a file as a SPICE subcircuit, and the analog top `kakri_analog`. `kakri_opamp`, `kakri_bias`, `kakri_shift` and `kakri_analog` are hand-written; `kakri_fres` and `kakri_vfgen`, whose stacks and units repeat, are typed out by the scripts beside them |
| rtl/ | the sequencer `kakri_seq` and its trim table |
| tb/ | benches (ngspice decks, the trim search, the wake-up run) and the measurement module; tb/crossings/ holds runs outside CI (`make crossings`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults |
| doc/ | the design review (doc/design_review.rst) and the design notes (doc/notes/), one for each block and each design failure outside a block |

# KAKRI

KAKRI is a 4 kHz second-order Butterworth anti-alias filter for the housekeeping
ADC of a SKY130 power-management chip. It is an inverting, unity-gain
multiple-feedback (MFB) biquad whose three 1 MOhm resistors are linearised MOS
floating resistors. Each resistor follows R = 1/(β(VF − VSL − 2VT)), so the
cutoff is trimmed after fabrication by the common gate voltage VF, and it tracks
one on-chip bias resistor. VSL, the bottom of the VF generator's diode stack, is held
so that the stack's middle sits at `vcm`, which centres every resistor terminal's
linear window on the common mode at any temperature. A small SystemVerilog sequencer wakes the filter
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
              vss devices' sources at vsl  vsl   kakri_vfgen, window centred on vcm
  op-amp      kakri_opamp                   vfh   kakri_pump, about vdda + 0.87 vddl from clk
  bias        kakri_bias (beta multiplier, bias_ok)
  clamps, level shifters, clock gate, power-on clear    kakri_shift
  clk, en, trim[3:0] ──▶ kakri_seq ──▶ run, boost, dac[5:0], ready
```

## Results

Figures from the sign-off run of commit 51f6bf6 (`bash .ci/run` in a clean clone with an empty
HOME, 2026-12-26). The analog figures come from the schematic netlists in ngspice with all blocks on
transistors (no layout is extracted yet). The logic figures come from Icarus and the OpenROAD flow.
That run ended SIGNOFF FAIL, with both planted faults caught and the 152 Python tests passed. Every row that is built is met but one: one of the eight mismatch samples
left 5.09 mV after `ready`, with the TRIM of 72 clocks of that commit. TRIM is now 90 clocks, which
only moves `ready` 18 us later (design note *Resistor window when cold*), so the four rows of the
error after `ready` below are those of 72 clocks. The balance capacitors on A and B (commit be3478f)
came after that run too. They change state only at the edges of `boost`, so they move the rows of the
wake benches, and those rows below are of the circuit without them, except the two rows at ff, 105 C,
3.0 V, which come from `make edge` on be3478f. The design note *Settling at the edges of the input
range* gives the edge figures of that commit at 18 crossings, and the mismatch samples and the noise at
ff_hot on it. The rows of the parts not built yet stand in
`signoff/pending` (below the table). Noise is an estimate
from `.noise`. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives high) and
ff_hot (ff, 3.6 V, 105 C, passives low); a blank cell is a corner where the row is not run. The
logic rows run once, at the flow's own corners where they have any, and their figure stands in the
tt column.

The trim code is the entry whose cutoff (AC from `vin` to `out`, clock stopped) at 27 C, `vdda`
3.3 V and `vddl` 1.8 V lies nearest 4.0 kHz, found by the trim bench's bisection over the 16
entries at the part's own process and passives, and it is then held over supply and temperature.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Cutoff after trim (Hz) | 3600 to 4400 | 4033 | 4068 | 3959 | met |
| Attenuation at 40 kHz (dB) | at least 37 | 42.5 | 42.2 | 43.2 | met |
| THD, 0.8 Vpp at 1 kHz, worst of 8 mismatch samples (dB) | at least 46 (stretch 56) | 53.8 (others 55.9 to 61.3) | | | met, stretch missed |
| Settling to 1% from enable, 0.5 V step from 1.90 to 1.40 V and back (us) | at most 250 (stretch 150) | 174.2 | 169.7 | 211.4 | met, stretch missed |
| Settling to 1% from enable, 0.5 V step to 2.05 V and to 1.25 V (us), project row | at most 250 | 182.6 | 200.7 | 214.4 | met |
| The same at ss, 105 C, 3.0 V (us), project row | at most 250 | | 211.2 | | met |
| The same at ff, 105 C, 3.0 V (us), project row, `make edge` on be3478f | at most 250 | | | 211.4 | met |
| Output noise, 20 Hz to 20 kHz (uVrms) | at most 150 | 113.4 | 88.8 | 149.3 | met |
| Active supply current, `vdda` only (uA) | at most 50 | 29.3 | | | met |
| Disabled supply current (nA) | at most 200 | | | 33.1 | met |
| Whole-circuit DC gain after `ready` | 0.98 to 1.02 | 0.996 | 0.997 | 0.996 | met |
| The same at -40 C, tt and ff (project row) | 0.98 to 1.02 | 0.996 | | 0.996 | met |
| Loop phase margin in the biquad (deg) | at least 50 | 76.4 | 76.3 | 75.4 | met |
| Bias start-up (us) | at most 20 | 9.8 | 10.5 | 8.7 | met |
| Cutoff before trim, middle code (Hz) | reported | 4201 | 3424 | 5204 | reported |
| Cutoff after trim at ff, -40 C, 3.6 V and 3.0 V (Hz), project rows | 3600 to 4400 | | | 4182, 4108 | met |
| Least overdrive of the resistor stacks, `vin` at 1.25 and 2.05 V, -40 C (V), project row | at least 0 | 0.027 | 0.083 (3.3 V) | 0.022 | met |
| Least Vds - Vdsat of the resistor stacks' drain ends, same (V), project row | at least 0 | 0.700 | 0.645 (3.3 V) | 1.049 | met |
| Distance of `out` from its settled level after `ready` (mV), project row | at most 5 | 0.96 | 0.61 | 3.62 | met |
| The same, worst of 8 mismatch samples (mV), project row | at most 5 | 5.09 (others 0.05 to 3.76) | | | missed with TRIM of 72 clocks |
| The same after steps to 2.05 V and to 1.25 V (mV), project row | at most 5 | 2.56 | 2.19 | 4.22 | met |
| The same at ss, 105 C, 3.0 V (mV), project row | at most 5 | | 2.78 | | met |
| The same at ff, 105 C, 3.0 V (mV), project row, `make edge` on be3478f | at most 5 | | | 3.69 | met |
| DC gain, 8 mismatch samples, project row | 0.98 to 1.02 | 0.984 to 1.011 | | | met |
| Distance of `out` from 1.65 V after `run` (V), project row | at most 0.5 | 0.27 | 0.27 | 0.28 | met |
| Cutoff at 3.0 V, 27 C and 105 C, step fit with the pump (Hz), project row | 3600 to 4400 | 3994, 3836 | 3965, 3780 | 4035, 3892 | met |
| Step-fit cutoff against AC cutoff (%), project row | at most 3 | 0.17 | | | met |
| VF generator margin at 3.0 V, least of 27 C and 105 C (mV), project row | at least 100 | 1150 | 783 | 1290 | met |
| `vf`-device drain margin at 3.0 V, least of 27 C and 105 C (mV), project row | at least 50 | 295 | 169 | 259 | met |
| Largest `vfh`, ff at 3.6 V and vddl 1.98 V, -40 C and 105 C (V), project row | at most 5.5 | | | 5.23, 5.17 | met |
| Negative noise contributions (% of the total), project row | at most 1 | 8e-03 | 4e-02 | 7e-05 | met |
| Resistor current at zero volts (nA), project row | at most 5 | 0.57 | 0.57 | 0.14 | met |
| Resistor nonlinearity over 0.8 V (%), project row | at most 1 | 0.05 | 0.12 | 0.06 | met |
| Sequencer testbench failures, RTL | 0 | 0 | | | met |
| Sequencer outputs X or Z after power-up, RTL | 0 | 0 | | | met |
| Worst setup slack, slow and fast, 5% derate (ns) | at least 0 | 17.25 | | | met |
| Worst hold slack, slow and fast, 5% derate (ns) | at least 0 | 0.132 | | | met |
| Routing and antenna violations | 0 | 0 | | | met |
| Testbench failures and unknown outputs on the routed netlist, project rows | 0 | 0 and 0 | | | met |

The distance of `out` from its settled level is taken from `out`'s own settled level in each burst.
The output's DC offset from -(vin - vcm) is not a row of the specification. The region bench prints
it with the clock stopped at the conditions of its rows (4.9 mV at 2.05 V at ff, -40 C, design note
*Resistor window when cold*), and the whole circuit's offset is not measured. The active supply
current counts `vdda` alone. `kakri_analog` also draws 6.4 uA from `vddl` at tt (the pump's
clocked plates and the level shifters, `logic_supply_ua` of the supply bench in the same run), so
the IP draws 35.7 uA in all against the specification's 50 uA.

Fast parts trim to codes under 16, and there every resistor stack is 1.14 times longer and I_VF 1.3
times larger, so R stays put while the resistor's window widens. Without that range the trimmed
window at ff, -40 C is 0.75 V, under the 0.8 V input range (design note *Resistor window when
cold*). In that range the noise at ff_hot, 149.3 uVrms, sits close to its limit. It read 144.7
uVrms without the range in the sign-off run of commit 2f8a0a8. A 0.5 V step that ends at an edge of the input range leaves `out` 0.4 V from
rest. BOOST ends after 120 clocks, before the boosted response is over, and the normal poles carry
that response on at half speed. As BOOST ends the resistor stacks leave charge on A and B, which two
balance capacitors on each node hand back, so such a step settles in time at each of the 18
crossings that `make edge` runs (design note *Settling at the edges of the input range*).

The wake waveforms of that run (`python3 tb/plot_wake.py` on each corner's folder, not committed)
show `out` leaving 1.65 V the right way in both bursts at every corner, with A between about 1.58
and 1.71 V. Before `run`, while the clamps hold, `out` and B dip for a few microseconds as the
op-amp wakes up (design note *Op-amp and level shifters*). `vf` comes up to its precharge level
within about 4 us of the precharge's start at tt and ff_hot and 6 us at ss_cold, while the 30 pF of
its filter pull `vfh` down to 2.3 to 2.9 V, and it rises once more, by 0.2 to 0.35 V, during JOIN, as
the VF generator lifts `vsl` to centre the window; it does not overshoot.

The sequencer has a bench of its own in Icarus, `logic` (`tb/logic.py` around the testbench
`tb/kakri_seq_tb.sv`). The testbench counts clocks against the architecture's Wake-up sequence, with
the counts taken from the instance's parameters and the codes read from `rtl/kakri_trim.hex`. It runs
a burst at each of the 16 trim entries, drops `en` in every step and raises it again, holds `bias_ok`
low, raises it late or pulses it, and asserts `por` with `en` high. Every failed check is printed with
its time, and the total is `failures`. The reset test starts from unknown registers with `en` high
and `por` asserted, and counts the output bits that are X or Z at each clock after `por` falls
(`unknown_outputs`). A `bias_ok` pulse between two clock edges is never seen. One that an edge samples
reaches the state machine, but `bias_ok` must stay high through the precharge count, or the
sequencer goes back to waiting for it. With `--netlist FILE` the same testbench runs on a
sky130_fd_sc_hd netlist of `kakri_seq`, with the counts read from the RTL source. The `flow` bench
runs it that way on the routed netlist (section Sequencer layout).

Not built yet, and listed in `signoff/pending`: the Python model and its agreement row, the drawn
floating resistor, and the model and layout faults. The op-amp
compensation fault (`tests/faults/opamp_compensation.patch`) is caught by the stability row, and the
sequencer fault (`tests/faults/bias_sync_stage.patch`, which reads `bias_ok` from the first stage of
its synchroniser) by the logic bench's row, with four failed checks.

## Sequencer layout

`kakri_seq` goes through the kit's stock OpenROAD flow on sky130hd (`flow/`), timed at a slow
corner (ss, 1.60 V, -40 C) and a fast one (ff, 1.95 V, -40 C) with a 5% derate, and routed to
GDS. The figures below are from the `flow` bench of the sign-off run of commit 2f8a0a8,
2026-12-26. The same bench then runs the logic testbench on the routed netlist,
with no failure and no unknown output. The constraints, the choice of corners and the failures met
on the way are in the design note *Sequencer through the OpenROAD flow*.

| Row | Limit | Slow | Fast | Status |
|---|---|---|---|---|
| Worst setup slack (ns) | at least 0 | 17.25 | 19.26 | met |
| Worst hold slack (ns) | at least 0 | 0.76 | 0.132 | met |

Detailed routing ends with no DRC error and no antenna violation, against a limit of 0. The block
is 3796 um2 and holds 190 cells (fill cells not counted), 1391 um2 of cell area.

![Routed kakri_seq, from `make flow` on the sources of commit 2f8a0a8 (make layout-picture)](doc/kakri_seq_layout.png)

## Use

| Command | What it does |
|---|---|
| `make` | runs every bench at the typical corner side by side on the machine's cores (`JOBS=N` to change), prints every figure and ends with the rows that missed |
| `make test` | runs the Python tests beside `signoff run signoff/kakri.toml`, then prints both results and `signoff/pending` |
| `make crossings` | the runs outside CI at the crossings of the specification's ranges (design note *Runs outside CI*) |
| `make window` | the trim and region benches at every crossing of process, supply and temperature, outside CI, and a table of their figures (design note *Resistor window when cold*) |
| `make edge` | the wake bench's steps to the ends of the input range at the same crossings, outside CI, and a table of their figures (design note *Settling at the edges of the input range*) |
| `python3 tb/plot_wake.py RUN PICTURE.png` | plots `out`, A, B, `vf`, `vfh` and the sequencer's edges of a wake run folder |
| `python3 tb/logic.py --netlist FILE` | runs the sequencer's testbench on a gate-level netlist (sky130_fd_sc_hd cells, `PDK_ROOT` set) in place of the RTL |
| `make flow` | runs `flow/run_flow.py` by hand, the OpenROAD flow of `kakri_seq` in `build/flow` and the logic testbench on its routed netlist |
| `make layout-picture` | draws `doc/kakri_seq_layout.png` from the GDS in `build/flow` with KLayout |

`make test` is the test command that CI runs (`.ci/run`, which first installs
the pinned Python packages of `requirements.txt` and, from Debian's packages,
any of ngspice, Icarus Verilog, Yosys, Magic, Netgen and KLayout that is
missing; a tool still missing after that, OpenROAD and OpenROAD-flow-scripts included, fails the
run). `.ci/run` took 65.9 minutes (3952 s: the `spec` check 3827 s, the planted faults 122 s, the
Python tests beside them) on this project's 8-core machine in the run of 51f6bf6, with three
single-thread scratch ngspice runs beside it for its first 57 minutes. The run of 2f8a0a8 took 3886 s
with nothing else running. The aim of 20 minutes is missed. The run folders of 2f8a0a8 span some 427
run-minutes, so a 2-core machine would need an estimated 160 to 215 minutes, over the 120-minute
limit there. The aim is missed after three recorded attempts and stands as `ci_time` in
`signoff/pending` (design note *CI time*); the two-core run (`taskset -c 0,1 bash .ci/run`) was not
made.

`make` on commit fd8e101, with its default eight jobs on this machine and nothing else running, ran
all fifteen benches at tt in 980 s and exited 0. The only row it listed as missed is the stretch row
settling_stretch (its list then still named the logic rows too, which print `met:` where the
analog rows print `met on the schematic:`; the filter now takes both). The wake bench, the last to
end, takes most of that time, so `make` misses its 10-minute aim on 8 cores, and `make_time` stands
in `signoff/pending`. `make` now runs seventeen benches, with the region and edge benches, and has not
been run since they were added.

The project needs these tools on the path: ngspice (45, with XSPICE and its
Icarus co-simulation library), Icarus Verilog, Yosys (with read_slang), OpenROAD,
KLayout, GNU make, Python 3.11 with the packages in `requirements.txt`, the
sky130A PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and
`signoff`, the project's sign-off command. `signoff` judges every row of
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
| flow/ | the OpenROAD flow of `kakri_seq` (configuration, constraints, the script that runs it, the layout picture's script) |
| tb/ | benches (ngspice decks, the trim search, the step and wake-up runs, the sequencer's testbench), the measurement module and the wake plot; tb/crossings/ holds runs outside CI (`make crossings`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults |
| doc/ | the design review (doc/design_review.rst), the design notes (doc/notes/), one for each block and each design failure outside a block, and the picture of the routed sequencer |

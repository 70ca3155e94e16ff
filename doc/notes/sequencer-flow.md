# Sequencer through the OpenROAD flow

`kakri_seq` goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd)
from its SystemVerilog to a routed GDS. `flow/run_flow.py` runs the flow's own Makefile on
`flow/config.mk` in a folder of its own (`build/flow` by hand, the run folder under the `flow`
bench), reads the figures from the flow's final reports and then runs the logic testbench on the
routed netlist. Yosys reads the RTL through read_slang, with `rtl/` on the include path for the
trim table.

## Corners

The logic runs from `vddl`, 1.62 to 1.98 V, over -40 to 105 C. The kit's Liberty comes at fixed
points, so we take the nearest ones on the safe side. At 1.60 V the cells are 15 to 20% slower at
-40 C than at 100 C (inverter and buffer delays read from the two files), and at 1.95 V the
registers' clock-to-output delay is shortest at -40 C. Both corners therefore sit at the cold end.

| Corner | Liberty | Used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup, 20 mV below the lowest `vddl` |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold, 30 mV below the highest `vddl` |

The flow repairs hold with a margin of 0.1 ns, which covers the 30 mV between 1.95 V and 1.98 V
(a few picoseconds on a register). Every check carries a 5% derate, early and late.

## Constraints

The clock is the 1 MHz `clk`. Its 2 ns edge is a full-swing ramp (as in the wake deck), which the
Liberty's 20% to 80% thresholds read as 1.2 ns. Only `ready` goes to clocked logic. Every other
port either has no phase to `clk` or drives the analog blocks, so those paths get a bound of
20 ns in place of a check against the clock, and no hold check.

| Port | Source or load | Constraint |
|---|---|---|
| `en`, `por` | asynchronous clear of the synchronisers, and of `dac` | 20 ns bound, no hold or removal check |
| `bias_ok` | analog bias, through a two-stage synchroniser | 20 ns bound, no hold check |
| `trim[3:0]` | static, set once at trim, reaches only `dac` | 20 ns bound, no hold check |
| `run`, `boost`, `dac[5:0]` | level shifters into the analog blocks | 20 ns bound, no hold check |
| `ready` | the chip's logic, sampled on `clk` | output delay of half the period, and 0 for hold |

The state machine, the counter and the outputs are cleared by the output of the `en`
synchroniser, so their release comes from a register on `clk` and is timed as recovery and
removal like any other path. Only the synchronisers' first stages see a release with no phase to
`clk`, which is what they are for.

## Results

From the `flow` bench of the sign-off run of commit 2f8a0a8, 2026-12-26, with the flow on two
cores.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack (ns) | 17.25 | 19.26 |
| Worst hold slack (ns) | 0.76 | 0.132 |

In that run's final report the worst setup path is the 20 ns bound from `trim[1]` to `dac[0]`, and
the worst hold path is a bit of the counter back into itself (0.13 ns), ahead of the removal check
of the counter's clear from the `en` synchroniser (0.21 ns). Detailed routing ends with no DRC
error and no antenna violation. The block is 3796 um2 and holds 190 cells, 1391 um2 of cell area
with fill cells not counted. The testbench passes on the routed netlist (0 failures, 0
unknown outputs). The bench takes about 70 s.

## Failures on the way

### Static trim timed against the clock

The first constraints gave `trim` an input delay of half the period, as if it came from a
register on `clk`, and bounded the paths into `dac` by 20 ns. `trim` reaches `dac` only through
the table, so that path started 500 ns into the cycle against a 20 ns bound, and the first run
ended with a setup slack of -482 ns. `trim` is static, so the fix was to drop its input delay and
give it the same 20 ns bound as the other ports without a clock.

### Clock edge above the cells' slew limit

The first constraints put the architecture's 2 ns edge on `clk` as a 2 ns transition. The flow
then reported a slew of 2.0 ns on the input of the clock tree's root buffer against its 1.5 ns
limit at the slow corner. The 2 ns is the whole ramp, and the Liberty measures transitions from
20% to 80%, so the constraint now gives 1.2 ns and the check passes.

### One-hot state code and the release of the clear

In the first routed netlist Yosys had recoded the state machine one-hot (23 registers, and
`state[0]` a flip-flop set by the clear). At that time every register was cleared straight from
`en` and `por`. Leaving IDLE then moved two registers on the same edge, the IDLE bit down and the
SYNC bit up, and when `en` rose close to a clock edge one of the two could leave its clear in time
for that edge and the other not. A scratch gate-level run of the one-hot netlist in Icarus held
the SYNC register low as if it had missed the first edge. Every state register then stayed low,
and `ready` was still low 400 clocks later. No timing check could cover it, because the release
had no phase to `clk`. The RTL now releases the state machine through the `en` synchroniser
(design note *Sequencer reset release and bias_ok glitches*), which the flow times, and the flow
keeps the binary state code with `-nofsm` because it is smaller.

### The flow under `make -j`

`make` runs every bench side by side with `-j`, and the flow bench's stock Makefile inherited the
caller's job server through MAKEFLAGS. Its floorplan steps then ran in parallel and stopped with
"No rule to make target 2_1_floorplan.sdc" (`make` on commit 06e1422, 2026-12-25), while the same
bench passed under `signoff run`, which is not started from a parallel make. `flow/run_flow.py` now
starts the flow without the caller's make settings.

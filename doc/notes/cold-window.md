# Resistor window when cold

A terminal of the floating resistor is linear while both of its devices conduct in saturation: from VSL + VT, where its `vss` device turns on, to VF - VT, where its `vf` device turns off. With the `vss` devices' sources on `vss` that window started at VT and was S = VF - 2VT wide. After trim S follows 1/β, so it shrinks when cold while VT rises, and a fast part, which trims to a low code, has the smallest S. At ff, -40 C the `vf` devices were below threshold even at rest, the resistors no longer followed R = 1/(βS), and the trimmed cutoff and the DC transfer failed. The locked corners never put the fast or the typical process at -40 C, so no row saw it.

The cure is the centred window of the design note *Bias and VF generator* (section Window centring). The VF generator's stack hangs from `vsl`, held so that its middle node sits at `vcm`, and the `vss` devices' sources go to `vsl`. Every terminal's window is then VCM ± S/2 wherever S is short. Centring leaves the width, and at ff, -40 C S was still under the 0.8 V input range, so the codes that fast parts trim to also select a long range of the resistor stacks, with a lower β and a wider window (section Long range for fast parts).

## Region bench and rows

`python3 tb/trim.py --region` (bench `region`) makes the trim bench's search at 27 C and 3.3 V, then takes operating points of the whole analog top at the corner with the clock stopped, the trimmed code and `vsig` at 1.25, 2.05, 1.40 and 1.90 V. With `vin` at 1.25 V the DC state puts R1's terminals at 1.25 and 1.65 V and R2's at 1.65 and 2.05 V, and 2.05 V reverses them, so the two range ends cover both extremes of every stack.

| Figure | Meaning |
|---|---|
| `core_overdrive_min_v` | least Vgs - Vth of the source-end device (xm*_1) of each of the twelve core stacks, `vin` at 1.25 and 2.05 V |
| `core_saturation_min_v` | least Vds - Vdsat of the drain-end device (xm*_8) of each stack, same operating points |
| `static_gain` | \|out(1.90) - out(1.40)\| / 0.5 V |
| `out_error_mv_high`, `out_error_mv_low` | out - (3.3 V - vin) at `vin` 2.05 and 1.25 V, signed, judged by no row |

Each stack of eight acts as one long device. Its overdrive is that of the source-end device, only its drain-end device saturates, and the devices in between sit near pinch-off toward the drain (the drain-end device of a saturated stack shows about -0.1 V of Vgs - Vth at tt). The bench also prints the device and level of each least value, and VF. A failed operating point turns into a transient one without an error in ngspice, so the bench fails when the log holds an error, a failed source stepping or a transient operating point, or lacks the output of any of the four points.

The limit of 0 V on both figures is the edge of strong-inversion saturation, where the square-law terms cancel. The rows run at -40 C: `core_saturation_cold` and `core_vds_cold` at tt (3.3 V) and at the ff_hot corner's process, supply and passives (3.6 V), and `core_saturation_slow_cold` and `core_vds_slow_cold` at ss, -40 C and 3.3 V. The slow rows leave 3.0 V because with the clock stopped VF is capped near `vdda` - 0.1 V, and at ss, 3.0 V, -40 C the centred VF (about 3.14 V) does not fit under it. The static state there is not the running state, in which the pump lifts `vfh` well above VF. With the pump running VF does not depend on `vdda`, so the 3.3 V state stands for it. The trim bench's rows `cutoff_fast_cold` (ff, -40 C, 3.6 V) and `cutoff_fast_cold_low_supply` (ff, -40 C, 3.0 V) and the wake bench's `function_cold` (tt and ff at -40 C) complete them.

## Before and after

Region bench, `signoff sim signoff/kakri.toml region` at each condition, one run folder each, schematic netlists. "Before" is the circuit of commit b4f1f15 with the stack on `vss`, "after" the centred window. Overdrive is the least over the source-end devices.

| Process, supply, temperature | Code | Overdrive before | Overdrive after | Out error at 2.05 V, before / after (mV) | Static gain, before / after |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 20 | -0.006 V | 0.174 V | 5.1 / 5.9 | 0.9990 / 0.9990 |
| tt, 3.3 V, -40 C | 20 | -0.302 V | 0.027 V | -64.1 / 2.5 | 1.0054 / 0.9989 |
| ff, 3.6 V, -40 C | 6 | -0.436 V | -0.030 V | -137.7 / 4.9 | 1.0317 / 0.9991 |
| ff, 3.0 V, -40 C | 6 | | -0.097 V | -144.1 / -8.2 | 1.0349 / 0.9989 |
| ss, 3.3 V, -40 C | 39 | -0.152 V | 0.083 V | -15.7 / -4.3 | 0.9988 / 0.9988 |

The "before" overdrive at ff, 3.0 V was not run with the source-end definition. A first version of the bench, which took the least over every device of the stacks, gave -0.667 V there, on an inner device. At ff, 3.0 V, -40 C the static state is capped, as at ss, and the window slides down by 60 mV: the ceiling path holds `top` 0.18 V under `vfh` = `vdda`. Least Vds - Vdsat stayed above 0.2 V in every run before and after.

Trim bench, ff at -40 C: cutoff 4475.2 Hz before and 4148.8 Hz after at 3.6 V (40 kHz attenuation 39.46 and 44.18 dB), 4446.2 Hz before at 3.0 V.

THD of the nominal part at tt, code 20, clock stopped (thd deck without mismatch): 22.9, 57.1 and 52.5 dB at -40, 27 and 105 C before, 50.4, 58.8 and 52.5 dB after.

## Both ends of temperature

With the window centred, these runs were made at -40 C and 105 C: the trim bench at ff at -40 C (rows), the region bench at -40 C at all three processes (rows), THD of the nominal part at tt at -40, 27 and 105 C (above), the wake bench at tt and ff at -40 C (`function_cold`) and at ff_hot, the step bench at 105 C and 3.0 V at every process (drain margin 168 mV at ss, as before), and `wake_edge` at ss, 105 C, 3.0 V.

With the long range, `signoff sim` runs at the ff corner's process and passives, before the commit that brought it in, gave at -40 C a cutoff of 4182 Hz (3.6 V) and 4108 Hz (3.0 V), a least overdrive of 0.022 V, `function_cold` 0.9964 and a largest `vfh` of 5.231 V, and at 105 C (ff_hot, 3.6 V) settling of 211.4 us with 3.62 mV after `ready`, `wake_edge` settling of 214.4 us with 4.22 mV after `ready`, noise of 149.3 uVrms, 75.4 degrees of phase margin and a largest `vfh` of 5.165 V. The step bench at 3.0 V and 105 C gave 3892 Hz and 259 mV of drain margin. THD was not run at ff, where the specification does not judge it, and `wake_edge` was not run at ff, -40 C. The wake waveforms at ff_hot and at ff, -40 C (`out`, A, B, `vf`, `vfh`, `boost`, `run`, `ready`) were plotted beside those of the sign-off run of 2f8a0a8 and differ only in `vf`, about 0.1 V higher at ff_hot and 0.05 V higher at -40 C, as S/2 grows.

`make window` ran the trim and region benches at every crossing of tt, ss and ff (each with its corner's passives) with 3.0 and 3.6 V and -40, 27 and 105 C, with the clock stopped, on the circuit with the long range, before the commit that brought it in. Least overdrive (V) and static gain:

| Process | 3.6 V, -40 C | 3.6 V, 27 C | 3.6 V, 105 C | 3.0 V, -40 C | 3.0 V, 27 C | 3.0 V, 105 C |
|---|---|---|---|---|---|---|
| tt | 0.032, 0.9989 | 0.224, 0.9990 | 0.452, 0.9990 | -0.105, 0.9988 | -0.019, 0.9990 | 0.182, 0.9993 |
| ss | 0.094, 0.9987 | 0.319, 0.9988 | 0.532, 0.9989 | -0.126, 0.9987 | 0.067, 0.9991 | 0.182, 0.9994 |
| ff | 0.022, 0.9991 | 0.212, 0.9991 | 0.449, 0.9991 | -0.083, 0.9989 | -0.038, 0.9991 | 0.188, 0.9994 |

At 3.6 V every crossing meets. At 3.0 V the static state is capped: with the clock stopped `vfh` is released to `vdda` and VF cannot rise above about `vdda` - 0.1 V, so the window slides down, and the trim bench's AC cutoff at 105 C reads 3415 Hz at tt, 2892 Hz at ss and 3574 Hz at ff. With the pump running VF does not depend on `vdda`, and the step fits of `cutoff_low_supply` at 3.0 V and 105 C (3844 Hz at tt, 3792 Hz at ss in the sign-off run of 2f8a0a8, 3892 Hz at ff above) stand for that state. The region bench does not run the pump. For the running state at 3.0 V and -40 C, scratch transients of the whole circuit with the sequencer and the pump running from the clock (each corner's trimmed entry, `vin` held at 2.05 V and then at 1.25 V for 400 us each, the devices' Vgs - Vth read at the end of each hold) gave a least overdrive of 0.018 V at ff, 0.027 V at tt and 0.085 V at ss, with VF at 2.93, 2.96 and 3.05 V and `vfh` at 4.3 V. The running state at 3.0 V and 27 C or 105 C was not run this way. Least Vds - Vdsat stayed above 0.20 V at every crossing, and the static gain within 0.9987 to 0.9994. Without the long range the ff row read -0.030, 0.136, 0.352, -0.097, -0.041 and 0.103 V (the same command on commit 2f8a0a8's circuit).

The centring loop's step response was taken in a scratch transient at ff_hot (generator and three resistors, `vcm` stepped by 10 mV in normal mode): `mid` follows in about 12 us from 10% to 90%, with no overshoot. The loop was not run as an AC loop-gain measurement.

## Long range for fast parts

At ff, -40 C the centred window still fell short. The trimmed S there was 0.749 V (twice the 0.374 V of overdrive at rest), less than the 0.8 V of the input range, so both ends of the range sat 30 mV under threshold. The cutoff and the transfer held (4149 Hz, gain 0.9991, 4.9 mV of static error), because a device 30 mV into weak inversion carries little current next to its partner, but `core_saturation_cold` missed.

S is 1/(βR) after trim, so only a smaller β widens the window at the same R. A uniform change of β does not fit. It raises VF where S is already largest, at ss, 105 C, 3.0 V, where VSL sits on `vss` and the `vf`-device drains keep 169 mV, and it moves the ss trim point (27 C, 3.3 V, clock stopped) above the static ceiling. Attempt 2 below measured both.

The trim code tells which parts need the room. Combining S = sqrt(8 I_VF/β) for the generator's diodes with R = 1/(βS) gives S = 8 I_VF R, and R is what the trim sets, so at 27 C the code measures S within the capacitor's spread. Fast parts trim to codes under 16 (entries 0 to 5; the ff corner takes code 6, tt code 20 and ss code 39). For those codes every resistor stack keeps two more 1.6/11.2 devices in series, one in each half, so β falls to 160/182.4 of its value, and the generator's reference takes three more input units, so I_VF rises 1.3 times, which is (182.4/160)². R stays where the code puts it and S grows 1.14 times. The trim table does not change, and the range follows `dac4` and `dac5` with no new port or sequencer state. Each extension is shorted by a transmission gate of two NMOS (on `dac4` and `dac5`) and two PMOS (on their inverses), 2/0.5 each. At the other codes they stay in series, conducting, and the tt cutoff reads 4033 Hz against 4038 Hz without them. With one extension in each half, BOOST still shorts half of every stack, xm*_1 and xm*_8 stay the source-end and drain-end devices, and the charge-balance devices see the same half as before at codes of 16 and over.

Figures of the long range at the ff corner's process and passives, from `signoff sim` runs of the trim, region and step benches on the circuit of this note before its commit (code 6 in both circuits):

| Figure | Without the long range | With it |
|---|---|---|
| Least overdrive, 3.6 V, -40 C | -0.030 V | +0.022 V |
| Cutoff, 3.6 V, 27 C trim, 105 C (ff_hot) | 3968 Hz | 3959 Hz |
| Cutoff, 3.6 V and 3.0 V, -40 C | 4162, 4090 Hz | 4182, 4108 Hz |
| Step-fit cutoff, 3.0 V, 27 C and 105 C | 4029, 3903 Hz | 4036, 3892 Hz |
| `vf`-device drain margin, 3.0 V, 105 C | 339 mV | 259 mV |

At tt and ss the codes stay in the normal range. Their cutoffs read 4033 and 4068 Hz against 4038 and 4074 Hz, and the least overdrive at tt, -40 C is 0.027 V as before.

| Attempt | Change | Least overdrive at ff, 3.6 V, -40 C | Result |
|---|---|---|---|
| 1 | window centred on `vcm` | -0.030 V | missed |
| 2 | every core device 1.4/20 in place of 1.6/20 (resistor stacks, generator diodes, bias core), β about 12.5% lower at every code | +0.024 V | not kept: the ss trim search at 27 C, 3.3 V ran out at entry 15 (code 56, 3873 Hz) with VF on the static ceiling, and at ss, 105 C, 3.0 V VF reached 4.09 V, the drain margin -354 mV and the step-fit cutoff 4373 Hz |
| 3 | long range for codes under 16 (this section) | +0.022 V | met |

The sign-off run of the long range's commit (51f6bf6) met every row but one. The extra devices change the order in which ngspice draws the mismatch, so the mismatch wake run drew eight new samples, and two of them left 26.8 and 27.2 mV at the end of BOOST, against at most 12.8 mV in the run of 2f8a0a8. One still held 5.09 mV at `ready` (`ready_error_mismatch`, limit 5), the other 3.76 mV. The nominal part moved by 0.3 mV only (8.91 against 8.61 mV at the end of BOOST at tt, in the normal range), so the larger steps come from the new draws. They are the spread of the boost and normal legs that the design note *Boosted settling at ss_cold* describes, which the TRIM interval must absorb. TRIM is now 90 clocks in place of 72, so `ready` rises 242 us after `en`, still inside the 250 us settling budget, and such a step decays for another 18 us before `ready`, with a time constant of about 63 us at that sample's fitted 3.74 kHz and Q of 0.75.

Attempt 2 was first tried as 1.6/22, which the kit's continuous models do not cover: they end at 20.2 um for this device. Before attempt 3 was built, the resistor stacks alone at 1.4/20 stood in for it at the ff corner (+0.017 V at code 12, 270 mV of drain margin at 105 C, 3.0 V). Those runs were made with `signoff sim` in scratch copies and are not kept.

## Gain step after ready

The resistors' `vf` devices have their gates on `vf` and their channels on the terminals, so a terminal that moves pushes charge into `vf` through their gate capacitance. With the window centred these devices sit 0.2 to 0.4 V deeper in inversion than before, so that capacitance is larger, by an amount we did not measure. The filter resistor after the generator holds the charge on `vf` for its time constant, and the area of the `vf` excursion is the charge times the filter resistance, whatever the capacitor. R follows S, so the step response stops being a biquad.

The mismatch run's gain row (`function_mismatch`) fits a biquad to the 0.5 V step after `ready` and levels it from 130 us of record. With the 1 MOhm and 5 pF filter the fitted gain read 0.983 to 1.022 on the eight samples at tt (sign-off run of 0936e41), against 0.994 to 1.009 with the stack on `vss`. Samples 1 and 7 of that run, continued to 800 us, settle to 1.0042 and 0.9912. In a scratch copy of the mismatch deck (pump replaced by a DC `vfh`), `vf` rose more than 20 mV at the gain step, fell 5 mV under its level 90 us later and came back over some 200 us. The scratch copies draw their mismatch in the order of their own netlists, so each is a sample of its own, and only the fit's distance from the level that `out` reaches at 700 us compares.

| `vf` filter | Fit minus level, first sample | Fit minus level, second sample |
|---|---|---|
| 1 MOhm, 5 pF | +0.80% | +0.60% |
| 1 kOhm, 5 pF (diagnostic) | +0.02% | -0.07% |
| 300 kOhm, 30 pF | +0.20% | +0.11% |
| 200 kOhm, 25 pF | +0.06% | +0.02% |
| 200 kOhm, 45 pF | +0.07% | +0.03% |

The filter is now 300 kOhm and 30 pF. With some 4.5 pF of gate load (1536 um2 of `vf` gate in the three resistors) its time constant is 10.4 us against 9.7 us before, so the pump's ripple on `vf` is filtered as before, and the charge that the precharge draws from `vfh` grows from about 30 to 110 pC. 200 kOhm would need 45 pF to keep the ripple and would draw 150 pC. With the new filter and BOOST at 120 clocks, `signoff sim signoff/kakri.toml wake_mismatch --corner tt` (before the commit that brought them in) gives a fitted gain of 0.989 to 1.003 on the eight samples, with an rms residual of 131 to 134 uV where it was 206 uV, and at most 2.64 mV after `ready`. Sample 5, the lowest, continued to 700 us from the same deck, reaches a gain of 0.9875 over the last 20 us, where `out` still rings by some 0.3 mV, against 0.9886 from the fit, and `vf` now rises 9 mV at the step and falls 2.5 mV under its level 100 us later. These are new draws: the added capacitors change the order in which ngspice draws the mismatch, and the trim entries of samples 7 and 8 moved with it. While `run` is low the 30 pF must be charged from `vfh`, and the pump's reservoir dips close to VF during the precharge (to 2.9 V at ff_hot and 2.3 V at ss_cold in the wake bench, from 3.6 and 3.0 V before). The precharge then ends 4 to 8 us later, and at ss, 105 C, 3.0 V `vf` reaches its precharge level about 1 us before JOIN and 16 us before `run` releases the clamps (`wake_edge` run above). VF moves during JOIN anyway, as the generator lifts `vsl`, and that run settles in time. The pump bench gives `vf_ripple_mv` 0.24 and 0.36 at ff at -40 C and 105 C (0.42 and 0.57 before) and `vfh_start_us` 13.3 and 14.3 (8.8 and 9.3 before), and the noise bench 144.7 uVrms at ff_hot (144.6 before), from `signoff sim` runs of the same circuit. In the sign-off run of commit 2f8a0a8 the attenuation at 40 kHz reads 42.2, 41.9 and 43.1 dB at tt, ss_cold and ff_hot, where the run of 0936e41 gave 44.5, 44.3 and 44.8 dB, against the 37 dB limit, with the cutoffs within 16 Hz of before. That cause was not traced. A likely one is that `vf`, stiffer now at 40 kHz, no longer follows the terminals through the gate capacitance, so the resistors keep more of their conductance there. The worst THD sample reads 53.3 dB against 53.8 dB, and the other seven 58.7 to 62.4 dB against 54.9 to 60.3 dB.

## Failures on the way

**VF overshoot at wake-up.** The first centring amplifier ran on a 33 nA tail into the 3.2 pF Miller capacitor, and gs started at `vss`. At wake-up the sink was off, `vsl` rose to 0.7 V before the amplifier caught up, and VF overshot to 4.1 V and fell back at the output stage's pull-down over some 100 us. The wake bench at ss_cold gave 243 us of settling and 13.3 mV of error at the end of BOOST. A nine-fold tail while `run` is low still left `vsl` winding up: before BOOST the resistors' mirrors are not yet up, so a rising `vsl` leaks into their mirror nodes through the `vss` stacks, gs winds down to `vss`, and `vsl` jumped 0.7 V as BOOST joined the legs (scratch transient of the generator with three resistors at ss_cold). gs is now held at `vdda` until `boost` or `run` rises, and the tail is 25 times larger while `run` is low, so `vsl` rises once, from `vss`, during JOIN, and has settled 2 us before `run` at ss_cold.

**vsl step at the end of BOOST.** BOOST doubles every current into `vsl`, and the sink, near triode at tt, let `vsl` fall 30 mV as BOOST ended and took some 30 us to restore it. VF lags `vsl` through its 1 MOhm filter, so S rose by that much at the moment the filter returned to normal speed. A second sink on the same gate now joins while boosted and leaves as BOOST ends, as the resistors' boost legs do, and the same scratch transient shows `vsl` within 1 mV across the edge.

**Boost charge balance.** As BOOST ends, the bypassed lower halves of every stack leave full inversion and give charge back, and in the filter a charge at node B stays at `out` until the normal-mode poles take it away. With the stack on `vss`, the `vss` halves won at a terminal at 1.65 V and a pair of gate capacitors with their channels on `boost` took up about 30 fC per terminal. With the window on `vcm` the `vf` halves have 0.2 to 0.4 V more overdrive and the `vss` halves as much less, so the sign turned. In a scratch transient of the generator with three resistors, terminals held by sources, the four terminals at 1.65 V took -376 fC at ff_hot (code 6) as BOOST ended with those capacitors, -250 fC without them, against -125 fC with the stack on `vss`. The wake bench then gave 237 us of settling and 4.3 mV after `ready` at ff_hot. The capacitors are now inverted only while boosted, from an inverter between `vdda` and `vsl` on `boost`, and sit in the `vss` stacks' well. The same transient gives -149, +25 and +138 fC at ff_hot, tt (code 20) and ss_cold (code 39), against -125, +16 and +167 fC with the stack on `vss`.

**VF spike at the end of BOOST.** The generator's own stacks do the same as `fast` falls: their lower halves give charge to `mid` and `top`, and VF rose 51 mV over its boosted level within a microsecond before settling 19 mV above it (scratch transient at ff_hot, code 6). Two gate capacitors that invert only in normal mode, 1.6/8 on `mid` against `vsl` and 1/8 on `top` against `vss`, take it up, and the excess of VF - VSL over its final level after BOOST falls from 329 to 7 mV us at ff_hot, 301 to 80 at tt and 156 to -57 at ss_cold. The 19 mV by which the normal VF sits above the boosted one is left as it was.

**Step bench without JOIN.** The step bench raised `run` without `boost`, a sequence the sequencer never makes. gs was then released only at `run`, on the normal tail, and took some 200 us to slew down, while VF lagged `vsl` through its filter. The cutoffs fitted to the step spread from 2395 to 7512 Hz. The step bench now raises `boost` for the 15 us of JOIN before `run`, as the sequencer does.

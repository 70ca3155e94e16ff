# VF rail

The trim code is chosen at 27 C and 3.3 V and held to 105 C, where beta is about 35% lower, so S = VF - 2VT must rise with it. At 3.0 V and 105 C the trimmed part needs VF near 3.15 V at tt and near 3.5 V at ss with the passives high. A generator that runs from `vdda` stops near `vdda` - 0.1 V. We therefore run the VF generator from its own rail `vfh`, which `kakri_pump` lifts to about `vdda` + 0.87 `vddl` from the 1 MHz clock.

## Pump

The pump is a cross-coupled two-phase doubler. Two 8 pF flying capacitors (`fa`, `fb`) have their bottom plates on two complementary plate drivers on `vddl`, fed from `pclk`. The cross-coupled NMOS charge each top plate to `vdda` while its driver is low, and the cross-coupled PMOS pass it to `vfh` while the driver is high. A 20 pF reservoir holds `vfh` between transfers. Each gate in the core sees one plate swing at most, so the core devices stay far from their rating.

A 1.15 pF capacitor from each flying node to `vss` divides the plate swing to about 0.87 `vddl`. Without it, `vfh` would rise to `vdda` + `vddl` = 5.58 V at 3.6 V and 1.98 V with no load, which is the state between the enable and the start of the bias. The divider is a capacitor ratio, so it holds over the process and capacitor corners.

| Device | Size | Reason |
|---|---|---|
| xcfa, xcfb | 8 pF MIM | output resistance about 60 kOhm, so `vfh` recovers within a few us of the precharge slew |
| xcda, xcdb | 1.15 pF MIM | lift about 0.87 `vddl`, under 5.5 V at the fast corner with no load |
| xcres | 20 pF MIM | 30 mV of 2 MHz ripple on `vfh` at the full load |
| xna, xnb | 4/0.5, p-well at `vdda` | no body effect while charging a plate to `vdda` |
| xpa, xpb | 8/0.5, n-well at `vfh` | transfer time constant well under the 500 ns half period |
| plate drivers | 6/0.15 and 12/0.15 | edges of a few ns into 8 pF |

## Clock-presence release

While the clock is absent or `pd` is high, `vfh` is switched to `vdda` by a PMOS (xrel). Every DC operating point is then a real state of the product, the one it enters when the clock stops. In that state VF is capped near `vdda` - 0.1 V as before, and the benches that start from an operating point (trim, noise, loop, fres_dc, headroom, thd) see exactly that.

Two timer nodes (`ta`, `tb`) watch the clock. Each charges a 1 pF capacitor through a weak stack of six 0.42/8 PMOS while its phase is low and is cleared on the other phase. A running clock keeps both near `vss` (0.15 V peak at ff, -40 C), and a clock held at either level lets one rise to `vddl`. Their NOR is `present`. A latch on `vfh` drives the gate of xrel to `vfh` only while `present` is high and `pd` is low. The latch pull-downs see `vddl` only, so they are 8/0.5 against 1/4 latch PMOS, as in the `vddl` up-shifters. Nothing in the detector draws static current, so with `pd` high the pump leaks only.

## VF generator on vfh

Everything that sits above VF runs from `vfh`: the DAC reference and units, the level-shift followers, the first-stage loads, the output stage and the precharge switch of the noise filter. The bit switches, the reference switches for `fast` and `pre`, the precharge switch and the power-down pull-ups have their sources at `vfh`, so their gates come from nine small latches (`kakri_vfgen_lift`) that lift `vdda`-level logic to `vfh`. The diode stacks, the boost and precharge bypass switches and the control logic are unchanged.

## Results

The pump bench runs the whole analog part with the clock through the level shifters, `en` at 2 us, `run` at 22 us and code 63, and stops at 45 us. The figures come from `signoff sim signoff/kakri.toml pump` at the corner given. `vfh_start_us` is the last time `vfh` was more than 5% below its settled level, which is set by the dip during the VF precharge rather than by the first rise (about 3 us after `en`).

| Corner | vfh_max_v | vfh_min_v | VF at code 63 | vfh - VF | vf_ripple_mv | vfh ripple | vfh_start_us | gate_stress_v |
|---|---|---|---|---|---|---|---|---|
| tt | 4.775 | 4.736 | 3.524 V | 1.21 V | 0.29 | 39 mV | 8.8 | 4.78 |
| ss_cold at 105 C (3.0 V, `vddl` 1.62 V, passives high) | 4.349 | 4.278 | 3.909 V | 0.37 V | 0.24 | 35 mV | 11.8 | 4.35 |
| ff_hot (3.6 V, `vddl` 1.98 V, 105 C) | 5.169 | 5.103 | 4.339 V | 0.76 V | 0.50 | 66 mV | 9.3 | 5.17 |
| ff_hot at -40 C | 5.234 | 5.189 | 3.238 V | 1.95 V | 0.35 | 44 mV | 8.3 | 5.23 |

The table is from the circuit before the window was centred. In the sign-off run of commit 2f8a0a8, with the centred window and the 300 kOhm, 30 pF `vf` filter, the pump bench gives at ff_hot and at ff, -40 C: `vfh_max_v` 5.165 and 5.231, VF at code 63 4.214 and 3.122 V, `vf_ripple_mv` 0.36 and 0.24, and `vfh_start_us` 14.3 and 13.3. The larger filter capacitor pulls `vfh` down further while it precharges, which sets the later start (design note *Resistor window when cold*, section Gain step after ready). The tt and ss rows of the table were not run again.

At ss, 105 C and 3.0 V the top code reaches 3.91 V, above the 3.5 V that the trimmed part needs there, with 0.37 V left across the output stage. The worst gate stress in the pump is the latch PMOS with its gate at `vss` and its n-well at `vfh`, so it equals the largest `vfh`, 5.23 V at ff and -40 C. A 0.3 mV ripple on a VF near 3.5 V moves S by under 0.02%.

With the clock static, `vfh` sits 3 mV under `vdda` through the release switch. The headroom bench at ss_cold then gives VF = 2.664 V at code 23 and 2.944 V at code 63, as in the first circuit (2.664 V and 2.945 V).

| Bench and corner | Figure | Before the pump |
|---|---|---|
| sleep, ff_hot | disabled_na = 26.4 | 21 |
| supply, tt | active_ua = 24.3 | 24.0 |
| startup, tt | vf_precharge_us = 12.4, start_us = 9.9 | 12.1, 9.8 |
| startup, ss_cold | vf_precharge_us = 10.8, start_us = 10.6 | 10.2, 10.0 |
| startup, ff_hot | vf_precharge_us = 13.0, start_us = 8.8 | 12.6, 8.7 |

## Open points

At code 63 the VF precharge takes 15.5 to 16.2 us from `en` in the pump bench, over the 15 us of the architecture, while the startup bench at code 23 stays near 12 us. The diode node overshoots by about 2% while the bias line is still settling and decays over several microseconds, and the kick from the resistor blocks about 14 us after `en` adds to it. A generator on `vdda` hid this at code 63, because VF was clipped there.

## Failures met

**Floating timer stack.** The first timers switched the gates of the whole 0.42/8 stack with the clock. When a stack turned on, its channel charge came out of inner nodes of a few femtofarads, and the transient drove them to -22 V. The stack gates now sit at `vss` with one short switch at its foot, and the inner nodes stay near `vddl`.

**Precharge slew on a small pump.** With 4 pF flying capacitors and a 10 pF reservoir, the slew of `vf` at the start of the precharge pulled `vfh` down to 2.9 V, under `vdda`, and it took 6 us to recover. A second output device from `vdda` did not help (`vfh` still fell to 3.2 V), because the device on `vfh` always has more gate drive by the lift. It can also conduct backwards once `out` is above `vdda`. We doubled the flying capacitors and the reservoir instead.

**Timer glitches at ff and 105 C.** With 0.25 pF timer capacitors the timers rose to about 0.5 V in each half period at ff_hot, `present` dropped, and the release switch tied `vfh` to `vdda` every cycle (0.45 V of ripple, 4.0 V settled). The capacitors are now 1 pF, and the timers peak at 0.15 V.

**Driver leakage.** The plate drivers at 0.15 um drew 1.3 uA from `vddl` with the clock stopped at ff, 105 C. At 0.5 um they leak 0.3 nA.

## VF against vfh

The sign-off run of commit e6792b8 gave `step_agreement` 5.0% at tt against 3%. The step fit with the pump running gave 4290 Hz where the AC sweep with the clock stopped gave 4085 Hz at the same trim entry (7, code 20). An operating point of that run's trimmed deck gave `vf` 2.862 V with `vfh` released to `vdda` (3.30 V), while the step run held `vf` at 2.923 V. The AC benches (trim, noise, loop, thd) therefore judged a part whose resistors were about 5% larger than those of the running part, and the trim search chose its code for that state.

### Cause

This was not the output stage running out of headroom. A scratch operating point of `kakri_vfgen` with its bias at tt, code 20, and `vfh` forced from 3.30 V to 4.75 V shows VF rising smoothly by about 40 mV per volt of `vfh`, with the output device 0.34 V clear of saturation at 3.30 V. The DAC current into the diode stacks rose 9.7% over that range (155 nA to 170 nA). The DAC units (PMOS 0.5/4 in weak inversion) drove `top` directly, so their drain-source voltage was `vfh` - VF, 0.44 V with the rail released and 1.83 V with the pump running, and their output conductance took about 8% of the change. The NMOS sinks of the DAC reference took the other 1.6%, because their drains sit at `pref`, one VSG under `vfh`. VF moves by about S/2 times the relative change in current, so 9.7% gave the 60 mV.

### Fix

Both mirrors now hold their own drain voltage whatever `vfh` is:

| Device | Size | Function |
|---|---|---|
| xcas | PMOS 8/1 | cascode between the DAC units (`dacsum`) and `top` |
| xcasd, xcasi | PMOS 0.5/20 diode on one 1/4 input unit (34 nA) | cascode gate `pcas`, about 1.2 V under `vfh` |
| xrefk | NMOS 2/1, gate at `vdda` | cascode over the ten reference sinks |

The units now see about 0.2 V, which keeps them in saturation in weak inversion, and the wide cascode takes little of the static headroom. In the scratch sweep VF at code 20 moves by 1.2 mV from `vfh` = 3.30 V to 4.75 V (2.8465 V to 2.8453 V), against 59 mV before. The units run at a lower drain voltage than before in both states, so VF at a given code comes out 15 mV lower with the rail released and about 75 mV lower with the pump running. The trim search absorbs this, and it still picks entry 7 at tt. The cost to the static cap at code 63 is 6 mV at tt and 9 mV at ss_cold (headroom bench, 3.2447 V and 2.9350 V against 3.2503 V and 2.9438 V).

Note that the running part now runs at the cutoff that the trim chose, where before it ran about 5% fast at tt. That 5% had also raised the step bench's cutoff at 3.0 V, so `cutoff_low_supply` falls by a few percent at every corner while staying within its limits (table below).

### Results

Each figure comes from `signoff sim signoff/kakri.toml BENCH --corner CORNER --samples 0` on the committed generator, with the conditions given (the step bench at tt also runs its `at` points of 3.0 V, 27 C and 105 C). The column Before gives the sign-off run that the README quotes, the section Results above, or for the headroom bench the same command on the generator without the cascodes.

| Bench and conditions | Figure | Before |
|---|---|---|
| step, tt, 3.3 V, 27 C | step cutoff 4038.0 Hz, AC cutoff 4033.6 Hz, `step_agreement` 0.11% | 4290 Hz, 4085 Hz, 5.0% |
| step, tt, 3.0 V, 27 C | 4007.9 Hz, VF generator margin 1577 mV, drain margin 754 mV | 4223 Hz |
| step, tt, 3.0 V, 105 C | 3847.8 Hz, 1237 mV, 355 mV | 3994 Hz, 1167 mV, 304 mV |
| step, ss_cold process and passives, 3.0 V, 105 C | 3788.8 Hz, 787 mV, 168 mV (entry 12, code 39) | 3895 Hz, 726 mV, 121 mV |
| step, ss_cold process and passives, 3.0 V, 27 C | 3985.1 Hz, 1202 mV, 630 mV | 4166 Hz |
| step, ff_hot process and passives, 3.0 V, 27 C | 4031.2 Hz, 1922 mV, 835 mV (entry 1, code 6) | 4080 Hz |
| step, ff_hot process and passives, 3.0 V, 105 C | 3883.5 Hz, 1640 mV, 499 mV | 3879 Hz |
| trim, ss_cold | 4097.6 Hz, entry 12, 43.83 dB at 40 kHz | 4156 Hz, 43.5 dB |
| trim, tt | 4033.6 Hz, entry 7, 44.6 dB at 40 kHz, 4201.5 Hz at the middle code | 4085 Hz, 44.2 dB, 4249 Hz |
| startup, tt | start 9.93 us, VF precharge 11.56 us | 9.9 us, 12.4 us |
| startup, ss_cold | start 10.60 us, VF precharge 10.32 us | 10.6 us, 10.8 us |
| startup, ff_hot | start 8.76 us, VF precharge 16.10 us | 8.8 us, 13.0 us |
| pump, tt, 27 C | `vfh` at most 4.781 V, VF at code 63 3.451 V, precharge 12.06 us | 4.775 V, 3.524 V |
| pump, tt, -40 C and 105 C | `vfh` at most 4.806 V and 4.763 V | |
| pump, ff_hot, -40 C and 105 C | `vfh` at most 5.235 V and 5.171 V | 5.23 V, 5.17 V |
| headroom, tt | VF 2.8969 V at code 23, 3.2447 V at code 63 | 2.9116 V, 3.2503 V |
| headroom, ss_cold | 2.6485 V, 2.9350 V | 2.6637 V, 2.9438 V |
| headroom, ff_hot | 3.3615 V, 3.5550 V | 3.3694 V, 3.5593 V |
| noise, ff_hot | 143.2 uVrms (entry 1) | 143.1 uVrms |
| supply, tt | active current 23.75 uA | 24.1 uA |
| loop, tt | phase margin 76.1 degrees (boost), 76.9 (normal) | 76.1 degrees |
| wake, tt | settling 172.5 us, error after `ready` 1.30 mV, excursion 0.272 V, gain 0.9968 | 172.5 us, 1.75 mV, 0.27 V, 0.998 |
| wake, ss_cold | settling 267.9 us, error after `ready` 51.9 mV, excursion 1.441 V, gain 0.9977 | 263.9 us, 44.4 mV, 1.47 V, 0.997 |
| wake, ff_hot | settling 200.9 us, error after `ready` 4.40 mV, excursion 0.277 V, gain 0.9964 | 191.5 us, 3.97 mV, 0.28 V, 0.997 |

In the step run at tt, `vf` holds 2.8453 V from 100 to 160 us, within 1.2 mV of the scratch operating point, and the precharge peaks near 2.93 V about 9 us after `en` before it settles. `out` dips to about 1.14 V at tt and 1.12 V at ss_cold while the op-amp wakes up, as it did before (design note Op-amp and level shifters), and is back at `vcm` long before `run`. The VF precharge keeps its overshoot of about 4% and its slow decay (section Open points), and at ff_hot in the startup bench (code 23) it now takes 16.1 us against 13.0 us, over the 15 us of the architecture. We have not traced that change. In a scratch operating point at ff and 105 C the precharge level sits 0.7% under the final one at code 20, and from `vfh` = 3.6 V to 5.15 V the final level moves by under 1 mV and the precharge level by 7 mV. A scratch copy of the pump bench at ff_hot and 105 C with the `vf` waveform saved, run once with each generator, gives 18.8 us with the cascode against 18.2 us without, with the same shape.

At ff_hot the wake bench settles 9 us later, as a filter that no longer runs faster than its trim should, and leaves 4.40 mV after `ready` against 3.97 mV. Both rows hold, but the error after `ready` has only 0.6 mV left to its 5 mV limit, and we have not traced that change. At ss_cold the three wake rows that were already missed stay missed, with settling 4 us and the error after `ready` 7.5 mV worse (design note Boosted settling at ss_cold).

This is the first attempt on `step_agreement`, and it meets the row at tt.

## At the end of BOOST

When BOOST ends, the generator's stacks and the resistors' `vf` stacks leave their bypass together, and `vf` moves to its normal-mode level. On mismatch sample 5 at tt (code 20, scratch copy of the wake_mismatch deck of commit f967f39) `vf` goes from 2.813 V to 2.825 V. It overshoots to 2.838 V 2 us after the edge, while the generator's output settles in about 5 us, and the 1 MOhm filter then brings it within 0.5 mV of its final level 26 us after the edge. Operating points of the same sample at codes 19 to 21 give 0.018 mV of `out` per mV of `vf` in normal mode and 0.009 mV boosted, so the step moves `out` by about 0.2 mV. The generator's own output carries about 35 mV peak to peak of clock ripple there, of which 0.5 mV is left on `vf`. The error after `ready` on that sample came from the resistors' boost step instead (design note Boosted settling at ss_cold, attempt 4).

# Op-amp and level shifters

## Op-amp

`kakri_opamp` is a two-stage Miller op-amp. The first stage is an NMOS pair (8/20 each) on a 2 uA tail with a PMOS mirror load (4/20), and the second stage is a PMOS common source (40/1) on an 8 uA NMOS sink. The 0.5 uA `ibias` line goes into the op-amp's own 2/20 diode, and the tail (four units) and the sink (sixteen units) are copies of it. The op-amp draws 10.0 uA from `vdda` at tt, plus the 0.5 uA bias line.

The pair runs in strong inversion, so its gm goes with the square root of the bias current. This matters because the bias current from `kakri_bias` moves a lot over the corners: in the loop bench it is 0.305 uA at ss_cold, 0.50 uA at tt and 0.845 uA at ff_hot. The pair sits in its own isolated p-well with the body on the tail, which leaves the tail 0.62 V at ss_cold. It is 160 um2 a side for flicker noise.

Every mirror and current source is 20 um long. The load mirror is kept narrow, so its pole stays between 1.9 and 2.2 MHz at the three corners, well above the unity-gain frequency.

The compensation is 1.8 pF of cap_mim_m3_1 (30 x 30 um) in series with a 40 kOhm res_high_po nulling resistor (0.5 x 60 um), from the first-stage output to `out`. The resistor puts the Miller zero in the left half plane, where it adds a few degrees at the crossover.

With `pd` high, the bias line is pulled to `vss` and both mirror gates and the second-stage gate to `vdda`. The op-amp then draws under 0.1 nA, and its output passes under 0.1 nA between 1.25 and 2.05 V (operating point of the op-amp alone with `pd` high, three corners).

### Results

The open-loop figures come from an AC run of `kakri_opamp` alone, with a DC servo on the inverting input and its load: 5.1 pF and 1 MOhm to `vcm` on `out`, and Cf in series with 0.6 pF. The bias line is an ideal source set to the current that `kakri_bias` gives at that corner. Noise is from `.noise` on the biquad with noiseless ideal resistors, so it is the op-amp's share alone (20 Hz to 20 kHz, at `out`). The swing row is the gain error of an inverting unity-gain stage with 1 MOhm resistors at the two ends of the swing.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias line | 0.50 uA | 0.305 uA | 0.845 uA |
| DC gain | 93.6 dB | 93.0 dB | 88.1 dB |
| Gain-bandwidth | 672 kHz | 560 kHz | 818 kHz |
| Phase margin, open loop with load | 78 deg | 79 deg | 77 deg |
| Gain error at out = 1.15 V and 2.15 V | 0.007% | 0.009% | 0.013% |
| Output noise, op-amp only | 27.0 uVrms | 23.8 uVrms | 30.4 uVrms |
| Supply current | 10.0 uA | 6.1 uA | 16.9 uA |

The loop gain inside the biquad is measured by tb/loop.sp with every block on transistors. It injects at the op-amp output by voltage and by current in two AC runs, and combines them as T = (Tv Ti - 1) / (Tv + Ti + 2), so the finite output impedance of the op-amp does not bias the result. The figures below are from `signoff sim` of the loop bench at each corner.

| tb/loop.sp | tt | ss_cold | ff_hot |
|---|---|---|---|
| Phase margin, normal | 77.1 deg | 77.1 deg | 76.6 deg |
| Phase margin, boosted | 76.2 deg | 76.2 deg | 75.7 deg |
| Unity-gain frequency, normal | 634 kHz | 532 kHz | 764 kHz |
| Unity-gain frequency, boosted | 626 kHz | 526 kHz | 749 kHz |
| DC level of `out` | 1.652 V | 1.668 V | 1.653 V |

Boost changes little because the crossover is set by Cf and the load, and the resistors only matter far below it. The offset of `out` from `vcm` comes mostly from the resistors, since B sits within 1.6 mV of `vcm` in the same runs.

The same bench at the crossings of the corners (`signoff sim --at`) stays well clear of the limit:

| tb/loop.sp crossing | Phase margin | Unity-gain frequency |
|---|---|---|
| ss, 3.0 V, 105 C | 80.3 deg | 505 kHz |
| ss, 3.6 V, -40 C | 76.6 deg | 543 kHz |
| ff, 3.0 V, 105 C | 75.1 deg | 750 kHz |
| ff, 3.0 V, -40 C | 71.3 deg | 799 kHz |

The fault tests/faults/opamp_compensation.patch cuts the Miller capacitor to a tenth. Applied to a copy of the project, `signoff sim` of the loop bench gives 6.4 deg at tt (crossing at 2.7 MHz), 7.4 deg at ss_cold and 4.1 deg at ff_hot.

## Level shifters

Each up-shifter is a `vddl` inverter (01v8, 0.5 um long) driving a cross-coupled latch of thick devices: 4/0.5 NMOS pull-downs and 1/2 PMOS loads, then a thick inverter on each side. The pull-downs only see `vddl` on their gates, so they are made strong and the loads weak. In a transient of `kakri_shift` alone, `pd` and `run` follow `en` and `run_l` within 4 ns of the input edge at the three corners, and at vddl = 1.62 V with vdda = 3.6 V at ss and ff, -40 C and 105 C. The boost and trim shifters are the same cell. `en` gives `pdb` and `pd`, so `pd` is high while `en` is low.

`bias_ok` comes down to `vddl` through a thick inverter powered from `vddl` (its gate sees `vdda`) and a 01v8 inverter.

At rest the whole block draws at most 14 nA from `vdda` (ff_hot) and 2.2 nA from `vddl` (ss, 105 C, vddl = 1.62 V, vdda = 3.6 V).

Note that with `vddl` absent and `vdda` present, the latches hold whatever state they powered up in, so `pd` is not guaranteed high then.

## Power-on clear

A 1.0 pF capacitor charges from `vddl` through four series 0.42/20 01v8 PMOS with grounded gates, and three inverters turn it into `por_l`. The first inverter is thick-oxide, so the charge left after a drop of `vddl` stays below its threshold. A 01v8 PMOS diode drains the capacitor back into `vddl` when `vddl` falls.

| `kakri_shift` alone, 10 us ramp of vddl from 0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| `por_l` falls | 14.9 us | 20.1 us | 12.1 us |
| Capacitor after 20 us at vddl = 0 | 0.46 V | 0.60 V | 0.27 V |
| Second ramp from 80 us: `por_l` high from | 86.5 us | 89.4 us | 84.0 us |
| `por_l` falls again | 91.5 us | 91.5 us | 91.0 us |

The second pulse is short, because the capacitor starts from what the diode leaves on it, but it is asserted at every corner.

## Clamps

The rest state uses three transmission gates (10/0.5 NMOS, 20/0.5 PMOS), which measure 470 Ohm at tt, 1.2 kOhm at ss_cold and 390 Ohm at ff_hot at 1.65 V. Node A goes to `vcm` and `out` goes straight to B, shorting Cf, while `run` is low or `pd` is high. B goes to `vcm` while `pd` is high. While the op-amp is powered and `run` is low, it therefore holds `out` and B at `vcm` as a unity follower.

We checked this in a transient of the loop bench with every block on transistors (`vin` at 1.9 V, `en` at 5 us, `run` at 30 us). Just before `run` rises, `out` and B sit within 1.6 mV of the `vcm` node and A within 0.3 mV at the three corners. Note that `out` dips to between 1.05 and 1.16 V while the op-amp wakes up. This is harmless because A is clamped and Cf is shorted, and from 15 us after `en` on, `out` stays within 1.6 mV of `vcm` at every corner.

## Design failures

**Clamp fight.** A hard clamp from `out` to `vcm` was never used, because with B clamped as well the powered op-amp would run open loop on its offset. The first cut shorted Cf from `out` to B and clamped A and B to `vcm` while `run` was low or `pd` high. In a transient of the loop bench with ideal stand-ins for the resistors, bias and VF at tt, the clamp on B held the inverting input so firmly that the op-amp saw only a few mV of error. Its output stage sank its 8 uA through the clamps and left `out` 15 mV low, and the first-stage output, pulled to `vdda` while disabled, slewed down so slowly that it was still 0.3 V high when `run` rose 25 us after `en`. `out` then dipped by 230 mV at release. B is now clamped only while `pd` is high, so the op-amp becomes a follower as soon as it is powered.

**Gain-bandwidth over the bias spread.** The first op-amp had a 40/4 pair in weak inversion on a 1 uA tail, whose gm follows the bias current over the temperature. With the real bias, `signoff sim` of the loop bench crossed at 435 kHz at ss_cold and 878 kHz at ff_hot, and the op-amp alone at the same bias current reached only 458 kHz at ss_cold. The pair is now 8/20 in strong inversion on a 2 uA tail with 1.8 pF of compensation, which gives 560 to 818 kHz. The larger tail also keeps the op-amp's share of the output noise near where it was (27 uVrms at tt against 24 uVrms before).

**POR leakage.** The 01v8 PMOS at 0.15 um leaks about 0.1 uA per um at ff_hot, so the first POR drew 160 nA from `vddl` at rest (transient of `kakri_shift` alone, ff_hot). Every 01v8 device is now 0.5 um long.

**POR timing node.** The discharge diode first had its n-well on the timing node, so its drain junction charged that node from `vddl` during the ramp. The node followed about 0.7 V below `vddl`, and `por_l` fell at 7.5 us at tt, before the ramp had ended. The well now sits on `vddl`.

# Settling at the edges of the input range

The wake bench steps `vin` between 1.90 and 1.40 V, so `out` ends 0.25 V from rest. A 0.5 V step that ends at an edge of the input range (1.55 to 2.05 V, or 1.75 to 1.25 V) leaves `out` 0.4 V from rest, and whatever the end of BOOST does to the filter's state grows with that distance. The bench `wake_edge` (`python3 tb/wake.py --edge`) runs the wake deck with those two steps, one a burst, and the rows `settling_edge` and `ready_error_edge` hold it at every corner, and `settling_edge_slow_hot` and `ready_error_edge_slow_hot` at ss, 105 C, 3.0 V with the passives high, where the trimmed VF is highest.

## Runs

Schematic netlists, trim found by the bench's own search. The first column is the circuit of commit b4f1f15 with the bench added, at ff_hot and at ss, 105 C, 3.0 V only (`signoff sim signoff/kakri.toml wake_edge`). The second is the sign-off run of commit 0936e41, with the window centred on `vcm` (design note *Resistor window when cold*) and BOOST still 140 clocks. The third is `signoff sim signoff/kakri.toml wake_edge` on the circuit with BOOST at 120 clocks and the 300 kOhm `vf` filter (design note *Resistor window when cold*, section Gain step after ready), before the commit that brought them in.

| Corner | Settling, b4f1f15 | Settling, 0936e41 | Settling, BOOST 120 | After `ready`, b4f1f15 | After `ready`, 0936e41 | After `ready`, BOOST 120 |
|---|---|---|---|---|---|---|
| tt | | 174.3 us | 181.3 us | | 2.97 mV | 2.45 mV |
| ss_cold | | 186.1 us | 199.8 us | | 2.62 mV | 2.13 mV |
| ff_hot | 273.4 us | 265.9 us | 214.1 us | 7.25 mV | 6.16 mV | 4.36 mV |
| ss, 105 C, 3.0 V | 276.7 us | 181.8 us | 208.0 us | 6.59 mV | 2.97 mV | 2.40 mV |

With BOOST at 120 clocks every corner settles in time. `ready` rose 224 us after `en` (226 us at ss, 105 C) with the TRIM of 72 clocks of that run, and rises 242 us after `en` with the present 90 (design note *Resistor window when cold*). The error after `ready` at ff_hot kept 0.64 mV to its 5 mV limit in that run.

## Where the late settling came from

We looked for the cause in scratch transients of the analog top with `vfh` from a 5.15 V source in place of the pump, the clock stopped and the sequencer's edges from sources at the wake bench's times, at ff_hot with code 6 and the step to 2.05 V. That copy settles in 256 us where the sign-off run took 266 us, and shows the same shape. The runs for 100, 130, 150, 160 and 170 clocks below were made before the copy took the sign-off's ngspice start-up file (ngbehavior=hsa), which moved the 140-clock figure by 1.5 us.

BOOST is a second-order response of its own. `out` undershoots its level by 25 mV 133 us after `en` and comes back through it near 180 us, still rising at some 0.4 mV/us. With 140 clocks BOOST ends right there, and the normal-mode poles, half as fast, carry that motion into an overshoot of 6 mV that decays at the normal speed. Held boosted to the end, `out` settles 2.4 mV above the normal-mode level (1.7 mV on the step to 1.40 V), and the resistors' charge as BOOST ends adds a kick of a few millivolts. Holding `vf` stiff (a 1 kOhm filter resistor) moved the settling by 2 us only, so the disturbance of `vf` is not what delays it.

The time at which BOOST ends decides the outcome. In the same scratch deck, settling on the step to 2.05 V at ff_hot was 266, 271 and 276 us for BOOST of 150, 160 and 170 clocks, and 242, 171, 179 and 191 us for 130, 120, 110 and 100 clocks. With 120 clocks the normal poles take over while `out` is still 12 mV short and on its way back, and they bring it in with less overshoot. Shorter still, the boosted response has not come far enough, and the step to 1.25 V suffers: at 110 clocks it left 5.6 mV after `ready` at ff_hot. At 120 clocks the scratch runs of both edge steps and both wake-bench steps at tt, ss_cold, ff_hot and ss, 105 C, 3.0 V settled within 213 us, with at most 4.0 mV after `ready`.

## Attempts

| Attempt | Change | ff_hot settling | ff_hot after `ready` |
|---|---|---|---|
| 1 | window centred on `vcm`, boost charge of the generator's stacks balanced | 265.9 us | 6.16 mV |
| 2 | BOOST of 120 clocks in place of 140 | 214.1 us | 4.36 mV |

The shorter BOOST costs the wake bench's own step some settling margin at ff_hot (211.1 us against 174.8 us, 3.60 mV after `ready` against 2.21 mV, `signoff sim signoff/kakri.toml wake` before the commit), and both stay inside their limits.

In the first attempt, scratch transients of the generator with three resistors (terminals held by sources, ff_hot, code 6) showed VF - VSL rising 9 mV over its final level as BOOST ended where it rose 33 mV, because the generator's own stacks got balance capacitors, and the charge that the terminals at `vcm` take as BOOST ends at -149 fC against -125 fC before. That left ff_hot late.

A first version of the bench used the wake deck's 300 us bursts and took each settled level 270 to 295 us after `en`. A residue that decays at the normal speed was still there, so the level was off by it and the settling time read short: 213.6 us at ff_hot on the circuit of b4f1f15, where the 450 us bursts give 273.4 us.

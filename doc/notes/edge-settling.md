# Settling at the edges of the input range

The wake bench steps `vin` between 1.90 and 1.40 V, so `out` ends 0.25 V from rest. A 0.5 V step that ends at an edge of the input range (1.55 to 2.05 V, or 1.75 to 1.25 V) leaves `out` 0.4 V from rest, and whatever the end of BOOST does to the filter's state grows with that distance. The bench `wake_edge` (`python3 tb/wake.py --edge`) runs the wake deck with those two steps, one a burst, and the rows `settling_edge` and `ready_error_edge` hold it at every corner, and `settling_edge_slow_hot` and `ready_error_edge_slow_hot` at ss, 105 C, 3.0 V with the passives high, where the trimmed VF is highest.

## Runs

Schematic netlists, trim found by the bench's own search. "Before" is `signoff sim signoff/kakri.toml wake_edge` on the circuit of commit b4f1f15 with the bench added, at ff_hot and at ss, 105 C, 3.0 V only; "after" is the sign-off run of commit 0936e41, with the window centred on `vcm` (design note *Resistor window when cold*).

| Corner | Settling before | Settling after | After `ready`, before | After `ready`, after |
|---|---|---|---|---|
| tt | | 174.3 us | | 2.97 mV |
| ss_cold | | 186.1 us | | 2.62 mV |
| ff_hot | 273.4 us | 265.9 us | 7.25 mV | 6.16 mV |
| ss, 105 C, 3.0 V | 276.7 us | 181.8 us | 6.59 mV | 2.97 mV |

Before, the edge steps settled late at ff_hot and at ss, 105 C, 3.0 V. At ff_hot `out` overshot by 6% of the step in BOOST, and as BOOST ended it was within 1 mV of its final level but still moving, while VF rose 37 mV over its boosted level in the first microseconds and settled 19 mV above it. The normal-mode poles carried that into an overshoot of some 8 mV, which decays at the normal speed.

After, ss, 105 C, 3.0 V settles in time, but ff_hot is still late and still 6 mV off at `ready`, so `settling_edge` and `ready_error_edge` stand in `signoff/pending`. In scratch transients of the generator with three resistors (terminals held by sources, ff_hot, code 6), VF - VSL now rises 9 mV over its final level as BOOST ends where it rose 33 mV, because the generator's own stacks have balance capacitors, and the charge that the terminals at `vcm` take as BOOST ends is -149 fC against -125 fC before. The runs do not separate how much of the change each part makes, and what still moves `out` at ff_hot has not been found. Nothing in the sequence changed: BOOST still ends 172.5 us after `en` and `ready` rises at 244.3 us. This is the first recorded attempt.

A first version of the bench used the wake deck's 300 us bursts and took each settled level 270 to 295 us after `en`. A residue that decays at the normal speed was still there, so the level was off by it and the settling time read short: 213.6 us at ff_hot on the circuit of b4f1f15, where the 450 us bursts give 273.4 us.

# Settling at the edges of the input range

The wake bench steps `vin` between 1.90 and 1.40 V, so `out` ends 0.25 V from rest. A 0.5 V step that ends at an edge of the input range (1.55 to 2.05 V, or 1.75 to 1.25 V) leaves `out` 0.4 V from rest. The bench `wake_edge` (`python3 tb/wake.py --edge`) runs the wake deck with those two steps, one a burst of 450 us, and the rows `settling_edge` and `ready_error_edge` hold it at every corner. Two more pairs run it where it binds: `settling_edge_slow_hot` and `ready_error_edge_slow_hot` at ss, 105 C, 3.0 V with the passives high, where the trimmed VF is highest, and `settling_edge_fast_low` and `ready_error_edge_fast_low` at ff, 105 C, 3.0 V with the passives low. `make edge` runs the bench at all 18 crossings of process, supply and temperature outside CI, one core each, and prints a table of them.

## How an edge step settles

BOOST runs for 120 clocks from `run` and ends 154 us after `en`, and `ready` rises 90 clocks later. The boosted response is not over when BOOST ends: `out` is still 9 to 21 mV from its level and on its way there (`make edge`, below). That costs little by itself. Every resistor doubles at the same instant while A and `out` keep their voltages, so the normal-mode filter carries on along the boosted path at half the speed, and it swings past the level no further than the boosted response would have. With the three resistors replaced by ideal ones that halve while `boost` is high, `out` settles 202, 192 and 174 us after `en` for BOOST of 110, 120 and 140 clocks at ff, 105 C, 3.0 V, the same for both steps, and leaves at most 1.5 mV after `ready`.

What the end of BOOST adds is charge. As the bypassed lower halves come back into the resistor stacks, the resistor terminals near `vcm` lose charge. At ff, 105 C, 3.0 V each of R3's two terminals loses about 37 fC within 10 us and the terminals of R1 and R2 on A together about 58 fC, and a tail of about 1 nA at B and 2 nA at A follows over some 50 us. Node B has only R3 on it, and its share moves `out` at once through the 19 pF of Cf. A sums three terminals on 84 pF, and its share reaches `out` through the filter some 40 us later. Each resistor holds a pair of balance capacitors for this (design note *Resistor window when cold*), and `kakri_analog` adds two more on B and two on A: 1.6/8 gate capacitors, inverted only while `boost` is high, that hand the charge back as BOOST ends. The boosted level also sits 1.6 to 2.4 mV above the normal one at that crossing, and the normal poles take that up after BOOST.

## Runs

`make edge` on commit be3478f, schematic netlists, each crossing's own trim search at 27 C and 3.3 V. Settling is the later of the two steps, and the error is the largest distance of `out` from its settled level after `ready`. The columns marked a2b2c06 come from the same target on that commit, without the balance capacitors of A and B. That run's ss crossings and tt at 3.6 V, 27 C were stopped before they finished.

| Process | vdda | Temp. | Code | Settling, a2b2c06 | Settling | After `ready`, a2b2c06 | After `ready` |
|---|---|---|---|---|---|---|---|
| tt | 3.0 V | -40 C | 20 | 185.0 us | 195.8 us | 2.24 mV | 2.10 mV |
| tt | 3.0 V | 27 C | 20 | 187.9 us | 191.2 us | 2.68 mV | 2.07 mV |
| tt | 3.0 V | 105 C | 20 | 219.4 us | 198.0 us | 3.52 mV | 2.66 mV |
| tt | 3.6 V | -40 C | 20 | 174.7 us | 184.4 us | 3.00 mV | 2.43 mV |
| tt | 3.6 V | 27 C | 20 |  | 189.2 us |  | 1.94 mV |
| tt | 3.6 V | 105 C | 20 | 212.1 us | 191.8 us | 3.46 mV | 2.51 mV |
| ss, passives high | 3.0 V | -40 C | 39 |  | 209.3 us |  | 1.94 mV |
| ss, passives high | 3.0 V | 27 C | 39 |  | 193.3 us |  | 1.85 mV |
| ss, passives high | 3.0 V | 105 C | 39 |  | 205.6 us |  | 1.57 mV |
| ss, passives high | 3.6 V | -40 C | 39 |  | 198.7 us |  | 1.82 mV |
| ss, passives high | 3.6 V | 27 C | 39 |  | 192.7 us |  | 1.74 mV |
| ss, passives high | 3.6 V | 105 C | 39 |  | 204.3 us |  | 1.67 mV |
| ff, passives low | 3.0 V | -40 C | 6 | 181.1 us | 193.0 us | 2.35 mV | 2.51 mV |
| ff, passives low | 3.0 V | 27 C | 6 | 189.0 us | 188.3 us | 3.33 mV | 2.50 mV |
| ff, passives low | 3.0 V | 105 C | 6 | 255.4 us | 211.4 us | 5.29 mV | 3.69 mV |
| ff, passives low | 3.6 V | -40 C | 6 | 166.2 us | 178.6 us | 2.97 mV | 2.48 mV |
| ff, passives low | 3.6 V | 27 C | 6 | 180.9 us | 185.8 us | 3.22 mV | 2.40 mV |
| ff, passives low | 3.6 V | 105 C | 6 | 214.4 us | 191.6 us | 4.22 mV | 2.83 mV |

Every crossing meets both rows, by 38.6 us and 1.31 mV at the least, both at ff, 105 C, 3.0 V. The capacitors cost the slow process some settling: ss, 3.0 V, -40 C settles in 209.3 us against 200.7 us in the sign-off run of a2b2c06.

The eight mismatch samples of the wake_mismatch bench at tt (`signoff sim signoff/kakri.toml wake_mismatch --corner tt` on be3478f) leave 0.16 to 1.93 mV after `ready` (limit 5), against 0.04 to 2.29 mV in the sign-off run of a2b2c06, and their gain lies between 0.983 and 1.010. The noise at ff_hot stays 149.3 uVrms (`signoff sim signoff/kakri.toml noise --corner ff_hot` on be3478f).

## Where the late settling came from

Before the balance capacitors, the step to 2.05 V at ff, 105 C, 3.0 V settled 255.4 us after `en` and left 5.29 mV after `ready`. `out` was 13.6 mV short of its level when BOOST ended, came through it 32 us later and rose 5.3 mV past it 80 us after the edge, where the ideal resistors above reach 0.8 mV past it.

We split that overshoot in scratch transients of the analog top with `vfh` from a source, the clock stopped and the sequencer's edges from sources at the wake bench's times (these settle within 1 us of the bench at that crossing, 254.6 against 255.4 us). A second run held `boost` high to the end and gave the boosted path and level. Taking the boosted path slowed to half speed and the boosted level's offset as the undisturbed response, the rest of `out` rose to 5.5 mV some 45 us after the edge and decayed over 150 us, on both steps and with the same sign, so it does not depend on the signal. Holding `vf` and `vsl` at their normal levels from sources left it as it was. Replacing R3 alone by an ideal resistor cut it to 1.5 mV and the boosted level's offset from 2.4 to 1.1 mV. Currents read through zero-volt sources at the terminals gave the charges above.

The time at which BOOST ends set how much of that kick the boosted response cancelled. On the step to 2.05 V the response ends BOOST below its level and the kick lifts it, so an early end hides the kick. On the step to 1.25 V both push the same way. In the same scratch deck without the balance capacitors, BOOST of 140 clocks settled in 280.8 us. With them, BOOST of 110, 120, 130 and 140 clocks settles both steps within 220.3, 211.1, 196.8 and 177.1 us and leaves at most 3.0 to 4.5 mV after `ready`. The rest after `ready` is mostly the boosted level's offset and the charge's tail, which the capacitors do not take up.

In the same deck at tt and ss_cold the capacitors move the settling of the two steps from 180.1 and 186.4 us to 194.1 and 170.9 us (tt), and from 190.8 and 183.0 us to 201.8 and 172.0 us (ss_cold). There the terminals gain charge as BOOST ends, so the capacitors push the other way, by 1 to 3 mV. One capacitor on B alone gave 174.8 and 224.8 us at ff, 105 C, 3.0 V with 4.72 mV after `ready`, and two on B 180.3 and 217.6 us with 4.24 mV.

## BOOST of 120 clocks

With BOOST at 140 clocks and before the window was centred, the edge steps settled in 273 to 277 us at ff_hot and at ss, 105 C, 3.0 V. A first version of the bench took each settled level 270 to 295 us after `en`, while a residue decaying at the normal speed was still there, and read 213.6 us at ff_hot where the 450 us bursts give 273.4 us. In scratch transients at ff_hot, settling on the step to 2.05 V was 266, 271 and 276 us for BOOST of 150, 160 and 170 clocks, and 242, 171, 179 and 191 us for 130, 120, 110 and 100 clocks. At 110 clocks the step to 1.25 V left 5.6 mV after `ready` with the TRIM of 72 clocks of that time. BOOST of 120 clocks costs the wake bench's own step some margin at ff_hot (211.1 against 174.8 us in its run before that commit).

## Attempts

| Attempt | Change | ff_hot settling | ff, 105 C, 3.0 V settling | Worst after `ready` |
|---|---|---|---|---|
| 1 | window centred on `vcm`, boost charge of the generator's stacks balanced | 265.9 us | not run | 6.16 mV (ff_hot) |
| 2 | BOOST of 120 clocks in place of 140 | 214.1 us | 255.4 us | 5.29 mV (ff, 105 C, 3.0 V) |
| 3 | two balance capacitors on B and two on A | 191.6 us | 211.4 us | 3.69 mV (ff, 105 C, 3.0 V) |

In the first attempt, scratch transients of the generator with three resistors (terminals held by sources, ff_hot, code 6) showed VF - VSL rising 9 mV over its final level as BOOST ended, where it had risen 33 mV, because the generator's own stacks got balance capacitors, and the charge that the terminals at `vcm` take as BOOST ends went to -149 fC from -125 fC. That left ff_hot late. The second attempt met every corner of the sign-off run but was never run at ff with 3.0 V, where the overshoot is 1.1 mV larger than at 3.6 V.

# THD under mismatch

The thd testbench drives a 0.8 Vpp, 1 kHz tone through the filter at the fixed code 20 (trim entry 7, the code the trim search picks at tt) with the clock stopped. Its distortion comes from the three resistors, and on a mismatch sample two things set it: how far VF sits above the cliff of the `vf` devices at the top of the swing, and how well every returned copy keeps its gain over the swing.

## VF at the fixed code

Because the code is fixed, a die whose DAC, bias or generator diodes give less VF at code 20 runs with a smaller S. On sample 4 of commit f967f39 (netlists equal to those of c26f0f7) VF is 2.7995 V against 2.8467 V on the nominal part, and `out` sits 16.6 mV above `vcm` against 5.4 mV, so its top reaches 2.064 V. We separated the two parts in scratch copies of the thd deck with the sample's seed, in which a source forces `vf` and the generator's output is cut from it:

| Deck of f967f39 | VF | THD |
|---|---|---|
| nominal | 2.8467 V, its own | 54.40 dB |
| nominal | 2.7993 V, forced | 48.83 dB |
| sample 4 | 2.7995 V, its own | 44.19 dB |
| sample 4 | 2.8465 V, forced | 50.71 dB |

VF accounts for 5.6 to 6.5 dB of the miss, and the mismatch of the resistors and the op-amp for 3.7 to 4.6 dB. The generator's devices come before the resistors in the netlist, so sample 4 keeps the same VF as long as the generator is unchanged.

A single resistor shows where the dependence on VF comes from. In a scratch DC deck (VF from a source, n2 at 1.65 V, n1 swept from 1.25 to 2.05 V, and the harmonics of a 0.4 V cosine read off the sweep) the resistor of f967f39 gives:

| VF | THD of the n1 current | HD2 | HD3 | HD2 of I3 - I1 alone |
|---|---|---|---|---|
| 2.7995 V | 51.7 dB | -56.4 dB | -55.2 dB | -55.3 dB |
| 2.8467 V | 60.7 dB | -74.3 dB | -64.1 dB | -102 dB |
| 2.900 V | 58.6 dB | -58.9 dB | -79.9 dB | -60.4 dB |
| 2.950 V | 56.4 dB | -56.9 dB | -67.1 dB | -58.0 dB |

The distortion is in the two devices' own currents, while every copy error stays below -75 dB. Below about 2.85 V the `vf` device enters weak inversion at the top of the swing, which gives HD2 and HD3 (the cliff). Above it HD2 comes back with the other sign. The `vf` device then works at 0.4 to 0.5 V of overdrive at mid-swing and the `vss` device at 0.85 V, and their curvatures part. That is the drop one trim entry high in the design note *Runs outside CI*, and the fold's common-mode dependence is not needed to explain it. Code 20 sits close to the best VF at tt. 50 mV below it costs a single resistor 9 dB, 50 mV above it 2 dB.

## Copies that lose their gain

Mismatch in these models is a threshold shift. A mirror in strong inversion turns a threshold shift into an error proportional to the overdrive, which is linear in the terminal voltage and only moves R. A mirror in weak inversion, or one at the edge of saturation whose current follows its cascode, makes an error proportional to the current, and that brings the square term back.

Ten seeds of the single-resistor deck, with each terminal swept in turn, give twenty figures. The resistor of f967f39 gave 53.1 dB at worst and 58.7 dB on average. The worst copy was I2 out of n2 (xp2b into the NMOS mirror xn2d, xn2o) with -53.6 dB of HD2. On that seed the current ratio of xp2b to xp2d fell from 1.0172 at 78 nA to 1.0011 at 612 nA, while the NMOS ratio moved by 0.6%. The PMOS mirror stacks had only 0.51 V across them at tt (`vdda` less s3d, which vcp and the cascode set) against a Vdsat of 0.47 V at 612 nA. The section Design failures of the design note *Floating resistor* saw the same effect through the cascodes' thresholds.

The same decks with a transient 1 kHz tone on n1 compare the fold change of commit 461b550. Statically the resistor of fd2ca03 and that of f967f39 give the same figures (60.7 dB at 2.8467 V, 51.7 dB at 2.7995 V). At 1 kHz the far-terminal current gives 58.5 dB with f967f39 and 59.9 dB with fd2ca03, and the near terminal 58.9 dB with both. The fold change therefore costs about 1.4 dB through the lag of its copy and nothing through the folded source's Vsd.

The attempts were judged in the single-resistor deck at VF = 2.8467 V. The nominal column is without mismatch, and the other two take the twenty figures of ten seeds.

| Attempt | Change | Nominal | Worst of 20 | Mean of 20 |
|---|---|---|---|---|
| 0 | f967f39 | 60.7 dB | 53.1 dB | 58.7 dB |
| 1 | PMOS mirrors 2 x 1.5/20, for more overdrive | 50.7 dB | not run | not run |
| 2 | attempt 1 with the vcp stack 4 x 1/20 | 58.5 dB | not run | not run |
| 3 | vcp stack 4 x 1/20 | 60.0 dB | 57.9 dB | 59.9 dB |
| 4 | vcp stack 5 x 1/20 | 59.7 dB | 59.0 dB | 59.8 dB |
| 5 | attempt 3 with the vcn stack 11 x 3/20 | not run | 57.9 dB | 59.9 dB |

Narrower PMOS mirrors (attempts 1 and 2) left saturation at the high currents and were worse even without mismatch. A lower vcp was what helped. The longer vcp stack sits at the same current, so vcp drops and the PMOS mirrors get that much more Vsd, while the copy cascodes into the terminals keep enough. In the transient deck attempts 3 and 4 gave 59.8 and 60.0 dB at the far terminal against 58.5 dB. Without mismatch attempt 4 loses 1 dB statically, because the copy errors of f967f39 happened to cancel part of the devices' own HD3, but it gains 1.5 dB at 1 kHz. A higher vcn for the NMOS mirrors (attempt 5) gave nothing more.

## Fix and results

The vcp stack is now five devices of 1/20 (commit fc896b5). The vcn branch copies it with the same stack, so vcn and the bias currents are unchanged. In a scratch operating point of one resistor (terminals at 1.65 V, VF from a source) vcp falls from 1.558 V to 1.306 V at tt and from 1.240 V to 1.032 V at ss_cold. The top device of the PMOS mirror stacks then keeps this much Vds - Vdsat:

| Corner, VF | I3 | f967f39 | fc896b5 |
|---|---|---|---|
| tt, 2.8467 V | 282 nA (n1 at 1.65 V) | 0.09 V | 0.29 V |
| tt, 2.8467 V | 612 nA (n1 at 2.05 V) | -0.17 V | 0.05 V |
| ss_cold, 2.892 V | 309 nA (n1 at 1.65 V) | 0.03 V | 0.20 V |
| ss_cold, 2.892 V | 740 nA (n1 at 2.05 V) | -0.28 V | -0.06 V |

The copy cascodes give up the same 0.2 to 0.25 V. The fres_dc testbench sweeps both terminals to 2.05 V, where they have the least room, and its lowest boosted ratio at ss_cold is now 1.975, against 1.848 in the design note *Floating resistor* (section DC results), so they keep enough.

The eight samples of `signoff sim signoff/kakri.toml thd --corner tt --samples 8` on fc896b5 give 52.3, 57.6, 55.0, 46.2, 50.3, 48.1, 57.8 and 53.3 dB, and the nominal part gives 57.07 dB (`--samples 0`, against 54.40 dB on f967f39). The row is met on sample 4 by 0.25 dB. The added devices shift the mismatch draws of everything after the first resistor's vcp stack, so every sample is partly another die than before. The generator comes earlier in the netlist, so each sample keeps its VF at code 20.

The other rows that the resistor bears on were run on fc896b5 with `signoff sim signoff/kakri.toml BENCH --corner C` and no mismatch. The column Before gives the figures of c26f0f7 or of the design notes *Boosted settling at ss_cold* and *VF rail*, whose resistor has the three-device vcp stack.

| Bench, corner | fc896b5 | Before |
|---|---|---|
| fres_dc, tt | offset 0.58 nA, nonlinearity 0.138%, lowest boost ratio 1.997, `vf` margin 860 mV | 0.58 nA, 0.15%, 1.996, 860 mV |
| fres_dc, ss_cold | 0.58 nA, 0.484%, 1.975, 650 mV | 0.60 nA, 0.48%, 1.848, 650 mV |
| fres_dc, ff_hot | 0.15 nA, 0.057%, 2.010, 775 mV | 0.17 nA, 0.06%, 2.010, 775 mV |
| fres_dc, ss_cold process, 3.0 V, 105 C | 0.44 nA, 0.085%, 1.997, 102 mV | 0.43 nA, 0.09%, 1.997, 102 mV |
| trim, tt | entry 7 (code 20), 4033.1 Hz, 44.69 dB at 40 kHz | entry 7, 4033.6 Hz, 44.6 dB |
| trim, ss_cold | entry 12 (code 39), 4072.6 Hz, 44.15 dB | entry 12 |
| trim, ff_hot | entry 1 (code 6), 3936.7 Hz, 45.61 dB | entry 1 |
| noise, tt | 112.99 uVrms | not in the notes |
| noise, ss_cold | 88.88 uVrms | not in the notes |
| noise, ff_hot | 143.48 uVrms | 143.3 uVrms |
| step, tt, 3.3 V, 27 C | 4038.2 Hz, `step_agreement` 0.13% | 4038.0 Hz, 0.11% |
| step, tt, 3.0 V, 27 C | 4008.3 Hz, VF generator margin 1577 mV, drain margin 754 mV | 4007.9 Hz, 1577 mV, 754 mV |
| step, tt, 3.0 V, 105 C | 3848.9 Hz, 1237 mV, 355 mV | 3847.8 Hz, 1237 mV, 355 mV |
| step, ss_cold process and passives, 3.0 V, 105 C | 3788.9 Hz, 787 mV, 168 mV (entry 12) | 3788.8 Hz, 787 mV, 168 mV |
| supply, tt | active current 29.14 uA | 29.1 uA |
| wake, ss_cold | settling 172.5 us, error after `ready` 1.23 mV, excursion 0.269 V, gain 1.0002 | 172.7 us, 0.74 mV, 0.27 V |
| wake, tt | settling 172.5 us, error after `ready` 1.24 mV, excursion 0.273 V, gain 0.9968 | 172.5 us, 1.25 mV, 0.27 V |

The step run at ss_cold, 105 C was forced there with `--corner ss_cold --at vdd=3.0 --at temp=105`, so it also prints `step_agreement` (31%), a row that holds at tt only, because the static VF sits at its cap at that corner. The bench loop, startup, sleep, pump, headroom and wake_mismatch were not run on fc896b5, nor wake at ff_hot or step at the other corners. The first wake run at ss_cold gave no figures, because the compiled sequencer of `make rtl` was missing from the working tree. The run above is the second, after `make rtl`.

## What is left

Sample 4 is now limited by its VF at code 20 (2.799 V), which the resistor cannot change: its cliff margin is S plus the `vss` device's threshold less the top of the swing. 52 dB on such a die needs a higher S at tt or a tighter VF at code 20. Without mismatch the trimmed entry now sits on the cliff side of the best VF: entries 6, 7 and 8 give 47.7, 57.1 and 54.1 dB (design note *Runs outside CI*). A die with less VF at the code therefore loses about three times as much as one with more. The other part is the output offset that the resistors' zero currents leave (26 mV on sample 5 of fc896b5). In the single-resistor deck the zero current of each copy path is 1.6 to 2.9 nA rms, and the terminal current 3.7 to 5.5 nA rms, which a lower vcp does not change. Larger mirrors would lower it, but the larger gate capacitance on the diode nodes costs THD at 1 kHz (the 4 x 6/20 PMOS mirrors in the design note *Floating resistor*).

The sign-off run of commit d42426a (this resistor with the TRIM of 72 clocks) gives the same eight
figures, 46.25 dB at worst, so the row is met and leaves `signoff/pending`.

Note that the thd testbench holds every sample at the code trimmed on the nominal part, while each
die is trimmed on its own at test. A scratch command bench on commit 0fcdaf5, outside the project,
ran the trim search on each of the eight samples at tt and then the thd deck at that sample's own
entry, and the unchanged deck at code 20 beside it. The fixed-code figures equal those of the
sign-off run, so the samples are the same dies.

| Sample | Own entry | Search cutoff (Hz) | THD at own entry (dB) | THD at code 20 (dB) |
|---|---|---|---|---|
| 1 | 6 | 4016.1 | 56.8 | 52.3 |
| 2 | 6 | 3955.1 | 51.5 | 57.6 |
| 3 | 6 | 3956.3 | 52.9 | 55.0 |
| 4 | 8 | 3991.6 | 51.0 | 46.2 |
| 5 | 7 | 3978.6 | 50.3 | 50.3 |
| 6 | 8 | 4069.2 | 55.9 | 48.1 |
| 7 | 6 | 3980.3 | 52.2 | 57.8 |
| 8 | 6 | 3952.9 | 52.0 | 53.3 |

Trimmed on its own, sample 4 goes one entry up and gains 4.8 dB, and the worst of the eight is
50.3 dB (sample 5, whose own entry is 7). The dies that the search moves down lose up to 6 dB, since
the lower entry sits nearer the cliff. The sign-off row still judges the fixed code, which is the
harder case. A thd testbench that trims each sample first would judge the part as it is shipped, at
the cost of eight more searches in CI, and the 52 dB aim would still be missed by 1.7 dB.

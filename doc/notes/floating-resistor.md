# Floating resistor (kakri_fres)

## Circuit

The resistor follows the saturated four-device circuit of "A study on the design of a new CMOS floating resistor and its application" (section II, equations 1 to 4). Two devices are gated by `vf` with their sources on the terminals (m1 on n1, m4 on n2), and two have their sources on `vsl` and their gates on the terminals (m3 on n1, m2 on n2). Mirrors return their currents so that the current drawn from n1 is I3 + I4 - I1 - I2 = β(VF - VSL - 2VT)(V1 - V2), and the square terms cancel. We call the latter the `vss` devices, after the paper, although their sources now sit on `vsl`.

Each of the four devices is a stack of eight nfet_g5v0d10v5 of 1.6/20, the same stack as the VF generator's diodes, so R tracks β and VT. Two 1.6/11.2 devices sit in each stack as well, one in each half, and transmission gates on `dac4` and `dac5` short them at every code of 16 and over. Fast parts trim to codes under 16, where the extensions lengthen the stack 1.14 times to widen the window when cold (design note *Resistor window when cold*, section Long range for fast parts). The `vf` stacks sit in isolated p-wells tied to the stack source. The `vss` stacks share one isolated p-well with their sources on `vsl`, the bottom of the VF generator's stack, which centres every terminal's linear window on `vcm` (design note *Bias and VF generator*, section Window centring). All four stacks thus have their body at their own source and share one effective β. The BOOST bypass switches of the `vss` stacks go to `vsl` as well, so the boosted current of the lower halves returns through the generator's sink.

The six returned currents take these paths:

| Current | Path |
|---|---|
| I3 into n2 | m3 drain into a cascoded PMOS diode (xp3d), copy xp3a into n2 |
| I3 out of n1 | second PMOS copy (xp3b) into a cascoded NMOS diode (xn3d), copy xn3o out of n1 |
| I2 into n1, out of n2 | the same pair of mirrors on m2 |
| I1 out of n2 | regulated fold on m1 (below), NMOS copy xq1o out of n2 |
| I4 out of n1 | the same on m4 |

A `vf` device drain must stay above VF - VT, which a PMOS diode at vdda - 1.4 V cannot give. The drain of m1 (node x1) is therefore fed by a PMOS source (xf1, 20/20) whose gate g1 is driven by a common-gate PMOS (xg1, 4/6, gate vcf) and a small sink (xe1, 8 x 1/20, an eighth of ibias, 54 nA at tt). The common gate holds x1 at vcf plus its own gate-source voltage, and the loop sets xf1 to I1 plus the small sink. A copy (xf1c) under a cascode at vcf (xf1cc), less a second equal sink (xe1q), feeds an NMOS diode, whose cascoded copy draws I1 from n2. The loop has only one high-impedance node (g1), so it needs no compensation. A 0.8 V step across the terminals in a scratch transient settled without ringing on g1 at every corner (first circuit, not repeated after the changes below).

The fold is sized for the case that the pumped VF rail is for: ss, 105 C, 3.0 V with the passives high, where VF reaches 3.45 V. There the `vf` drains need about 2.6 V at the top of the swing, while I1 is four times its typical value (0.3 uA at rest, 0.56 uA at 1.25 V, per leg in BOOST as well). So x1 sits 0.3 V below vdda, and the fold source must carry 0.62 uA in that 0.3 V. vcf comes from a PMOS diode of 1/20 (xcf0) on 3 x 1/20 of ibias (0.17 uA at tt), repeated three times in parallel for speed (section Start-up), and x1 = vcf + VSG(xg1). The difference of the two gate-source voltages is 0.26 V at tt and 0.31 V at ss, 105 C, so it grows when hot, where the currents grow too. The fold source is a single 20/20, whose Vdsat at 0.62 uA and 105 C is 0.21 V. In that range it runs in weak to moderate inversion, so its gm hardly depends on its width: at ff_hot the fold contributes the same noise with 10/20, 16/20 or 24/20 (scratch copies of the noise bench, below).

The copy cascode carries I1 plus the sink, against the sink alone in the common gate. It is therefore twelve times as wide (48/6 against 4/6), so y1 stays at or just below x1 over the swing and the copy keeps its saturation margin. With a copy cascode three times as wide as the common gate, y1 rose 0.1 V above x1 at ss, 105 C with the terminals at 1.25 V and boosted, the copy went into triode and the boosted zero current reached 32 nA.

We chose this over a fixed folded source with a matched sink at the far terminal, which was the first cut. That version needs a source larger than the largest I1 (0.5 uA against 0.3 uA), so the source, the sink and their reference each carry the full fold current with 2 to 4 uS of gm, and their mismatch is the offset. The regulated fold carries only I1 plus the small sink, and its offset is the mismatch of two equal NMOS sinks. In the same decks it gave 16% less output noise at tt, 0.77 uA less supply current and a half to a tenth of the offset.

Every mirror and source is a series stack of 20 um devices, sized for low gm and flicker. The cascodes of the mirrors (12/6 PMOS, 6/6 NMOS) are large because their threshold mismatch sets THD, as described below. vcp comes from a 5-device PMOS diode stack (5 x 1/20) fed from ibias, and vcn from an NMOS diode stack fed by a copy of vcp, so there is no bias loop with a zero-current state. The fifth device puts vcp at 1.31 V at tt (1.03 V at ss_cold), 0.25 V lower than with three, which gives the PMOS mirror stacks room to stay saturated over the swing. With three, their copies lost gain at the high currents and set the THD of the mismatch samples (design note *THD under mismatch*). Both run at six times the current that sets their level (section Start-up).

BOOST bypasses the lower four devices of every stack. The switches of the `vf` stacks have their sources at the signal, so they are transmission gates: an NMOS on boost in the stack's p-well and a PMOS of the same size on boostb in an n-well at vdda. The NMOS alone had 0.95 V of gate drive at 2.05 V and 3.0 V, about VT at ss_cold. Every mirror device, fold source, fold sink and fold common gate then gets a parallel boost leg of the same size, so each device carries the same current in both states and no mirror node moves when boost ends. Each leg has its own cascode. With one cascode shared by a device and its leg, the cascode carried twice the current while boosted, and its larger gate-source voltage took the headroom of the PMOS copies into a terminal near 2.05 V. The second common gate (xg1x, gate vcfx) is there for the same reason. The boost sinks double the current at g1, and a single common gate lifted x1 by 38 mV while boosted, which changed the Vds of the fold sources against their copies and left 0.7 nA at tt and 2 nA at ss, 105 C when boost ended.

A boost leg is off in normal mode because its gate is parked at its rail, not because its drain is cut. A cut drain would change the leg's gate charge and move the mirror node after all. Each group of legs has a pass switch to its mirror node and a parking switch to the rail. The pass switch takes its gate from boost (NMOS groups) or boostb (PMOS groups), and the parking switch takes its gate from the same line through a local inverter (park_n, park_p), so the two never conduct together as boost ends. A pair of gate capacitors (xbal1, xbal2, 1.6/8) on the terminals, with their channel on boost, takes up the charge that the bypassed half of m2 and m3 gives back to its gate terminal as boost ends. The bypass switches and the pass switches are off in normal mode. The parking switches are on, but they only hold the gates of devices without current. With pd high, ibias and vcn are pulled to vss, and g1, g4, vcp and vcf to vdda. Every branch from vdda passes a PMOS gated by one of those, by a parked leg gate or by pd itself (the start-up pull-downs below), so the block is cut even with n1 and n2 clamped at vcm.

## Start-up

Every wake-up starts from power-down, where vcp, vcf, g1 and g4 sit at vdda and vcn at vss. These are gate nodes of many large devices: vcp drives 12 PMOS cascodes of 12/6, vcn 16 NMOS cascodes of 6/6, and g1 the two 20/20 fold sources and, once boosted, their two legs (1,600 um2 of gate). The resistor carries no correct current until all of them have reached their levels, and the sinks in particular need vcn, which only starts to rise once vcp has come down.

The bias branches therefore run at six times (vcp, vcn) and three times (vcf) the current of a single unit stack. They are parallel copies of the unit stacks rather than wider devices, because the kit bins its models by width and a 3 or 6 um device shifted vcp by 0.1 V and vcf by 0.08 V, which would take the fold's margin at ss, 105 C. The vcn stack is 9 x 3/20, the density of the former 16 x 1/20 at six times its current. It gives vcn within 15 mV of the former stack at tt and within 20 mV at ss_cold (scratch wake decks, below). The three branches draw 1.8 uA more per resistor at tt (fres_supply_ua 4.43 uA against 2.65 uA).

The fold gate g1 has a start-up pull-down of its own. Its only regular sink is the eighth of ibias in xe1, which takes some 40 us to slew g1 across 1.2 V of gate load at ss_cold. A PMOS (xu1s, 1/2, source at vdda through xu1p on boostb) senses x1, and an NMOS mirror (xu1d, xu1o, 1:2) pulls g1 down while x1 is more than a threshold below vdda. It is armed only while boosted, and its mirror gate is held at vss by park_n otherwise. Boost rises at the start of JOIN, so g1 and its leg come down within a few microseconds of the join, while the clamps still hold the terminals. In operation x1 sits 0.3 V below vdda and the sense device is off, but at ff_hot that is only about 0.15 V inside its threshold (next paragraph). g4 has the same circuit on x4.

Armed all the time, the pull-down leaked 59 pA into g1 at ff_hot (operating point of the fres_dc testbench), which reaches n2 through the copy as the same 59 pA. Worse, it fired on the small dip of x1 when boost ends, and its mirror gate then let go slowly: in a scratch copy of the wake deck at ff_hot (first burst, 330 us) `out` rose by 7 mV in the 30 us after BOOST and took some 100 us to come back, and the wake bench gave 7.7 mV of error after `ready` at ff_hot. The same deck without the pull-down showed no such bump.

## Operating point

The operating points, DC results and noise breakdown below were taken with the `vss` stacks' sources on `vss`, before the window was centred, and have not been repeated since. With the window on `vcm` each `vss` device has S/2 of overdrive at rest where it had 1.65 V - VT, so its current and that of its copies is lower when cold and at tt. The fres_dc testbench now hangs its VF stack from a `vsl` that centres it, as the generator does (tt: nonlinearity 0.05%, 0.996 MOhm, 0.58 nA).

From scratch operating points with n1 = n2 = 1.65 V, at tt, 3.3 V, 27 C with VF = 2.884 V (the VF of the fres_dc testbench at tt), and at ss, 105 C, 3.0 V with VF = 3.452 V (the same testbench there). The margin is Vds - Vdsat of the device, or of the top device of a stack.

| Device | Size | Current tt | Margin tt | Current ss, 105 C | Margin ss, 105 C |
|---|---|---|---|---|---|
| m1, m4 (vf stacks, top device) | 8 x 1.6/20 | 73 nA | 1.04 V | 303 nA | 0.20 V (0.10 V at 2.05 V) |
| m3, m2 (vss stacks, top device) | 8 x 1.6/20 | 282 nA | 1.15 V | 224 nA | 0.86 V |
| xp3d, xp3a, xp3b | 2 x 3/20 | 282 nA | 0.29 V | 224 nA | 0.41 V |
| xp3ac (cascode into n2) | 12/6 | 282 nA | 0.85 V | 224 nA | 0.39 V |
| xn3d, xn3o | 3 x 1/20 | 282 nA | 0.31 V | 224 nA | 0.45 V |
| xf1 (fold source) | 20/20 | 127 nA | 0.17 V | 355 nA | 0.15 V |
| xf1c (fold copy) | 20/20 | 127 nA | 0.23 V | 355 nA | 0.16 V |
| xg1 (common gate) | 4/6 | 54 nA | 0.74 V | 52 nA | 0.68 V |
| xf1cc (copy cascode) | 48/6 | 127 nA | 1.79 V | 355 nA | 1.02 V |
| xe1, xe1q (fold sinks) | 8 x 1/20 | 54 nA | 1.84 V | 52 nA | 1.46 V |
| xq1d, xq1o (I1 copy) | 3 x 1/20 | 74 nA | 0.60 V | 303 nA | 0.34 V |
| xbd (ibias diode) | 4 x 4/20 | 500 nA | 0.89 V | 500 nA | 0.82 V |

The rows of xp3d and xp3ac were taken again after the vcp stack grew to five devices (commit fc896b5), which moved vcp from 1.56 V to 1.31 V at tt and from 1.22 V to 0.92 V at ss, 105 C. x1 sits at 3.04 V at tt and 2.69 V at ss, 105 C. With the terminals at 1.25 V at ss, 105 C, the fold source and its copy keep 0.10 V and 0.09 V, normal and boosted alike, the tightest point of the fold. The `vf` devices keep 0.10 V normal and 0.11 V boosted with the terminals at 2.05 V.

## DC results

From the fres_dc testbench through signoff (`signoff sim signoff/kakri.toml fres_dc --corner C`, and `--corner ss_cold --at temp=105` for the hot case), on the netlist of this note. Both terminals are driven about the common mode (V1 = CM + Vd/2, V2 = CM - Vd/2, Vd from -0.4 to +0.4 V at CM 1.45, 1.65 and 1.85 V), so every point stays inside the 1.25 to 2.05 V signal range. The sweeps run normal on a 10 mV grid and boosted on a 50 mV grid. VF comes from a stack pair fed with 0.160 uA, which gives 1 MOhm at tt and tracks β and VT. Above 27 C that current rises linearly to 0.262 uA at 105 C, which gives VF = 3.45 V at ss, 105 C, the trimmed part's VF there with the passives high. At ff_hot the same current gives 3.30 V, more than the trimmed part's 2.82 V, so the ff_hot column is a stress case.

| Figure | tt | ss_cold | ff_hot | ss, 105 C, 3.0 V |
|---|---|---|---|---|
| fres_vf_v (V) | 2.884 | 2.892 | 3.299 | 3.452 |
| fres_r_mohm | 0.998 | 0.822 | 0.935 | 0.967 |
| fres_offset_na | 0.58 | 0.60 | 0.12 | 0.43 |
| fres_nonlinearity_pct | 0.15 | 0.48 | 0.06 | 0.09 |
| fres_vf_margin_mv | 860 | 650 | 775 | 102 |
| fres_boost_ratio (terminals at 1.65 V) | 2.019 | 2.016 | 2.011 | 2.003 |
| fres_boost_ratio_low, over 1.25, 1.65, 2.05 V | 1.996 | 1.848 | 2.010 | 1.997 |
| fres_boost_offset_na | 1.15 | 1.19 | 0.74 | 0.94 |
| fres_boost_step_na | 0.0006 | 0.002 | 0.25 | 0.04 |
| fres_supply_ua | 2.65 | 2.70 | 3.34 | 3.20 |

fres_vf_margin_mv is the least Vds - Vdsat of xm1_8 and xm4_8 over all sweeps, normal and boosted. fres_boost_step_na is the zero-volt current that the end of boost leaves at a terminal. Boosted, R halves, so the same offset voltage needs twice the current. The step is therefore the normal zero current less half the boosted one, worst of the three common modes, and it vanishes when every leg matches its device.

The nonlinearity at ss_cold comes from the 1.85 V common mode, where the `vf` devices run near threshold at the top of the range (VF - 2.05 V - VT is close to zero). At ss_cold the boost ratio falls to 1.85 with both terminals at 2.05 V (R 772 kOhm normal, 418 kOhm boosted), against 2.02 at 1.25 V. There I3 and I2 reach 0.74 uA, 2.6 times their rest value, and the PMOS mirror stacks have only 0.36 V across them (s3a = 2.64 V with vcp at 1.24 V). The stacks run in triode in both states, and while boosted the PMOS pass switch of d3x, whose source sits at d3 = 1.0 V, is barely on, so the leg carries 0.66 uA against 0.82 uA in its device. With one shared cascode the ratio there was 1.55. Lowering vcp by 0.11 V (a fourth device in the vcp stack) was not enough to bring the stacks back into saturation and was not kept. With the fifth device (vcp 0.21 V lower at ss_cold) the lowest ratio at ss_cold is 1.975 against the 1.848 of the table above (fres_dc at ss_cold, commit fc896b5).

The boost legs leak a little at 105 C, which leaves 0.25 nA of step at ff_hot. The disabled current of one resistor was 0.05 nA from vdda at ff_hot in the first circuit (scratch operating point with pd high, vf and ibias at zero, terminals at 1.65 V), and it has not been measured again with vcf and the transmission gates.

### Mismatch of the boost legs

The fres_dc testbench with eight mismatch samples at tt (`signoff sim signoff/kakri.toml fres_dc --corner tt --samples 8`) gives these spreads. Its zero-volt figures are taken at n1 only.

| Figure | Nominal | Samples, least to most | Sigma |
|---|---|---|---|
| fres_offset_na | 0.58 | 0.77 to 4.52 | 1.15 |
| fres_boost_offset_na | 1.15 | 0.95 to 6.40 | 1.98 |
| fres_boost_step_na | 0.0006 | 1.21 to 3.33 | 0.78 |
| fres_nonlinearity_pct | 0.15 | 0.13 to 0.27 | 0.05 |
| fres_boost_ratio_low | 1.996 | 1.989 to 2.005 | 0.005 |

A step of 1 nA at node B moves `out` by about 3 mV once the filter has settled, so a step as large as the worst sample's 3.3 nA on the B terminal of R3 is worth about 10 mV against the 5 mV band at `ready`. The wake testbench showed 9.5 mV on the first circuit, so the legs' matching has not moved far. The filter makes up such a step at its normal speed, and a TRIM interval of 72 clocks left at most 1.89 mV on the eight samples of that time (design note *Boosted settling at ss_cold*, attempt 4). It is 90 clocks now (design note *Resistor window when cold*). A larger area on the boost legs alone would cut the step's spread by only about a fifth, because the normal legs add as much. The testbench's earlier version did not print the step, so there is no signoff figure of the first circuit to compare.

In a scratch deck of the zero-volt operating points at tt (VF = 2.884 V, kit mismatch on, seeds 1 to 8, terminals together at 1.45, 1.65 and 1.85 V), the worst step over the eight seeds and both terminals was 7.3 nA, and the worst normal zero current 8.5 nA. The first circuit gave 7.6 nA and 10.8 nA in the same deck, so the per-leg cascodes and the second common gate remove the systematic part but not the spread. A 1 mV gate offset on one group at a time (same deck, no mismatch) gives the step sensitivity of each group, and dividing by the square root of its area ranks them.

| Group | Size | Step per mV | Step per mV over the square root of area |
|---|---|---|---|
| PMOS mirrors of I3 and I2 (xp3d, xp3a, xp3b, and legs) | 2 x 3/20 | 0.53 nA | 0.048 |
| NMOS mirrors (xn3d, xn3o, and legs) | 3 x 1/20 | 0.42 nA | 0.054 |
| fold source and copy (xf1, xf1c, and legs) | 20/20 | 1.01 nA | 0.050 |
| I1 copy (xq1d, xq1o, and legs) | 3 x 1/20 | 0.21 nA | 0.027 |
| fold sinks (xe1, xe1q, and legs) | 8 x 1/20 | 0.11 nA | 0.009 |
| cascodes, second common gate | | under 0.006 nA | |

Counting both legs of every group at each terminal, and taking one threshold-spread coefficient for both device types, the PMOS mirrors give about 43% of the step variance, the NMOS mirrors 27%, the fold 23% and the I1 copy 7%. Halving the spread needs four times the area in the first three groups at the same W/L, which we have not done: larger PMOS mirror stacks cost THD in the first circuit (below), and a 20/20 fold source four times larger would add about 29,000 um2 over the three resistors.

## Noise

The noise testbench (`signoff sim signoff/kakri.toml noise --corner C`) gives 112.6 uVrms at tt and 143.1 uVrms at ff_hot, against 114.9 and 146.8 uVrms with the previous netlist. At tt its trim search now picks entry 6 (code 17, 3915 Hz at the search) rather than entry 7 (code 20, 4085 Hz), because R fell by about 0.5% (the ff_hot search gives 3941.0 Hz at entry 0, against 3919.5 Hz before). The two entries lie 2.1% either side of 4.0 kHz. Scratch copies of the testbench deck at code 20 (tt) and code 4 (ff_hot), with only kakri_fres changed, give 112.6 and 143.1 uVrms as well, and they give the breakdown below. The resistors make 94% of the noise power at ff_hot, and R3 alone 79%, because a current at node B reaches `out` through 3 MOhm.

The contributions below are summed over the three resistors at ff_hot. The share is of the output noise power.

| Device | Size | uVrms | Share |
|---|---|---|---|
| xf1, xf1c (fold of I1, each) | 20/20 | 46.3 | 10.5% each |
| xn2o, xn2d (I2 sink from n2, each) | 3 x 1/20 | 44.0 | 9.5% each |
| xp3a, xp2b (PMOS copies, each) | 2 x 3/20 | 36.6 | 6.6% each |
| xp3d, xp2d (PMOS diodes, each) | 2 x 3/20 | 30.9 | 4.7% each |
| xq1o, xq1d (I1 copy, each) | 3 x 1/20 | 26.9 | 3.6% each |
| m3, m2 (vss stacks, each) | 8 x 1.6/20 | 25.8 | 3.3% each |
| xe1, xe1q (fold sinks, each) | 8 x 1/20 | 20.7 | 2.1% each |
| xf4, xf4c, m4, m1, xn3o, xn3d (each) | | 17 to 18 | 1.5% each |
| xp2a, xp3b (each) | 2 x 3/20 | 14.1 | 1.0% each |
| cascodes, bias stacks, switches | | | under 0.1% in all |

The fold sinks carry half the current of the previous 4 x 1/20 (5.3% each at ff_hot before, 2.1% now), and that pays for the wider fold source. The largest remaining group is the I2 copy into B through two mirrors (xp2b, xn2d, xn2o). Taking I2 out of n2 through m2 itself, diode-connected on its own terminal, with a replica stack for the copy into n1, would remove that group and one PMOS copy, but it needs a switch to cut m2 while disabled.

## Design failures

**Zero-current bias state at ff_hot.** The first cut derived vcn from a copy of the fold reference pb, while that reference was cascoded by vcn. The fres_dc deck at ff_hot (scratch run) found the state with both off and gave 3.7 MOhm at 1.19 uA. vcn now takes its current from a copy of vcp, which comes straight from ibias.

**Offset from the fold reference.** In the first cut the reference diode of the folded sources had its drain 1.45 V below vdda while the sources sat 0.47 V below it. Channel-length modulation left 2% between source and sink, about 10 nA of offset in the fres_dc deck at tt (scratch run). A cascode on the reference fixed it (0.8 nA), and the regulated fold later removed the reference.

**Noise of the fixed folded source.** With single 20 um mirror devices and a 0.6 uA fold the scratch MFB .noise gave 270 uVrms at tt, half of it from the reference NMOS of the fold. Longer series stacks and a 0.5 uA fold brought it to 128 uVrms, and the regulated fold to 110 uVrms.

**NMOS mirrors at the edge of saturation.** With a 6-device vcn stack the NMOS mirror stacks had 0.49 V across them against 0.67 V of overdrive at tt, held equal only by their cascodes. A 16-device stack raised vcn to 1.93 V, which leaves 0.82 V.

**Slow start of the bias and the fold.** With unit bias branches (0.17 uA at tt) and no start-up pull-down, vcn reached its level only some 65 us after `en` at ss_cold and g1 about 58 us after it, while `run` rises 32 us after `en`. In the wake testbench the clamps then released a filter whose NMOS sinks and fold copies were still off, so every resistor pushed the current of its PMOS copies into both terminals and node A rose to 1.93 V (design note Boosted settling at ss_cold). At tt the fold came up 4 us after `run`. With the bias branches and the pull-down above, the wake testbench meets its settling, ready-error and excursion rows at tt, ss_cold and ff_hot (design note Boosted settling at ss_cold).

**Output kick at the end of BOOST.** With the first boost scheme every stack current halved when boost fell, and the mirror nodes (d2, d3, h2, h3, g1, g4, q1, q4) had to move by 0.05 to 0.3 V to follow. While a mirror node settles, its copies keep part of the old current, and the NMOS sinks, two mirrors deep, lag more than the PMOS sources. Each terminal therefore lost about 136 fC in the 5 us after the edge (scratch transient of one kakri_fres with both terminals held at 1.65 V, tt). At node B that is 7 mV at `out`, which then decays with the filter's own time constant. The wake testbench at tt gave +7.2 mV at 170 us after `en`, 7.3 mV at the rise of `ready` and 224 us of settling. Shaping the edge cannot help, because the lag charge is the node capacitance times its voltage step whatever the edge rate. The boost legs with parked gates now keep every mirror node in place, and the balance capacitors take up the rest, which leaves about 0.2 mV in the scratch MFB transient at tt. A first version drove the pass switches from boost and the parking switches from boostb. The up-shifter raises boostb about 1.5 ns before it lowers boost (scratch transient at tt), so both switches of every NMOS group conducted together and drained its mirror node toward vss, which gave -12 mV in the wake testbench at tt. The parking switches now take their gate through a local inverter from the same line as their pass switch.

The wake testbench (`--samples 0`) gave these figures before and after the fix. The ff_hot figures before the fix come from a scratch copy of the same deck with the previous netlist. Settling and the error at `ready` are the worse of the two bursts, and the last row is the first burst.

| Figure | tt before | tt after | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|
| settle_us | 223.8 | 157.7 | 231.9 | 250.9 | 157.4 |
| error_ready_mv | 7.35 | 1.13 | 13.8 | 20.95 | 2.54 |
| out - final, 3 us after boost ends (mV) | +6.2 (from +1.0) | +2.0 (from +3.7) | +26.8 (from +28.9) | +11.7 (from -3.2) | -1.9 (from -0.7) |

At ss_cold the output is still 29 mV from its final level when boost ends, because the boosted response has not settled. A scratch MFB with ideal amplifier and VF held at 2.652 V (the VF of the whole circuit at ss_cold with code 23) is within 4.6 mV at the same instant. The slow boosted settling therefore most likely comes from VF, the bias or the op-amp during BOOST, and it has not been traced further. Joining the parked legs to their mirror nodes at the start of boost does move the nodes, and puts about -50 mV on `out` at tt (against -5 mV before), which settles during BOOST. In the ss_cold scratch MFB it leaves 3.3 mV more error at the end of BOOST than a start from the boosted state.

**THD under mismatch set by the PMOS cascodes.** With code 20 the thd bench at tt with 8 mismatch samples gave 46.7 dB at worst, 53.3 dB on average and 61.1 dB at best (signoff sim of the thd bench with 8 samples at tt, before the change), against the specification's 46 dB. Mismatch in these models is a threshold shift per instance only, so the square-law terms stay cancelled as long as every returned copy keeps its gain. To find which copy loses it, we offset the gate of one device group at a time by 2 mV in a single kakri_fres with VF fixed at 2.8625 V (the thd bench's VF at tt), swept one terminal from 1.25 to 2.05 V and took the change of the quadratic term (scratch runs). Scaled by each group's threshold spread, the PMOS cascodes of the I3 and I2 diodes and of the copies that feed the NMOS sinks (xp3dc, xp3bc, xp2dc, xp2bc, 4/2 with 4.2 mV of spread) gave 6.4e-4 of HD2 each, against 2.3e-4 for the PMOS mirror stacks and under 4e-5 for everything else. A cascode threshold moves the mirror current almost as much as a mirror threshold does, which points to a low output resistance of the 2 x 3/20 mirror stacks with only 0.54 V across them. The PMOS cascodes are now 12/6 and the NMOS cascodes 6/6, the same W/L on nine times the area. The thd bench then gave 48.9 dB at worst, 54.2 dB on average and 60.0 dB at best (the same run after it). Going further to 20/10 and 10/10 gave no more (48.0 dB worst, 52.0 dB average, signoff run thd8_c20), so the cascodes are no longer the limit. Note that larger PMOS mirror stacks (4 x 6/20) did not help. With them the spread fell to 1.0 dB but all eight samples fell to 45.7 to 48.5 dB (the same run with those mirrors). We think the cause is the fourfold gate capacitance on d2 and d3, which makes the copies lag their devices, but no run has separated that yet.

**Fold headroom with a pumped VF.** The first fold held x1 and x4 at vcp plus the common gate's VSG, 0.65 V below vdda (2.35 V at 3.0 V), under a 2 x 6/20 fold source. In a scratch operating point at ss, 105 C, 3.0 V with VF = 3.45 V the `vf` devices were in triode everywhere in the swing (Vds - Vdsat from -0.06 to -0.24 V), and the fold source needed 0.52 V of Vdsat at 0.62 uA. A separate bias vcf for the common gates and copy cascodes, one PMOS diode below vdda, and a 20/20 fold source fixed it (102 mV of margin in the fres_dc testbench there).

**Copy above the fold node.** The copy cascode carries I1 plus the sink and the common gate the sink alone, so with equal widths (12/6 both, scratch operating point) y1 sat 0.1 V above x1 at ss, 105 C with the terminals at 1.25 V. With three times the width and the cascode still shared with the boost leg, the copy was in triode there while boosted, and the zero current at that crossing reached 5.6 nA normal and 32 nA boosted (fres_dc at `--corner ss_cold --at temp=105`). With the copy cascode at twelve times the common gate's width and a cascode of its own for the leg (next entry) it is 0.43 nA and 0.94 nA.

**Shared cascodes while boosted.** With the boost legs under their device's cascode, each cascode carried twice the current while boosted. At ss_cold with both terminals at 2.05 V the boost ratio was 1.55 (fres_dc at ss_cold), and at ss, 105 C with both terminals at 1.25 V it was 1.86. Every leg now has its own cascode, and with that and the wider copy cascode the same runs give 1.85 and 2.00.

**Common gate lifted while boosted.** The boost sinks of the fold doubled the current of the single common gate, so x1 rose by 38 mV while boosted. The fold sources then had less Vds than their copies in one state only, which left a systematic step of 0.7 nA at tt and 2 nA at ss, 105 C (fres_dc with the step as defined above). A second common gate switched in with the legs (xg1x, xg4x) holds x1 in place, and the step fell to 0.0006 nA and 0.04 nA.

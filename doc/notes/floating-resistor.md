# Floating resistor (kakri_fres)

## Circuit

The resistor follows the saturated four-device circuit of "A study on the design of a new CMOS floating resistor and its application" (section II, equations 1 to 4). Two devices are gated by `vf` with their sources on the terminals (m1 on n1, m4 on n2), and two are referenced to `vss` with their gates on the terminals (m3 on n1, m2 on n2). Mirrors return their currents so that the current drawn from n1 is I3 + I4 - I1 - I2 = β(VF - 2VT)(V1 - V2), and the square terms cancel.

Each of the four devices is a stack of eight nfet_g5v0d10v5 of 1.6/20, the same stack as the VF generator's diodes, so R tracks β and VT. The `vf` stacks sit in isolated p-wells tied to the stack source. The `vss` stacks have their body at their own source as well (the substrate), so all four stacks see the same body effect relative to their source and share one effective β.

The six returned currents take these paths:

| Current | Path |
|---|---|
| I3 into n2 | m3 drain into a cascoded PMOS diode (xp3d), copy xp3a into n2 |
| I3 out of n1 | second PMOS copy (xp3b) into a cascoded NMOS diode (xn3d), copy xn3o out of n1 |
| I2 into n1, out of n2 | the same pair of mirrors on m2 |
| I1 out of n2 | regulated fold on m1 (below), NMOS copy xq1o out of n2 |
| I4 out of n1 | the same on m4 |

A `vf` device drain must stay above VF - VT (about 2.1 V at tt), which a PMOS diode at vdda - 1.4 V cannot give. The drain of m1 (node x1) is therefore fed by a PMOS source (xf1) whose gate g1 is driven by a common-gate PMOS (xg1, gate vcp) and a small sink (xe1, 0.11 uA). The common gate holds x1 about 0.6 V below vdda, and the loop sets xf1 to I1 plus the small sink. A copy (xf1c, cascoded like xf1) less a second equal sink (xe1q) feeds an NMOS diode, whose cascoded copy draws I1 from n2. The loop has only one high-impedance node (g1), so it needs no compensation. A 0.8 V step across the terminals in a scratch transient settles without ringing on g1 at every corner.

We chose this over a fixed folded source with a matched sink at the far terminal, which was the first cut. That version needs a source larger than the largest I1 (0.5 uA against 0.3 uA), so the source, the sink and their reference each carry the full fold current with 2 to 4 uS of gm, and their mismatch is the offset. The regulated fold carries only I1 plus 0.11 uA, and its offset is the mismatch of two equal NMOS sinks. In the same decks it gave 16% less output noise at tt, 0.77 uA less supply current and a half to a tenth of the offset.

Every mirror and source is a series stack of 20 um devices, sized for low gm and flicker. The cascodes (12/6 PMOS, 6/6 NMOS) are large because their threshold mismatch sets THD, as described below. vcp comes from a 3-device PMOS diode stack fed from ibias, and vcn from a 16-device NMOS stack fed by a copy of vcp, so there is no bias loop with a zero-current state.

BOOST bypasses the lower four devices of every stack (the switches of the `vf` stacks sit in their well). Every mirror device, fold source and fold sink then gets a parallel boost leg of the same size, under the same cascode, so each device carries the same current in both states and no mirror node moves when boost ends. A boost leg is off in normal mode because its gate is parked at its rail, not because its drain is cut. A cut drain would change the leg's gate charge and move the mirror node after all. Each group of legs has a pass switch to its mirror node and a parking switch to the rail. The pass switch takes its gate from boost (NMOS groups) or boostb (PMOS groups), and the parking switch takes its gate from the same line through a local inverter (park_n, park_p), so the two never conduct together. A pair of gate capacitors (xbal1, xbal2, 1.6/8) on the terminals, with their channel on boost, takes up the charge that the bypassed half of m2 and m3 gives back to its gate terminal as boost ends. The bypass switches and the pass switches are off in normal mode. The parking switches are on, but they only hold the gates of devices without current. With pd high, ibias and vcn are pulled to vss, and g1, g4 and vcp to vdda. Every branch from vdda passes a PMOS gated by one of those, so the block is cut even with n1 and n2 clamped at vcm.

## Operating point

From an operating point at tt, 3.3 V, 27 C, with n1 = n2 = 1.65 V and VF = 2.884 V (the VF of the fres_dc testbench at tt), with the ss_cold value (3.0 V, -40 C) where it is tighter.

| Device | Current | Region | Margin |
|---|---|---|---|
| m1, m4 (vf stacks) | 70 nA | saturation | x1 = 2.72 V against VF - VT = 2.07 V, 0.65 V (0.57 V at ss_cold) |
| m3, m2 (vss stacks) | 282 nA | saturation | d3 = 1.80 V against V1 - VT = 0.84 V (0.26 V at 2.05 V, ss_cold) |
| xp3d, xp3a, xp3b (2 x 3/20) | 282 nA | saturation | VSD 0.54 V, Vdsat 0.29 V |
| xp3ac (cascode into n2) | 282 nA | saturation | 1.02 V (0.44 V at 2.05 V, ss_cold) |
| xn3d, xn3o (3 x 1/20) | 282 nA | saturation | VDS 0.82 V, overdrive 0.67 V (0.66 V and 0.59 V at ss_cold) |
| xf1, xf1c (2 x 6/20) | 180 nA | saturation | VSD 0.58 V, Vdsat 0.17 V |
| xg1 (common gate) | 110 nA | saturation | 0.64 V |
| xe1, xe1q (4 x 1/20) | 110 nA | saturation | over 0.9 V |
| xq1d, xq1o (3 x 1/20) | 70 nA | saturation | VDS 0.88 V, overdrive 0.33 V |
| xbd (ibias diode, 4 x 4/20) | 500 nA | saturation | ibias line at 1.285 V (1.31 V at ss_cold) |

## DC results

From the fres_dc testbench through signoff (`signoff sim signoff/kakri.toml fres_dc` at each corner on commit de41fd4, the same figures as the rows of its sign-off run). Both terminals are driven about the common mode (V1 = CM + Vd/2, V2 = CM - Vd/2, Vd from -0.4 to +0.4 V), so every point stays inside the 1.25 to 2.05 V signal range. VF comes from a stack pair fed with 0.160 uA, which gives 1 MOhm at tt and tracks β and VT at the other corners.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fres_vf_v (V) | 2.884 | 2.892 | 2.870 |
| fres_r_mohm | 0.998 | 0.823 | 1.200 |
| fres_offset_na | 0.21 | 0.26 | 0.47 |
| fres_nonlinearity_pct | 0.15 | 0.49 | 0.04 |
| fres_boost_ratio | 2.019 | 2.015 | 2.021 |
| fres_supply_ua | 2.72 | 2.77 | 2.70 |

The nonlinearity at ss_cold comes from the 1.85 V common mode, where the `vf` devices run near threshold at the top of the range (VF - 2.05 V - VT is close to zero). Boosted, each mirror device keeps its normal current, so the copies into the terminals keep their headroom. In a scratch operating point at ss_cold (VF = 2.892 V) the boosted resistance between 1.65 and 1.90 V is 1.8% above that between 1.40 and 1.65 V, against 8% with the single-leg mirrors of the first cut. Normal mode gives 1.2% in the same deck.

The boost legs leak a little at 105 C, which raised the offset at ff_hot from 0.28 nA (before the boost legs) to 0.47 nA. The disabled current of one resistor is 0.05 nA from vdda at ff_hot (scratch operating point with pd high, vf and ibias at zero, terminals at 1.65 V).

In a scratch transient of the MFB with three kakri_fres and an ideal amplifier at tt (0.8 Vpp, 1 kHz, no mismatch), the output distortion is 0.15% (HD2 -56.8 dB, HD3 -76 dB), the same at 200 Hz. The first cut gave 0.11% (HD2 -60 dB) in the same deck, although the single-resistor sweeps of the two are equally linear. The cause of the difference is not yet known.

## Noise

From a scratch .noise of the MFB with three kakri_fres, an ideal amplifier, ideal capacitors and VF from an ideal source, 20 Hz to 20 kHz at `out`. Ideal 1 MOhm resistors give 26.6 uVrms in the same deck. The three resistors give 109.9 uVrms at tt, 94.0 uVrms at ss_cold and 127.3 uVrms at ff_hot, against the 100 uVrms budget. R3 dominates (101 uVrms of the 110 at tt), because a current at node B reaches `out` through 3 MOhm.

The contributions below are summed over the three resistors at tt. The share is of the output noise power.

| Device | Size | uVrms | Share | Thermal / flicker (uVrms) |
|---|---|---|---|---|
| xn2o, xn2d (I2 sink from n2, each) | 3 x 1/20 | 36.3 | 10.9% each | 28.3 / 22.8 |
| xf1, xf1c (fold of I1, each) | 2 x 6/20 | 31.1 | 8.0% each | 30.4 / 6.4 |
| xp3a, xp2b (PMOS copies, each) | 2 x 3/20 | 29.0 | 7.0% each | 27.4 / 9.7 |
| xp3d, xp2d (PMOS diodes, each) | 2 x 3/20 | 24.5 | 5.0% each | 23.2 / 7.7 |
| xe1, xe1q (fold sinks, each) | 4 x 1/20 | 22.7 | 4.3% each | 20.2 / 10.5 |
| xq1o, xq1d (I1 copy, each) | 3 x 1/20 | 22.3 | 4.1% each | 19.8 / 10.3 |
| m3, m2 (vss stacks, each) | 8 x 1.6/20 | 21.5 | 3.8% each | 20.1 / 7.6 |
| xn3o, xn3d (each) | 3 x 1/20 | 14.5 | 1.7% each | 10.8 / 9.7 |
| m4, m1 (vf stacks, each) | 8 x 1.6/20 | 14.4 | 1.7% each | 14.0 / 3.2 |
| xf4, xf4c (each) | 2 x 6/20 | 11.9 | 1.2% each | 11.6 / 2.8 |
| xp3b, xp2a (each) | 2 x 3/20 | 11.2 | 1.0% each | 10.4 / 4.1 |
| xe4, xe4q, xq4o, xq4d (each) | | 8.8 | 0.6% each | |
| cascodes, bias stacks, switches | | | under 0.1% in all | |

Every terminal still carries about ten mirror and fold devices of 0.7 to 2 uS of gm each, against 1 uS for the resistor. The largest remaining group is the I2 copy into B through two mirrors (xp2b, xn2d, xn2o). Taking I2 out of n2 through m2 itself, diode-connected on its own terminal, with a replica stack for the copy into n1, would remove that group and one PMOS copy, but it needs a switch to cut m2 while disabled.

## Design failures

**Zero-current bias state at ff_hot.** The first cut derived vcn from a copy of the fold reference pb, while that reference was cascoded by vcn. The fres_dc deck at ff_hot (scratch run) found the state with both off and gave 3.7 MOhm at 1.19 uA. vcn now takes its current from a copy of vcp, which comes straight from ibias.

**Offset from the fold reference.** In the first cut the reference diode of the folded sources had its drain 1.45 V below vdda while the sources sat 0.47 V below it. Channel-length modulation left 2% between source and sink, about 10 nA of offset in the fres_dc deck at tt (scratch run). A cascode on the reference fixed it (0.8 nA), and the regulated fold later removed the reference.

**Noise of the fixed folded source.** With single 20 um mirror devices and a 0.6 uA fold the scratch MFB .noise gave 270 uVrms at tt, half of it from the reference NMOS of the fold. Longer series stacks and a 0.5 uA fold brought it to 128 uVrms, and the regulated fold to 110 uVrms.

**NMOS mirrors at the edge of saturation.** With a 6-device vcn stack the NMOS mirror stacks had 0.49 V across them against 0.67 V of overdrive at tt, held equal only by their cascodes. A 16-device stack raised vcn to 1.93 V, which leaves 0.82 V.

**Output kick at the end of BOOST.** With the first boost scheme every stack current halved when boost fell, and the mirror nodes (d2, d3, h2, h3, g1, g4, q1, q4) had to move by 0.05 to 0.3 V to follow. While a mirror node settles, its copies keep part of the old current, and the NMOS sinks, two mirrors deep, lag more than the PMOS sources. Each terminal therefore lost about 136 fC in the 5 us after the edge (scratch transient of one kakri_fres with both terminals held at 1.65 V, tt). At node B that is 7 mV at `out`, which then decays with the filter's own time constant. The wake testbench at tt gave +7.2 mV at 170 us after `en`, 7.3 mV at the rise of `ready` and 224 us of settling. Shaping the edge cannot help, because the lag charge is the node capacitance times its voltage step whatever the edge rate. The boost legs with parked gates now keep every mirror node in place, and the balance capacitors take up the rest, which leaves about 0.2 mV in the scratch MFB transient at tt. A first version drove the pass switches from boost and the parking switches from boostb. The up-shifter raises boostb about 1.5 ns before it lowers boost (scratch transient at tt), so both switches of every NMOS group conducted together and drained its mirror node toward vss, which gave -12 mV in the wake testbench at tt. The parking switches now take their gate through a local inverter from the same line as their pass switch.

The wake testbench (`--samples 0`) gave these figures before and after the fix. The ff_hot figures before the fix come from a scratch copy of the same deck with the previous netlist. Settling and the error at `ready` are the worse of the two bursts, and the last row is the first burst.

| Figure | tt before | tt after | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|
| settle_us | 223.8 | 157.7 | 231.9 | 250.9 | 157.4 |
| error_ready_mv | 7.35 | 1.13 | 13.8 | 20.95 | 2.54 |
| out - final, 3 us after boost ends (mV) | +6.2 (from +1.0) | +2.0 (from +3.7) | +26.8 (from +28.9) | +11.7 (from -3.2) | -1.9 (from -0.7) |

At ss_cold the output is still 29 mV from its final level when boost ends, because the boosted response has not settled. A scratch MFB with ideal amplifier and VF held at 2.652 V (the VF of the whole circuit at ss_cold with code 23) is within 4.6 mV at the same instant. The slow boosted settling therefore most likely comes from VF, the bias or the op-amp during BOOST, and it has not been traced further. Joining the parked legs to their mirror nodes at the start of boost does move the nodes, and puts about -50 mV on `out` at tt (against -5 mV before), which settles during BOOST. In the ss_cold scratch MFB it leaves 3.3 mV more error at the end of BOOST than a start from the boosted state.

**THD under mismatch set by the PMOS cascodes.** With code 20 the thd bench at tt with 8 mismatch samples gave 46.7 dB at worst, 53.3 dB on average and 61.1 dB at best (signoff sim of the thd bench with 8 samples at tt, before the change), against the specification's 46 dB. Mismatch in these models is a threshold shift per instance only, so the square-law terms stay cancelled as long as every returned copy keeps its gain. To find which copy loses it, we offset the gate of one device group at a time by 2 mV in a single kakri_fres with VF fixed at 2.8625 V (the thd bench's VF at tt), swept one terminal from 1.25 to 2.05 V and took the change of the quadratic term (scratch runs). Scaled by each group's threshold spread, the PMOS cascodes of the I3 and I2 diodes and of the copies that feed the NMOS sinks (xp3dc, xp3bc, xp2dc, xp2bc, 4/2 with 4.2 mV of spread) gave 6.4e-4 of HD2 each, against 2.3e-4 for the PMOS mirror stacks and under 4e-5 for everything else. A cascode threshold moves the mirror current almost as much as a mirror threshold does, which points to a low output resistance of the 2 x 3/20 mirror stacks with only 0.54 V across them. The PMOS cascodes are now 12/6 and the NMOS cascodes 6/6, the same W/L on nine times the area. The thd bench then gave 48.9 dB at worst, 54.2 dB on average and 60.0 dB at best (the same run after it). Going further to 20/10 and 10/10 gave no more (48.0 dB worst, 52.0 dB average, signoff run thd8_c20), so the cascodes are no longer the limit. Note that larger PMOS mirror stacks (4 x 6/20) did not help. With them the spread fell to 1.0 dB but all eight samples fell to 45.7 to 48.5 dB (the same run with those mirrors). We think the cause is the fourfold gate capacitance on d2 and d3, which makes the copies lag their devices, but no run has separated that yet.

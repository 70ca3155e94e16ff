# Bias and VF generator

## Bias

The bias is a beta multiplier whose transistors are the resistor's own 1.6/20 devices, four in series. The diode side has one such stack and the resistor side has four in parallel (K = 4) over Rbias, two 400 um pieces of 0.35 um res_high_po (about 0.8 MOhm). Each branch carries 0.5 uA at tt, so the stacks run at about 0.8 V of overdrive, close to the VF diodes. We chose that current density on purpose. In scratch runs that fed a VF diode pair from the bias and computed R = 1/(beta S) across temperature, the filter resistance tracked Rbias to within -1.2% and +0.4% from -40 C to 105 C at this density. Eight-device stacks at half the current (overdrive 0.8 V) gave -1.9% and +1.2%, and single devices gave -3.4% and +3.2%. The resistor-side stacks sit in isolated p-wells with body on their source, so body effect stays out of the Rbias drop.

A PMOS mirror of 1/20 units (0.25 uA each at tt) gives each of the five bias lines two units, 0.5 uA at tt. The current scales as 1/(beta Rbias^2) and is 0.31 uA at ss_cold and 0.85 uA at ff_hot. From 3.0 V to 3.6 V it moves by 2.0% at tt (scratch DC sweep).

`bias_ok` comes from an opened half-size copy of the core on ng: a diode-side replica (eight devices in series) mirrored against a resistor-side replica over 2.6 x Rbias. Both currents depend on ng alone, so the comparison is valid while the start-up circuit is acting. It trips at about 60% of the final current and stays high for any larger current. A short off-state NMOS on the sense node makes sure it reads low when nothing conducts.

The start-up circuit is two long PMOS in series that feed ng while `bias_ok` is low and `pd` is low. Once `bias_ok` is high they are off, so the bias draws nothing for start-up. The zero-current state cannot persist, because `bias_ok` is then low and ng is fed. Rbias makes thermal noise in `.noise` (10 uVrms of the 43 uVrms on a bias line from 10 Hz to 100 kHz in a scratch run at tt).

## VF generator

The bias line enters a diode of fifteen 1/4 units. Ten such units, thirteen at codes under 16, feed a reference diode of 80 PMOS units (0.5/4), which mirrors into the DAC: 16 fixed units plus dac[5:0] in binary weights, 4.2 nA a unit at tt. I_VF at code 23 is 39 units, 0.165 uA. The three extra input units, switched through two NMOS in series on the inverses of `dac4` and `dac5`, raise I_VF 1.3 times for the resistors' long range, so R holds while their β falls (design note *Resistor window when cold*, section Long range for fast parts). The DAC current feeds two stacks equal to the resistor stacks, a vss-type diode and above it a vf-type diode, each in its own p-well with its body at its source. BOOST shorts the lower four devices of each stack with a 1/0.5 NMOS, as in `kakri_fres`, and takes 40 units out of the reference so that every DAC cell carries twice its current.

### Window centring

The stack hangs from `vsl` rather than from `vss`, and a sink (xvsink, 20/1) pulls `vsl` down until the middle node sits at `vcm`. Each diode drops VT + S/2 at I_VF = βS²/8, so VF = VCM + VT + S/2 and VSL = VCM - VT - S/2. A resistor terminal conducts in saturation from VSL + VT to VF - VT, so its window is VCM ± S/2 at any temperature and process. VF - VSL is still S + 2VT, so R = 1/(βS) and the trim table do not change. Where S is wide (slow or hot parts) VSL would have to go below `vss`. The sink then sits at the rail, and the window starts at VT as it did with the stack on `vss`.

The six `vss` stacks of the resistors have their sources and their p-well on the same node. We chose one node for all seven stacks over a buffered copy for the resistors. A buffer's offset would move S directly (10 mV is 1.3% of R at ff, -40 C), while on one node any noise or ripple on `vsl` moves VF by the same amount through the follower, and S does not see it. The sink carries I_VF and the current of the six `vss` stacks, about 1.4 uA at tt at rest and up to 5 uA in BOOST at the ends of the swing.

The centring amplifier is a symmetrical OTA, an NMOS pair on a 33 nA tail with PMOS and NMOS mirrors, so its output gs reaches either rail. gs and `vsl` are both high-impedance nodes, because the DAC feeds the stack from the top, and a 3.2 pF Miller capacitor from `vsl` to gs splits their poles.

A second path keeps the DAC in its range with the clock stopped, when `vfh` sits at `vdda`. At the slow corner's trim point (ss, 27 C, 3.3 V) the centred top would need 3.24 V, more than the DAC can give under 3.3 V, and a single loop would then squeeze the stack: its current and S would fall, and R would rise. Two NMOS followers in isolated p-wells shift `top` and `vfh` down, the narrow one on `vfh` (1/8 against 8/2) by about 0.2 V more. Once `top` comes within that of `vfh`, a pair with twice the centring tail pushes gs up harder than the OTA can pull it down, so the stack slides down and keeps its current, as far as `vss`. At the trim point of the slow corner it slides all the way, and the DAC gives the same 193.6 nA at code 39 as the stack on `vss` did (196.7 nA with 3.6 V of room). With the pump running `top` sits more than 1 V under `vfh` and this path is off.

The diode voltage reaches `vf` through a two-stage follower. Both inputs are shifted down by matched NMOS followers so the NMOS pair keeps its drain headroom at ss_cold. The output device is a 40/1 PMOS in weak inversion, whose VDSsat is under 40 mV. A 300 kOhm res_high_po and 30 pF MIM filter follow the stage, and the resistor makes thermal noise in `.noise`. The resistor is low and the capacitor large because the resistors' `vf` gates couple the signal into `vf` (design note *Resistor window when cold*, section Gain step after ready). With the earlier 1 MOhm and 5 pF filter VF carried 268 uVrms from 10 Hz to 100 kHz (scratch `.noise` at tt), mostly flicker noise of the 1/4 reference mirrors below the filter corner. It reaches the filter output only by modulating R with the signal, so the specification's `.noise` at rest does not see it.

While `run` is low the generator precharges `vf`. It shorts all but 20 kOhm of the filter resistor, triples the first-stage tail and shorts six of the eight devices in each diode with the reference at 19 of 80 units. The four-fold current charges the 1.5 pF of diode gates quickly, and 19 rather than 20 units make up for the short stacks reading about 1.5% low.

The generator draws 1.7 uA at tt, 1.2 uA at ss_cold and 2.6 uA at ff_hot, and the bias 4.0 uA, 2.4 uA and 6.7 uA, from scratch transients at code 23 with run high. Disabled, the two draw 0.4 nA at tt and 2.9 nA at ff_hot.

## Start-up

The figures below come from the startup bench (signoff sim, whole analog part, supplies ramped with `en` high, then `en` low and high again). The start-up time is the later of `bias_ok_l` rising and the op-amp bias line settling within 10%, from the supply reaching 90% and from `en` rising. The precharge time is from `en` rising until `vf` stays within 1% of its level at the end of the burst, with `run` low. In scratch runs that level was within 0.5% of the level with `run` high at all three corners.

| Corner | bias_ok_l after ramp | line within 10% after ramp | bias_ok_l after en | line within 10% after en | start_us | vf precharge |
|---|---|---|---|---|---|---|
| tt | 1.9 us | 9.8 us | 2.6 us | 8.5 us | 9.8 us | 12.1 us |
| ss_cold | 1.9 us | 7.3 us | 2.2 us | 10.0 us | 10.0 us | 10.2 us |
| ff_hot | 1.6 us | 8.3 us | 3.0 us | 8.7 us | 8.7 us | 12.6 us |

Note that `bias_ok` watches ng, which the start-up feed drives directly, while the mirror gate follows about 2 us later. In the tt run `bias_ok_l` rose at 12.0 us and the line current passed 90% only at 14.0 us. During the supply ramp it also showed one 0.6 us pulse (10.0 us to 10.6 us) before rising for good, so the sequencer should count from a steady `bias_ok` rather than from its first edge.

The precharge figures depend on the resistors and op-amp around the generator. At ff_hot the diode node overshoots by about 0.1 V while the bias settles, and a kick from the resistor blocks moved `vf` by about 30 mV some 15 us after enable in one run.

## Headroom at ss_cold

The headroom bench (signoff sim at ss_cold, 3.0 V) drives three resistors from the generator, with their terminals at 1.25 V and 2.05 V in both orders and at 1.65 V. For a series stack only the top device must saturate, so the table gives the least VDS - VDSsat over the top devices of all stacks. The bench prints every device.

| Case | VF | vdda - VF | output VDS | output VDSsat | least top-device VDS - VDSsat |
|---|---|---|---|---|---|
| code 23 | 2.664 V | 0.336 V | 0.336 V | 0.037 V | 0.022 V (vss-type, gate at 2.05 V) |
| code 23, BOOST | 2.652 V | 0.348 V | 0.348 V | 0.037 V | -0.448 V (vss-type, gate at 2.05 V) |
| code 63 | 2.945 V | 0.055 V | 0.055 V | 0.038 V | 0.022 V (vss-type, gate at 2.05 V) |

In BOOST the vss-type stack whose gate sits at 2.05 V leaves saturation by 0.45 V. Its drain is set inside `kakri_fres`, so this is open there. At code 63 the output device still has 16 mV above VDSsat. In BOOST, VF is 0.4% to 0.7% below its normal level at every corner, from the bypass switches and the shorter stack.

## Design failures

**Slow beta multiplier.** The first core used eight-device stacks at 0.25 uA a branch. In a scratch transient of the bias alone at tt, the current took 28 us to settle within 10% after enable. Seven stacks put about 5 pF on ng, and near the operating point the loop gain of about 0.67 slows the last part of the approach threefold. We moved to four-device stacks at 0.5 uA, which halves the capacitance, doubles the current and also tracks better.

**False bias_ok.** The first comparator set a PMOS copy of the mirror against a replica of the resistor side. The start-up device pulled the mirror gate down, so the copy read high while the core itself was still near zero. In a scratch transient at ss_cold `bias_ok` rose with 1 nA in the core and the bias never started. The comparator now compares two replicas that both hang on ng, and start-up feeds ng rather than the mirror gate.

**Slow DAC reference.** The first DAC used 2/20 PMOS units on a 34 nA reference, about 10 pF of gate. In a scratch transient of bias and generator at tt, the reference gate had moved by less than 0.2 V 24 us after enable. The units are now 0.5/4, and the reference takes 0.34 uA into 80 units.

**Slow VF precharge.** With the DAC fixed and the diodes at four times the current on quarter stacks, the diode node was up 6 us after enable at tt, but `vf` lagged it by about 4 us. The follower slewed at tail/Cc, 0.27 V/us into a 1 pF Miller capacitor. Cc is now 0.3 pF and the tail triples while `run` is low. The same scratch run showed the quarter stacks reading 1.6% low at tt, which the 19-unit reference corrects. In the startup bench at tt the filter's precharge path was at first 100 kOhm, and a kick from the resistor blocks pushed `vf` 35 mV off for several microseconds (22 us to settle). It is now 20 kOhm.

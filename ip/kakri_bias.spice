* KAKRI beta-multiplier bias

* half a resistor-core stack, four 1.6/20 devices in series
.subckt kakri_bias_stack d g s b
xm1 d g n1 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2 n1 g n2 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3 n2 g n3 b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4 n3 g s b sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends

.subckt kakri_bias ibias_opamp ibias_vfgen ibias_fres1 ibias_fres2 ibias_fres3 bias_ok pd pdb vdda vss

* core, 0.5 uA a branch
* The core devices are the resistor's own 1.6/20 devices, run near the overdrive of
* the VF diodes so that beta tracks them over temperature. Bodies sit at their
* sources (isolated p-wells) to keep body effect out of the Rbias drop.
xcore1 ng ng vss vss kakri_bias_stack
xcore2a pg ng tail tail kakri_bias_stack
xcore2b pg ng tail tail kakri_bias_stack
xcore2c pg ng tail tail kakri_bias_stack
xcore2d pg ng tail tail kakri_bias_stack
* Rbias, 2 x 400 um of 0.35 um res_high_po, about 0.8 MOhm
xrbias1 tail rmid vss sky130_fd_pr__res_high_po_0p35 l=400
xrbias2 rmid vss vss sky130_fd_pr__res_high_po_0p35 l=400

* PMOS mirror, units of 1/20 at 0.25 uA
xpd1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn1 ng pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn2 ng pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, two units each
xpo1a ibias_opamp pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1b ibias_opamp pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2a ibias_vfgen pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2b ibias_vfgen pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo3a ibias_fres1 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo3b ibias_fres1 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo4a ibias_fres2 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo4b ibias_fres2 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo5a ibias_fres3 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo5b ibias_fres3 pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias_ok comparator
* A half-size copy of the core, opened: a diode-side replica (one eight-device stack)
* and a resistor-side replica (two four-device stacks over 2.6 x Rbias), both on ng.
* Their currents are functions of ng alone, so the comparison holds during start-up
* too. sense rises at about 60% of the final current.
xcmpd cmpg cmpg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpc sense cmpg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepd1 cmpg ng repm vss kakri_bias_stack
xrepd2 repm ng vss vss kakri_bias_stack
xrepr1 sense ng rtail rtail kakri_bias_stack
xrepr2 sense ng rtail rtail kakri_bias_stack
xrrep rtail vss vss sky130_fd_pr__res_high_po_0p35 l=2100
* off-state leaker: sense must read low with no current anywhere
xsn1 sense vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 sense pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um long: little crowbar current while sense ramps
xi1p senseb sense vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n senseb sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p bias_ok senseb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n bias_ok senseb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* Two long PMOS feed ng while bias_ok is low, so the zero state cannot hold, and
* they draw nothing once it is high.
xsu1 sup pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu2 ng bias_ok sup vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xoffc cmpg pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1 pg pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 ng pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

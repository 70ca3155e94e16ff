* KAKRI level shifters, power-on clear and rest clamps

* vddl to vdda up-shifter, true and inverted outputs
.subckt kakri_shift_up in out outb vdda vddl vss
xni inb in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpi inb in vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Pull-downs see only vddl on their gates, so they are wide and the latch PMOS are
* long to let vddl = 1.62 V at ss flip the latch against vdda = 3.6 V.
xnl1 qb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl2 q inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl1 qb q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2 q qb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
xno1 out qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo1 out qb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno2 outb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo2 outb q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* transmission gate, on while on is high
.subckt kakri_shift_switch n1 n2 on onb vdda vss
xn n1 on n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp n1 onb n2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

.subckt kakri_shift en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l bias_ok pd pdb run runb boost boostb dac0 dac1 dac2 dac3 dac4 dac5 pclk out na nb vcm vdda vddl vss

* up-shifters
xen en pdb pd vdda vddl vss kakri_shift_up
xrun run_l run runb vdda vddl vss kakri_shift_up
xboost boost_l boost boostb vdda vddl vss kakri_shift_up
xdac0 dac_l0 dac0 dac0b vdda vddl vss kakri_shift_up
xdac1 dac_l1 dac1 dac1b vdda vddl vss kakri_shift_up
xdac2 dac_l2 dac2 dac2b vdda vddl vss kakri_shift_up
xdac3 dac_l3 dac3 dac3b vdda vddl vss kakri_shift_up
xdac4 dac_l4 dac4 dac4b vdda vddl vss kakri_shift_up
xdac5 dac_l5 dac5 dac5b vdda vddl vss kakri_shift_up

* bias_ok down to vddl
* The first inverter is thick-oxide on vddl because its gate sees vdda.
xnd1 okb bias_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 okb bias_ok vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 bias_ok_l okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 bias_ok_l okb vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pump clock, clk gated by en on vddl
xgn1 clkn clk gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 gm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp1 clkn clk vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2 clkn en vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn3 pclk clkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp3 pclk clkn vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vddl power-on clear
* The long stack sets the delay. The diode drains the capacitor back into vddl when
* vddl falls, and the thick first inverter keeps por_l high over the charge it leaves.
xps1 c1 vss vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps2 c2 vss c1 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps3 c3 vss c2 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps4 charge vss c3 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpor charge vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xpdis vddl vddl charge vddl sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp1 p1 charge vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp1 p1 charge vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp2 p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp2 p2 p1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnp3 por_l p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpp3 por_l p2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clamp drive: closed while run is low or pd is high
xnc1 hold run m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc2 m1 pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc5 hold run vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc6 hold pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc3 holdb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc7 holdb hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamps
* Cf is shorted straight across (out to nb) and nb goes to vcm only while pd is high.
* With the op-amp powered and run low, it then holds out and nb at vcm as a follower,
* instead of fighting a clamp on its own output.
xsa na vcm hold holdb vdda vss kakri_shift_switch
xsf out nb hold holdb vdda vss kakri_shift_switch
xsb nb vcm pd pdb vdda vss kakri_shift_switch
.ends

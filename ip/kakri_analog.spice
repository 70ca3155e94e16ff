* KAKRI analog top
.subckt kakri_analog vin vcm out en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l vdda vddl vss

* control and clamps
xshift en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l bias_ok pd pdb run runb boost boostb
+ dac0 dac1 dac2 dac3 dac4 dac5 pclk out a b vcm vdda vddl vss kakri_shift

* bias, VF rail and VF
xbias ibias_opamp ibias_vfgen ibias_fres1 ibias_fres2 ibias_fres3 bias_ok pd pdb vdda vss kakri_bias
xpump vfh pclk pd pdb vdda vddl vss kakri_pump
xvfgen vf vsl vcm ibias_vfgen dac0 dac1 dac2 dac3 dac4 dac5 boost boostb run runb pd pdb vfh vdda vss kakri_vfgen

* MFB core
xr1 vin a vf vsl ibias_fres1 boost boostb pd pdb dac4 dac5 vdda vss kakri_fres
xr2 a out vf vsl ibias_fres2 boost boostb pd pdb dac4 dac5 vdda vss kakri_fres
xr3 a b vf vsl ibias_fres3 boost boostb pd pdb dac4 dac5 vdda vss kakri_fres
xamp vcm b out ibias_opamp pd pdb vdda vss kakri_opamp

* boost charge balance of A and B
* As boost ends, the resistor terminals near vcm lose charge from their stacks (R3's
* about 37 fC each at ff, 105 C, 3.0 V), and at B it moves out at once. Gate capacitors
* inverted only while boosted, like those in the resistors, hand it back. Two on B
* and two on A were the best of the sizes tried at ff, tt and ss_cold.
xbalb1 boostv b boostv vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbalb2 boostv b boostv vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbala1 boostv a boostv vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbala2 boostv a boostv vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbvp boostv boost vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbvn boostv boost vsl vsl sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cg, 18 units of 48.3 um, A to vss
xcg1 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg2 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg3 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg4 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg5 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg6 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg7 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg8 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg9 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg10 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg11 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg12 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg13 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg14 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg15 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg16 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg17 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg18 a vss sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3

* Cf, 4 of the same units; top plate on B, away from the driven output
xcf1 b out sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcf2 b out sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcf3 b out sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcf4 b out sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3

* estimated wire loads
cw_vf vf vss 150f
cw_vfh vfh vss 100f
cw_a a vss 100f
cw_b b vss 60f
cw_out out vss 100f
cw_vin vin vss 60f
.ends

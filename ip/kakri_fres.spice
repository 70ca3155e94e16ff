* linearised MOS floating resistor
* Typed out by ip/kakri_fres.py: edit the script, not this file.
.subckt kakri_fres n1 n2 vf vsl ibias boost boostb pd pdb dac4 dac5 vdda vss

* square-law stacks, equal to the VF generator's diodes
* m1 and m4 each sit in an isolated p-well tied to the stack source
* boost shorts the lower half of every stack, through a transmission gate
* on the vf stacks, whose switch sources follow the signal
* Codes under 16, which fast parts trim to, open the range switches. The two
* 11.2 um extensions then lengthen the stack 1.14 times while the VF generator's
* reference rises 1.3 times, so R holds and the window widens where it is
* narrowest. One sits in each half, so boost still shorts half the stack.
xm1_8 x1 vf m1_7e n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm1_et m1_7e vf m1_7 n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=11.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm1_7 m1_7 vf m1_6 n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm1_6 m1_6 vf m1_5 n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm1_5 m1_5 vf m1_4 n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm1_4 m1_4 vf m1_3 n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm1_3 m1_3 vf m1_2 n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm1_2 m1_2 vf m1_1e n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm1_eb m1_1e vf m1_1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=11.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm1_1 m1_1 vf n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsm1 m1_4 boost n1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm1p m1_4 boostb n1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm1tn4 m1_7e dac4 m1_7 n1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm1tn5 m1_7e dac5 m1_7 n1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm1tp4 m1_7e dac4b m1_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm1tp5 m1_7e dac5b m1_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm1bn4 m1_1e dac4 m1_1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm1bn5 m1_1e dac5 m1_1 n1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm1bp4 m1_1e dac4b m1_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm1bp5 m1_1e dac5b m1_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xm4_8 x4 vf m4_7e n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4_et m4_7e vf m4_7 n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=11.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4_7 m4_7 vf m4_6 n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4_6 m4_6 vf m4_5 n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4_5 m4_5 vf m4_4 n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4_4 m4_4 vf m4_3 n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4_3 m4_3 vf m4_2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4_2 m4_2 vf m4_1e n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4_eb m4_1e vf m4_1 n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=11.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm4_1 m4_1 vf n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsm4 m4_4 boost n2 n2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm4p m4_4 boostb n2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm4tn4 m4_7e dac4 m4_7 n2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm4tn5 m4_7e dac5 m4_7 n2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm4tp4 m4_7e dac4b m4_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm4tp5 m4_7e dac5b m4_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm4bn4 m4_1e dac4 m4_1 n2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm4bn5 m4_1e dac5 m4_1 n2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm4bp4 m4_1e dac4b m4_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm4bp5 m4_1e dac5b m4_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* m3 and m2 share one isolated p-well at vsl, the VF generator's stack bottom
xm3_8 d3 n1 m3_7e vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_et m3_7e n1 m3_7 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=11.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_7 m3_7 n1 m3_6 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_6 m3_6 n1 m3_5 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_5 m3_5 n1 m3_4 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_4 m3_4 n1 m3_3 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_3 m3_3 n1 m3_2 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_2 m3_2 n1 m3_1e vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_eb m3_1e n1 m3_1 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=11.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_1 m3_1 n1 vsl vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsm3 m3_4 boost vsl vsl sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm3tn4 m3_7e dac4 m3_7 vsl sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm3tn5 m3_7e dac5 m3_7 vsl sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm3tp4 m3_7e dac4b m3_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm3tp5 m3_7e dac5b m3_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm3bn4 m3_1e dac4 m3_1 vsl sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm3bn5 m3_1e dac5 m3_1 vsl sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm3bp4 m3_1e dac4b m3_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm3bp5 m3_1e dac5b m3_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

xm2_8 d2 n2 m2_7e vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2_et m2_7e n2 m2_7 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=11.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2_7 m2_7 n2 m2_6 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2_6 m2_6 n2 m2_5 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2_5 m2_5 n2 m2_4 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2_4 m2_4 n2 m2_3 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2_3 m2_3 n2 m2_2 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2_2 m2_2 n2 m2_1e vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2_eb m2_1e n2 m2_1 vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=11.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm2_1 m2_1 n2 vsl vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
xsm2 m2_4 boost vsl vsl sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrm2tn4 m2_7e dac4 m2_7 vsl sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm2tn5 m2_7e dac5 m2_7 vsl sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm2tp4 m2_7e dac4b m2_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm2tp5 m2_7e dac5b m2_7 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm2bn4 m2_1e dac4 m2_1 vsl sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm2bn5 m2_1e dac5 m2_1 vsl sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm2bp4 m2_1e dac4b m2_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm2bp5 m2_1e dac5b m2_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range lines
xd4p dac4b dac4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n dac4b dac4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5p dac5b dac5 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5n dac5b dac5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost charge balance
* As boost ends, the bypassed lower halves leave full inversion and the charge they
* give back to the terminals depends on where the window sits. With the window on
* vcm the vf halves win, and a terminal at 1.65 V loses some 60 to 90 fC. These gate
* capacitors, inverted only while boosted, hand it back. Their channel swings from
* vsl, so their charge counts from the same source as the vss halves'.
xbal1 boostv n1 boostv vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbal2 boostv n2 boostv vsl sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbvp boostv boost vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbvn boostv boost vsl vsl sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* long series mirrors for low gm and flicker; cascodes large for matching
* Boost doubles every mirror and fold with a parallel leg whose gate is switched,
* so the mirror nodes keep their voltage. A mirror node that had to move would
* leave its copies lagging and put about 0.14 pC on each terminal as boost ends.
* Each leg has its own cascode. A shared one would carry twice the current while
* boosted and take the headroom of the copies into a terminal near 2.05 V.
* i3 into n2 and out of n1
xp3d_2 s3d d3 p3d_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3d_1 p3d_1 d3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3dc d3 vcp s3d vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3a_2 s3a d3 p3a_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3a_1 p3a_1 d3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3ac n2 vcp s3a vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3b_2 s3b d3 p3b_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3b_1 p3b_1 d3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3bc h3 vcp s3b vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3dx_2 s3dx d3x p3dx_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3dx_1 p3dx_1 d3x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3dcx d3 vcp s3dx vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3ax_2 s3ax d3x p3ax_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3ax_1 p3ax_1 d3x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3acx n2 vcp s3ax vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp3bx_2 s3bx d3x p3bx_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3bx_1 p3bx_1 d3x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3bcx h3 vcp s3bx vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xwd3x d3 boostb d3x vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzd3x d3x park_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3dc h3 vcn t3d vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3d_3 t3d h3 n3d_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3d_2 n3d_2 h3 n3d_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3d_1 n3d_1 h3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3oc n1 vcn t3o vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3o_3 t3o h3 n3o_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3o_2 n3o_2 h3 n3o_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3o_1 n3o_1 h3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3dcx h3 vcn t3dx vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3dx_3 t3dx h3x n3dx_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3dx_2 n3dx_2 h3x n3dx_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3dx_1 n3dx_1 h3x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3ocx n1 vcn t3ox vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3ox_3 t3ox h3x n3ox_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3ox_2 n3ox_2 h3x n3ox_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3ox_1 n3ox_1 h3x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwh3x h3 boost h3x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzh3x h3x park_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* i2 into n1 and out of n2
xp2d_2 s2d d2 p2d_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2d_1 p2d_1 d2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2dc d2 vcp s2d vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2a_2 s2a d2 p2a_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2a_1 p2a_1 d2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2ac n1 vcp s2a vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2b_2 s2b d2 p2b_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2b_1 p2b_1 d2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2bc h2 vcp s2b vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2dx_2 s2dx d2x p2dx_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2dx_1 p2dx_1 d2x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2dcx d2 vcp s2dx vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2ax_2 s2ax d2x p2ax_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2ax_1 p2ax_1 d2x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2acx n1 vcp s2ax vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2bx_2 s2bx d2x p2bx_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2bx_1 p2bx_1 d2x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2bcx h2 vcp s2bx vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xwd2x d2 boostb d2x vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzd2x d2x park_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2dc h2 vcn t2d vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2d_3 t2d h2 n2d_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2d_2 n2d_2 h2 n2d_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2d_1 n2d_1 h2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2oc n2 vcn t2o vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2o_3 t2o h2 n2o_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2o_2 n2o_2 h2 n2o_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2o_1 n2o_1 h2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2dcx h2 vcn t2dx vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2dx_3 t2dx h2x n2dx_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2dx_2 n2dx_2 h2x n2dx_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2dx_1 n2dx_1 h2x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2ocx n2 vcn t2ox vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2ox_3 t2ox h2x n2ox_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2ox_2 n2ox_2 h2x n2ox_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2ox_1 n2ox_1 h2x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwh2x h2 boost h2x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzh2x h2x park_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The common gate holds x 0.25 to 0.3 V below vdda, above VF - VT, and its drain g
* drives the folded source until that carries i1 plus the small sink at g.
* The copy cascode carries i1 as well as the sink current, so it is twelve times
* as wide as the common gate. y then sits at or just below x over the swing and
* the copy stays saturated at 1.2 uA (ss, 105 C, boosted, terminals at 1.25 V).
* A copy, less a second equal sink, leaves the far terminal through an nmos
* mirror. The loop has one high-impedance node (g), so it needs no compensation.
* i1 out of n2
xf1 x1 g1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xg1 g1 vcf x1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe1_8 g1 ibias e1_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1_7 e1_7 ibias e1_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1_6 e1_6 ibias e1_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1_5 e1_5 ibias e1_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1_4 e1_4 ibias e1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1_3 e1_3 ibias e1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1_2 e1_2 ibias e1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1_1 e1_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1c y1 g1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf1cc q1 vcf y1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xe1q_8 q1 ibias e1q_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1q_7 e1q_7 ibias e1q_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1q_6 e1q_6 ibias e1q_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1q_5 e1q_5 ibias e1q_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1q_4 e1q_4 ibias e1q_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1q_3 e1q_3 ibias e1q_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1q_2 e1q_2 ibias e1q_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1q_1 e1q_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1dc q1 vcn r1d vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xq1d_3 r1d q1 q1d_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1d_2 q1d_2 q1 q1d_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1d_1 q1d_1 q1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1oc n2 vcn r1o vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xq1o_3 r1o q1 q1o_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1o_2 q1o_2 q1 q1o_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1o_1 q1o_1 q1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost legs of i1
xf1x x1 g1x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf1cx y1x g1x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf1ccx q1 vcf y1x vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xe1x_8 g1 ibiasx e1x_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1x_7 e1x_7 ibiasx e1x_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1x_6 e1x_6 ibiasx e1x_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1x_5 e1x_5 ibiasx e1x_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1x_4 e1x_4 ibiasx e1x_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1x_3 e1x_3 ibiasx e1x_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1x_2 e1x_2 ibiasx e1x_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1x_1 e1x_1 ibiasx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1qx_8 q1 ibiasx e1qx_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1qx_7 e1qx_7 ibiasx e1qx_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1qx_6 e1qx_6 ibiasx e1qx_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1qx_5 e1qx_5 ibiasx e1qx_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1qx_4 e1qx_4 ibiasx e1qx_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1qx_3 e1qx_3 ibiasx e1qx_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1qx_2 e1qx_2 ibiasx e1qx_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1qx_1 e1qx_1 ibiasx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1dcx q1 vcn r1dx vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xq1dx_3 r1dx q1x q1dx_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1dx_2 q1dx_2 q1x q1dx_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1dx_1 q1dx_1 q1x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1ocx n2 vcn r1ox vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xq1ox_3 r1ox q1x q1ox_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1ox_2 q1ox_2 q1x q1ox_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1ox_1 q1ox_1 q1x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1x g1 vcfx x1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwg1x g1 boostb g1x vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzg1x g1x park_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwq1x q1 boost q1x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzq1x q1x park_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up pull-down of g1, armed only while boosted
xu1p u1 boostb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1s k1 x1 u1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1d k1 k1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1o g1 k1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1z k1 park_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* i4 out of n1
xf4 x4 g4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xg4 g4 vcf x4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe4_8 g4 ibias e4_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4_7 e4_7 ibias e4_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4_6 e4_6 ibias e4_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4_5 e4_5 ibias e4_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4_4 e4_4 ibias e4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4_3 e4_3 ibias e4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4_2 e4_2 ibias e4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4_1 e4_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf4c y4 g4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf4cc q4 vcf y4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xe4q_8 q4 ibias e4q_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4q_7 e4q_7 ibias e4q_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4q_6 e4q_6 ibias e4q_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4q_5 e4q_5 ibias e4q_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4q_4 e4q_4 ibias e4q_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4q_3 e4q_3 ibias e4q_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4q_2 e4q_2 ibias e4q_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4q_1 e4q_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4dc q4 vcn r4d vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xq4d_3 r4d q4 q4d_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4d_2 q4d_2 q4 q4d_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4d_1 q4d_1 q4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4oc n1 vcn r4o vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xq4o_3 r4o q4 q4o_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4o_2 q4o_2 q4 q4o_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4o_1 q4o_1 q4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost legs of i4
xf4x x4 g4x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf4cx y4x g4x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xf4ccx q4 vcf y4x vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xe4x_8 g4 ibiasx e4x_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4x_7 e4x_7 ibiasx e4x_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4x_6 e4x_6 ibiasx e4x_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4x_5 e4x_5 ibiasx e4x_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4x_4 e4x_4 ibiasx e4x_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4x_3 e4x_3 ibiasx e4x_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4x_2 e4x_2 ibiasx e4x_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4x_1 e4x_1 ibiasx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4qx_8 q4 ibiasx e4qx_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4qx_7 e4qx_7 ibiasx e4qx_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4qx_6 e4qx_6 ibiasx e4qx_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4qx_5 e4qx_5 ibiasx e4qx_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4qx_4 e4qx_4 ibiasx e4qx_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4qx_3 e4qx_3 ibiasx e4qx_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4qx_2 e4qx_2 ibiasx e4qx_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe4qx_1 e4qx_1 ibiasx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4dcx q4 vcn r4dx vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xq4dx_3 r4dx q4x q4dx_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4dx_2 q4dx_2 q4x q4dx_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4dx_1 q4dx_1 q4x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4ocx n1 vcn r4ox vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xq4ox_3 r4ox q4x q4ox_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4ox_2 q4ox_2 q4x q4ox_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4ox_1 q4ox_1 q4x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4x g4 vcfx x4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwg4x g4 boostb g4x vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzg4x g4x park_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwq4x q4 boost q4x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzq4x q4x park_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up pull-down of g4, armed only while boosted
xu4p u4 boostb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4s k4 x4 u4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4d k4 k4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4o g4 k4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4z k4 park_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ibias diode, and the gate of the boost legs of the fold sinks
xbd_4 ibias ibias bd_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_3 bd_3 ibias bd_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_2 bd_2 ibias bd_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_1 bd_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwibiasx ibias boost ibiasx vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzibiasx ibiasx park_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcn
* The bias branches run at several times the current their voltages need, as
* parallel copies of unit stacks, so vcp, vcn and vcf reach their levels before
* run rises at ss_cold. Wider devices would shift them by their width bin.
xbn0_5 vcn vcp bn0_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0_4 bn0_4 vcp bn0_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0_3 bn0_3 vcp bn0_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0_2 bn0_2 vcp bn0_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0_1 bn0_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1_5 vcn vcp bn1_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1_4 bn1_4 vcp bn1_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1_3 bn1_3 vcp bn1_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1_2 bn1_2 vcp bn1_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1_1 bn1_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2_5 vcn vcp bn2_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2_4 bn2_4 vcp bn2_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2_3 bn2_3 vcp bn2_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2_2 bn2_2 vcp bn2_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2_1 bn2_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3_5 vcn vcp bn3_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3_4 bn3_4 vcp bn3_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3_3 bn3_3 vcp bn3_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3_2 bn3_2 vcp bn3_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3_1 bn3_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4_5 vcn vcp bn4_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4_4 bn4_4 vcp bn4_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4_3 bn4_3 vcp bn4_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4_2 bn4_2 vcp bn4_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn4_1 bn4_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn5_5 vcn vcp bn5_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn5_4 bn5_4 vcp bn5_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn5_3 bn5_3 vcp bn5_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn5_2 bn5_2 vcp bn5_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn5_1 bn5_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_9 vcn vcn cn_8 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_8 cn_8 vcn cn_7 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_7 cn_7 vcn cn_6 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_6 cn_6 vcn cn_5 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_5 cn_5 vcn cn_4 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_4 cn_4 vcn cn_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_3 cn_3 vcn cn_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_2 cn_2 vcn cn_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcn_1 cn_1 vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vcf, for the fold common gates and copy cascodes
* One diode drop below vdda, less the common gate's own, sets x1 and x4. The
* difference grows when hot, where the fold current and VF (3.45 V at ss, 3.0 V)
* are largest.
xcf0 vcf vcf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf0_3 vcf ibias bf0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf0_2 bf0_2 ibias bf0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf0_1 bf0_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcf1 vcf vcf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf1_3 vcf ibias bf1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf1_2 bf1_2 ibias bf1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf1_1 bf1_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcf2 vcf vcf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf2_3 vcf ibias bf2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf2_2 bf2_2 ibias bf2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbf2_1 bf2_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The boost sinks double the current at g1 and g4, so a second common gate joins
* while boosted. x1 and x4 then stay where they are, as the fold copies do.
xwvcfx vcf boostb vcfx vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzvcfx vcfx park_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcp
xbq0_3 vcp ibias bq0_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq0_2 bq0_2 ibias bq0_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq0_1 bq0_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp0_5 vcp vcp cp0_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp0_4 cp0_4 vcp cp0_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp0_3 cp0_3 vcp cp0_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp0_2 cp0_2 vcp cp0_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp0_1 cp0_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq1_3 vcp ibias bq1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq1_2 bq1_2 ibias bq1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq1_1 bq1_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_5 vcp vcp cp1_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_4 cp1_4 vcp cp1_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_3 cp1_3 vcp cp1_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_2 cp1_2 vcp cp1_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_1 cp1_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq2_3 vcp ibias bq2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq2_2 bq2_2 ibias bq2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq2_1 bq2_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_5 vcp vcp cp2_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_4 cp2_4 vcp cp2_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_3 cp2_3 vcp cp2_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_2 cp2_2 vcp cp2_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_1 cp2_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq3_3 vcp ibias bq3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq3_2 bq3_2 ibias bq3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq3_1 bq3_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp3_5 vcp vcp cp3_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp3_4 cp3_4 vcp cp3_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp3_3 cp3_3 vcp cp3_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp3_2 cp3_2 vcp cp3_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp3_1 cp3_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq4_3 vcp ibias bq4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq4_2 bq4_2 ibias bq4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq4_1 bq4_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp4_5 vcp vcp cp4_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp4_4 cp4_4 vcp cp4_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp4_3 cp4_3 vcp cp4_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp4_2 cp4_2 vcp cp4_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp4_1 cp4_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq5_3 vcp ibias bq5_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq5_2 bq5_2 ibias bq5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbq5_1 bq5_1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp5_5 vcp vcp cp5_4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp5_4 cp5_4 vcp cp5_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp5_3 cp5_3 vcp cp5_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp5_2 cp5_2 vcp cp5_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp5_1 cp5_1 vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* parking of the boost legs
* The pass switch of a leg group and its parking switch take their gates from one
* line, the parking switch through an inverter, so they break before they make
* on either edge. The shifter's boost and boostb overlap by a nanosecond or two,
* which is enough for switches on both lines to drain 0.1 pC from a mirror node.
xparkn_n park_n boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkn_p park_n boost vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkp_n park_p boostb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkp_p park_p boostb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power down
* Every branch from vdda runs through a PMOS gated by g1, g4, vcp or a parked
* leg gate, so pulling those to vdda cuts the block even though n1 and n2 stay
* clamped at vcm. Boost is low while pd is high, so every leg stays parked.
xoff1 ibias pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 vcn pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff3 g1 pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5 g4 pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 vcp pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff6 vcf pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

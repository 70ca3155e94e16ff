* KAKRI VF rail, clock doubler with clock-presence release
.subckt kakri_pump vfh pclk pd pdb vdda vddl vss

* clock buffers on vddl
xck1n ck1 pclk vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck1p ck1 pclk vddl vddl sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xck2n ck2 ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck2p ck2 ck1 vddl vddl sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* plate drivers, 8 pF each in a few ns
* Half a micron long, because at ff and 105 C the 0.15 um drivers leaked 1.3 uA from vddl
* with the clock stopped.
xdran pha ck1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrap pha ck1 vddl vddl sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdrbn phb ck2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdrbp phb ck2 vddl vddl sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* flying capacitors, bottom plate on the drivers
* The 1.15 pF from each flying node to vss cuts the lift to about 0.87 vddl, so vfh stays
* under 5.5 V at 3.6 V and vddl 1.98 V with no load, which is the state before the bias starts.
xcfa fa pha sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xcfb fb phb sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xcda fa vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcdb fb vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* cross-coupled doubler
* The NMOS sit in isolated p-wells at vdda, so they see no body effect while charging
* their plate to vdda. Every gate here sees at most one plate swing.
xna vdda fb fa vdda sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb vdda fa fb vdda sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa vfh fb fa vfh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb vfh fa fb vfh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reservoir, 20 pF
xcres vfh vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* clock-presence timers
* Each node charges through a weak stack while its phase is low and is cleared on the
* other phase. A running clock keeps both near vss, and a clock held at either level lets
* one of them rise to vddl within a few microseconds. The stack gates sit at vss and the
* switch is at its foot: switching the stack itself left its inner nodes floating, and the
* channel charge of the long devices drove them tens of volts below vss in transient.
xtap1 ta1 vss vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap2 ta2 vss ta1 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap3 ta3 vss ta2 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap4 ta4 vss ta3 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap5 ta5 vss ta4 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap6 ta6 vss ta5 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtas ta pclk ta6 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtan ta pclk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcta ta vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xtbp1 tb1 vss vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp2 tb2 vss tb1 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp3 tb3 vss tb2 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp4 tb4 vss tb3 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp5 tb5 vss tb4 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp6 tb6 vss tb5 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbs tb ck1 tb6 vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbn tb ck1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xctb tb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* present = nor(ta, tb), absent its inverse
xnrp1 nr1 ta vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnrp2 present tb nr1 vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnrn1 present ta vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrn2 present tb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xabn absent present vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xabp absent present vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* release switch drive, latched on vfh
* hold is low (switch closed) while the clock is absent or pd is high. The pull-downs see
* only vddl, so they are wide against long latch PMOS, as in the vddl up-shifters.
xrl1 hold absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrl2 hold pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrh1 holdb present rh vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrh2 rh pdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp1 hold holdb vfh vfh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 holdb hold vfh vfh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release switch, vdda onto vfh
xrel vdda hold vfh vfh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

KAKRI VF rail from the running clock, highest code
.include ip/kakri_analog.spice

* supplies and references
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100

* input at rest through its source impedance
vsig sig 0 1.65
rsig sig vin 1k
cout out 0 5p

* en at 2 us, run at 22 us, code 63
ven en 0 pwl(0 0 2u 0 2.002u {vddl})
* 1 MHz clock with 2 ns edges
vclk clk 0 pulse(0 {vddl} 0.25u 2n 2n 498n 1u)
vrun run_l 0 pwl(0 0 22u 0 22.002u {vddl})
vboost boost_l 0 0
vdac0 dac_l0 0 {vddl}
vdac1 dac_l1 0 {vddl}
vdac2 dac_l2 0 {vddl}
vdac3 dac_l3 0 {vddl}
vdac4 dac_l4 0 {vddl}
vdac5 dac_l5 0 {vddl}

xdut vin vcm out en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l vdda vddl 0 kakri_analog

* KLU, the sparse solver for this size of matrix; set in the transient decks only, as it breaks .noise
.options klu
.control
save v(vdda) v(vddl) v(xdut.vfh) v(xdut.vf) v(xdut.xpump.absent) v(xdut.xpump.ck1) v(xdut.xpump.ck2) v(xdut.xpump.fa) v(xdut.xpump.fb) v(xdut.xpump.hold) v(xdut.xpump.holdb) v(xdut.xpump.nr1) v(xdut.pclk) v(xdut.pd) v(xdut.pdb) v(xdut.xpump.pha) v(xdut.xpump.phb) v(xdut.xpump.present) v(xdut.xpump.rh) v(xdut.xpump.ta) v(xdut.xpump.ta1) v(xdut.xpump.ta2) v(xdut.xpump.ta3) v(xdut.xpump.ta4) v(xdut.xpump.ta5) v(xdut.xpump.ta6) v(xdut.xpump.tb) v(xdut.xpump.tb1) v(xdut.xpump.tb2) v(xdut.xpump.tb3) v(xdut.xpump.tb4) v(xdut.xpump.tb5) v(xdut.xpump.tb6)
tran 2n 45u 0 20n

* rail: peak over the run, least once settled, and the time to within 5% of settled
meas tran vfh_max_v max v(xdut.vfh)
meas tran vfh_min_v min v(xdut.vfh) from=35u to=45u
meas tran vfh_settled avg v(xdut.vfh) from=35u to=45u
let vfh_band = 0.95*vfh_settled
let after_en = time gt 2e-6
let low = v(xdut.vfh) lt vfh_band
let vfh_start_us = 1e6*(vecmax(low*after_en*time) - 2e-6)
echo "vfh_start_us = $&vfh_start_us"

* VF at the code, its ripple over the last cycle, and the room left under vfh
* Both ends of the cycle sit at the same clock phase, so the line between them is the
* slow settling of vf, which is taken out before the peak-to-peak.
meas tran vf_v avg v(xdut.vf) from=40u to=45u
meas tran vf_start_v find v(xdut.vf) at=44u
meas tran vf_end_v find v(xdut.vf) at=45u
let cycle = (time ge 44e-6)*(time le 45e-6)
let detrended = v(xdut.vf) - vf_start_v - (vf_end_v - vf_start_v)*(time - 44e-6)/1e-6
let vf_ripple_mv = 1e3*(vecmax(cycle*detrended - (1 - cycle)) - vecmin(cycle*detrended + (1 - cycle)))
echo "vf_ripple_mv = $&vf_ripple_mv"
meas tran vfh_ripple_v pp v(xdut.vfh) from=44u to=45u
let vf_room_v = vfh_min_v - vf_v
echo "vf_room_v = $&vf_room_v"

* VF precharge, within 1% of its level at the end of the run-low interval
meas tran vf_pre_end find v(xdut.vf) at=21.9u
let before_run = time lt 21.9e-6
let off = abs(v(xdut.vf) - vf_pre_end) gt 0.01*vf_pre_end
let vf_precharge_us = 1e6*(vecmax(off*after_en*before_run*time) - 2e-6)
echo "vf_precharge_us = $&vf_precharge_us"

* gate stress over every device of the pump, gate to drain, source and bulk
define larger(a, b) (a gt b)*a + (a le b)*b
let worst = 0
let worst = larger(worst, vecmax(abs(v(xdut.pclk) - v(xdut.xpump.ck1))))
let worst = larger(worst, vecmax(abs(v(xdut.pclk))))
let worst = larger(worst, vecmax(abs(v(xdut.pclk) - v(vddl))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ck1) - v(xdut.xpump.ck2))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ck1))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ck1) - v(vddl))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ck1) - v(xdut.xpump.pha))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ck2) - v(xdut.xpump.phb))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ck2))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ck2) - v(vddl))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.fb) - v(vdda))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.fb) - v(xdut.xpump.fa))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.fa) - v(vdda))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.fb) - v(xdut.vfh))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.fa) - v(xdut.vfh))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta1))))
let worst = larger(worst, vecmax(abs(v(vddl))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta2))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta3))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta4))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta5))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta6))))
let worst = larger(worst, vecmax(abs(v(xdut.pclk) - v(xdut.xpump.ta))))
let worst = larger(worst, vecmax(abs(v(xdut.pclk) - v(xdut.xpump.ta6))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb1))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb2))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb3))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb4))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb5))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb6))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ck1) - v(xdut.xpump.tb))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ck1) - v(xdut.xpump.tb6))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta) - v(xdut.xpump.nr1))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta) - v(vddl))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb) - v(xdut.xpump.present))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb) - v(xdut.xpump.nr1))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb) - v(vddl))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta) - v(xdut.xpump.present))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.ta))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.tb))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.present) - v(xdut.xpump.absent))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.present))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.present) - v(vddl))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.absent) - v(xdut.xpump.hold))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.absent))))
let worst = larger(worst, vecmax(abs(v(xdut.pd) - v(xdut.xpump.hold))))
let worst = larger(worst, vecmax(abs(v(xdut.pd))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.present) - v(xdut.xpump.holdb))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.present) - v(xdut.xpump.rh))))
let worst = larger(worst, vecmax(abs(v(xdut.pdb) - v(xdut.xpump.rh))))
let worst = larger(worst, vecmax(abs(v(xdut.pdb))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.holdb) - v(xdut.xpump.hold))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.holdb) - v(xdut.vfh))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.hold) - v(xdut.vfh))))
let worst = larger(worst, vecmax(abs(v(xdut.xpump.hold) - v(vdda))))
let gate_stress_v = worst
echo "gate_stress_v = $&gate_stress_v"
.endc
.end

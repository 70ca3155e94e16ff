KAKRI bias start-up, from the supply ramp and from enable
.include ip/kakri_analog.spice

* supplies ramp together from 1 us to 11 us with en high, en is low from 60 us to 80 us
vvdda vdda 0 pwl(0 0 1u 0 11u {vdd})
vvddl vddl 0 pwl(0 0 1u 0 11u {vddl})
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100

* input at rest through its source impedance
vsig sig 0 1.65
rsig sig vin 1k
cout out 0 5p

* static sequencer levels: run low, boost low, code 23; the high pins follow vddl
ven en 0 pwl(0 0 1u 0 11u {vddl} 60u {vddl} 60.002u 0 80u 0 80.002u {vddl})
* 1 MHz clock with 2 ns edges, for the pump
vclk clk 0 pulse(0 {vddl} 11.25u 2n 2n 498n 1u)
vrun run_l 0 0
vboost boost_l 0 0
vdac0 dac_l0 0 pwl(0 0 1u 0 11u {vddl})
vdac1 dac_l1 0 pwl(0 0 1u 0 11u {vddl})
vdac2 dac_l2 0 pwl(0 0 1u 0 11u {vddl})
vdac3 dac_l3 0 0
vdac4 dac_l4 0 pwl(0 0 1u 0 11u {vddl})
vdac5 dac_l5 0 0

xdut vin vcm out en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l vdda vddl 0 kakri_analog

* op-amp bias line current
* A copy of the op-amp's own bias diode (2/20) sits on the line, so its drain current
* follows the line current without loading it.
vprobe probe 0 1.2
xprobe probe xdut.ibias_opamp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KLU, the sparse solver for this size of matrix; set in the transient decks only, as it breaks .noise
.options klu
.control
save v(vdda) v(bias_ok_l) i(vprobe) v(xdut.vf)
tran 20n 120u 0 50n

* supply ramp: from vdda at 90% to bias_ok_l and to the line within 10% for good
let t90 = 1e-6 + 0.9*10e-6
meas tran ibias_ramp_a find i(vprobe) at=59u
meas tran ok_ramp_s when v(bias_ok_l)=0.8 rise=last from=0 to=59.9u
let span = time lt 59.9e-6
let off = abs(i(vprobe) - ibias_ramp_a) gt abs(0.1*ibias_ramp_a)
let ilast = vecmax(off*span*time)
let ok_ramp_us = 1e6*(ok_ramp_s - t90)
let ibias_ramp_us = 1e6*(ilast - t90)

* enable: from en rising at 80 us
meas tran ibias_en_a find i(vprobe) at=119u
meas tran ok_en_s when v(bias_ok_l)=0.8 rise=last from=80u to=120u
let span = time gt 80e-6
let off = abs(i(vprobe) - ibias_en_a) gt abs(0.1*ibias_en_a)
let ilast = vecmax(off*span*time)
let ok_en_us = 1e6*(ok_en_s - 80e-6)
let ibias_en_us = 1e6*(ilast - 80e-6)

* VF precharge: within 1% of its level at the end of the burst
meas tran vf_end find v(xdut.vf) at=119u
let off = abs(v(xdut.vf) - vf_end) gt 0.01*vf_end
let vlast = vecmax(off*span*time)
let vf_precharge_us = 1e6*(vlast - 80e-6)

let start_us = ok_ramp_us
if ibias_ramp_us > start_us
  let start_us = ibias_ramp_us
end
if ok_en_us > start_us
  let start_us = ok_en_us
end
if ibias_en_us > start_us
  let start_us = ibias_en_us
end
if start_us < 0
  let start_us = 0
end
let ibias_ua = abs(1e6*ibias_en_a)
echo "ok_ramp_us = $&ok_ramp_us"
echo "ibias_ramp_us = $&ibias_ramp_us"
echo "ok_en_us = $&ok_en_us"
echo "ibias_en_us = $&ibias_en_us"
echo "ibias_ua = $&ibias_ua"
echo "vf_precharge_us = $&vf_precharge_us"
echo "start_us = $&start_us"
.endc
.end

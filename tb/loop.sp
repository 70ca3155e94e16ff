KAKRI op-amp loop gain in the biquad, normal and boosted
.include ip/kakri_shift.spice
.include ip/kakri_bias.spice
.include ip/kakri_pump.spice
.include ip/kakri_vfgen.spice
.include ip/kakri_fres.spice
.include ip/kakri_opamp.spice

* supplies and references
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 1k
vvin vin_source 0 1.65
rvin vin_source vin 1k

* static controls at vddl level: enabled, run high, code 23 (010111)
ven en_source 0 {vddl}
ren en_source en 1k
* clock stopped: the pump's released state, vfh at vdda
vclk clk 0 0
vrun run_source 0 {vddl}
rrun run_source run_l 1k
vboost boost_source 0 0
rboost boost_source boost_l 1k
vdac0 dac0_source 0 {vddl}
rdac0 dac0_source dac_l0 1k
vdac1 dac1_source 0 {vddl}
rdac1 dac1_source dac_l1 1k
vdac2 dac2_source 0 {vddl}
rdac2 dac2_source dac_l2 1k
vdac3 dac3_source 0 0
rdac3 dac3_source dac_l3 1k
vdac4 dac4_source 0 {vddl}
rdac4 dac4_source dac_l4 1k
vdac5 dac5_source 0 0
rdac5 dac5_source dac_l5 1k
cbias_ok_l bias_ok_l 0 10f
cpor_l por_l 0 10f

* filter as in kakri_analog, with the injection between op-amp and out
xshift en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l bias_ok pd pdb run runb boost boostb
+ dac0 dac1 dac2 dac3 dac4 dac5 pclk out a b vcm vdda vddl 0 kakri_shift
xbias ibias_opamp ibias_vfgen ibias_fres1 ibias_fres2 ibias_fres3 bias_ok pd pdb vdda 0 kakri_bias
xpump vfh pclk pd pdb vdda vddl 0 kakri_pump
xvfgen vf vsl vcm ibias_vfgen dac0 dac1 dac2 dac3 dac4 dac5 boost boostb run runb pd pdb vfh vdda 0 kakri_vfgen
xr1 vin a vf vsl ibias_fres1 boost boostb pd pdb dac4 dac5 vdda 0 kakri_fres
xr2 a out vf vsl ibias_fres2 boost boostb pd pdb dac4 dac5 vdda 0 kakri_fres
xr3 a b vf vsl ibias_fres3 boost boostb pd pdb dac4 dac5 vdda 0 kakri_fres
xamp vcm b amp_out ibias_opamp pd pdb vdda 0 kakri_opamp
vinj out amp_out dc 0 ac 0
iinj 0 out dc 0 ac 0

* Cg and Cf in unit cells
xcg1 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg2 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg3 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg4 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg5 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg6 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg7 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg8 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg9 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg10 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg11 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg12 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg13 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg14 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg15 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg16 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg17 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcg18 a 0 sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcf1 b out sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcf2 b out sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcf3 b out sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3
xcf4 b out sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3

* wire loads and the output load
cw_vf vf 0 150f
cw_a a 0 100f
cw_b b 0 60f
cw_out out 0 100f
cw_vin vin 0 60f
cload out 0 5p

* KLU, the sparse solver for this size of matrix (not for .noise, which it breaks)
.options klu

.control
* Loop gain by double injection at the op-amp output: one run with the voltage source,
* one with the current source, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
op
let out_dc = v(out)
echo "out_dc_v = $&out_dc"

alter vinj acmag=1
alter iinj acmag=0
ac dec 40 10 100meg
let vx = v(amp_out)
let vy = v(out)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 100meg
let tv = -{$voltage_plot}.vx/{$voltage_plot}.vy
let ti = i(vinj)/(1 - i(vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac unity_gain_hz when mag=0 fall=last
meas ac phase_normal find phase when mag=0 fall=last
let pm_normal = 180 + phase_normal
echo "phase_margin_normal_deg = $&pm_normal"
set pm_normal_value = $&pm_normal

* boosted: the three resistors halve
* Altering the source keeps the parsed circuit, where alterparam and reset read the kit again.
let boost_volts = @vddl[dc]
alter vboost dc = $&boost_volts
op
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 10 100meg
let vx = v(amp_out)
let vy = v(out)
set voltage_plot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 100meg
let tv = -{$voltage_plot}.vx/{$voltage_plot}.vy
let ti = i(vinj)/(1 - i(vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let mag = db(t)
let phase = 180/pi*cph(t)
meas ac unity_gain_boost_hz when mag=0 fall=last
meas ac phase_boost find phase when mag=0 fall=last
let pm_boost = 180 + phase_boost
echo "phase_margin_boost_deg = $&pm_boost"

let pm = $pm_normal_value
if pm_boost < pm
  let pm = pm_boost
end
echo "phase_margin_deg = $&pm"
.endc
.end

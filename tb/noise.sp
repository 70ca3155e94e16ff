KAKRI output noise, 20 Hz to 20 kHz
.include ip/kakri_analog.spice

* supplies and references
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100

* input through its source impedance
vsig sig 0 dc 1.65 ac 1
rsig sig vin 1k
cout out 0 5p

* static sequencer levels: enabled, running, not boosted, code 23
ven en 0 {vddl}
vrun run_l 0 {vddl}
vboost boost_l 0 0
vdac0 dac_l0 0 {vddl}
vdac1 dac_l1 0 {vddl}
vdac2 dac_l2 0 {vddl}
vdac3 dac_l3 0 0
vdac4 dac_l4 0 {vddl}
vdac5 dac_l5 0 0

xdut vin vcm out en run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l vdda vddl 0 kakri_analog

.control
op
let out_dc_v = v(out)
echo "out_dc_v = $&out_dc_v"
noise v(out) vsig dec 20 20 20k
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end

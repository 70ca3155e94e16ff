KAKRI active supply current, enabled at the nominal code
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

* static sequencer levels: enabled, running, code 23
ven en 0 pwl(0 0 1u 0 1.002u {vddl})
* 1 MHz clock with 2 ns edges, for the pump
vclk clk 0 pulse(0 {vddl} 0.25u 2n 2n 498n 1u)
vrun run_l 0 pwl(0 0 20u 0 20.002u {vddl})
vboost boost_l 0 0
vdac0 dac_l0 0 {vddl}
vdac1 dac_l1 0 {vddl}
vdac2 dac_l2 0 {vddl}
vdac3 dac_l3 0 0
vdac4 dac_l4 0 {vddl}
vdac5 dac_l5 0 0

xdut vin vcm out en clk run_l boost_l dac_l0 dac_l1 dac_l2 dac_l3 dac_l4 dac_l5 bias_ok_l por_l vdda vddl 0 kakri_analog

* KLU, the sparse solver for this size of matrix; set in the transient decks only, as it breaks .noise
.options klu
.control
save i(vvdda) i(vvddl) v(out)
tran 0.1u 200u 0 0.5u
meas tran supply_a avg i(vvdda) from=150u to=200u
meas tran logic_a avg i(vvddl) from=150u to=200u
meas tran out_dc_v avg v(out) from=150u to=200u
let active_ua = -supply_a*1e6
let logic_supply_ua = -logic_a*1e6
echo "active_ua = $&active_ua"
echo "logic_supply_ua = $&logic_supply_ua"
.endc
.end
